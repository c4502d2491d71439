Load switch junctions
=====================

The driver's interstage load was switched by pfet_g5v0d10v5 devices whose
n-well sat at vdd. In the low range the switches were open, and their drains
followed the driver drains, which swing about vdd at the interstage coil's
centre tap. Every p+ drain then rose above its well at each peak. The
low-range sweep on the extracted core of commit be88848, with only the
junction figure added to benches/sweep.sp (signoff sim of the sweep bench),
read a forward voltage of 0.39 V at tt and ss_hot and 0.45 V at ff_hot,
which no row saw.

No diffusion can be DC-coupled to a node that swings about vdd. Each load
half is now a 30 by 30 um cap_mim_m3_1 block on the drain, the load resistor
and an nfet_g5v0d10v5 switch to vss, whose gate (load_on) is at vdd in the
high range and at vss in the low range. A keeper of about 46 kohm holds an
open switch's drain at vdd, so that the swing it takes through the block
stays above vss and inside the switch's 5.5 V gate rating. The keepers draw
about 0.14 mA in the high range and nothing in the low range.

In the high range the load current through the switch's on resistance takes
the switch node below vss. A 28 um switch let it dip 0.22 V at ff_hot, so
the switch is 40 um wide (0.15 V) and the resistor 0.19 um longer to keep
each half near 400 ohm. The block adds about 15 fF of drain capacitance in
the high range. The open pMOS switch had also loaded each drain with about
3.8 kohm in the low range, which is now gone, so the low range gained
about 1 dB.

The rows vfwd_junction_high and vfwd_junction_low hold the largest forward
voltage of any junction of the driver, main, auxiliary and replica devices
and the load switches to 0.3 V over each drive sweep, at every corner.
