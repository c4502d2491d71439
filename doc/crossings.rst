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

The figures below come from ``make crossings`` run on 2026-12-22 on a copy
of the tree at the commit that set the auxiliary cascode trim, with the
driver, main and auxiliary stages and the replica simulated from their
extracted layout and the coils, bias generator and vdd decoupling from the
schematic, with no mismatch. The drive sweep then ran 20 cycles a step
with the last 10 measured, before it was cut to 12 and 6, and the crossings
were not run again with the shorter steps. The high-range drive sweep gives
the first table.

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
     - 21.0
     - 19.4
     - 18.9
     - 23.5
   * - Output P1dB (dBm)
     - at least 13
     - 17.0
     - 14.4
     - 14.1
     - 16.7
   * - PAE at P1dB (%)
     - at least 12
     - 37.7
     - 28.7
     - 27.5
     - 36.4
   * - Largest nfet_01v8 terminal voltage (V)
     - at most 1.8
     - 1.555
     - 1.503
     - 1.627
     - 1.468
   * - Largest g5v0d10v5 gate voltage (V)
     - at most 5.5
     - 3.69
     - 3.77
     - 3.53
     - 3.92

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
     - 11.0
     - 11.8
     - 11.6
     - 11.2
   * - Auxiliary mean current (mA)
     - at most 0.1
     - 0.0017
     - 0.022
     - 0.018
     - 0.0012
   * - Largest nfet_01v8 terminal voltage (V)
     - at most 1.8
     - 1.425
     - 1.293
     - 1.523
     - 1.336

The quiescent, stability and common-mode kick benches give the third table,
as the worst of both ranges.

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
     - 10.3
     - 15.6
     - 14.7
     - 11.1
   * - Bias error 1 us after power-up (mV)
     - at most 10
     - 0.25
     - 0.12
     - 0.12
     - 0.27
   * - Bias error 1 us after RANGE flips (mV)
     - at most 10
     - 0.26
     - 0.14
     - 0.11
     - 0.25
   * - Auxiliary idle current, low range (uA)
     - at most 10
     - 0.008
     - 0.018
     - 0.011
     - 0.006
   * - Least Rollett K
     - at least 1
     - 4886
     - 4965
     - 6153
     - 3301
   * - Largest magnitude of delta
     - at most 1
     - 0.133
     - 0.122
     - 0.122
     - 0.135
   * - Common-mode decay (dB)
     - at least 20
     - 61
     - 58
     - 56
     - 67

The function bench, which starts every corner from a supply ramp, gives
the output power at -10 dBm available input in the last table. The function
rows apply to the high range (at least 6 dBm). The low range was run too, and
is listed for reference.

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
     - 10.9
     - 8.7
     - 8.1
     - 12.9
   * - Low range
     -
     - 7.6
     - 5.4
     - 5.8
     - 7.9

Every row holds at every crossing. The one figure that leaves the design's
own margin is the largest nfet_01v8 voltage at ss_hot_rc_low in the high
range, 1.627 V, which keeps 0.173 V of the 0.2 V margin under the 1.8 V
rating. No block was mended for it, and it is left as a known margin.
