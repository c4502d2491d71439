* Ustra bias generator with its replica, bias outputs at DC

* ============================================================================
* bias_dc.sp  Bias outputs of the generator and replica in one range
* ============================================================================

.param high_range=1 vccd=1.8

* ---------------------------------------------------------------------------
* Supplies and RANGE, the stages' gates draw no DC
* ---------------------------------------------------------------------------
vvdd     vdd   0 {vdd}
vvccd    vccd  0 {vccd}
vrange   range 0 {high_range*vccd}
xbias    vdd vccd 0 range vg_drv vtail vcas_drv vg_main vcas_main vg_aux vcas_aux load_on
+        drive_foot cascode_main_source cascode_drive_source cascode_aux_source ustra_bias
xreplica 0 vg_main vtail vg_drv drive_foot vcas_main cascode_main_source
+        vcas_drv cascode_drive_source vcas_aux cascode_aux_source ustra_replica

.control
set num_threads=1
op
let vg_main_v = v(vg_main)
let vg_drv_v = v(vg_drv)
let vtail_v = v(vtail)
let vcas_main_v = v(vcas_main)
let vcas_drv_v = v(vcas_drv)
let vcas_aux_v = v(vcas_aux)
let vg_aux_v = v(vg_aux)
print vg_main_v vg_drv_v vtail_v vcas_main_v vcas_drv_v vcas_aux_v vg_aux_v
.endc
