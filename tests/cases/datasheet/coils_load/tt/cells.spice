* ustra_coils
.subckt ustra_coils drv_p drv_n pa_p pa_n rfout vdd vss lint=3.7n kint=0.6 lpri=1.8n kpri=0.6 lsec=2.6n ksec=0.716 csec_w=28.6 lscale=1
.ends ustra_coils
