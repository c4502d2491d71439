// ============================================================================
// ustra_model_tb.sv  CW or two-tone drive of the Ustra model
// ============================================================================

`timescale 1ns / 1ps

module ustra_model_tb #(
  parameter TABLE_FILE = "model/tables/high_tt.tbl"
);

  localparam real PI       = 3.14159265358979;
  localparam real R_SOURCE = 50.0;
  localparam real STEP_NS  = 0.5;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------
  // +pav_dbm is the total available power of every tone together. With
  // +spacing_hz=0 the drive is one CW tone, otherwise two equal tones at
  // minus and plus half the spacing from the carrier. Samples are STEP_NS
  // apart from time 0.

  string  out_path;
  real    pav_dbm, spacing_hz;
  integer samples;

  real in_i, in_q, out_i, out_q, idd_a, iccd_a;

  ustra_model #(.TABLE(TABLE_FILE)) dut (
    .in_i  (in_i),
    .in_q  (in_q),
    .out_i (out_i),
    .out_q (out_q),
    .idd_a (idd_a),
    .iccd_a(iccd_a)
  );

  initial begin : drive
    integer file, index;
    real    amplitude, time_ns;

    if (!$value$plusargs("out=%s", out_path))        $fatal(1, "ustra_model_tb: +out=FILE is missing");
    if (!$value$plusargs("pav_dbm=%f", pav_dbm))     $fatal(1, "ustra_model_tb: +pav_dbm is missing");
    if (!$value$plusargs("spacing_hz=%f", spacing_hz)) $fatal(1, "ustra_model_tb: +spacing_hz is missing");
    if (!$value$plusargs("samples=%d", samples))     $fatal(1, "ustra_model_tb: +samples is missing");
    if (samples < 2 || spacing_hz < 0.0)
      $fatal(1, "ustra_model_tb: need 2 samples or more and a spacing of 0 or more");

    // source EMF amplitude of each tone: pav = tones a^2 / (8 R)
    if (spacing_hz == 0.0)
      amplitude = $sqrt(8.0 * R_SOURCE * 1.0e-3 * 10.0 ** (pav_dbm / 10.0));
    else
      amplitude = $sqrt(4.0 * R_SOURCE * 1.0e-3 * 10.0 ** (pav_dbm / 10.0));

    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "ustra_model_tb: cannot write %s", out_path);
    $fwrite(file, "time in_i in_q out_i out_q idd iccd\n");

    for (index = 0; index < samples; index = index + 1) begin
      time_ns = STEP_NS * index;
      if (spacing_hz == 0.0)
        in_i = amplitude;
      else
        in_i = 2.0 * amplitude * $cos(PI * spacing_hz * 1.0e-9 * time_ns);
      in_q = 0.0;
      #STEP_NS;
      $fwrite(file, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e\n",
              1.0e-9 * time_ns, in_i, in_q, out_i, out_q, idd_a, iccd_a);
    end

    $fclose(file);
    $finish;
  end

endmodule
