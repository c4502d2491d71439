Coils at a Q of 16
==================

Each half of the centre-tapped interstage coil and transformer primary
carried a series loss of wL/10, and the halves were coupled at k = 0.6. The
winding between its ends then has 2L(1+k) of inductance but only 2wL/10 of
loss, a Q of 16. An AC run of the two halves at 2.44 GHz read 11.3 + j181.5
ohm. Every margin of the drawn core rested on coils better than the
specified Q of 10. The coils bench also took a quarter of the differential
impedance as the per-drain load, so it printed 54 ohm where each drain saw
a parallel 104 ohm.

Each half now carries wL(1+k)/10, and the coils bench prints the Q of each
winding at its own ends (q_int, q_pri, q_sec, held between 9.9 and 10.1 by
own rows) and half the differential impedance as the drain load. With the
coils otherwise unchanged, the transformer loss rose from 0.87 dB to
1.17 dB, and the extracted high-range sweep (signoff sim of the sweep bench
at tt, ss_hot and ss_cold on the extracted core) fell as listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Coils at Q of 16 (CI run at 4166bc6)
     - Coils at Q of 10, first re-centring
   * - Gain at ss_hot
     - 18.75 dB
     - 16.90 dB
   * - Output P1dB at ss_cold
     - 14.89 dBm
     - 13.77 dBm

The low-range sweep at ss_hot on the same extraction read 4.8 dB of
small-signal gain, 6.3 dBm of saturated output and 4.2 % PAE at 6 dBm. The
interstage lost most, because its loss resistance fell by 37 % in both
ranges. In the low range the coil alone loads the driver, so the gate swing
for a given driver current fell by about 2.3 dB, and at ss_cold the high
range became driver-limited before the auxiliary stage could hold the gain.

The secondary was retuned first: 3.1 nH with a 24.2 um MIM (about 1.2 pF)
and a 1.68 nH primary half give each drain about 103 ohm at tt, 94 ohm at
ss_hot and 115 ohm at ff_hot, with 1.11 to 1.17 dB of loss against the
1.2 dB budget. A lower drain load would lose less in the transformer (about
1.08 dB at 80 ohm), but it would draw more current at 6 dBm output in the
low range, whose PAE is the tightest row. The low-range tail was then raised
by 20 % (about 1.7 mA at tt, with the driver finger feed and foot resistor
scaled alike; now 15 %, record of the crossing corners), which also raises
the high-range tail by about 7 %. The
interstage coil was re-centred after the load switches were redrawn (note on
the low-range coil spread), and the auxiliary ladder tap raised for ff_cold
(note on the ff_cold gain droop).
