* ============================================================================
* ustra_aux.spice  Class-C auxiliary power stage, differential cascode
* ============================================================================

.subckt ustra_aux drv_p drv_n pa_p pa_n vg_aux vcas_aux vss

* ---------------------------------------------------------------------------
* Input DC blocks and gate bias
* ---------------------------------------------------------------------------
* 4.1 pF against about 0.15 pF of gate keeps the divider loss near 0.3 dB,
* three 26 um units a side since the generator draws 30 um at most
xcin_p1 drv_p g_p  sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcin_p2 drv_p g_p  sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcin_p3 drv_p g_p  sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcin_n1 drv_n g_n  sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcin_n2 drv_n g_n  sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcin_n3 drv_n g_n  sky130_fd_pr__cap_mim_m3_1 w=26 l=26
* 6.5 kohm is far above the gate reactance and settles in well under 1 us
xrg_p   vg_aux g_p  vss sky130_fd_pr__res_high_po w=0.35 l=5.6
xrg_n   vg_aux g_n  vss sky130_fd_pr__res_high_po w=0.35 l=5.6

* ---------------------------------------------------------------------------
* Common-source pair
* ---------------------------------------------------------------------------
* 48 fingers of 4 um, the unit finger that ustra_replica copies
xcs_p   d_p g_p vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5
xcs_n   d_n g_n vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5

* ---------------------------------------------------------------------------
* Cascode pair
* ---------------------------------------------------------------------------
* Thick oxide takes the drain peak of twice vdd, 5 times the CS width keeps the CS out of triode at 50 mA
xcg_p   pa_p vcas_l d_p vss sky130_fd_pr__nfet_g5v0d10v5 w=960 l=0.5 nf=96 ad=139.2 as=142.1 pd=987.8 ps=1008
xcg_n   pa_n vcas_l d_n vss sky130_fd_pr__nfet_g5v0d10v5 w=960 l=0.5 nf=96 ad=139.2 as=142.1 pd=987.8 ps=1008

* ---------------------------------------------------------------------------
* Cascode gate decoupling
* ---------------------------------------------------------------------------
xrcas   vcas_aux vcas_l vss sky130_fd_pr__res_high_po w=0.35 l=2.0
* 3.2 pF in two units. More decoupling slowed the cascode gates past the
* 1 us settling limit at ss_cold, because their feeds are a few tens of uA.
xccas1  vcas_l cas_rc sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xccas2  vcas_l cas_rc sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
* five 101 ohm units in parallel damp the decoupling loop, about 20 ohm
xrcd1   cas_rc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrcd2   cas_rc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrcd3   cas_rc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrcd4   cas_rc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrcd5   cas_rc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

.ends ustra_aux
