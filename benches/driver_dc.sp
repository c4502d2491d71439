* Ustra driver alone, tail current, termination and resistor values

* ============================================================================
* driver_dc.sp  Driver DC tail current and resistors at a fixed bias
* ============================================================================

.param vg=1.16 vtail=0.95 vcas=2.16 rcoil=10

* ---------------------------------------------------------------------------
* Bias, load switches on, drains at vdd through the coil's resistance
* ---------------------------------------------------------------------------
vvdd    vdd      0 {vdd}
vvg     vg       0 {vg}
vvtail  vtail    0 {vtail}
vvcas   vcas     0 {vcas}
vswitch load_on  0 {vdd}
vid_p   vdd      feed_p 0
vid_n   vdd      feed_n 0
rcoil_p feed_p   drv_p {rcoil}
rcoil_n feed_n   drv_n {rcoil}
* the inputs only need a DC level
rin_p   rfin_p   0 1g
rin_n   rfin_n   0 1g
xdut    rfin_p rfin_n drv_p drv_n vg vtail vcas load_on vdd 0 ustra_driver

* ---------------------------------------------------------------------------
* Test currents, off at first
* ---------------------------------------------------------------------------
iterm   rfin_n rfin_p dc 0
igate   0 xdut.g_p    dc 0
icas    0 xdut.vcas_l dc 0
idamp   0 xdut.cas_rc dc 0
iload   0 xdut.load_p dc 0
ikeep   xdut.sw_p 0   dc 0

.control
set num_threads=1
op
let itail_ma = 1000*(i(vid_p) + i(vid_n))
print itail_ma

alter iterm dc = 100u
op
let rterm_ohm = (v(rfin_p) - v(rfin_n))/100u
print rterm_ohm

alter iterm dc = 0
alter igate dc = 10u
op
let rgate_kohm = (v(xdut.g_p) - v(vg))/10u/1000
print rgate_kohm

alter igate dc = 0
alter icas dc = 10u
op
let rcas_kohm = (v(xdut.vcas_l) - v(vcas))/10u/1000
print rcas_kohm

alter icas dc = 0
alter idamp dc = 1m
op
let rdamp_ohm = v(xdut.cas_rc)/1m
print rdamp_ohm

* load resistor, its switch closed
alter idamp dc = 0
alter iload dc = 100u
op
let rload_ohm = (v(xdut.load_p) - v(xdut.sw_p))/100u
print rload_ohm

* keeper with the switch open, drawing 10 uA from its switch node
alter iload dc = 0
alter vswitch dc = 0
alter ikeep dc = 10u
op
let rkeep_kohm = (v(vdd) - v(xdut.sw_p))/10u/1000
print rkeep_kohm
.endc
