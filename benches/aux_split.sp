* Ustra assembled core, auxiliary stage current against the leaf extraction

* ============================================================================
* aux_split.sp  High-range idle current of the auxiliary stage
* ============================================================================

.include spice/ustra.spice
.include spice/ustra_coils.spice

.param vccd=1.8

* ---------------------------------------------------------------------------
* Supplies ramp up in 1 us, high range
* ---------------------------------------------------------------------------
vvdd     vdd      0 pwl(0 0 1u {vdd})
vvccd    vccd     0 pwl(0 0 1u {vccd})
vrange   range    0 pwl(0 0 1u {vccd})
vvss     vss      0 0
vvss_aux vss_aux  0 0

* ---------------------------------------------------------------------------
* Idle auxiliary current of the leaf extraction, uA
* ---------------------------------------------------------------------------
* From the quiescent bench in the high range on commit a7b87c2, where the
* driver, both stages and the replica were extracted as separate leaves and
* the bias generator and supply bank were schematic. The class-C stage idles
* below threshold, so its current moves steeply with vg_aux. The corner is
* told by the supply and the temperature.
bleaf    leaf     0 v = {vdd} < 3.2 ? (temper > 50 ? 372.83 : 41.10) : ({vdd} > 3.5 ? (temper > 50 ? 1089.48 : 164.01) : 294.95)

* ---------------------------------------------------------------------------
* Device under test, inputs terminated, output loaded
* ---------------------------------------------------------------------------
rsrc_p  rfin_p 0 50
rsrc_n  rfin_n 0 50
xdut    rfin_p rfin_n rfout range vdd vccd vss vss_aux ustra
rload   rfout 0 50

.tran 10n 4u uic
.save i(vvss) i(vvss_aux) v(leaf)

.control
set num_threads=1
run
meas tran iaux_avg avg i(vvss_aux) from=3u to=4u
meas tran ivss_avg avg i(vvss) from=3u to=4u
meas tran leaf_ua find v(leaf) at=3u
let iaux_ua = 1e6*iaux_avg
let ivss_ma = 1e3*ivss_avg
let aux_ratio = iaux_ua/leaf_ua
print iaux_ua ivss_ma leaf_ua aux_ratio
.endc

.end
