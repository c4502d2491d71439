* Ustra common-mode ringing after a current kick

* ============================================================================
* cm_kick.sp  Common-mode kick at the driver and power-stage drains
* ============================================================================

.include spice/ustra.spice
.include benches/bench_balun.spice
.include benches/bench_package.spice

.param high_range=1 vccd=1.8
.param tkick=2n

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
* Device under test, driven from a quiet 50 ohm source
* ---------------------------------------------------------------------------
rsrc    se 0 50
xbalun  se rfin_p rfin_n bench_balun
xdut    rfin_p rfin_n rfout range vdd vccd 0 0 ustra
rload   rfout board 50

* ---------------------------------------------------------------------------
* Common-mode kick, 1 mA for 100 ps into both sides of each drain pair
* ---------------------------------------------------------------------------
ikick_dp 0 xdut.drv_p pulse(0 1m {tkick} 20p 20p 100p 1)
ikick_dn 0 xdut.drv_n pulse(0 1m {tkick} 20p 20p 100p 1)
ikick_pp 0 xdut.pa_p  pulse(0 1m {tkick} 20p 20p 100p 1)
ikick_pn 0 xdut.pa_n  pulse(0 1m {tkick} 20p 20p 100p 1)

.tran 2p {tkick + 14n} 0 5p
.save v(xdut.drv_p) v(xdut.drv_n) v(xdut.pa_p) v(xdut.pa_n)
.csparam tkick={tkick}

.control
set num_threads=1
run

* ringing about the settled level, early against 10 ns after the kick
let drv_cm = (v(xdut.drv_p) + v(xdut.drv_n))/2
let pa_cm = (v(xdut.pa_p) + v(xdut.pa_n))/2
let t0 = tkick - 0.5n
let t1 = tkick + 2n
let t2 = tkick + 10n
let t3 = tkick + 12n
meas tran drv_rest avg drv_cm from=0.5n to=$&t0
meas tran pa_rest avg pa_cm from=0.5n to=$&t0
let drv_ring = abs(drv_cm - drv_rest)
let pa_ring = abs(pa_cm - pa_rest)
meas tran drv_early max drv_ring from=$&tkick to=$&t1
meas tran drv_late max drv_ring from=$&t2 to=$&t3
meas tran pa_early max pa_ring from=$&tkick to=$&t1
meas tran pa_late max pa_ring from=$&t2 to=$&t3
let drv_decay_db = 20*log10(drv_early/drv_late)
let pa_decay_db = 20*log10(pa_early/pa_late)
let cm_decay_db = (drv_decay_db + pa_decay_db - abs(drv_decay_db - pa_decay_db))/2
print drv_decay_db pa_decay_db cm_decay_db
.endc
