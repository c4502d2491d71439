.. ===========================================================================
.. design_review.rst  Ustra plan review findings and their coverage
.. ===========================================================================

Ustra design review
===================

1 Findings
----------

The plan was reviewed before any circuit work, and a second set of cases was
read from the plan and the specification later (N1 and N2). N3 was found in
simulation while the first transistor-level cut was brought up. The first
cut itself was then reviewed against the drawn core it must become (C1 to
C7), and the drawn and extracted core with its model and datasheet (D1 to
D7), and the plan to draw the whole IP but its windings (E1 to E5). Each
finding is listed with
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
     - Primary and secondary were set in the high-range drive sweep at tt.
       The coils bench misread the load as 54 ohm; each drain in fact saw
       about 108 ohm, and sees 103 ohm since D1 (see D2).
     - coils_load bench (prints r_drain_ohm) and own row coil_loss (at most
       1.2 dB); op1db_high at ss_hot on the extracted core.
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
     - Sweep of 19 steps of 20 cycles. On the first extraction (765 devices
       in the four leaves) it takes 331 s at tt against 17 s on the
       schematic, so the auxiliary-bias fault was aimed at the quiescent
       bench (13 s) instead of the sweep. With the model bench and its two
       faults the whole CI took 37.7 minutes, so the sweep was cut to 12
       cycles a step with the last 6 measured (op1db and PAE within 0.15 of
       the 20-cycle sweep at tt, ss_cold and ff_hot) and the model sweep to
       8 cycles a step. The whole CI then took 24.2 minutes on 8 cores
       (commit a5412b9, nothing else running).
     - CI wall time and each bench's time on the extraction in each closing
       note.
   * - N1
     - The low-range driver cannot swing the main gates enough for 6 dBm at
       slow corners with a resistively loaded interstage.
     - serious
     - Interstage load resistor switched out in the low range, so a tail of
       about 1.1 mA still gives the swing. The switches are nMOS g5v0d10v5
       behind DC blocks since D4.
     - pae_6dbm_low at ss_hot and ss_cold.
   * - N2
     - The auxiliary stage can conduct in the low range, and no row sees it.
     - serious
     - Auxiliary gate bias tied to vss in the low range, cascode gate lowered
       to about 1.2 V, and the low-range tail set so its bounded swing keeps
       the grounded gates below the ff threshold.
     - Own row aux_off_low (sweep bench, largest auxiliary step current of
       the low-range sweep since D7, at most 0.1 mA) at every corner, and own row
       aux_idle_low (quiescent bench), which catches the planted fault
       aux_bias_short.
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
   * - C1
     - Benches read device currents and unlabelled inner nets, which an
       extracted leaf renumbers or drops, so every sweep row would be void on
       the drawn core.
     - serious
     - The driver current comes from the interstage coil branches and the
       main-plus-auxiliary current from the primary branches, which stay
       schematic. The auxiliary stage returns through its own pin, vss_aux,
       joined to vss at the pad, where the testbench reads its current. The
       layout labels every inner net that a bench reads.
     - Every row of ustra.toml simulated on the extracted leaves in CI, and
       aux_bias_short caught by aux_idle_low.
   * - C2
     - The function bench stepped 4 ps through the whole bias settle, 129 s
       a run on the schematic and far longer on the extraction.
     - serious
     - The bias settles under a 10 ns step, and a bench source repeated every
       4 ps from the drive start forces the fine steps. 6.5 s on the
       schematic, 0.013 dB from the old deck at tt.
     - function and function_typ in CI; bench times in the closing note.
   * - C3
     - The low-range window was about 5 % of tail current wide between
       pae_6dbm_low at ss_hot and aux_off_low at ff_hot.
     - serious
     - The low-range tail copies the peaked cascode reference, and that
       mirror runs at L 2 um for settling, so the tail moves 15 % between
       ss_hot and ff_hot instead of 60 %. With the tail 10 % down at ss_hot
       and 10 % up at ff_hot both rows hold on the schematic (10.3 % and
       0.018 mA). Design-failure note on the low-range tail window.
     - Own rows pae_6dbm_low_mismatch and aux_off_low_mismatch (8 fixed-seed
       samples at tt), and the moved-tail runs recorded in that note.
   * - C4
     - Drain-to-source coupling of the cascode fingers can push the nfet_01v8
       stress past 1.8 V, and the margin was 0.146 V at ff_hot.
     - serious
     - 25 fF of coupling was put into the schematic as an estimate. The
       largest pair turned out to be the driver gate against the substrate,
       so the replica tail node was lowered to bring the driver gate bias
       down. Stiffer cascode decoupling was tried and dropped, because it
       broke bias settling. The layout collects the cascode drains at the
       finger ends on metal3 and metal4, and extracts 25.8 fF a side.
     - vmax_nfet_high and vmax_nfet_low on the extracted core at every
       corner; own rows vgate_g5v0d10v5_high and vgate_g5v0d10v5_low.
   * - C5
     - MIM capacitors above 30 by 30 um and resistors of other widths cannot
       be drawn by the kit's generators, and LVS would not see the resistor
       values.
     - serious
     - Every passive was rewritten as generator units in parallel. The
       101 ohm units are 0.51 um long, since the generator draws the body
       0.16 um short and 0.34 um fails Magic's rules.
     - lvs in core.toml; the block rows of core.toml print every resistor of
       the drawn leaves.
   * - C6
     - No on-chip supply decoupling, so a common-mode kick left vdd ringing
       through the bond wire.
     - serious
     - ustra_supply holds 87 pF, half of it damped by 101 ohm a unit. The
       stability and cm_kick benches carry a bond wire of 1 nH and 0.1 ohm
       on vdd and vss. Design-failure note on the package common mode.
     - cm_decay, k_high, k_low, delta_high and delta_low with the package
       model at every corner in both ranges.
   * - C7
     - IMD3 at 6 dBm total output has no margin on the transistors (-25.0
       dBc at ss_cold on the schematic), and the model will inherit it.
     - serious
     - A lower auxiliary tap and main current gave -29.8 dBc or better on
       the extracted core, but cut the output P1dB at ff_cold to 11.2 dBm,
       because a tap that is a fixed fraction of vg_main turns the
       auxiliary stage on late at fast corners. The auxiliary ladder now
       ends on its own foot node near 0.26 V, so vg_aux moves by only 0.55
       of vg_main across process. The model fitted to the extracted core
       gives -28.9 dBc or better at every corner, the transistor two-tone
       bench on the extracted core -28.5 dBc or better, and the output P1dB
       at ff_cold stays near 16 dBm. Design-failure note on the cancellation
       bias.
     - ``make imd3`` (transistor two-tone bench, recorded in the record of
       the transistor two-tone runs); imd3_high from the model in CI.
   * - D1
     - Each half of a centre-tapped winding carried wL/10 while the halves
       were coupled at 0.6, so the interstage coil and the primary had a
       differential Q of 16, not 10 (11.3 + j181.5 ohm at 2.44 GHz).
     - serious
     - Each half carries wL(1+k)/10. The transformer loss rose from 0.87 to
       1.17 dB, the gain at ss_hot fell from 18.75 to 16.90 dB, the P1dB at
       ss_cold from 14.89 to 13.77 dBm and the low-range PAE at 6 dBm at
       ss_hot to 4.2 %. The secondary was retuned (3.1 nH, 1.2 pF), the
       low-range tail raised 15 %, the interstage coil re-centred (D3) and
       the auxiliary tap raised for ff_cold. Design-failure notes on the
       coils at a Q of 16 and on the ff_cold gain droop.
     - Own rows q_interstage, q_primary and q_secondary (coils bench, 9.9 to
       10.1) and coil_loss; every row of ustra.toml on the extraction.
   * - D2
     - The coils bench took a quarter of the differential impedance as the
       per-drain load and printed 54 ohm where each drain saw 108 ohm.
     - moderate
     - The bench prints half the differential impedance. Each drain now sees
       103 ohm in parallel at tt (94 ohm at ss, 115 ohm at ff, with the MIM
       corner), tuned by 1.08 pF, against the plan's 80 to 85 ohm: 26.4 +
       j45.0 ohm at tt, and 100 ohm with 1.08 pF by hand from the ideal
       windings and a 1.2 pF capacitor. The higher load keeps the low-range
       PAE, the tightest row, and costs Psat. At ss_hot the sweep saturates
       at about 16.8 dBm, which with 1.11 dB of transformer loss and 94 ohm
       means an effective knee near 0.6 V, under the 0.95 V budgeted, so
       P1dB there is set by the drive and the auxiliary turn-on, not by the
       knee.
     - coils bench (r_drain_ohm, c_tune_ff), checked by hand once at tt;
       op1db_high at ss_hot.
   * - D3
     - The low range worked only on the extraction, and an integrated coil
       is known to about 10 %, which moves the interstage resonance by about
       5 %.
     - serious
     - The interstage admittance bench shows that extraction adds about
       180 fF a side, so on the schematic the interstage resonated at
       2.79 GHz instead of 2.41 GHz. The coil is now centred 2 to 3 % under
       2.44 GHz, so that windings 10 % low or high detune it about equally,
       and the low-range tail was raised 15 %. Design-failure note on the
       low-range interstage against the coils' spread.
     - Own rows pae_6dbm_low_coil_low and pae_6dbm_low_coil_high (spot
       bench, every winding 10 % low or high, every corner);
       ``make interstage`` in both views; the high-range sweep with every
       winding 10 % low and high at ss_cold and ff_hot in ``make
       crossings``, recorded in the record of the crossing corners.
   * - D4
     - The pMOS load switches of the driver, open in the low range, let
       their drains follow the driver drains above vdd and forward-biased
       them against their n-well by up to 0.45 V.
     - serious
     - Each load half is a MIM block, the resistor and an nMOS g5v0d10v5
       switch to vss, with a keeper to vdd that holds the open switch's
       drain at vdd. No diffusion is DC-coupled to the driver drains.
       Design-failure note on the load switch junctions.
     - Own rows vfwd_junction_high and vfwd_junction_low (sweep bench, every
       junction of the drawn devices and the switches at most 0.3 V forward,
       every corner); the driver_keeper row of core.toml.
   * - D5
     - bias_taps_swapped cannot be caught, because the main and auxiliary
       stages differ only in their net names.
     - moderate
     - bias_taps_swapped stays in as a listed miss. A slip that LVS cannot
       see is planted: the upper resistor of the auxiliary ladder written at
       w = 2.85 instead of 1.41.
     - Planted fault aux_ladder_width, aimed at imd3_high. Not caught:
       the model reads -25.22 dBc at ss_cold with it, 0.22 dB inside the
       limit; on taps of 0.61, 0.63 and 0.65 it read -25.11 to -25.18 dBc,
       so it stays a listed miss in signoff/pending and the design is not
       changed to catch it (record of the complex-envelope model,
       section 7).
   * - D6
     - model_error only tested the table's interpolation, and the low-range
       model read 0.2 to 1.0 dB below settled transistor runs at small
       signal, because the first steps of the fit sweep had not settled.
     - moderate
     - The fit sweep has a lead-in step and 10 cycles a step. Separate CW
       transistor runs off the fit grid check the model at 6 dB below the
       P1dB drive in the high range, and at -19 dBm and near 6 dBm output in
       the low range, with the phase error printed beside each. A slower
       bias drift of about 70 ns is still unsettled and costs up to about
       0.3 dB at small signal in the low range (record of the
       complex-envelope model).
     - Own rows model_error_backoff, model_error_small_low and
       model_error_6dbm_low at every corner.
   * - D7
     - aux_off_low averaged the auxiliary current over all 19 steps, which
       diluted conduction at the top step up to 19 times.
     - minor
     - The row takes the largest mean over the measured cycles of one step
       (i_aux_peak_ma of the sweep measurement).
     - aux_off_low and aux_off_low_mismatch.
   * - E1
     - A third range from bias alone cannot reach 6 % PAE at 0 dBm with
       108 ohm per drain and a transformer loss of 1.17 dB.
     - serious
     - No third range is built. It waits for a switched output network or
       tap with the integrated transformer.
     - Nothing is built to cover yet.
   * - E2
     - The circuit faults patched the stage instance lines of
       spice/ustra.spice, which moved into the drawn ustra_core, where a
       schematic-only patch breaks LVS or leaves the extraction unchanged.
     - serious
     - Each circuit fault patches the instance line of
       spice/ustra_core.spice and the matching feed line of the assembly in
       layout/core.tcl (aux_ladder_width the resistor in spice/ustra_bias.spice
       and in the bias generator's drawing), rebuilt by make extracted.
     - The faults of ustra.toml on the assembled core: aux_bias_short,
       main_bias_on_aux and bias_taps_swapped_low_range caught;
       bias_taps_swapped and aux_ladder_width listed misses. The
       ladder-width patch is caught in core.toml by bias_vg_aux_high.
   * - E3
     - In one flat extraction every guard ring meets the substrate, which
       shorts vss_aux to vss.
     - serious
     - The auxiliary stage and its rings stand on their own substrate region
       (isosub, layer 81/53), with capacitance-only extraction, and vss_aux
       is its own pin in the LEF.
     - lvs of ustra_core; own row aux_current_split of ustra_core.toml, the
       auxiliary idle current at vss_aux in the high range over that of the
       leaf extraction (0.990 to 1.010 over the corners, CI run at a58051b).
   * - E4
     - The replica was a child of ustra_bias but is drawn beside the main
       array, so no configuration could hold the planned hierarchy.
     - serious
     - ustra_replica is an instance of ustra_core, with ports on ustra_bias
       for its nets. core.toml lists the leaves only, and
       signoff/ustra_core.toml includes the locked ustra_core.limits.toml
       and lists ustra_core alone with its LEF.
     - lvs, lef and lock of ustra_core.toml; lvs of every leaf in core.toml.
   * - E5
     - CI time: the finger-by-finger extraction of the assembled core ran
       every bench about 1.8 times slower, about 45 minutes of CI.
     - serious
     - The benches simulate the extraction with the equal fingers of each
       transistor merged into one instance (design-failure note on the
       simulation time of the assembled core). No row moved to another
       bench.
     - The CI wall time in the closing note.
   * - S1
     - A 10 ns vdd edge or +11 dBm available takes nfet_01v8 devices past
       1.8 V, unbounded in the documents.
     - moderate
     - Datasheet and README conditions: vdd edges 1 us or slower, at most
       +5 dBm available.
     - Not simulated by any bench.

2 Changes since the plan
------------------------

The first transistor-level cut changed the plan in the ways listed below.
The review of the first cut (C1 to C7) read these changes with the rest of
the netlists and benches.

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

The repairs of C1 to C7 changed the design again in the ways listed below.
They have not had a review of their own.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason
   * - Auxiliary stage on its own ground pin, vss_aux, joined to vss at the
       pad
     - C1: the auxiliary current alone is read there on the extracted core.
       Bonded apart, the grounds let the high range oscillate (C6).
   * - ustra_supply, 87 pF of vdd decoupling, half damped
     - C6.
   * - Replica tail node 0.25 V instead of 0.32 V
     - C4: the driver gate, not a common-source drain, set the stress figure.
   * - Low-range tail from the peaked cascode reference, every copy of that
       mirror at L 2 um, about 1.4 mA at tt
     - C3, and the extracted low-range gain at ss_hot.
   * - Auxiliary cascode trim at its shortest, vcas_aux about 40 mV lower
     - C4 again: a tried C7 bias deepened the auxiliary gate trough past the
       stress margin at ff_hot. The trim was kept with the first cut's bias.
   * - Interstage coil 3.7 nH instead of 4.12 nH
     - Re-centred on the extracted capacitance of the drawn core.
   * - Auxiliary gate ladder on its own foot node (XMladder_foot, about
       20 uA, into XRladder_foot), tap 0.55
     - C7: the fixed-fraction tap could not serve ss_cold and ff_cold at
       once.

The model, its bench and the planted faults differ from the plan in the ways
listed below. They have not had a review of their own.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason
   * - Model sweep of 14 steps of 2 dB from -20 dBm, 8 cycles a step, and
       a CW check of 24 cycles
     - R8: about 2.5 minutes a corner on the extracted core instead of 5.
       Against a sweep of 10 cycles from -22 dBm, IMD3 moved by 0.05 dB or
       less at tt and ss_cold and by 0.5 dB at ff_cold, and the model error
       by about 0.01 dB.
   * - Planted fault main_bias_on_aux added beside bias_taps_swapped
     - The main and auxiliary stages are the same circuit, so exchanging
       their gate biases only exchanges their names in the high range and
       moves no model figure past its limit. bias_taps_swapped stays in as
       a listed miss, and main_bias_on_aux (both stages class C) is the
       circuit fault that moves the model.
   * - Planted fault bias_taps_swapped_low_range: the same patch aimed at
       aux_idle_low
     - In the low range the exchange turns the auxiliary stage on at idle
       (1165 uA against 10 uA at tt on the extracted core), so the slip is
       caught by a circuit row; the entry aimed at imd3_high stays a listed
       miss.

The repairs of D1 to D7 changed the design in the ways listed below. They
have not had a review of their own.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason
   * - Winding loss wL(1+k)/10 on each half; interstage 3.8 nH, primary
       halves 1.68 nH, secondary 3.1 nH with a 24.2 um MIM
     - D1, D2 and D3: a Q of 10 on each winding, about 103 ohm per drain at
       tt, and the interstage resonance 2 to 3 % under 2.44 GHz.
   * - Driver load halves: MIM block, resistor, nMOS g5v0d10v5 switch to
       vss, keeper to vdd; the switch gate is load_on
     - D4: no diffusion DC-coupled to the driver drains.
   * - Low-range tail, driver finger feed and foot resistor scaled by 1.15
       (about 1.6 mA of tail at tt)
     - D1 and D3: the low range reaches 6 dBm at ss_hot with every winding
       10 % low. A raise of 20 % turned the grounded auxiliary stage on at
       the top of the low-range sweep at two crossing corners (record of
       the crossing corners).
   * - Auxiliary ladder tap 0.65 instead of 0.55
     - D1: the gain droop at ff_cold stays 0.44 dB inside the compression
       criterion with every winding 10 % high; a tap of 0.61 left 0.07 dB
       there (design-failure note on the ff_cold gain droop).
   * - Model fit sweep with a lead-in step and 10 cycles a step, and
       off-grid CW checks
     - D6.

The drawing of the whole IP but its windings changed the design in the ways
listed below. They have not had a review of their own.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Reason
   * - ustra_core holds the driver, both stages, the bias generator, the
       replica and the supply bank, drawn and assembled in layout/core.tcl;
       ustra is ustra_core plus ustra_coils
     - E4, and every figure now holds the wiring between the blocks.
   * - The estimated wire loads of ustra.spice and ustra_supply.spice are
       gone
     - The drawn wiring replaces them.
   * - Interstage 3.71 nH, primary halves 1.75 nH
     - Re-centred on the assembled extraction (design-failure note on the
       wiring of the assembled core against the interstage).
   * - The replica stands west of ustra_main, level with its common-source
       row
     - No room beside the array inside the stage outline (design-failure
       note on the replica beside the main array).
   * - The sweep measurement reports each block current at P1dB
     - The datasheet's estimate of the ground-path IR drop.

