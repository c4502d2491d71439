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

The figures below come from ``make crossings CORES=8`` run on 2026-12-22 on
a clone of the tree at commit 4166bc6 (ladder-foot bias of the auxiliary
gate, drive sweep of 12 cycles a step with the last 6 measured), with the
driver, main and auxiliary stages and the replica simulated from their
extracted layout and the coils, bias generator and vdd decoupling from the
schematic, with no mismatch. The run took 6.6 minutes on 8 cores. The
high-range drive sweep gives the first table.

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
     - 21.7
     - 19.8
     - 19.5
     - 24.0
   * - Output P1dB (dBm)
     - at least 13
     - 17.2
     - 15.3
     - 15.0
     - 16.9
   * - PAE at P1dB (%)
     - at least 12
     - 37.5
     - 31.6
     - 30.0
     - 36.4
   * - Largest nfet_01v8 terminal voltage (V)
     - at most 1.8
     - 1.555
     - 1.465
     - 1.562
     - 1.450
   * - Largest g5v0d10v5 gate voltage (V)
     - at most 5.5
     - 3.68
     - 3.95
     - 3.74
     - 4.05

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
     - 10.9
     - 11.7
     - 11.6
     - 11.1
   * - Auxiliary mean current (mA)
     - at most 0.1
     - 0.0028
     - 0.022
     - 0.018
     - 0.0019
   * - Largest nfet_01v8 terminal voltage (V)
     - at most 1.8
     - 1.426
     - 1.302
     - 1.530
     - 1.336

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
     - 11.2
     - 17.2
     - 16.3
     - 12.0
   * - Bias error 1 us after power-up (mV)
     - at most 10
     - 0.11
     - 0.12
     - 0.13
     - 0.10
   * - Bias error 1 us after RANGE flips (mV)
     - at most 10
     - 0.12
     - 0.14
     - 0.12
     - 0.12
   * - Auxiliary idle current, low range (uA)
     - at most 10
     - 0.008
     - 0.019
     - 0.012
     - 0.006
   * - Auxiliary idle current, high range (uA), for reference
     -
     - 15
     - 361
     - 207
     - 25
   * - Least Rollett K
     - at least 1
     - 4814
     - 4969
     - 6154
     - 3265
   * - Largest magnitude of delta
     - at most 1
     - 0.133
     - 0.122
     - 0.121
     - 0.135
   * - Common-mode decay (dB)
     - at least 20
     - 61
     - 58
     - 56
     - 66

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
     - 11.7
     - 9.5
     - 8.9
     - 13.7
   * - Low range
     -
     - 7.6
     - 5.4
     - 5.8
     - 7.9

Every row holds at every crossing. Against the previous record (made before
the ladder-foot bias, with 20-cycle steps) the high-range gain rose by 0.4
to 0.7 dB and the output P1dB by 0.2 to 0.9 dB at the four crossings; the
cut to 12 cycles moved op1db by 0.02 dB or less at three sign-off corners,
so most of the change is the new auxiliary bias, but the two runs were not
separated further. The largest nfet_01v8 voltage at ss_hot_rc_low in the
high range fell from 1.627 V to 1.562 V, back within the design's 0.2 V
margin under the 1.8 V rating. The auxiliary stage's high-range idle
current reaches 361 uA at ff_hot_3v0, inside the 0.5 mA that the plan's
current budget allows it; no row limits it.
