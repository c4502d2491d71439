* Ustra replica alone, main diode voltage at its feed current

* ============================================================================
* replica_dc.sp  Main replica finger voltage at the high-range feed
* ============================================================================

.param feed=83u

* ---------------------------------------------------------------------------
* Main diode fed from vdd, the other replicas held at their bias
* ---------------------------------------------------------------------------
vvdd    vdd       0 {vdd}
ifeed   vdd       vg_main dc {feed}
vvg_drv vg_drv    0 1.16
vfoot   foot      0 0.25
vvtail  vtail     0 0.95
vcmain  vcas_main 0 2.08
vsmain  src_main  0 0.95
vcdrv   vcas_drv  0 2.16
vsdrv   src_drv   0 0.95
vcaux   vcas_aux  0 1.96
vsaux   src_aux   0 1.05
xdut    0 vg_main vtail vg_drv foot vcas_main src_main vcas_drv src_drv vcas_aux src_aux ustra_replica

.control
set num_threads=1
op
let vg_main_v = v(vg_main)
print vg_main_v
.endc
