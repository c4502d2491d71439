Low-range driver starved by the interstage load
===============================================

With the interstage loaded by its parallel resistor in both ranges, the low
range needed a driver tail of 2.5 mA or more to swing the class-B main gates
far enough for 6 dBm output. That current alone pushed the low-range PAE at
6 dBm toward the 8 % limit at typical, before the ff and 3.6 V corner added
its 30 % of bias current.

The halves of the interstage load were then switched by pMOS g5v0d10v5
switches, which the low range opened. The coil alone then loaded the pair,
its impedance was several times higher, and a tail of about 1.1 mA gave the
swing. The tail current still bounds the power-stage gate swing at the top
of the drive sweep. The pMOS switches were later replaced by nMOS switches
behind DC blocks (note on the load switch junctions).
