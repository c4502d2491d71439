Driver gate above the stress margin
===================================

With an estimated 25 fF of cascode drain to common-source drain coupling in
the main and auxiliary stages, the high-range drive sweep on the schematic
read 1.656 V at ff_hot and 1.646 V at ss_hot for the largest nfet_01v8
terminal voltage, against 1.6 V (0.2 V under the 1.8 V rating). Printing
every pair showed that the largest was not a common-source drain. It was the
driver gate against the substrate: the driver gate bias of about 1.25 V plus
the 0.4 V peak that +5 dBm available input puts on each side of the 100 ohm
termination. The main gate reached 1.57 V, and the common-source drains only
1.45 V.

The driver gate bias is the tail node plus the gate-source voltage of a
driver finger. The foot resistor of the replica tail (XRfoot_high) was cut
from 2.1 kohm to 1.6 kohm, which moves the tail node from about 0.32 V to
0.25 V at 5 mA and the driver gate down by the same amount. The largest
voltage in the sweep is then 1.565 V at ff_hot, set by the main gate, and
gain, P1dB and PAE moved by less than 0.2 dB and 0.3 points at every corner.
A wider driver pair (24 fingers) was also tried. It lowered the driver gate
but raised the gain by 1.3 dB, so the main gate reached 1.617 V at ff_hot,
and it was dropped.

The bias for third-order cancellation moved the auxiliary gate from 0.74
to 0.60 of the main gate voltage. On the extracted core the auxiliary gate
trough then sat 1.602 V below its cut-off drain at ff_hot in the high range,
2 mV over the 1.6 V target. The cut-off drain floats up to about one
threshold below the cascode gate, so the auxiliary trim resistor of the
cascode stack (XRcascode_aux_trim) was cut to its shortest drawable length,
which lowers vcas_aux by about 40 mV in both ranges.
That bias was later dropped for the first cut's (note on the cancellation
bias), and the shorter trim was kept, which leaves more stress margin with
either bias.
