Gain droop at ff_cold
=====================

After the coils were set to a Q of 10 and the low-range tail raised, the
high-range sweep at ff_cold read an output P1dB of 10.6 dBm. The gain fell
1.13 dB from its small-signal value by -10 dBm available, as the class-AB
main stage compressed, and only then did the auxiliary stage turn on and
hold it near 22.5 dB up to +14 dBm output. The compression point is the
first drive at which the gain is 1 dB down, so this droop decides it even
though the amplifier compresses for good 6 dB later. The auxiliary ladder
tap of 0.55 left the droop at 0.9 dB or so with the earlier coils, already
close to that edge.

The auxiliary gate ladder was retapped so that the auxiliary stage turns on
earlier. Each attempt below is a high-range sweep at ff_cold on the
extracted core (signoff sim of the sweep bench on a scratch copy), with IMD3
at 6 dBm from the model bench at ss_cold, where a higher auxiliary bias
costs most.

.. list-table::
   :header-rows: 1

   * - Tap
     - Largest droop before P1dB
     - Output P1dB at ff_cold
     - Model IMD3 at ss_cold
   * - 0.55
     - 1.13 dB
     - 10.6 dBm
     - -31.5 dBc
   * - 0.565
     - 1.02 dB
     - 12.1 dBm
     - not run
   * - 0.58
     - 0.91 dB
     - 16.3 dBm
     - -30.4 dBc
   * - 0.61
     - 0.67 dB
     - 16.8 dBm
     - -29.3 dBc

The tap is now 0.61 (XRaux_upper 36.0 um and XRaux_lower 56.2 um long, the
same total), which keeps 0.33 dB between the droop and the compression
criterion at ff_cold and more than 4 dB of IMD3 margin at ss_cold.
