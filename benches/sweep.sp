* Ustra stepped-drive sweep at 2.44 GHz

* ============================================================================
* sweep.sp  Stepped-drive sweep from -25 to +5 dBm available
* ============================================================================

.include spice/ustra.spice
.include spice/ustra_bias.spice
.include benches/bench_balun.spice

.param high_range=1 vccd=1.8
.param f0=2.44e9 ncycles=20 tstep={ncycles/f0} nsteps=19

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvdd    vdd   0 {vdd}
vvccd   vccd  0 {vccd}
vrange  range 0 {high_range*vccd}

* ---------------------------------------------------------------------------
* Drive schedule
* ---------------------------------------------------------------------------
* pav holds the available power in dBm of the current step: 5 dB steps from
* -25 to -10 dBm, then 1 dB steps to +5 dBm.
bpav    pav 0 v = floor(time/tstep) <= 3 ? -25 + 5*floor(time/tstep) : floor(time/tstep) - 13
bsrc    src 0 v = sqrt(0.4*pwr(10, v(pav)/10))*sin(2*pi*f0*time)
rsrc    src se 50
xbalun  se rfin_p rfin_n bench_balun

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut    rfin_p rfin_n rfout range vdd vccd 0 0 ustra
rload   rfout 0 50

.tran 2p {nsteps*tstep} 0 4p
.save v(rfout) v(pav) i(vvdd) i(vvccd)
.save v(xdut.xdrv.d_p) v(xdut.xdrv.g_p) v(xdut.xdrv.tail) v(xdut.xdrv.d_n) v(xdut.xdrv.g_n) v(xdut.vtail) v(xdut.xmain.d_p) v(xdut.xmain.g_p) v(xdut.xmain.d_n) v(xdut.xmain.g_n) v(xdut.xaux.d_p) v(xdut.xaux.g_p) v(xdut.xaux.d_n) v(xdut.xaux.g_n)
.save v(xdut.vg_main) v(xdut.vg_drv) v(xdut.xbias.drive_foot) v(xdut.xbias.xreplica.tail_drain)
.save @m.xdut.xdrv.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmain.xcs_p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmain.xcs_n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xaux.xcs_p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xaux.xcs_n.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
run

* block currents, drawn from vdd as negative like i(vvdd)
let i_driver = -@m.xdut.xdrv.xtail.msky130_fd_pr__nfet_01v8[id]
let i_main = -@m.xdut.xmain.xcs_p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xmain.xcs_n.msky130_fd_pr__nfet_01v8[id]
let i_aux = -@m.xdut.xaux.xcs_p.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xaux.xcs_n.msky130_fd_pr__nfet_01v8[id]
let i_bias = i(vvdd) - i_driver - i_main - i_aux
meas tran iaux_mean avg i_aux from=0
let iaux_mean_ma = -1000*iaux_mean
print iaux_mean_ma

* largest voltage across two nfet_01v8 terminals over the sweep
let vmax_nfet_v = 0
let x = vecmax(abs(v(xdut.xdrv.g_p) - v(xdut.xdrv.tail)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.g_p) - v(xdut.xdrv.d_p)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.d_p) - v(xdut.xdrv.tail)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.g_p)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.d_p)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.tail)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.g_n) - v(xdut.xdrv.tail)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.g_n) - v(xdut.xdrv.d_n)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.d_n) - v(xdut.xdrv.tail)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.g_n)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xdrv.d_n)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.vtail)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.vtail) - v(xdut.xdrv.tail)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xmain.g_p)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xmain.g_p) - v(xdut.xmain.d_p)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xmain.d_p)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xmain.g_n)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xmain.g_n) - v(xdut.xmain.d_n)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xmain.d_n)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xaux.g_p)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xaux.g_p) - v(xdut.xaux.d_p)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xaux.d_p)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xaux.g_n)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xaux.g_n) - v(xdut.xaux.d_n)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xaux.d_n)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.vg_main)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.vg_drv)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.vg_drv) - v(xdut.xbias.drive_foot)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xbias.drive_foot)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.vg_drv) - v(xdut.vtail)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.vg_drv) - v(xdut.xbias.xreplica.tail_drain)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.vtail) - v(xdut.xbias.xreplica.tail_drain)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
let x = vecmax(abs(v(xdut.xbias.xreplica.tail_drain)))
let vmax_nfet_v = (vmax_nfet_v + x + abs(vmax_nfet_v - x))/2
print vmax_nfet_v

set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata sweep.dat v(rfout) v(pav) i(vvdd) i(vvccd) i_driver i_main i_aux i_bias
.endc
