* ============================================================================
* ustra_supply.spice  On-chip vdd decoupling with series damping
* ============================================================================
* 48 MIM units of 1.8 pF give 87 pF, which moves the bond-wire resonance of
* vdd down to about 540 MHz. Half of them carry a 101 ohm res_high_po each,
* 4.2 ohm for the bank, which damps that resonance. The other half have no
* resistor, so vdd stays low-impedance near the 5 GHz common-mode resonance
* of the centre-tapped windings, where a damped bank alone let the high
* range oscillate at ff_cold.

.subckt ustra_supply_unit vdd vss
xcap    vdd mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xres    mid vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
.ends ustra_supply_unit

.subckt ustra_supply vdd vss

* ---------------------------------------------------------------------------
* Damped bank
* ---------------------------------------------------------------------------
xunit01 vdd vss ustra_supply_unit
xunit02 vdd vss ustra_supply_unit
xunit03 vdd vss ustra_supply_unit
xunit04 vdd vss ustra_supply_unit
xunit05 vdd vss ustra_supply_unit
xunit06 vdd vss ustra_supply_unit
xunit07 vdd vss ustra_supply_unit
xunit08 vdd vss ustra_supply_unit
xunit09 vdd vss ustra_supply_unit
xunit10 vdd vss ustra_supply_unit
xunit11 vdd vss ustra_supply_unit
xunit12 vdd vss ustra_supply_unit
xunit13 vdd vss ustra_supply_unit
xunit14 vdd vss ustra_supply_unit
xunit15 vdd vss ustra_supply_unit
xunit16 vdd vss ustra_supply_unit
xunit17 vdd vss ustra_supply_unit
xunit18 vdd vss ustra_supply_unit
xunit19 vdd vss ustra_supply_unit
xunit20 vdd vss ustra_supply_unit
xunit21 vdd vss ustra_supply_unit
xunit22 vdd vss ustra_supply_unit
xunit23 vdd vss ustra_supply_unit
xunit24 vdd vss ustra_supply_unit

* ---------------------------------------------------------------------------
* Plain bank
* ---------------------------------------------------------------------------
xcap01  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap02  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap03  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap04  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap05  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap06  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap07  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap08  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap09  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap10  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap11  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap12  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap13  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap14  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap15  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap16  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap17  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap18  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap19  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap20  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap21  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap22  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap23  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap24  vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ustra_supply
