// ============================================================================
// ustra_model.sv  Ustra complex-envelope power amplifier model
// ============================================================================

`timescale 1ns / 1ps

module ustra_model #(
  parameter      TABLE    = "model/tables/high_tt.tbl",
  parameter real   R_SOURCE = 50.0,
  parameter real   R_LOAD   = 50.0
) (
  input  real in_i,      // source EMF envelope, volts peak
  input  real in_q,
  output real out_i,     // load voltage envelope, volts peak
  output real out_q,
  output real idd_a,     // vdd supply current
  output real iccd_a     // vccd supply current
);

  localparam real PI = 3.14159265358979;

  // --------------------------------------------------------------------------
  // Table
  // --------------------------------------------------------------------------
  // One point per drive level of the transistor sweep: available input power,
  // transducer gain, output phase against the source and the supply currents.

  localparam integer MAX_POINTS = 64;
  typedef logic [2:0] column_t;
  localparam column_t PIN = 0, GAIN = 1, PHASE = 2, IDD = 3, ICCD = 4;

  real    point[0:MAX_POINTS-1][0:4];   // dBm, dB, degrees, mA, mA
  integer points = 0;
  real    vdd_v  = 0.0;
  real    vccd_v = 0.0;
  bit     loaded = 1'b0;

  initial begin : read_table
    integer file, line_number, count;
    string  line, keyword;
    real    pin, gain, phase, idd, iccd;

    file = $fopen(TABLE, "r");
    if (file == 0) $fatal(1, "ustra_model: cannot open table %s", TABLE);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number = line_number + 1;
      keyword = "";
      count = $sscanf(line, "%s", keyword);
      if (count < 1 || keyword.len() == 0 || keyword.substr(0, 0) == "#") continue;

      if (keyword == "point") begin
        count = $sscanf(line, "point %f %f %f %f %f", pin, gain, phase, idd, iccd);
        if (count != 5)
          $fatal(1, "ustra_model: %s line %0d: a point needs 5 numbers, %0d read", TABLE, line_number, count);
        if (points == MAX_POINTS)
          $fatal(1, "ustra_model: %s line %0d: more than %0d points", TABLE, line_number, MAX_POINTS);
        if (points > 0 && pin <= point[points - 1][PIN])
          $fatal(1, "ustra_model: %s line %0d: input power does not rise", TABLE, line_number);
        point[points][PIN]   = pin;
        point[points][GAIN]  = gain;
        point[points][PHASE] = phase;
        point[points][IDD]   = idd;
        point[points][ICCD]  = iccd;
        points = points + 1;
      end else if (keyword == "vdd") begin
        if ($sscanf(line, "vdd %f", vdd_v) != 1)
          $fatal(1, "ustra_model: %s line %0d: vdd needs a number", TABLE, line_number);
      end else if (keyword == "vccd") begin
        if ($sscanf(line, "vccd %f", vccd_v) != 1)
          $fatal(1, "ustra_model: %s line %0d: vccd needs a number", TABLE, line_number);
      end else if (keyword != "range" && keyword != "corner") begin
        $fatal(1, "ustra_model: %s line %0d: unknown keyword %s", TABLE, line_number, keyword);
      end
    end
    $fclose(file);

    if (points < 2)
      $fatal(1, "ustra_model: %s holds %0d points, at least 2 are needed", TABLE, points);
    if (vdd_v <= 0.0 || vccd_v <= 0.0)
      $fatal(1, "ustra_model: %s gives no positive vdd and vccd", TABLE);
    loaded = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Envelope through the tables
  // --------------------------------------------------------------------------
  // Linear in dB between points. Below the first point the small-signal gain
  // holds, and above the last the output power holds at its last value. The
  // envelope is evaluated again once the table is read, because a driver may
  // set the input at time 0 before it is.

  function automatic real dbm(input real watts);
    return 10.0 * $log10(watts / 1.0e-3);
  endfunction

  function automatic real interpolate(input real pin, input column_t column);
    integer index;
    real    share;
    if (pin <= point[0][PIN]) return point[0][column];
    if (pin >= point[points - 1][PIN]) return point[points - 1][column];
    index = 0;
    while (pin > point[index + 1][PIN]) index = index + 1;
    share = (pin - point[index][PIN]) / (point[index + 1][PIN] - point[index][PIN]);
    return point[index][column] + share * (point[index + 1][column] - point[index][column]);
  endfunction

  always @(in_i or in_q or loaded) begin : envelope
    real    amplitude_in, pav_w, pin, gain, pout_w, amplitude_out, phase;

    amplitude_in = $sqrt(in_i * in_i + in_q * in_q);
    pav_w        = amplitude_in * amplitude_in / (8.0 * R_SOURCE);

    if (!loaded) begin
      out_i  = 0.0;
      out_q  = 0.0;
      idd_a  = 0.0;
      iccd_a = 0.0;
    end else if (amplitude_in == 0.0) begin
      out_i  = 0.0;
      out_q  = 0.0;
      idd_a  = 1.0e-3 * point[0][IDD];
      iccd_a = 1.0e-3 * point[0][ICCD];
    end else begin
      pin = dbm(pav_w);
      if (pin >= point[points - 1][PIN])
        gain = point[points - 1][GAIN] + point[points - 1][PIN] - pin;
      else
        gain = interpolate(pin, GAIN);

      pout_w        = pav_w * 10.0 ** (gain / 10.0);
      amplitude_out = $sqrt(2.0 * R_LOAD * pout_w);
      phase         = PI / 180.0 * interpolate(pin, PHASE);

      // out = |out| e^(j phase) in / |in|
      out_i  = amplitude_out / amplitude_in * (in_i * $cos(phase) - in_q * $sin(phase));
      out_q  = amplitude_out / amplitude_in * (in_i * $sin(phase) + in_q * $cos(phase));
      idd_a  = 1.0e-3 * interpolate(pin, IDD);
      iccd_a = 1.0e-3 * interpolate(pin, ICCD);
    end
  end

endmodule
