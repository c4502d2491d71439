v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* ustra_symbols.sch  One instance of each Ustra symbol
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N -190 -60 -150 -60 {lab=ustra_rfin_p}
N -190 -20 -150 -20 {lab=ustra_rfin_n}
N 150 0 190 0 {lab=ustra_rfout}
N -190 20 -150 20 {lab=ustra_range}
N 0 -160 0 -120 {lab=ustra_vdd}
N -190 60 -150 60 {lab=ustra_vccd}
N -40 120 -40 160 {lab=ustra_vss}
N 40 120 40 160 {lab=ustra_vss_aux}
N 410 -60 450 -60 {lab=ustra_core_rfin_p}
N 410 -20 450 -20 {lab=ustra_core_rfin_n}
N 750 -60 790 -60 {lab=ustra_core_drv_p}
N 750 -20 790 -20 {lab=ustra_core_drv_n}
N 750 20 790 20 {lab=ustra_core_pa_p}
N 750 60 790 60 {lab=ustra_core_pa_n}
N 410 20 450 20 {lab=ustra_core_range}
N 600 -160 600 -120 {lab=ustra_core_vdd}
N 410 60 450 60 {lab=ustra_core_vccd}
N 560 120 560 160 {lab=ustra_core_vss}
N 640 120 640 160 {lab=ustra_core_vss_aux}
C {ustra.sym} 0 0 0 0 {name=xustra lscale=1}
C {ustra_core.sym} 600 0 0 0 {name=xcore}
C {ipin.sym} -190 -60 0 0 {name=p1 lab=ustra_rfin_p}
C {ipin.sym} -190 -20 0 0 {name=p2 lab=ustra_rfin_n}
C {opin.sym} 190 0 0 0 {name=p3 lab=ustra_rfout}
C {ipin.sym} -190 20 0 0 {name=p4 lab=ustra_range}
C {iopin.sym} 0 -160 3 0 {name=p5 lab=ustra_vdd}
C {iopin.sym} -190 60 0 1 {name=p6 lab=ustra_vccd}
C {iopin.sym} -40 160 1 0 {name=p7 lab=ustra_vss}
C {iopin.sym} 40 160 1 0 {name=p8 lab=ustra_vss_aux}
C {ipin.sym} 410 -60 0 0 {name=p9 lab=ustra_core_rfin_p}
C {ipin.sym} 410 -20 0 0 {name=p10 lab=ustra_core_rfin_n}
C {iopin.sym} 790 -60 0 0 {name=p11 lab=ustra_core_drv_p}
C {iopin.sym} 790 -20 0 0 {name=p12 lab=ustra_core_drv_n}
C {iopin.sym} 790 20 0 0 {name=p13 lab=ustra_core_pa_p}
C {iopin.sym} 790 60 0 0 {name=p14 lab=ustra_core_pa_n}
C {ipin.sym} 410 20 0 0 {name=p15 lab=ustra_core_range}
C {iopin.sym} 600 -160 3 0 {name=p16 lab=ustra_core_vdd}
C {iopin.sym} 410 60 0 1 {name=p17 lab=ustra_core_vccd}
C {iopin.sym} 560 160 1 0 {name=p18 lab=ustra_core_vss}
C {iopin.sym} 640 160 1 0 {name=p19 lab=ustra_core_vss_aux}
