* ustra_core, extracted by Magic
.subckt cell d g s b out
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.58 w=4 l=0.15
X3 s g d b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=8.58 w=4 l=0.15
X4 out g s b sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29
+ w=10 l=0.5
X5 out s sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 d s b sky130_fd_pr__res_high_po_0p35 l=2
C0 d s 1.5f
.ends
