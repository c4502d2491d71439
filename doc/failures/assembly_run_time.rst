Simulation time of the assembled core
=====================================

Magic extracts every finger of a generator transistor as its own instance.
The drawn bias generator brought the assembled core to 957 transistor
instances (280 nfet_01v8, 480 nfet_g5v0d10v5 and 197 pfet_g5v0d10v5), where
the leaves with a schematic generator had about 750. The high-range sweep
at tt took 238 s of ngspice time against 133 s, with the same 23370 time
points: loading the devices took 158 s against 88 s. With every bench
slowed alike, the CI estimate rose from 27 minutes to about 45.

With capacitance-only extraction the fingers of one device share their four
nets, so they are exactly in parallel. make extracted writes the extraction
with the equal fingers of each transistor merged into one instance, m for
the copies and the kit's mult for the mismatch, which scales as
1/sqrt(l*w*mult) like the separate fingers averaged. The 957 fingers become
109 instances, the sweep at tt takes 38 s, and its figures agree with the
finger-by-finger netlist to 0.013 dB in gain and 0.006 dB in output P1dB.
The configurations simulate the merged netlist through the extracted key of
ustra_core.
