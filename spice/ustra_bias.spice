* ============================================================================
* ustra_bias.spice  Replica bias generator with range decoder
* ============================================================================

* vccd is not used inside. RANGE only drives a thick-oxide gate, so no
* vccd-side logic is needed. The replica fingers sit beside the main array in
* ustra_core, and their nets come in on the last four ports and on the gate
* and cascode outputs.
.subckt ustra_bias vdd vccd vss range vg_drv vtail vcas_drv vg_main vcas_main vg_aux vcas_aux load_on
+ drive_foot cascode_main_source cascode_drive_source cascode_aux_source

* ----------------------------------------------------------------------------
* Range level shifter
* ----------------------------------------------------------------------------
* full vdd drive even at vccd 1.62 V
XMshift_pull     shift_out  range      vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
* weak load, about 1.6 uA in high range
XMshift_load     shift_out  vss        vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* small inverters, they only drive switch gates
XMhigh_pull_up   high_range shift_out  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMhigh_pull_down high_range shift_out  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMlow_pull_up    low_range  high_range vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMlow_pull_down  low_range  high_range vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* own inverter for the driver load switches
XMload_pull_up   load_on    low_range  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMload_pull_down load_on    low_range  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* about 20 uA at 3.3 V
XRreference vdd           reference_top  vss sky130_fd_pr__res_high_po w=0.69 l=242.69
* cuts the vdd slope of the copies
XRpeaking   reference_top reference_gate vss sky130_fd_pr__res_high_po w=1.41 l=20.47
* moderate inversion at 20 uA
XMreference reference_gate reference_top  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20   l=2 nf=2 ad=2.9   as=5.8   pd=20.58 ps=41.16
* about 9 uA peaking share
XMcopy_main mirror_main    reference_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28.8 l=2 nf=2 ad=4.176 as=8.352 pd=29.38 ps=58.76
* about 12 uA vdd share
XRplain mirror_main vss vss sky130_fd_pr__res_high_po w=0.69 l=361.41
* 1 uA/um
XMmirror_main  mirror_main  mirror_main    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
* about 6 uA into the second peaking stage
XMcopy_cascode cascode_peak reference_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

* ----------------------------------------------------------------------------
* Cascode reference current
* ----------------------------------------------------------------------------
* peak of the second stage, set for the flattest vcas from 3.0 to 3.6 V
XRcascode_peak peak_top cascode_peak vss sky130_fd_pr__res_high_po w=1.41 l=85.5
* wide, low density
XMpeak              peak_top          cascode_peak      vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* same as peak, about 1 uA out
XMpeak_copy         cascode_reference peak_top          vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* long for low output conductance
XMcascode_reference cascode_reference cascode_reference vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
* 12 times up to about 12 uA
XMcascode_copy      mirror_cascode    cascode_reference vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=4 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* 0.5 uA/um, low drop under vcas_drv at 3.0 V. Every copy of this diode has
* L of 2 um, so that the 12 uA charges its gates within 1 us at ss_cold.
XMmirror_cascode    mirror_cascode    mirror_cascode    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=8 ad=3.48 as=4.35 pd=25.16 ps=31.45

