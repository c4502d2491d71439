Contacts of the assembly with no cut
====================================

The first assembled core passed Magic's own extraction of its .mag files,
but signoff's LVS, which reads the GDS that Magic writes, found 107 nets
against 92 and every bias output of the generator apart from its loads.
The routes of the assembly had been joined by via2 and via3 areas of
0.2 by 0.2 um. Magic's paint connects its metals across any contact area,
while its GDS output places a cut only where the area holds one cut with
its border, so those contacts had no cut in the GDS.

Every contact of the assembly is now at least 0.4 by 0.4 um (the via proc
of layout/core.tcl), and lvs of signoff/ustra_core.toml passes.
