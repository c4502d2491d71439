* Ustra main stage alone, drain current and resistor values

* ============================================================================
* main_dc.sp  Main stage DC current and resistors at a fixed bias
* ============================================================================

.param vg=0.82 vcas=2.08 rdrain=80

* ---------------------------------------------------------------------------
* Bias, inputs returned to ground, drains at vdd through the load
* ---------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvg     vg     0 {vg}
vvcas   vcas   0 {vcas}
rin_p   drv_p  0 50
rin_n   drv_n  0 50
vid_p   vdd    feed_p 0
vid_n   vdd    feed_n 0
rload_p feed_p pa_p {rdrain}
rload_n feed_n pa_n {rdrain}
xdut    drv_p drv_n pa_p pa_n vg vcas 0 ustra_main

* ---------------------------------------------------------------------------
* Test currents into the gate, cascode-gate and damper nodes, off at first
* ---------------------------------------------------------------------------
igate   0 xdut.g_p    dc 0
icas    0 xdut.vcas_l dc 0
idamp   0 xdut.cas_rc dc 0

.control
set num_threads=1
op
let id_ma = 1000*(i(vid_p) + i(vid_n))
print id_ma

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
.endc
