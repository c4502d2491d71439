* ============================================================================
* ustra_core.spice  Ustra drawn core, every block but the windings
* ============================================================================
* The windings attach at drv_p/n, pa_p/n and vdd. The class-C stage returns
* its source current through vss_aux, its own substrate region in the
* layout, which must be joined to vss at the pad.

.subckt ustra_core rfin_p rfin_n drv_p drv_n pa_p pa_n range vdd vccd vss vss_aux

xbias    vdd vccd vss range vg_drv vtail vcas_drv vg_main vcas_main vg_aux vcas_aux load_on
+        drive_foot cascode_main_source cascode_drive_source cascode_aux_source ustra_bias
xreplica vss vg_main vtail vg_drv drive_foot vcas_main cascode_main_source
+        vcas_drv cascode_drive_source vcas_aux cascode_aux_source ustra_replica
xdrv     rfin_p rfin_n drv_p drv_n vg_drv vtail vcas_drv load_on vdd vss ustra_driver
xmain    drv_p drv_n pa_p pa_n vg_main vcas_main vss ustra_main
xaux     drv_p drv_n pa_p pa_n vg_aux vcas_aux vss_aux ustra_aux
xsupply  vdd vss ustra_supply

.ends ustra_core
