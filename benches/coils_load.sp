* Ustra drain load of the combining transformer at 2.44 GHz

* ============================================================================
* coils_load.sp  Load each power-stage drain sees, coils alone
* ============================================================================

.param high_range=1 vccd=1.8

* ---------------------------------------------------------------------------
* Coils alone, centre taps on a quiet vdd, output into 50 ohm
* ---------------------------------------------------------------------------
vvdd    vdd 0 {vdd}
xcoils  drv_p drv_n pa_p pa_n rfout vdd 0 ustra_coils
rload   rfout 0 50

* differential test current into the primary, driver side left open
ipa_p   0 pa_p dc 0 ac  0.5
ipa_n   0 pa_n dc 0 ac -0.5

.ac lin 1 2.44e9 2.44e9

.control
set num_threads=1
run

* per-drain load is half the differential impedance, shown as a parallel
* resistance and the reactance that the drain capacitance must tune out
let z_drain = (v(pa_p) - v(pa_n))/2
let y_drain = 1/z_drain
let r_drain_ohm = 1/real(y_drain)
let c_tune_ff = -1e15*imag(y_drain)/(2*pi*2.44e9)
let p_load = 0.5*mag(v(rfout))^2/50
let p_in = 0.5*real(v(pa_p)*conj(0.5) - v(pa_n)*conj(0.5))
let loss_db = -10*log10(p_load/p_in)
print r_drain_ohm c_tune_ff loss_db
.endc
