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

The figures below come from ``make crossings CORES=8``, run in the working
tree at commit 1fdbb8b on 2026-12-23 (the assembled core, its windings
re-centred at 3.71 nH and 1.75 nH), with every block but the windings
simulated from the merged extraction of ustra_core and the coils from the
schematic, with no mismatch. The run took 2.9 minutes on eight cores with
nothing else running. The high-range drive sweep gives the first table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - High range
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - Gain (dB)
     - at least 16
     - 20.1
     - 18.4
     - 17.8
     - 22.3
   * - Output P1dB (dBm)
     - at least 13
     - 17.3
     - 15.6
     - 15.5
     - 17.2
   * - PAE at P1dB (%)
     - at least 12
     - 35.7
     - 31.2
     - 30.1
     - 35.4
   * - Largest nfet_01v8 terminal voltage (V)
     - at most 1.8
     - 1.566
     - 1.479
     - 1.577
     - 1.461
   * - Largest g5v0d10v5 gate voltage (V)
     - at most 5.5
     - 3.77
     - 3.97
     - 3.74
     - 4.07
   * - Largest junction forward voltage (V)
     - at most 0.3
     - 0.080
     - 0.151
     - 0.166
     - 0.072

The low-range drive sweep gives the second table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Low range
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - PAE at 6 dBm output (%)
     - at least 8
     - 9.9
     - 11.2
     - 11.0
     - 10.2
   * - Auxiliary current, largest step (mA)
     - at most 0.1
     - 0.0003
     - 0.0601
     - 0.0610
     - 0.0002
   * - Largest nfet_01v8 terminal voltage (V)
     - at most 1.8
     - 1.437
     - 1.323
     - 1.551
     - 1.346
   * - Largest junction forward voltage (V)
     - at most 0.3
     - 0.000
     - 0.000
     - 0.000
     - 0.000

The quiescent, stability and common-mode kick benches give the third table,
as the worst of both ranges unless the figure names its range.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - High-range quiescent current (mA)
     - at most 45
     - 11.6
     - 18.0
     - 17.0
     - 12.4
   * - Bias error 1 us after power-up (mV)
     - at most 10
     - 0.14
     - 0.12
     - 0.12
     - 0.10
   * - Bias error 1 us after RANGE flips (mV)
     - at most 10
     - 0.09
     - 0.15
     - 0.12
     - 0.09
   * - Auxiliary idle current, low range (uA)
     - at most 10
     - 0.009
     - 0.019
     - 0.012
     - 0.007
   * - Auxiliary idle current, high range (uA), for reference
     -
     - 75
     - 809
     - 511
     - 110
   * - Least Rollett K
     - at least 1
     - 7384
     - 6451
     - 8107
     - 5014
   * - Largest magnitude of delta
     - at most 1
     - 0.126
     - 0.115
     - 0.114
     - 0.128
   * - Common-mode decay (dB)
     - at least 20
     - 59
     - 58
     - 56
     - 63

The function bench, which starts every corner from a supply ramp, gives
the output power at -10 dBm available input in the fourth table. The
function rows apply to the high range (at least 6 dBm). The low range was
run too, and is listed for reference.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Output at -10 dBm (dBm)
     - Limit
     - ss_cold_3v6
     - ff_hot_3v0
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - High range
     - at least 6
     - 10.4
     - 8.6
     - 7.8
     - 12.4
   * - Low range
     -
     - 6.3
     - 4.4
     - 4.8
     - 6.8

Every row holds at every crossing. The auxiliary stage's largest step
current in the low range comes closest, 0.061 mA at ss_hot_rc_low and
0.060 mA at ff_hot_3v0 against the 0.1 mA of aux_off_low: the low-range
tail swings the grounded auxiliary gates furthest at the top of the drive,
and at 85 C with low resistors or at 3.0 V they near their threshold there.
On the drawn leaves at commit 60d811a, with estimated wire loads, the same
figure read 0.088 mA at ss_hot_rc_low and 0.072 mA at ff_hot_3v0.
On the tree at commit 1eeaae4, with the low-range tail raised 20 %, the same
figure read 0.128 mA at ss_hot_rc_low and 0.101 mA at ff_hot_3v0. Four
attempts followed, each a low-range sweep at those two corners on a scratch
copy of the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Attempt
     - ss_hot_rc_low (mA)
     - ff_hot_3v0 (mA)
     - Cost
   * - 1: auxiliary cascode gate 60 mV lower in the low range
       (XRcascode_aux_bypass 2 um instead of 6.03 um)
     - 0.124
     - 0.095
     - none seen
   * - 2: auxiliary cascode gate switched to 0.27 to 0.39 V in the low
       range (a switch and 5 kohm in place of the bypass)
     - 0.0075
     - 0.0108
     - the auxiliary cascode's gate-to-drain voltage at ff_hot in the low
       range rose from 4.18 to 4.94 V (5.20 V with the gate at vss), and an
       auxiliary gate left on the main bias no longer drew idle current in
       the low range
   * - 3: XMtail_low alone 10 % up instead of 20 %
     - 0.057
     - 0.049
     - with every winding 10 % low at ss_hot the low range saturated at
       6.33 dBm, 8.54 % PAE at 6 dBm
   * - 4: tail, driver finger feed and foot resistor 15 % up
     - 0.088
     - 0.072
     - at ss_hot with every winding 10 % low, 9.22 % PAE at 6 dBm and
       6.97 dBm saturation, against 9.55 % at 20 %

Attempt 4 is the design. Attempt 2 was not kept: it costs 0.75 V of the
5.5 V gate rating in the low range, which a load mismatch would spend.

3 Windings 10 % low and high
----------------------------

The same ``make crossings`` run drove the high-range sweep at ss_cold and
ff_hot with every winding's inductance scaled by 0.9 and by 1.1 (lscale).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - High range
     - Limit
     - ss_cold, lscale 0.9
     - ss_cold, lscale 1.1
     - ff_hot, lscale 0.9
     - ff_hot, lscale 1.1
   * - Gain (dB)
     - at least 16
     - 17.5
     - 17.3
     - 19.6
     - 19.2
   * - Output P1dB (dBm)
     - at least 13
     - 15.1
     - 13.9
     - 17.6
     - 17.4
   * - PAE at P1dB (%)
     - at least 12
     - 33.1
     - 27.2
     - 33.9
     - 32.6
   * - Largest nfet_01v8 terminal voltage (V)
     - at most 1.8
     - 1.502
     - 1.502
     - 1.569
     - 1.569
   * - Largest g5v0d10v5 gate voltage (V)
     - at most 5.5
     - 3.07
     - 3.07
     - 4.82
     - 5.06
   * - Largest junction forward voltage (V)
     - at most 0.3
     - 0.078
     - 0.070
     - 0.160
     - 0.136

Every row holds. The output P1dB at ss_cold falls to 13.9 dBm with the
windings 10 % high, 0.9 dB above its limit, where the interstage resonates
about 7 % under 2.44 GHz, and the g5v0d10v5 gate voltage at ff_hot with the
windings 10 % high reaches 5.06 V against 5.5 V. The same sweep at ff_cold,
run apart on a scratch copy on the drawn leaves, is in the note on the
ff_cold gain droop.
