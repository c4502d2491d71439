* Ustra drive sweep for the model tables

* ============================================================================
* model_sweep.sp  Stepped drive for the model tables
* ============================================================================
* Run by python3 -m ustra_model.fit, which includes the corner's models and
* cells ahead of this deck and sets high_range and the schedule: nlead steps
* at pav_first dBm available, then nsteps steps of ncycles carrier cycles
* from pav_first in pav_step dB.

.include spice/ustra.spice
.include benches/bench_balun.spice

.param f0=2.44e9 tstep={ncycles/f0}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvdd    vdd     0 {vdd}
vvccd   vccd    0 {vccd}
vrange  range   0 {high_range*vccd}

* ---------------------------------------------------------------------------
* Drive schedule
* ---------------------------------------------------------------------------
* pav holds the available power in dBm of the current step. The lead-in
* steps let the matching networks ring up from the operating point, which
* takes about 12 cycles, before the first table point is read.
bpav    pav 0 v = pav_first + pav_step*min(max(floor(time/tstep) - nlead, 0), nsteps - 1)
bsrc    src 0 v = sqrt(0.4*pwr(10, v(pav)/10))*sin(2*pi*f0*time)
rsrc    src se 50
xbalun  se rfin_p rfin_n bench_balun

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut    rfin_p rfin_n rfout range vdd vccd 0 0 ustra
rload   rfout 0 50

.tran 2p {(nlead + nsteps)*tstep} 0 4p
.save v(rfout) v(src) v(pav) i(vvdd) i(vvccd)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata model_sweep.dat v(rfout) v(src) v(pav) i(vvdd) i(vvccd)
.endc
