* ============================================================================
* ustra_supply.spice  On-chip vdd decoupling with series damping
* ============================================================================
* 48 units of 1.8 pF give 87 pF, which moves the bond-wire resonance of vdd
* down to about 540 MHz. Each unit carries its own 101 ohm res_high_po, so
* the bank has 2.1 ohm in series, close to the 3.4 ohm characteristic
* impedance of 1 nH against 87 pF, and the resonance is damped to a Q near 1.6.

.subckt ustra_supply_unit vdd vss
xcap    vdd mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xres    mid vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
.ends ustra_supply_unit

.subckt ustra_supply vdd vss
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
xunit25 vdd vss ustra_supply_unit
xunit26 vdd vss ustra_supply_unit
xunit27 vdd vss ustra_supply_unit
xunit28 vdd vss ustra_supply_unit
xunit29 vdd vss ustra_supply_unit
xunit30 vdd vss ustra_supply_unit
xunit31 vdd vss ustra_supply_unit
xunit32 vdd vss ustra_supply_unit
xunit33 vdd vss ustra_supply_unit
xunit34 vdd vss ustra_supply_unit
xunit35 vdd vss ustra_supply_unit
xunit36 vdd vss ustra_supply_unit
xunit37 vdd vss ustra_supply_unit
xunit38 vdd vss ustra_supply_unit
xunit39 vdd vss ustra_supply_unit
xunit40 vdd vss ustra_supply_unit
xunit41 vdd vss ustra_supply_unit
xunit42 vdd vss ustra_supply_unit
xunit43 vdd vss ustra_supply_unit
xunit44 vdd vss ustra_supply_unit
xunit45 vdd vss ustra_supply_unit
xunit46 vdd vss ustra_supply_unit
xunit47 vdd vss ustra_supply_unit
xunit48 vdd vss ustra_supply_unit

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_vdd  vdd vss 200f

.ends ustra_supply
