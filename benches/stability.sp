* Ustra two-port stability from 0.5 to 8 GHz

* ============================================================================
* stability.sp  Rollett K and delta through the bench balun
* ============================================================================

.include spice/ustra.spice
.include benches/bench_balun.spice
.include benches/bench_package.spice

.param high_range=1 vccd=1.8

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvdd    vdd_board board {vdd}
vvccd   vccd  0 {vccd}
vrange  range 0 {high_range*vccd}

* ---------------------------------------------------------------------------
* Package
* ---------------------------------------------------------------------------
* Node 0 is the die ground, because the drive comes from the transmitter on
* the same die. vdd and the load are on the board, which the die reaches
* through one bond wire on vdd and one on vss, with vss_aux joined to vss at
* the pad.
xwire_vdd     vdd     vdd_board bench_bondwire
xwire_vss     0       board     bench_bondwire

* ---------------------------------------------------------------------------
* Ports and device under test
* ---------------------------------------------------------------------------
* port 1 is the balun's single-ended side, port 2 the 50 ohm output
vport1  se    0 dc 0 ac 1 portnum 1 z0 50
xbalun  se rfin_p rfin_n bench_balun
xdut    rfin_p rfin_n rfout range vdd vccd 0 0 ustra
vport2  rfout board dc 0 ac 1 portnum 2 z0 50

.sp dec 100 0.5e9 8e9

.control
set num_threads=1
run
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
let s21_db = db(s_2_1)
meas sp gain_244_db find s21_db at=2.44e9
print k_min delta_max
.endc
