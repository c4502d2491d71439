* ============================================================================
* ustra_driver.spice  Differential cascode driver with tail source
* ============================================================================

.subckt ustra_driver rfin_p rfin_n drv_p drv_n vg_drv vtail vcas_drv load_on vdd vss

* ---------------------------------------------------------------------------
* Split input termination
* ---------------------------------------------------------------------------
* two halves of 100 ohm to a decoupled midpoint, so common mode is damped too,
* each half two 101 ohm units of the widest drawable res_high_po, 0.51 um
* long because the generator draws the body 0.16 um short of l
xrt_p1  rfin_p term_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrt_p2  rfin_p term_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrt_n1  rfin_n term_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrt_n2  rfin_n term_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xct     term_mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------------------
* Input DC blocks and gate bias
* ---------------------------------------------------------------------------
xcin_p  rfin_p g_p  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin_n  rfin_n g_n  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrg_p   vg_drv g_p  vss sky130_fd_pr__res_high_po w=0.35 l=9
xrg_n   vg_drv g_n  vss sky130_fd_pr__res_high_po w=0.35 l=9

* ---------------------------------------------------------------------------
* Common-source pair and tail
* ---------------------------------------------------------------------------
* 16 fingers of 4 um keep the pair near moderate inversion for gm at 3 mA a side
xcs_p   d_p g_p tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xcs_n   d_n g_n tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* long tail fingers for output resistance, wide for a low saturation voltage
xtail   tail vtail vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=48 ad=27.84 as=29 pd=205.9 ps=214.5

* ---------------------------------------------------------------------------
* Cascode pair
* ---------------------------------------------------------------------------
* wide for a small Vgs, so a low cascode gate still leaves the CS saturated
xcg_p   drv_p vcas_l d_p vss sky130_fd_pr__nfet_g5v0d10v5 w=192 l=0.5 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2
xcg_n   drv_n vcas_l d_n vss sky130_fd_pr__nfet_g5v0d10v5 w=192 l=0.5 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2

* ---------------------------------------------------------------------------
* Cascode gate decoupling
* ---------------------------------------------------------------------------
xrcas   vcas_drv vcas_l vss sky130_fd_pr__res_high_po w=0.35 l=2.0
xccas   vcas_l cas_rc sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* two units give the 58 ohm damper
xrcd1   cas_rc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.78
xrcd2   cas_rc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.78

* ---------------------------------------------------------------------------
* Switched interstage load
* ---------------------------------------------------------------------------
* Each half is a DC block, the load resistor and an nMOS switch to vss. The
* low range opens the switches, so the coil alone loads the pair and a small
* tail still swings the power-stage gates. The drains swing about vdd, so no
* diffusion is DC-coupled to them. The block comes first, bottom plate on the
* drain, so that in the low range its plate parasitic loads the drain
* directly instead of through the resistor.
xcl_p   load_p drv_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcl_n   load_n drv_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrl_p   load_p sw_p vss sky130_fd_pr__res_high_po w=2.85 l=1.80
xrl_n   load_n sw_n vss sky130_fd_pr__res_high_po w=2.85 l=1.80
* The load current through the on resistance takes the switch node below
* vss in the high range, so the switch is wide enough to hold that dip
* near 0.15 V at +5 dBm. The resistor is longer by the on resistance that
* this saves, so that each half still loads its drain with about 400 ohm.
xsw_p   sw_p load_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsw_n   sw_n load_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* Keepers hold an open switch's drain at vdd, so that the swing it takes
* from the drain through the block stays above vss and within the gate
* rating. About 46 kohm, 72 uA a side while the switch is on.
xrk_p   sw_p vdd vss sky130_fd_pr__res_high_po w=0.35 l=45
xrk_n   sw_n vdd vss sky130_fd_pr__res_high_po w=0.35 l=45

.ends ustra_driver