* ----------------------------------------------------------------------------
* Replica feeds
* ----------------------------------------------------------------------------
* 2 mA main stage in the low range
XMmain_low     vg_main     mirror_main vdd         vdd sky130_fd_pr__pfet_g5v0d10v5 w=15.6   l=1   nf=3  ad=3.016   as=3.016   pd=21.96    ps=21.96
* rest of the 8 mA main stage plus the aux ladder current
XMmain_high    main_boost  mirror_main vdd         vdd sky130_fd_pr__pfet_g5v0d10v5 w=82.4   l=1   nf=14 ad=11.948  as=13.655  pd=86.46    ps=98.81
* 1.6 mA tail in the low range, raised by 15 % for coils at a Q of 10.
* It copies the peaked cascode reference, which rises far less at ff and
* 3.6 V than mirror_main. ss_hot still swings the main gates to 6 dBm with
* every winding 10 % low, while the grounded aux gates stay under 0.1 mA at
* the top of the sweep even at ss_hot with low resistors; a 20 % raise let
* them reach 0.13 mA there.
XMtail_low     vtail       mirror_cascode vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=66.1  l=2 nf=4  ad=8.34    as=9.75    pd=59.1     ps=69.2
* rest of the 5 mA tail
XMtail_high    tail_boost  mirror_main vdd         vdd sky130_fd_pr__pfet_g5v0d10v5 w=68.35 l=1 nf=12 ad=9.9107 as=11.5625 pd=71.83 ps=83.8017
* driver finger current, 1.5 times a tail finger's
XMdrive_low    vg_drv      mirror_main vdd         vdd sky130_fd_pr__pfet_g5v0d10v5 w=33.2 l=1 nf=6 ad=5.0286 as=5.0286 pd=36.42 ps=36.42
* same at 5 mA
XMdrive_high   drive_boost mirror_main vdd         vdd sky130_fd_pr__pfet_g5v0d10v5 w=102.5 l=1 nf=18 ad=14.8625 as=16.5139 pd=107.72 ps=119.6889
* range switches, low drop at full current
XMmain_switch  vg_main     low_range   main_boost  vdd sky130_fd_pr__pfet_g5v0d10v5 w=10     l=0.5 nf=2  ad=1.45    as=2.9     pd=10.58    ps=21.16
XMtail_switch  vtail       low_range   tail_boost  vdd sky130_fd_pr__pfet_g5v0d10v5 w=10     l=0.5 nf=2  ad=1.45    as=2.9     pd=10.58    ps=21.16
XMdrive_switch vg_drv      low_range   drive_boost vdd sky130_fd_pr__pfet_g5v0d10v5 w=10     l=0.5 nf=2  ad=1.45    as=2.9     pd=10.58    ps=21.16

* ----------------------------------------------------------------------------
* Cascode feeds
* ----------------------------------------------------------------------------
* main cascode at its high-range density in both ranges, so vcas_main settles fast
XMcascode_main         vcas_main            mirror_cascode vdd                 vdd sky130_fd_pr__pfet_g5v0d10v5 w=100.2 l=2 nf=14 ad=14.529 as=16.6045 pd=102.23 ps=116.834
* driver cascode at its high-range density in both ranges, same reason
XMcascode_drive        vcas_drv             mirror_cascode vdd                 vdd sky130_fd_pr__pfet_g5v0d10v5 w=62.5 l=2 nf=26 ad=9.0625 as=9.7596 pd=66.27 ps=71.3677
* main high-range density, three replica fingers to settle within 1 us
XMcascode_aux          vcas_aux             mirror_cascode vdd                 vdd sky130_fd_pr__pfet_g5v0d10v5 w=106.8 l=2 nf=24 ad=15.486 as=16.7765 pd=110.28 ps=119.47
* about 20 uA, holds the foot across the range change
XMfoot_main            cascode_main_source  mirror_cascode vdd                 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40    l=2   nf=10 ad=5.8   as=6.96   pd=41.45   ps=49.74
* about 30 uA, same
XMfoot_drive           cascode_drive_source mirror_cascode vdd                 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60   l=2   nf=12 ad=8.7   as=10.15    pd=61.74 ps=72.03

