Stiffer cascode decoupling and slow cascode gates
=================================================

The main cascode gate swings about 0.5 V at twice the carrier at ff_hot,
through 3.2 pF and 20 ohm of decoupling. The decoupling of the main and
auxiliary cascode gates was raised to 7.3 pF (four 30 um MIM units) with
10 ohm of damping, to halve that ripple. The quiescent bench then read a
bias error of 435 mV on vcas_main 1 us after the supply ramp at ss_cold
in the high range, against 10 mV, because the cascode feeds of a few tens of
microamperes could not charge the larger capacitance in time.

The ripple turned out not to set the stress figure (see the note on the
driver gate), so the decoupling went back to 3.2 pF, now two 28.3 um units,
and 20 ohm, now five 101 ohm units in parallel. Faster cascode feeds would
allow more decoupling later, at some tens of microamperes more bias current.
