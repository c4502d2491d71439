* Ustra spot sweep of a few drive steps

* ============================================================================
* spot.sp  A few drive steps around one output level
* ============================================================================

.include spice/ustra.spice
.include benches/bench_balun.spice

.param high_range=0 vccd=1.8 lscale=1
.param f0=2.44e9 ncycles=12 tstep={ncycles/f0}
.param pav_first=-12 pav_step=2 nsteps=7

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvdd    vdd     0 {vdd}
vvccd   vccd    0 {vccd}
vrange  range   0 {high_range*vccd}
* the auxiliary stage's own ground return, to read its current alone
vvss_aux vss_aux 0 0

* ---------------------------------------------------------------------------
* Drive schedule
* ---------------------------------------------------------------------------
* pav holds the available power in dBm of the current step
bpav    pav 0 v = pav_first + pav_step*min(floor(time/tstep), nsteps - 1)
bsrc    src 0 v = sqrt(0.4*pwr(10, v(pav)/10))*sin(2*pi*f0*time)
rsrc    src se 50
xbalun  se rfin_p rfin_n bench_balun

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut    rfin_p rfin_n rfout range vdd vccd 0 vss_aux ustra lscale={lscale}
rload   rfout 0 50

.tran 2p {nsteps*tstep} 0 4p
.save v(rfout) v(pav) i(vvdd) i(vvccd) i(vvss_aux)
.save i(l.xdut.xcoils.lint_p) i(l.xdut.xcoils.lint_n) i(l.xdut.xcoils.lpri_p) i(l.xdut.xcoils.lpri_n)

.control
set num_threads=1
run

* block currents, drawn from vdd as negative like i(vvdd)
let i_driver = i(l.xdut.xcoils.lint_p) + i(l.xdut.xcoils.lint_n)
let i_pa     = i(l.xdut.xcoils.lpri_p) + i(l.xdut.xcoils.lpri_n)
let i_aux    = -i(vvss_aux)
let i_bias   = i(vvdd) - i_driver - i_pa

set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata spot.dat v(rfout) v(pav) i(vvdd) i(vvccd) i_driver i_pa i_aux i_bias
.endc
