.. ===========================================================================
.. imd3_transistors.rst  Two-tone IMD3 of the transistor design
.. ===========================================================================

Ustra two-tone IMD3 on the transistors
======================================

In the high range the class-AB main stage compresses as its drain current
swings past its quiescent value, and the class-C auxiliary stage expands as
it starts to conduct. Their third-order products meet in the combining
transformer and cancel in part. Where the cancellation falls is set by two
bias feeds in ustra_bias: the auxiliary gate ladder, which holds vg_aux at a
fixed fraction of vg_main, and the main-stage high-range feed XMmain_high.

The bias was searched on the schematic (section 3), and the chosen bias was
then run on the extracted core (section 5), both with no mismatch. That bias
was not kept, because it cut the output P1dB at ff_cold below its limit
(section 6). The row imd3_high (at most -25 dBc
at 6 dBm total output) is judged on the model, which is fitted to these
transistors and cannot do better than they do, so the transistors are held to
-28 dBc at every corner.

1 Testbench
-----------

benches/twotone.sp drives the amplifier with two equal tones and steps their
level. Its settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Setting
   * - Tones
     - 2437.5 MHz and 2442.5 MHz, equal amplitude, in antiphase at time 0
       so that the envelope starts from zero
   * - Source and load
     - 50 ohm source through the bench balun, 50 ohm at rfout
   * - Range
     - High (range at vccd), vss_aux tied to ground
   * - Drive
     - Six levels of total available power, 1 dB apart
   * - First level
     - 3 dB below the drive that gives 6 dBm at the small-signal gain,
       rounded down to a whole dBm
   * - Level length
     - 250 ns, of which the last 200 ns (one period of the 5 MHz spacing)
       are measured after 50 ns of settling
   * - Time step
     - 4 ps ceiling over the 1.5 us run
   * - Figure
     - imd3_6dbm_dbc, interpolated linearly in dB against total output
       power at 6 dBm

The small-signal transducer gain comes from an AC analysis at 2.44 GHz run
before the transient, so the levels bracket 6 dBm at every corner without a
table of drives. The post script (``python3 -m ustra_measure.twotone``)
reads the wrdata file, takes the tones and both third-order products of each
level by single-bin DFT over its window, and prints a row a level (available
power, total output power, gain, lower and upper product, IMD3). It also
writes the rows to twotone_levels.csv in the run folder. Total output power is
the sum of the two tone powers, and IMD3 is the worse product against the
stronger tone. The script fails when the total output never reaches 6 dBm,
when the first level already lies above it, or when the run is cut short.

2 Runs
------

The search of sections 3 and 4 was made on 2026-12-21 on the schematic of
every leaf, with six levels a corner, by::

    signoff sim sweeps/ustra_sweeps.toml twotone --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at high_range=1

with the leaves' layout keys taken out of a scratch copy of
sweeps/ustra_sweeps.toml. One corner took 140 s to 150 s on one ngspice
thread. ``make imd3`` now runs the bench on the extracted core, where six
levels do not finish within 20 minutes, so it runs four levels a corner
(``--at nlevels=4 --at below=2``), about 35 minutes a corner with the five
corners in parallel.

3 IMD3 against output power on the schematic
--------------------------------------------

The first table gives each level as total output power and IMD3 with the
previous bias.

.. list-table::
   :header-rows: 1
   :widths: 10 10 13 13 13 13 13 13

   * - Corner
     - At 6 dBm (dBc)
     - Level 1 (dBm / dBc)
     - Level 2
     - Level 3
     - Level 4
     - Level 5
     - Level 6
   * - tt
     - -26.4
     - 3.1 / -29.2
     - 4.3 / -27.9
     - 5.5 / -26.8
     - 6.7 / -25.8
     - 8.0 / -25.0
     - 9.3 / -24.6
   * - ss_hot
     - -25.6
     - 3.2 / -28.1
     - 4.4 / -26.8
     - 5.7 / -25.7
     - 7.0 / -25.1
     - 8.2 / -24.9
     - 9.4 / -25.3
   * - ss_cold
     - -24.2
     - 2.5 / -28.6
     - 3.7 / -26.6
     - 5.0 / -25.0
     - 6.3 / -23.9
     - 7.6 / -23.5
     - 8.9 / -23.6
   * - ff_cold
     - -27.4
     - 2.1 / -31.6
     - 3.2 / -30.3
     - 4.2 / -29.1
     - 5.3 / -28.0
     - 6.5 / -27.0
     - 7.7 / -26.1
   * - ff_hot
     - -32.1
     - 3.2 / -35.1
     - 4.2 / -33.8
     - 5.3 / -32.7
     - 6.5 / -31.7
     - 7.6 / -30.9
     - 8.7 / -30.2

