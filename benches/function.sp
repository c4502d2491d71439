* Ustra power-up and amplification at the typical drive

* ============================================================================
* function.sp  Output power at -10 dBm available after power-up
* ============================================================================

.include spice/ustra.spice
.include benches/bench_balun.spice

.param high_range=1 vccd=1.8
.param f0=2.44e9 pav_dbm=-10 trf=2u

* ---------------------------------------------------------------------------
* Supplies ramp up together in 1 us
* ---------------------------------------------------------------------------
vvdd    vdd   0 pwl(0 0 1u {vdd})
vvccd   vccd  0 pwl(0 0 1u {vccd})
vrange  range 0 pwl(0 0 1u {high_range*vccd})

* ---------------------------------------------------------------------------
* Drive starts 1 us after the supplies are up, when the bias must have settled
* ---------------------------------------------------------------------------
vsrc    src 0 sin(0 {sqrt(0.4*pwr(10, pav_dbm/10))} {f0} {trf})
rsrc    src se 50
xbalun  se rfin_p rfin_n bench_balun

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut    rfin_p rfin_n rfout range vdd vccd 0 0 ustra
rload   rfout 0 50

* ---------------------------------------------------------------------------
* Time grid
* ---------------------------------------------------------------------------
* ngspice keeps one largest step for the whole run. The bias therefore settles
* under the coarse step of .tran, and the corners of vgrid, repeated every 4 ps
* from the drive start, force the fine steps that the carrier needs.
vgrid   grid 0 pwl(0 0 4p 0) td={trf} r=0

.tran 10n {trf + 40/f0} uic
.save v(rfout)
.csparam trf={trf} f0={f0}

.control
set num_threads=1
run

* the last 20 cycles, after the tuned networks have filled
let window_start = trf + 20/f0
let window_stop = trf + 40/f0
meas tran vout_rms rms v(rfout) from=$&window_start to=$&window_stop
let pout_dbm = 10*log10(vout_rms*vout_rms/50e-3)
print pout_dbm
.endc
