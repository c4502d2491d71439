Third-order cancellation bias and the P1dB cliff at ff_cold
===========================================================

The transistor two-tone IMD3 at 6 dBm total output had no margin under the
-25 dBc of imd3_high (-24.2 dBc at ss_cold on the schematic with the
interstage coil at 3.7 nH). A search on the schematic (record of the
transistor two-tone runs) found that a lower auxiliary gate tap and a lower
main current move the auxiliary turn-on above 6 dBm, and chose a tap of 0.61
of vg_main with the main stage at about 7 mA. On the extracted core that
bias gave -33.5 dBc at ss_cold and -29.8 dBc at ff_hot, and at least
-30.5 dBc at the four levels run at tt, ss_hot and ff_cold.

The whole sign-off run on the extracted core then failed op1db_high at
ff_cold, 11.2 dBm against 13 dBm. At ff_cold the driver and the main stage
lose about 1.3 dB of gain between -25 and -10 dBm available input, before the
auxiliary stage starts to conduct, and P1dB is taken where the gain first
falls 1 dB below the small-signal gain. The search had checked the sweep at
tt, ss_hot, ss_cold and ff_hot but not at ff_cold.

The attempts below are drive sweeps at ff_cold in the high range on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Auxiliary tap, main feed
     - Gain droop before turn-on
     - Output P1dB at ff_cold
   * - 1
     - 0.61, 70 um (about 7 mA)
     - 1.21 dB
     - 11.2 dBm
   * - 2
     - 0.64, 76 um
     - 1.2 dB
     - 11.2 dBm
   * - 3
     - 0.64, 82.4 um (about 8 mA)
     - 1.28 dB
     - 10.7 dBm
   * - 4
     - 0.67, 82.4 um
     - over 1 dB
     - 11.6 dBm
   * - 5
     - 0.70, 82.4 um
     - 0.85 dB
     - 16.4 dBm
   * - 6
     - 0.74, 82.4 um (the first cut)
     - 0.33 dB
     - 17.2 dBm

The fifth attempt meets the row but sits 0.15 dB from the cliff, so the
first cut's bias was kept (the sixth), with the shorter auxiliary cascode
trim. The transistor IMD3 margin stays open in the pending list. A fix must
flatten the gain before the auxiliary turn-on at ff_cold, for example a
driver with more linear range at fast and cold corners, before the tap can
be lowered.

The model fitted to the extracted core reads the same IMD3 as the
transistor two-tone bench within 0.12 dB at tt, ss_hot, ss_cold and ff_hot
(record of the transistor two-tone runs, section 7), so the model bench,
about 2.5 minutes a corner, can screen a new bias before the two-tone bench,
about 45 minutes a corner, confirms it.