The second table gives the same with the bias of section 4. Every corner is
at -28.6 dBc or better at 6 dBm, and ff_hot, the only corner that lost, is the
worst.

.. list-table::
   :header-rows: 1
   :widths: 10 10 13 13 13 13 13 13

   * - Corner
     - At 6 dBm (dBc)
     - Level 1 (dBm / dBc)
     - Level 2
     - Level 3
     - Level 4
     - Level 5
     - Level 6
   * - tt
     - -29.7
     - 1.9 / -37.5
     - 2.8 / -35.5
     - 3.7 / -33.6
     - 4.6 / -31.8
     - 5.6 / -30.2
     - 6.6 / -28.7
   * - ss_hot
     - -29.6
     - 2.5 / -36.9
     - 3.5 / -34.7
     - 4.5 / -32.4
     - 5.5 / -30.3
     - 6.6 / -28.5
     - 7.8 / -27.3
   * - ss_cold
     - -33.1
     - 2.4 / -43.9
     - 3.4 / -51.5
     - 4.3 / -44.2
     - 5.3 / -36.5
     - 6.2 / -32.0
     - 7.2 / -29.4
   * - ff_cold
     - -30.5
     - 2.4 / -37.4
     - 3.4 / -35.7
     - 4.3 / -33.9
     - 5.2 / -32.1
     - 6.1 / -30.4
     - 7.0 / -28.7
   * - ff_hot
     - -28.6
     - 2.4 / -33.7
     - 3.3 / -32.1
     - 4.3 / -30.7
     - 5.2 / -29.4
     - 6.2 / -28.4
     - 7.2 / -27.7

4 Bias tried
------------

The devices below were changed in ustra_bias for the runs of section 5. The ladder keeps about the same
total length, so its current (about 26 uA at tt, drawn from the main feed)
hardly moves. Neither device carries current in the low range, where
XMaux_connect opens the ladder, XMaux_ground holds vg_aux at vss and
XMmain_switch cuts XMmain_high off, so the low range is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 18 30 30

   * - Device
     - Before
     - After
   * - XRaux_upper
     - res_high_po w=1.41 l=30.9
     - res_high_po w=1.41 l=51
   * - XRaux_lower
     - res_high_po w=1.41 l=100.7
     - res_high_po w=1.41 l=81
   * - XMmain_high
     - w=82.4 l=1 nf=14
     - w=70 l=1 nf=14
   * - XRcascode_aux_trim
     - res_high_po w=2.85 l=7.51
     - res_high_po w=2.85 l=0.51

The last change came after the search. It lowers vcas_aux by about 40 mV,
to keep the deeper auxiliary gate trough inside the stress margin at ff_hot
(design-failure note on the driver gate stress), and was not in the
schematic runs of section 3. It is the one change of this table that the
design keeps.

The bias points that result at tt are given below, from the operating point
of the tt runs of section 3.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Quantity at tt
     - Before
     - After
   * - vg_main
     - 0.816 V
     - 0.804 V
   * - vg_aux
     - 0.606 V
     - 0.481 V
   * - vg_aux over vg_main
     - 0.74
     - 0.60
   * - Main and auxiliary stages, idle
     - 8.9 mA
     - 7.6 mA

With the old ladder the auxiliary stage starts to conduct below 6 dBm, and
its expansion outweighs the compression of the main stage and the driver. The
gain then rises by 1.1 dB to 1.4 dB across the six levels at tt, ss_hot and
ss_cold. With the new bias it stays within 0.5 dB at every corner. A lower
ladder tap moves the turn-on above 6 dBm, and a lower main feed moves the main
stage toward class B, where its own expansion offsets part of its
compression. Each change alone
improved IMD3 at 6 dBm at tt and ss_cold, and together they gave the best
worst corner of the settings tried. ff_hot moves the other way, because it
met the target through early auxiliary turn-on.

