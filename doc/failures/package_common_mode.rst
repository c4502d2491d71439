Common-mode oscillation with the package
========================================

A bond wire of 1 nH and 0.1 ohm was put on vdd and on vss of the stability
and common-mode kick benches. With the first on-chip decoupling, 87 pF in 48
units that each carry 101 ohm, the high range oscillated in common mode at
4.95 GHz. The driver drains swung 4.5 V peak to peak 14 ns after the kick at
tt, cm_decay read -29 dB at tt and -0.9 dB at ff_cold, and Rollett K was
negative at ss_cold. The low range stayed stable.

Three things fed the loop, and each was taken out in turn.

1. The auxiliary ground had its own bond wire. Its source then bounced
   against the bias network, which is referred to vss, and the class-C pair
   saw that as gate drive. vss_aux is now joined to vss at the pad. With both
   grounds on one wire the kick decayed by 77 dB at tt.
2. The bench balun was referred to the board, so the vss bond wire sat in
   the input loop and K fell below 1 at ss_cold and ff_cold. The drive of this amplifier
   comes from the transmitter on the same die, so the benches now refer the
   drive to the die ground and put vdd and the load on the board.
3. The decoupling was damped everywhere, 2.1 ohm in series near 5 GHz,
   which is where the centre-tapped windings resonate in common mode. The
   main stage's common-mode current through that impedance moved the coil
   centre taps and closed a loop through the interstage. Half the units now
   have no resistor. The damped half, 4.2 ohm on 44 pF, still damps the
   540 MHz resonance of the bond wire against the whole 87 pF.

With all three, cm_decay is at least 58 dB and K at least 4000 at every
corner in both ranges on the schematic.
