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
first cut's bias was kept for a time (the sixth), with the shorter auxiliary
cascode trim, and the transistor IMD3 margin stayed open.

The cause lies in how vg_aux follows vg_main. With the ladder to vss, vg_aux
is a fixed fraction of vg_main, so it falls with vg_main at fast corners and
the auxiliary stage turns on late there, while at slow corners it rises
with vg_main and turns on early. A tap that suits ss_cold is therefore too
low for ff_cold. The fix ends the ladder on its own foot node, held near
0.26 V by a copy of the cascode reference current into a resistor, so that
vg_aux moves by only 0.55 of vg_main. The attempts below were screened with
the model bench (IMD3 at 6 dBm, about 2.5 minutes a corner) and the drive
sweep at ff_cold, both on the extracted core. The model reads the same IMD3
as the transistor two-tone bench within 0.12 dB at four corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ladder
     - Worst model IMD3 at 6 dBm
     - Output P1dB at ff_cold
   * - 7
     - to the driver replica's tail node, tap 0.63
     - -27.0 dBc at ss_cold
     - 17.2 dBm
   * - 8
     - the same, tap 0.58
     - -28.5 dBc at ss_cold
     - 16.8 dBm
   * - 9
     - the same, tap 0.55
     - -28.7 dBc at tt
     - 16.5 dBm
   * - 10
     - to its own foot node, tap 0.55
     - -28.9 dBc at tt
     - 15.8 dBm

Attempts 7 to 9 also raised the driver replica's tail node from 0.22 V to
0.26 V, because the ladder current flowed into it, which moves the driver
bias. The tenth keeps that node where it was and is the bias now used
(XRaux_upper, XRaux_lower, XMladder_foot and XRladder_foot in ustra_bias).
