* Ustra winding Q and drain load of the combining transformer at 2.44 GHz

* ============================================================================
* coils_load.sp  Winding Q and per-drain load, coils alone
* ============================================================================

.param high_range=1 vccd=1.8 lscale=1

* ---------------------------------------------------------------------------
* Coils as used, centre taps on a quiet vdd, output into 50 ohm
* ---------------------------------------------------------------------------
vvdd    vdd 0 {vdd}
xcoils  drv_p drv_n pa_p pa_n rfout vdd 0 ustra_coils lscale={lscale}
rload   rfout 0 50

* 1 A into pa_p and out of pa_n, driver side left open
ipa     pa_n pa_p dc 0 ac 1

* ---------------------------------------------------------------------------
* Each winding alone, 1 A into its own ends. The windings of the transformer
* are uncoupled here, since the secondary loop closes through the wire load
* at rfout and would add its reflected loss to the primary.
* ---------------------------------------------------------------------------
xint    int_p int_n nc_int_a nc_int_b nc_int_out vdd 0 ustra_coils lscale={lscale}
iint    int_n int_p dc 0 ac 1

xpri    nc_pri_a nc_pri_b pri_p pri_n nc_pri_out vdd 0 ustra_coils lscale={lscale} ksec=0
ipri    pri_n pri_p dc 0 ac 1

* through the series MIM, read at the winding's own end
xsec    nc_sec_a nc_sec_b nc_sec_c nc_sec_d sec_out vdd 0 ustra_coils lscale={lscale} ksec=0
isec    0 sec_out dc 0 ac 1

* DC paths for the outputs that reach ground only through the series MIM
rdc_int nc_int_out 0 1g
rdc_pri nc_pri_out 0 1g
rdc_sec sec_out    0 1g

.ac lin 1 2.44e9 2.44e9

.control
set num_threads=1
run

* ---------------------------------------------------------------------------
* Winding Q
* ---------------------------------------------------------------------------
let z_int = v(int_p) - v(int_n)
let z_pri = v(pri_p) - v(pri_n)
let z_sec = v(xsec.sec_a)/i(l.xsec.lsec)
let q_int = imag(z_int)/real(z_int)
let q_pri = imag(z_pri)/real(z_pri)
let q_sec = imag(z_sec)/real(z_sec)
print q_int q_pri q_sec

* ---------------------------------------------------------------------------
* Drain load
* ---------------------------------------------------------------------------
* Per-drain load is half the differential impedance, shown as a parallel
* resistance and the capacitance that the drain must add to tune it.
let z_drain = (v(pa_p) - v(pa_n))/2
let y_drain = 1/z_drain
let r_drain_ohm = 1/real(y_drain)
let c_tune_ff = -1e15*imag(y_drain)/(2*pi*2.44e9)
let r_series_ohm = real(z_drain)
let x_series_ohm = imag(z_drain)
print r_series_ohm x_series_ohm r_drain_ohm c_tune_ff

* ---------------------------------------------------------------------------
* Transformer loss into 50 ohm
* ---------------------------------------------------------------------------
let p_load = 0.5*mag(v(rfout))^2/50
let p_in = 0.5*real(v(pa_p) - v(pa_n))
let loss_db = -10*log10(p_load/p_in)
print loss_db
.endc
