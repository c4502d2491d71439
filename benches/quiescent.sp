* Ustra quiescent current from a supply ramp, then a RANGE change

* ============================================================================
* quiescent.sp  Idle supply current and bias nodes after power-up
* ============================================================================

.include spice/ustra.spice

.param high_range=1 vccd=1.8

* ---------------------------------------------------------------------------
* Supplies ramp up together in 1 us, RANGE flips at 4 us
* ---------------------------------------------------------------------------
vvdd    vdd   0 pwl(0 0 1u {vdd})
vvccd   vccd  0 pwl(0 0 1u {vccd})
vrange  range 0 pwl(0 0 1u {high_range*vccd} 4u {high_range*vccd} 4.001u {(1 - high_range)*vccd})

* ---------------------------------------------------------------------------
* Device under test, inputs terminated, output loaded
* ---------------------------------------------------------------------------
rsrc_p  rfin_p 0 50
rsrc_n  rfin_n 0 50
xdut    rfin_p rfin_n rfout range vdd vccd 0 vss_aux ustra
* the auxiliary stage's own ground return, to read its idle current
vvss_aux vss_aux 0 0
rload   rfout 0 50

* The stage nets below go by their flat names in the assembled core's
* extraction (xdrv_d_p for xdrv.d_p), so the deck runs on the extraction only.

.tran 10n 7u uic
.save i(vvdd) i(vvccd) i(vvss_aux) v(xdut.xcore.vg_drv) v(xdut.xcore.vtail) v(xdut.xcore.vcas_drv) v(xdut.xcore.vg_main)
+ v(xdut.xcore.vcas_main) v(xdut.xcore.vg_aux) v(xdut.xcore.vcas_aux) v(xdut.xcore.load_on)
+ v(xdut.xcore.xdrv_d_p) v(xdut.xcore.xmain_d_p) v(xdut.xcore.xaux_d_p) v(xdut.xcore.xdrv_tail)

.control
set num_threads=1
run
let isupply = i(vvdd) + i(vvccd)
meas tran isupply_avg avg isupply from=3u to=4u
let iq_ma = -1000*isupply_avg
meas tran iaux_avg avg i(vvss_aux) from=3u to=4u
let iaux_idle_ua = 1e6*iaux_avg
print iq_ma iaux_idle_ua

* bias nodes just before RANGE flips
meas tran vg_drv_v    find v(xdut.xcore.vg_drv)    at=4u
meas tran vtail_v     find v(xdut.xcore.vtail)     at=4u
meas tran vcas_drv_v  find v(xdut.xcore.vcas_drv)  at=4u
meas tran vg_main_v   find v(xdut.xcore.vg_main)   at=4u
meas tran vcas_main_v find v(xdut.xcore.vcas_main) at=4u
meas tran vg_aux_v    find v(xdut.xcore.vg_aux)    at=4u
meas tran vcas_aux_v  find v(xdut.xcore.vcas_aux)  at=4u
meas tran load_on_v   find v(xdut.xcore.load_on)   at=4u
meas tran drv_cs_drain_v  find v(xdut.xcore.xdrv_d_p)  at=4u
meas tran main_cs_drain_v find v(xdut.xcore.xmain_d_p) at=4u
meas tran aux_cs_drain_v  find v(xdut.xcore.xaux_d_p)  at=4u
meas tran drv_tail_v      find v(xdut.xcore.xdrv_tail)  at=4u

* settling: worst bias error 1 us after the supplies are up and 1 us after
* RANGE flips, each against its settled value, in mV
let settle_mv = 0
let range_settle_mv = 0
foreach node vg_drv vtail vcas_drv vg_main vcas_main vg_aux vcas_aux
  meas tran power_up find v(xdut.xcore.$node) at=2u
  meas tran before   find v(xdut.xcore.$node) at=4u
  meas tran flipped  find v(xdut.xcore.$node) at=5u
  meas tran after    find v(xdut.xcore.$node) at=7u
  let error_mv = 1000*abs(power_up - before)
  let settle_mv = (settle_mv + error_mv + abs(settle_mv - error_mv))/2
  let error_mv = 1000*abs(flipped - after)
  let range_settle_mv = (range_settle_mv + error_mv + abs(range_settle_mv - error_mv))/2
end
print settle_mv range_settle_mv
.endc
