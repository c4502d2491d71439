.. ===========================================================================
.. design_review.rst  Ustra plan review findings and their coverage
.. ===========================================================================

Ustra design review
===================

1 Findings
----------

The plan was reviewed before any circuit work, and a second set of cases was
read from the plan and the specification later (N1 and N2). N3 was found in
simulation while the first transistor-level cut was brought up. Each finding is listed with
the case that fails, its severity, what was changed and the row or run that
covers it. A run named here is a ``signoff run signoff/ustra.toml`` row in CI
unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A RANGE decoder in nfet_01v8 on vccd puts 1.98 V across nfet_01v8
       terminals at ff, and a 1.62 V switch gate barely turns on at ss cold.
     - serious
     - Level shifter, decoder and switches are g5v0d10v5. nfet_01v8 is used
       only in the common-source pairs, the driver tail and ustra_replica.
     - vmax_nfet_high and vmax_nfet_low at every corner; quiescent bench
       prints each bias node in both ranges.
   * - R2
     - Power-stage gate-to-drain stress at +5 dBm drive, with nothing bounding
       the gate swing.
     - serious
     - The driver tail current bounds the interstage swing in both ranges.
       Each stage has its own cascode gate. The auxiliary gate is tied to vss
       in the low range.
     - vmax_nfet_high and vmax_nfet_low at +5 dBm at every corner.
   * - R3
     - A cascode gate taken from a resistive drop moves 0.17 V from 3.0 V to
       3.6 V.
     - serious
     - Cascode gates come from diode-connected g5v0d10v5 cascode replicas on
       feet of the same device, fed by a mirrored current that has a peaking
       stage to flatten its vdd dependence.
     - quiescent bench prints every cascode gate and common-source drain;
       the shift from 3.0 V to 3.6 V was simulated once outside CI (at most
       17 mV, bias generator alone).
   * - R4
     - Low-range PAE at 6 dBm output falls below 8 % at ff and 3.6 V.
     - serious
     - Main stage near class B in the low range, driver tail cut to about
       1.1 mA, and the interstage load resistor switched out so the coil
       alone loads the driver.
     - pae_6dbm_low at every corner; the sweep prints the current of each
       block at 6 dBm output.
   * - R5
     - An untuned transformer secondary loses at least 1.56 dB.
     - serious
     - The secondary is tuned by a series cap_mim_m3_1.
     - op1db_high and pae_p1db_high at every corner.
   * - R6
     - A load of 100 ohm per drain with the knee at ss hot fails the P1dB
       floor.
     - moderate
     - Primary and secondary set from the high-range drive sweep at tt; the
       load per drain was not measured on its own.
     - op1db_high at ss_hot; finished when the core is extracted.
   * - R7
     - Common-mode resonance of the centre-tapped windings is invisible to K
       through the ideal balun.
     - serious
     - Input termination and interstage load are split into halves returned
       to decoupled midpoints.
     - Own row cm_decay (cm_kick bench) in both ranges at every corner.
   * - R8
     - CI time on an extracted core with every finger a device.
     - serious
     - Sweep of 19 steps of 20 cycles; extracted sweep time to be measured at
       first extraction.
     - CI wall time in each closing note; finished when the core is drawn.
   * - N1
     - The low-range driver cannot swing the main gates enough for 6 dBm at
       slow corners with a resistively loaded interstage.
     - serious
     - Interstage load resistor switched out in the low range by pMOS
       g5v0d10v5 switches, so a tail of about 1.1 mA still gives the swing.
     - pae_6dbm_low at ss_hot and ss_cold.
   * - N2
     - The auxiliary stage can conduct in the low range, and no row sees it.
     - serious
     - Auxiliary gate bias tied to vss in the low range, cascode gate lowered
       to about 1.2 V, and the low-range tail set so its bounded swing keeps
       the grounded gates below the ff threshold.
     - Own row aux_off_low (sweep bench, mean auxiliary current over the whole
       low-range sweep, at most 0.1 mA) at every corner, and the planted
       fault aux_bias_short, which it catches.
   * - N3
     - Cascode gates charge their decoupling from feeds of a few microamperes
       and were not settled 1 us after power-up, most of all in the low range
       at ss_cold. The function bench read nothing at ss_cold.
     - serious
     - Main and driver cascode feeds no longer switch with the range, the
       auxiliary cascode replica runs at three times its current, and the
       bias-side decoupling was halved.
     - Own rows bias_settle and range_settle (quiescent bench, every gate and
       cascode bias within 10 mV 1 us after the supply ramp and 1 us after
       RANGE flips) at every corner from both ranges, and the function rows.

2 Changes since the plan
------------------------

The first transistor-level cut changed the plan in the ways listed below.
These changes have not yet had a review of their own.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason
   * - Main stage quiescent current 8 mA in the high range, not 16 mA
     - In the sizing sweeps at tt, with ideal bias sources, lowering the main
       gate bias from 0.85 V (about 13 mA) to 0.80 V (about 8 mA) raised P1dB
       from 16.8 dBm to 17.7 dBm, because the auxiliary stage then holds the
       gain up to a higher drive.
   * - Interstage load switched out in the low range
     - N1: a small low-range tail must still swing the main gates.
   * - Main and driver cascode feeds fixed across the ranges
     - N3: the low-range feeds charged the cascode decoupling in about 4 us.
   * - Driver tail 192 um at L = 0.5 um
     - A lower saturation voltage lets the driver gate bias stay under
       1.3 V at tt, so the +5 dBm input swing keeps the pair below 1.8 V.