* ----------------------------------------------------------------------------
* Driver tail node
* ----------------------------------------------------------------------------
* Tail node near 0.25 V at 5 mA. It sets the driver gate bias, which with
* the +5 dBm input swing must stay 0.2 V under the 1.8 V rating at ff_hot.
XRfoot_high drive_foot foot_low vss sky130_fd_pr__res_high_po w=2.85 l=12.5
* tail node near 0.22 V at 1.6 mA with XRfoot_high in series
XRfoot_low  foot_low   vss      vss sky130_fd_pr__res_high_po w=2.85 l=36.7
* well below 2 kohm when on
XMfoot_switch foot_low high_range vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ----------------------------------------------------------------------------
* Cascode stacks
* ----------------------------------------------------------------------------
* main CS drain 0.88 to 0.96 V at tt
XMcascode_main_foot cascode_main_source cascode_main_source cascode_main_trim vss sky130_fd_pr__nfet_g5v0d10v5 w=75 l=1 nf=4 ad=10.875 as=16.3125 pd=76.16 ps=114.24
* main trim
XRcascode_main_trim cascode_main_trim vss vss sky130_fd_pr__res_high_po w=2.85 l=2.25
* driver CS drain 0.88 to 0.93 V at tt
XMcascode_drive_foot cascode_drive_source cascode_drive_source cascode_drive_trim vss sky130_fd_pr__nfet_g5v0d10v5 w=180 l=1 nf=9 ad=29 as=29 pd=202.9 ps=202.9
* driver trim
XRcascode_drive_trim cascode_drive_trim vss              vss sky130_fd_pr__res_high_po w=2.85 l=3.13
* Aux trim at its shortest. The lower cascode gate keeps the cut-off aux
* drain, and with it the aux gate-to-drain voltage, well inside the
* nfet_01v8 rating at ff_hot.
XRcascode_aux_trim   cascode_aux_source cascode_aux_foot vss sky130_fd_pr__res_high_po w=2.85 l=0.51
* aux CS drain near 1.0 V at its class-C current
XMcascode_aux_foot  cascode_aux_foot cascode_aux_foot vss                vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
* small against 5 kohm
XMcascode_aux_short cascode_aux_foot low_range        cascode_aux_bypass vss sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1  ad=1.16 as=1.16 pd=8.58   ps=8.58
* keeps vcas_aux above 1.1 V at ff in low range
XRcascode_aux_bypass cascode_aux_bypass vss vss sky130_fd_pr__res_high_po w=1.41 l=6.03

* ----------------------------------------------------------------------------
* Aux gate ladder
* ----------------------------------------------------------------------------
* small against the ladder
XMaux_connect vg_main high_range aux_top vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 27 uA for settling. The ladder ends on ladder_foot, held near 0.26 V
* by its own current copy, not on vss, so vg_aux moves by only 0.65 of
* vg_main across process. The aux stage then turns on late enough at ss_cold
* for IMD3 at 6 dBm, and early enough at ff_cold that the main stage's gain
* droop stays 0.4 dB short of the 1 dB compression point with every winding
* 10 % high. A tap of 0.61 let that droop reach 0.93 dB, 0.55 reach 1.1 dB
* at nominal windings, and a plain tap to vss cut P1dB to 11 dBm.
XRaux_upper aux_top vg_aux      vss sky130_fd_pr__res_high_po w=1.41 l=32.3
XRaux_lower vg_aux  ladder_foot vss sky130_fd_pr__res_high_po w=1.41 l=59.9
* about 20 uA, a copy of XMfoot_main
XMladder_foot ladder_foot mirror_cascode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=41.45 ps=49.74
XRladder_foot ladder_foot vss            vss sky130_fd_pr__res_high_po w=2.85 l=48
* small, and in the low range it sinks the ladder foot current
XMaux_ground vg_aux low_range vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
* about 9 pF on each diode node
XCvg_main_1   vg_main   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvg_main_2   vg_main   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvg_main_3   vg_main   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvg_main_4   vg_main   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvg_main_5   vg_main   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvtail_1     vtail     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvtail_2     vtail     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvtail_3     vtail     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvtail_4     vtail     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvtail_5     vtail     vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvg_drv_1    vg_drv    vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvg_drv_2    vg_drv    vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvg_drv_3    vg_drv    vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvg_drv_4    vg_drv    vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvg_drv_5    vg_drv    vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* the aux stage input caps add about 8 pF
XCvg_aux_1    vg_aux    vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCvcas_main_1 vcas_main vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCvcas_drv_1  vcas_drv  vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCvcas_aux_1  vcas_aux  vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends ustra_bias