The settings tried are listed below as IMD3 at 6 dBm in dBc. The ladder tap
is vg_aux over the top of the ladder. The first rows were run with the
interstage coil at 4.12 nH, before it was re-centred on the extracted core,
and the last rows with it at 3.7 nH. A blank was not run.

.. list-table::
   :header-rows: 1
   :widths: 12 12 11 11 11 11 11 12

   * - Ladder tap
     - XMmain_high w (um)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Interstage coil
   * - 0.76
     - 82.4
     - -28.3
     - -27.9
     - -25.5
     - -28.6
     - -34.7
     - 4.12 nH
   * - 0.64
     - 82.4
     - -28.9
     - -29.2
     - -30.2
     - -30.0
     - -30.2
     - 4.12 nH
   * - 0.64
     - 100
     - -28.4
     -
     -
     -
     -
     - 4.12 nH
   * - 0.64
     - 70
     - -29.5
     - -29.8
     - -30.7
     -
     -
     - 4.12 nH
   * - 0.64
     - 55
     - -30.5
     -
     -
     -
     -
     - 4.12 nH
   * - 0.61
     - 82.4
     - -29.4
     -
     -
     -
     -
     - 4.12 nH
   * - 0.61
     - 70
     - -30.3
     - -30.6
     - -32.7
     - -31.0
     - -29.8
     - 4.12 nH
   * - 0.61
     - 60
     -
     -
     -
     -
     - -29.9
     - 4.12 nH
   * - 0.61
     - 55
     - -31.9
     -
     -
     -
     -
     - 4.12 nH
   * - 0.62
     - 70
     - -30.1
     -
     -
     -
     - -29.8
     - 4.12 nH
   * - 0.58
     - 70
     - -31.2
     -
     -
     -
     -
     - 4.12 nH
   * - 0.64
     - 70
     -
     -
     - -30.4
     -
     - -28.8
     - 3.7 nH
   * - 0.68
     - 70
     -
     -
     - -28.7
     -
     - -29.0
     - 3.7 nH

A main feed below 70 um improves tt further but costs small-signal gain
(17.2 dB at ss_hot with 55 um and the 4.12 nH coil), and a tap above 0.64
loses ss_cold faster than it helps ff_hot, so 0.61 and 70 um were kept.

5 The tried bias on the extracted core
--------------------------------------

The two-tone bench ran on the extracted core (the coils, bias generator and
vdd decoupling from the schematic) on 2026-12-22 with four levels a corner,
by::

    signoff sim sweeps/ustra_sweeps.toml twotone --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at high_range=1 --at nlevels=4 --at below=2 --samples 0

At tt, ss_hot and ff_cold the four levels stopped short of 6 dBm total
output, so the post script refused the run, and the table gives the highest
level instead. The per-level figures of those corners were read from the same
wrdata files with the functions of ustra_measure.twotone.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28

   * - Corner
     - IMD3 at 6 dBm (dBc)
     - Highest level (dBm / dBc)
   * - tt
     - not reached
     - 5.9 / -30.5
   * - ss_hot
     - not reached
     - 5.8 / -31.9
   * - ss_cold
     - -33.5
     - 7.1 / -30.6
   * - ff_cold
     - not reached
     - 5.5 / -31.5
   * - ff_hot
     - -29.8
     - 6.1 / -29.6

The high-range drive sweep with this bias met gain, P1dB, PAE and the stress
rows at tt, ss_hot, ss_cold and ff_hot, but the whole sign-off run then
read an output P1dB of 11.2 dBm at ff_cold.

6 Outcome
---------

At ff_cold the driver and the main stage lose about 1.3 dB of gain between
-25 dBm and -10 dBm available input before the auxiliary stage turns on, and
P1dB is taken where the gain first falls 1 dB below the small-signal gain.
With the lower tap the auxiliary stage turns on too late to hold the gain,
and the P1dB falls from about 17 dBm to about 11 dBm. Taps of 0.64 and 0.67
failed in the same way and 0.70 passed with 0.15 dB to spare (design-failure
note on the cancellation bias), so the first cut's tap of 0.74 and its
8 mA main feed were kept. The transistor IMD3 at 6 dBm therefore keeps the
margin of the first cut, and the aim of -28 dBc stays open in the pending
list.

With the kept bias the bench ran once more on the extracted core at ss_cold,
the worst corner of the first cut, on 2026-12-22 (four levels from 2 dB
below, as ``make imd3`` runs it). It read -25.9 dBc at 6 dBm total output,
0.9 dB inside the -25 dBc of imd3_high. The other corners were not run with
the kept bias.

