* Ustra CW run at one drive for the model check

* ============================================================================
* model_cw.sp  One CW drive from the start of the RF
* ============================================================================
* Run by python3 -m ustra_model.fit, which includes the corner's models and
* cells ahead of this deck and sets high_range, pav_dbm and ncycles.

.include spice/ustra.spice
.include benches/bench_balun.spice

.param f0=2.44e9

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvdd    vdd     0 {vdd}
vvccd   vccd    0 {vccd}
vrange  range   0 {high_range*vccd}

* ---------------------------------------------------------------------------
* Drive
* ---------------------------------------------------------------------------
vpav    pav 0 {pav_dbm}
bsrc    src 0 v = sqrt(0.4*pwr(10, v(pav)/10))*sin(2*pi*f0*time)
rsrc    src se 50
xbalun  se rfin_p rfin_n bench_balun

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut    rfin_p rfin_n rfout range vdd vccd 0 0 ustra
rload   rfout 0 50

.tran 2p {ncycles/f0} 0 4p
.save v(rfout) v(src) v(pav) i(vvdd) i(vvccd)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata model_cw.dat v(rfout) v(src) v(pav) i(vvdd) i(vvccd)
.endc
