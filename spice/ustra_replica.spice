* ============================================================================
* ustra_replica.spice  Replica fingers of the power and driver stages
* ============================================================================

.subckt ustra_replica vss vg_main vtail vg_drv drive_foot vcas_main cascode_main_source
+ vcas_drv cascode_drive_source vcas_aux cascode_aux_source

* ----------------------------------------------------------------------------
* Main stage
* ----------------------------------------------------------------------------
* one of the 96 main fingers (both sides)
XMmain vg_main vg_main vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------
* driver CS finger at the real finger current
XMdriver_diode vg_drv     vg_drv drive_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* driver CS finger, holds the tail finger drain near the pair source
XMdriver_copy  vtail      vg_drv tail_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one of the 48 tail fingers
XMtail         tail_drain vtail  vss        vss sky130_fd_pr__nfet_01v8 w=4 l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Cascode replicas
* ----------------------------------------------------------------------------
* 1/160 of a main cascode side, wide for current at low range
XMcascode_main  vcas_main vcas_main cascode_main_source  vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1/96 of a driver cascode side
XMcascode_drive vcas_drv  vcas_drv  cascode_drive_source vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
* 1/160 of an aux cascode side, main high-range density
XMcascode_aux   vcas_aux  vcas_aux  cascode_aux_source   vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

.ends ustra_replica