7 The kept bias on the extracted core, against the model
--------------------------------------------------------

With the kept bias the bench ran at tt, ss_hot and ff_hot on the extracted
core on 2026-12-22 by ``make imd3``'s command at those corners (four levels
from 2 dB below). At ff_cold the four levels stopped at 5.87 dBm, so that
corner ran again with the levels 1 dB higher (``--at below=1``). The table
gives each corner's IMD3 at 6 dBm total output beside the model's, from the
``make model`` run of the same day on the same extracted core (record of the
complex-envelope model, section 4). ss_cold is the run of section 6. The
same figures are typed into doc/imd3_transistors.csv, which the datasheet
reads.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20

   * - Corner
     - Transistors (dBc)
     - Model (dBc)
     - Model less transistors (dB)
   * - tt
     - -28.68
     - -28.70
     - -0.02
   * - ss_hot
     - -28.22
     - -28.12
     - 0.10
   * - ss_cold
     - -25.9
     - -25.94
     - -0.04
   * - ff_cold
     - -28.78
     - -29.62
     - -0.84
   * - ff_hot
     - -34.94
     - -34.82
     - 0.12

The model agrees with the transistors within 0.12 dB at four corners and
within 0.84 dB at ff_cold, inside the 3 dB that would call for memory terms
or denser tables. An earlier model sweep of 10 cycles a step from -22 dBm
gave -29.12 dBc at ff_cold, 0.34 dB from the transistors, so the shorter
steps of the present sweep account for part of that difference. The model's
products are equal on both sides by construction, while the transistors'
differ by up to 0.7 dB (ff_hot at 3.3 dBm, lower -38.83 dBc against upper
-38.15 dBc), which is the trace of the bias networks' memory at a 5 MHz
spacing. The levels of the new runs are listed below as total output and
IMD3.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18

   * - Corner
     - Level 1 (dBm / dBc)
     - Level 2
     - Level 3
     - Level 4
   * - tt
     - 3.60 / -30.68
     - 4.67 / -29.68
     - 5.74 / -28.87
     - 6.84 / -28.04
   * - ss_hot
     - 3.60 / -30.48
     - 4.73 / -29.36
     - 5.87 / -28.31
     - 7.01 / -27.48
   * - ff_cold
     - 3.90 / -31.14
     - 4.88 / -29.97
     - 5.87 / -28.89
     - 6.87 / -28.01
   * - ff_hot
     - 3.33 / -38.15
     - 4.37 / -36.82
     - 5.41 / -35.51
     - 6.44 / -34.52

8 The ladder-foot bias
----------------------

The auxiliary gate ladder now ends on its own foot node (design-failure note
on the cancellation bias). The model fitted to the extracted core with this
bias (record of the complex-envelope model, section 4) gives -28.89 dBc at
tt, -29.23 at ss_hot, -29.06 at ss_cold, -30.00 at ff_cold and -31.88 at
ff_hot. A first transistor two-tone run at the five corners on 2026-12-22
shared the machine with a whole sign-off run and stopped at the bench's
60-minute limit at every corner, with no figure. A second run, with nothing
else running, took 37 minutes (four levels from 1 dB below, the bench's time
limit raised to 90 minutes in a scratch copy; make imd3 now starts 1 dB
below and allows 90 minutes by default, IMD3_BELOW=2 gives the levels of
section 7). Every corner meets the
-28 dBc aim on the transistors, as the table below shows, and the model is
within 1.2 dB of them (worst ff_cold, where the model is the more
optimistic). The drive levels of this run were not kept.
doc/imd3_transistors.csv holds these figures for the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20

   * - Corner
     - Transistors (dBc)
     - Model (dBc)
     - Model less transistors (dB)
   * - tt
     - -28.54
     - -28.89
     - -0.35
   * - ss_hot
     - -29.12
     - -29.23
     - -0.11
   * - ss_cold
     - -28.71
     - -29.06
     - -0.35
   * - ff_cold
     - -28.85
     - -30.00
     - -1.15
   * - ff_hot
     - -31.65
     - -31.88
     - -0.23

9 Coils at a Q of 10
--------------------

