* ustra_bias, extracted by Magic
.subckt ustra_driver vdd vss
X0 a b vss sky130_fd_pr__res_high_po_0p35 l=45
.ends
.subckt ustra_bias vdd vccd vss range
+ vg_aux ladder_foot
X0 vdd mirror_main mirror_main vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.6 pd=4.7 as=0.6 ps=4.7 w=5 l=1
X5 net_92_065 vss vss sky130_fd_pr__res_high_po_0p69 l=180.15
X26 net_92_065 mirror_main vss
+ sky130_fd_pr__res_high_po_0p69 l=180.15
* a short trim stays out of the long ones
X23 cascode_main_trim vss vss sky130_fd_pr__res_high_po_2p85 l=2.25
X74 ladder_foot vg_aux vss sky130_fd_pr__res_high_po_1p41 l=59.9
X80 vg_aux vss sky130_fd_pr__cap_mim_m3_1 l=27 w=27
.ends
