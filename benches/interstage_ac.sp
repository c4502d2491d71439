* Ustra interstage admittance at 2.44 GHz

* ============================================================================
* interstage_ac.sp  Interstage admittance of each block, per side
* ============================================================================

.include spice/ustra.spice
.include benches/bench_balun.spice

.param high_range=0 vccd=1.8 lscale=1

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vvdd    vdd   0 {vdd}
vvccd   vccd  0 {vccd}
vrange  range 0 {high_range*vccd}
xbias   vdd vccd 0 range vg_drv vtail vcas_drv vg_main vcas_main vg_aux vcas_aux load_switch
+       drive_foot main_foot drive_cascode_foot aux_foot ustra_bias
xrep    0 vg_main vtail vg_drv drive_foot vcas_main main_foot
+       vcas_drv drive_cascode_foot vcas_aux aux_foot ustra_replica

* ---------------------------------------------------------------------------
* Whole amplifier, quiet 50 ohm source, 1 A into drv_p and out of drv_n
* ---------------------------------------------------------------------------
rsrc    se 0 50
xbalun  se rfin_p rfin_n bench_balun
xdut    rfin_p rfin_n rfout range vdd vccd 0 0 ustra lscale={lscale}
rload   rfout 0 50
itotal  xdut.drv_n xdut.drv_p dc 0 ac 1

* same again, driven at the main stage's gates
rsrc2   se2 0 50
xbalun2 se2 rfin2_p rfin2_n bench_balun
xgate   rfin2_p rfin2_n rfout2 range vdd vccd 0 0 ustra lscale={lscale}
rload2  rfout2 0 50
igate   xgate.xcore.xmain_g_n xgate.xcore.xmain_g_p dc 0 ac 1

* ---------------------------------------------------------------------------
* Each block alone
* ---------------------------------------------------------------------------
* Ideal chokes give the drains and the DC-blocked inputs their DC level and
* nothing at 2.44 GHz. The power-stage drains sit on vdd.
rdin_p  din_p 0 50
rdin_n  din_n 0 50
xdrv    din_p din_n ddrv_p ddrv_n vg_drv vtail vcas_drv load_switch vdd 0 ustra_driver
lchk1   vdd ddrv_p 1u
lchk2   vdd ddrv_n 1u
idrv    ddrv_n ddrv_p dc 0 ac 1

xmain   gmain_p gmain_n vdd vdd vg_main vcas_main 0 ustra_main
lchk3   vdd gmain_p 1u
lchk4   vdd gmain_n 1u
imain   gmain_n gmain_p dc 0 ac 1

xaux    gaux_p gaux_n vdd vdd vg_aux vcas_aux 0 ustra_aux
lchk5   vdd gaux_p 1u
lchk6   vdd gaux_n 1u
iaux    gaux_n gaux_p dc 0 ac 1

.ac lin 181 1.6e9 3.4e9

.control
set num_threads=1
run

* ---------------------------------------------------------------------------
* Per-side admittance, shown as parallel R and C
* ---------------------------------------------------------------------------
* A differential current of 1 A gives each side twice the admittance that
* the differential voltage shows.
let omega = 2*pi*frequency
let y_total  = 2/(v(xdut.drv_p) - v(xdut.drv_n))
let y_gate   = 2/(v(xgate.xcore.xmain_g_p) - v(xgate.xcore.xmain_g_n))
let y_driver = 2/(v(ddrv_p) - v(ddrv_n))
let y_main   = 2/(v(gmain_p) - v(gmain_n))
let y_aux    = 2/(v(gaux_p) - v(gaux_n))

let b_total = imag(y_total)
meas ac f_res_hz when b_total=0

foreach name total gate driver main aux
  let r_$name = 1/real(y_$name)
  let c_$name = 1e15*imag(y_$name)/omega
  meas ac r_{$name}_ohm find r_$name at=2.44e9
  meas ac c_{$name}_ff  find c_$name at=2.44e9
end
.endc
