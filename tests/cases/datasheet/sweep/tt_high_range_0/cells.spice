* ustra_driver, extracted by Magic
.subckt ustra_driver rfin_p rfin_n drv_p drv_n vg_drv vtail vcas_drv load_off vdd vss
.ends ustra_driver
* ustra_main, extracted by Magic
.subckt ustra_main drv_p drv_n pa_p pa_n vg_main vcas_main vss
.ends ustra_main
* ustra_aux, extracted by Magic
.subckt ustra_aux drv_p drv_n pa_p pa_n vg_aux vcas_aux vss
.ends ustra_aux
* ustra_replica, extracted by Magic
.subckt ustra_replica vss vg_main vtail vg_drv drive_foot vcas_main cascode_main_source vcas_drv cascode_drive_source vcas_aux cascode_aux_source
.ends ustra_replica
* ustra_coils
.subckt ustra_coils drv_p drv_n pa_p pa_n rfout vdd vss lint=3.7n kint=0.6 lpri=1.8n kpri=0.6 lsec=2.6n ksec=0.716 csec_w=28.6 lscale=1
.ends ustra_coils
* ustra_supply
.subckt ustra_supply_unit vdd vss
.ends ustra_supply_unit
.subckt ustra_supply vdd vss
.ends ustra_supply
