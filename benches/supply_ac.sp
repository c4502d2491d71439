* Ustra supply bank alone, impedance between the die's vdd and vss

* ============================================================================
* supply_ac.sp  Supply bank impedance through the package
* ============================================================================

.include benches/bench_package.spice

* ---------------------------------------------------------------------------
* Package
* ---------------------------------------------------------------------------
* Node 0 is the board, which is ideal. The die's vdd and vss each reach it
* through one bond wire.
vvdd      vdd_board 0 {vdd}
xwire_vdd vdd       vdd_board bench_bondwire
xwire_vss vss       0         bench_bondwire

* ---------------------------------------------------------------------------
* Device under test, driven by 1 A between vdd and vss
* ---------------------------------------------------------------------------
xdut      vdd vss ustra_supply
itest     vss vdd dc 0 ac 1

.ac dec 1000 0.2e9 2e9
.save v(vdd) v(vss)

.control
set num_threads=1
run
let z_ohm = mag(v(vdd) - v(vss))
let zpeak_ohm = vecmax(z_ohm)
let fpeak_ghz = vecmax((z_ohm ge zpeak_ohm)*real(frequency))/1e9
print zpeak_ohm fpeak_ghz
.endc
