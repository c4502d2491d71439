Slow cascode gates after power-up
=================================

The function bench first started the drive 0.2 us after a 1 us supply ramp
and read -15 dBm at tt and nothing at ss_cold. The cascode gates were still
charging. Each one carries about 4.7 pF of decoupling in its stage and in the
bias generator, and its replica feed is a few microamperes, so vcas_aux took
about 1 us after the ramp at tt and longer at ss_cold. In the low range the
main and driver cascode feeds were switched down with the bias, and their
gates needed about 4 us.

The bias-side decoupling of each cascode gate was halved, the auxiliary
cascode replica runs at three times its current, and the main and driver
cascode feeds no longer switch with the range. In the low range their common-
source drains now sit about 0.2 V higher (1.05 to 1.14 V). The function bench
starts the drive 1 us after the supplies are up, and the own row bias_settle
checks every gate and cascode bias 1 us after the ramp at every corner in
both ranges.
