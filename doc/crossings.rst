.. ===========================================================================
.. crossings.rst  Ustra at the crossing corners
.. ===========================================================================

Ustra at the crossing corners
=============================

1 Corners
---------

The locked limits pair slow process with 3.0 V and high resistors and
capacitors, and fast process with 3.6 V and low ones. The specification's
ranges also allow the crossings listed below, which sweeps/crossings.toml
holds and ``make crossings`` runs, each bench once at each corner in both
ranges. Nothing there gates CI.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 22

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - high
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 85 C
     - low
   * - ss_hot_rc_low
     - ss
     - 3.0 V
     - 85 C
     - low
   * - ff_cold_rc_high
     - ff
     - 3.6 V
     - -40 C
     - high

2 Results
---------

The figures below come from ``make crossings CORES=2``, run as the first
command on a fresh clone of the tree at commit 1eeaae4 on 2026-12-22 (coils
at a Q of 10, nMOS load switches, low-range tail raised 20 %, auxiliary tap
0.61), with the driver, main and auxiliary stages and the replica simulated
from their extracted layout and the coils, bias generator and vdd decoupling
from the schematic, with no mismatch. The run took 24 minutes on two cores
while other runs shared the machine. The high-range drive sweep gives the
first table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

The low-range drive sweep gives the second table.

   * - High range
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - Gain (dB)
     - at least 16
     - 20.2
     - 18.3
     - 17.8
     - 22.4
   * - Output P1dB (dBm)
     - at least 13
     - 17.3
     - 15.7
     - 15.5
     - 17.0
   * - PAE at P1dB (%)
     - at least 12
     - 35.4
     - 31.3
     - 30.0
     - 34.3
   * - Largest nfet_01v8 terminal voltage (V)
     - at most 1.8
     - 1.570
     - 1.483
     - 1.581
     - 1.464
   * - Largest g5v0d10v5 gate voltage (V)
     - at most 5.5
     - 3.76
     - 3.90
     - 3.67
     - 4.06
   * - Largest junction forward voltage (V)
     - at most 0.3
     - 0.083
     - 0.155
     - 0.172
     - 0.074

The quiescent, stability and common-mode kick benches give the third table,
as the worst of both ranges unless the figure names its range.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

The function bench, which starts every corner from a supply ramp, gives
the output power at -10 dBm available input in the fourth table. The
function rows apply to the high range (at least 6 dBm). The low range was
run too, and is listed for reference.

   * - Low range
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - PAE at 6 dBm output (%)
     - at least 8
     - 9.9
     - 10.9
     - 10.8
     - 10.2
   * - Auxiliary current, largest step (mA)
     - at most 0.1
     - 0.0003
     - 0.1009
     - 0.1282
     - 0.0002
   * - Largest nfet_01v8 terminal voltage (V)
     - at most 1.8
     - 1.438
     - 1.322
     - 1.552
     - 1.347
   * - Largest junction forward voltage (V)
     - at most 0.3
     - 0.000
     - 0.000
     - 0.000
     - 0.000

Every row holds at every crossing but one. The auxiliary stage's largest
step current in the low range reaches 0.128 mA at ss_hot_rc_low and
0.101 mA at ff_hot_3v0, over the 0.1 mA of aux_off_low. The raised
low-range tail swings the grounded auxiliary gates furthest at the top of
the drive, and at 85 C with low resistors or at 3.0 V they pass their
threshold there. At the five sign-off corners the same figure is at
most 0.072 mA (ff_hot). One attempt, lowering the auxiliary cascode gate in
the low range by 60 mV (XRcascode_aux_bypass 2 um instead of 6.03 um, a
scratch copy), left 0.124 mA and 0.095 mA. The case is listed in
signoff/pending (crossing_aux_off_low) and is not yet mended.

3 Windings 10 % low and high
----------------------------

The same ``make crossings`` run drove the high-range sweep at ss_cold and
ff_hot with every winding's inductance scaled by 0.9 and by 1.1 (lscale).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

Every row holds. The output P1dB at ss_cold falls to 13.8 dBm with the
windings 10 % high, 0.8 dB above its limit, where the interstage resonates
about 7 % under 2.44 GHz.