After the coils were set to a Q of 10 on each winding, the load switches
redrawn, the low-range tail raised by 15 % and the auxiliary ladder retapped
to 0.65 (design review, D1 to D4, and the note on the ff_cold gain droop),
``make imd3`` ran again as the first command on a fresh clone at commit
60d811a on 2026-12-23, on the extracted core, four levels a corner from 1 dB
below (25 minutes with the five corners in parallel, the machine shared).
The model figures are the imd3_high values of ``make model`` on a fresh
clone at the same commit, the model bench that CI runs (record of the
complex-envelope model, section 5), and doc/imd3_transistors.csv holds the
transistor figures that the datasheet reads.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20

   * - Corner
     - Transistors (dBc)
     - Model (dBc)
     - Model less transistors (dB)
   * - tt
     - -31.05
     - -31.17
     - -0.12
   * - ss_hot
     - -30.22
     - -30.16
     - 0.06
   * - ss_cold
     - -28.65
     - -28.91
     - -0.26
   * - ff_cold
     - -30.37
     - -30.95
     - -0.58
   * - ff_hot
     - -37.52
     - -37.52
     - 0.00

Every corner stays under the -28 dBc that the transistors are held to,
ss_cold by 0.65 dB after the retap to 0.65 (it read -29.88 dBc on the 0.61
tap, at commit 1eeaae4). The model reads 0.00 to 0.58 dB more optimistic
than the transistors, most at ff_cold, and 0.06 dB less optimistic at
ss_hot. The levels are listed below as total output and IMD3.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18

   * - Corner
     - Level 1 (dBm / dBc)
     - Level 2
     - Level 3
     - Level 4
   * - tt
     - 4.11 / -32.24
     - 5.19 / -31.56
     - 6.27 / -30.88
     - 7.35 / -30.28
   * - ss_hot
     - 5.21 / -30.85
     - 6.36 / -29.93
     - 7.49 / -29.45
     - 8.61 / -29.48
   * - ss_cold
     - 4.89 / -30.21
     - 6.04 / -28.58
     - 7.19 / -27.76
     - 8.31 / -27.54
   * - ff_cold
     - 3.63 / -32.52
     - 4.59 / -31.49
     - 5.56 / -30.66
     - 6.54 / -30.03
   * - ff_hot
     - 5.03 / -38.92
     - 6.06 / -37.43
     - 7.07 / -36.70
     - 8.09 / -36.17

10 The assembled core
---------------------

With every block but the windings drawn and assembled into ustra_core, and
the windings re-centred on its extraction (interstage 3.71 nH, primary
halves 1.75 nH), ``make imd3`` ran in the working tree at commit 74da66c on
2026-12-23, on the merged extraction of the assembled core, four levels a
corner from 1 dB below (4.2 minutes with the five corners in parallel,
nothing else running). The model figures are the imd3_high values of
``make model`` at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20

   * - Corner
     - Transistors (dBc)
     - Model (dBc)
     - Model less transistors (dB)
   * - tt
     - -30.71
     - -31.21
     - -0.50
   * - ss_hot
     - -30.33
     - -30.40
     - -0.07
   * - ss_cold
     - -28.95
     - -29.14
     - -0.19
   * - ff_cold
     - -30.13
     - -31.00
     - -0.87
   * - ff_hot
     - -37.06
     - -37.68
     - -0.62

Every corner stays under the -28 dBc that the transistors are held to,
ss_cold by 0.95 dB. The model reads 0.07 to 0.87 dB more optimistic than the
transistors, most at ff_cold. The levels are listed below as total output
and IMD3.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18

   * - Corner
     - Level 1 (dBm / dBc)
     - Level 2
     - Level 3
     - Level 4
   * - tt
     - 4.13 / -31.93
     - 5.20 / -31.21
     - 6.28 / -30.54
     - 7.36 / -30.22
   * - ss_hot
     - 5.20 / -30.71
     - 6.33 / -30.17
     - 7.46 / -29.66
     - 8.58 / -29.66
   * - ss_cold
     - 4.89 / -30.22
     - 6.02 / -28.93
     - 7.15 / -28.02
     - 8.26 / -27.72
   * - ff_cold
     - 3.68 / -32.49
     - 4.64 / -31.38
     - 5.60 / -30.44
     - 6.59 / -29.67
   * - ff_hot
     - 5.02 / -37.84
     - 6.05 / -37.02
     - 7.07 / -36.24
     - 8.10 / -35.46
