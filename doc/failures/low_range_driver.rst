Low-range driver starved by the interstage load
===============================================

With the interstage loaded by its parallel resistor in both ranges, the low
range needed a driver tail of 2.5 mA or more to swing the class-B main gates
far enough for 6 dBm output. That current alone pushed the low-range PAE at
6 dBm toward the 8 % limit at typical, before the ff and 3.6 V corner added
its 30 % of bias current.

The halves of the interstage load now reach their decoupled midpoint through
pMOS g5v0d10v5 switches, which the low range opens. The coil alone then loads
the pair, its impedance is several times higher, and a tail of about 1.1 mA
gives the swing. The tail current still bounds the power-stage gate swing at
the top of the drive sweep.
