Low-range interstage against the coils' spread
==============================================

The low range worked on the extracted core and not on the schematic. The
interstage admittance bench (benches/interstage_ac.sp, ``signoff sim
sweeps/ustra_sweeps.toml interstage_ac --at high_range=0``, with and
without ``--schematic``) explains the gap. It drives 1 A differentially into
the driver drains of the whole amplifier, into the main gates of a second
copy, and into each block alone, and prints each as a parallel R and C per
side. The runs below are at tt in the low range with the coils at Q of 10
and the first drawn driver.

.. list-table::
   :header-rows: 1

   * - Per side at 2.44 GHz
     - Schematic
     - Extracted core
   * - Driver output
     - 112 fF, 6.3 kohm
     - 146 fF, 3.8 kohm
   * - Main stage input
     - 231 fF, 2.6 kohm
     - 303 fF, 2.4 kohm
   * - Auxiliary stage input
     - 152 fF, 5.8 kohm
     - 225 fF, 7.2 kohm
   * - Interstage resonance
     - 2.79 GHz
     - 2.41 GHz

Extraction adds about 180 fF a side (36 %), most of it at the DC-block
plates and gate straps of the two power stages, and the coil had been
centred on the extraction. On the schematic the interstage therefore
resonates 350 MHz high, where its impedance is a fraction of its peak, and
the low-range gain collapses. The bias is the same in both views.

An integrated coil's inductance is known to about 10 %, which moves the
resonance by about 5 % either way. A fixed MIM across the interstage would
make the parasitic capacitance a smaller part of the tuning, but it cannot
help against the coil itself: the coil's own loss, at a Q of 10, already
sets most of the interstage loss, so a larger C and smaller L only lower the
impedance while the loaded Q stays near 6. By hand, a lower-Q load in the
low range (1.5 kohm a side) would cost about 2.4 dB of gate swing to save
about 0.6 dB at the detuned edge. The spread is therefore met by drive margin and by where the
resonance is centred.

The attempts are listed below. Each is a low-range run of the sweep bench
(or, in rows 5 to 7, the spot bench) on the extracted core, on a
scratch copy, with every winding's inductance scaled by lscale.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - PAE at 6 dBm, ss_hot, lscale 0.9
     - PAE at 6 dBm, ff_hot, lscale 0.9 / 1.0 / 1.1
     - Auxiliary current, ff_hot, largest step
   * - 1
     - Interstage 3.6 nH (resonance at 2.45 GHz), tail 20 % up
     - 6 dBm never reached (5.4 dBm)
     - 8.21 / 9.07 / 8.97 %
     - 0.033 mA
   * - 2
     - 3.7 nH, tail 20 % up
     - 5.3 %
     - 8.36 % / not run / not run
     - not run
   * - 3
     - 3.7 nH, tail 35 % up
     - 8.90 %
     - not run / 8.94 % / not run
     - 0.082 mA
   * - 4
     - 3.8 nH (resonance about 2 % low), tail 30 % up
     - 9.28 %
     - 8.41 / 8.93 / 8.75 %
     - 0.051 mA
   * - 5
     - As 4, load switches redrawn (note on the load switch junctions)
     - 9.85 %
     - 8.56 / 8.98 % / not run
     - 0.137 mA
   * - 6
     - As 5 with the tail 20 % up
     - 9.57 %
     - 8.56 / 9.10 % / not run
     - 0.072 mA
   * - 7
     - As 6 with the tail 15 % up, after the crossing corners
     - 9.22 %
     - 8.54 / 9.12 % / not run
     - 0.051 mA

The seventh attempt is the design. The sixth held every row at the five
corners, but turned the grounded auxiliary gates on past 0.1 mA at two
crossing corners (record of the crossing corners).

Centring the resonance 2 to 3 % low balances the two edges: a 10 % lower
coil moves it up by 5.4 % and lowers its impedance with its loss, while a
10 % higher coil moves it down by 4.7 % with a higher impedance. The redrawn
load switches removed a 3.8 kohm loss from each drain in the low range,
which gave back about 1 dB of gain, so a tail raise of 15 to 20 % suffices
and the 30 % raise of attempt 5 turned the grounded auxiliary gates on at
ff_hot (0.137 mA against the 0.1 mA of aux_off_low).

The rows pae_6dbm_low_coil_low and pae_6dbm_low_coil_high hold the low-range
PAE at 6 dBm with every winding 10 % low and 10 % high at every corner, on
the spot bench (benches/spot.sp), which runs seven 2 dB steps from -12 dBm
available, 12 cycles each, about a third of a sweep. In attempt 4 at ff_hot
with lscale 0.9 it read 8.409 % against 8.407 % from the whole sweep.

With the design as built, ``make interstage RANGE=low`` (run as the first
command on a fresh clone at commit 1eeaae4) reads the extracted interstage
at 2.36 to 2.39 GHz over the five corners and the schematic at 2.79 to
2.83 GHz. The schematic's estimated wire loads still leave out about 200 fF
a side (at tt the driver output reads 89 against 143 fF, the main input 231
against 303 fF and the auxiliary input 152 against 225 fF), so the low range
is judged on the extraction alone.

At commit 60d811a (attempt 7) the same spot bench read, at the corners
where the rows do not run, 9.64 and 9.90 % at tt, 10.49 and 10.38 % at
ss_cold, and 9.51 and 10.06 % at ff_cold, with every winding 10 % low and
10 % high. At ff_cold with the windings 10 % low the default window of seven
steps from -12 dBm starts above 6 dBm output, so that run started from
-18 dBm available.
