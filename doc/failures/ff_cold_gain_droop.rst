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

The tap was then 0.61 (XRaux_upper 36.0 um and XRaux_lower 56.2 um long,
the same total), which kept 0.33 dB between the droop and the compression
criterion at ff_cold and more than 4 dB of IMD3 margin at ss_cold.

With every winding 10 % high
----------------------------

The windings' spread was recorded at ss_cold and ff_hot only. The same
high-range sweep at ff_cold with every winding 10 % high (lscale 1.1) on
the 0.61 tap read a droop of 0.93 dB at -10 dBm available, 0.07 dB short of
the criterion, beyond which the compression point falls by 4 to 6 dB.
With the windings 10 % low the droop stayed under 0.6 dB. The tap was
raised again; each row below is a high-range sweep at ff_cold with
lscale 1.1 and the model bench at ss_cold, on scratch copies of the
extracted core.

.. list-table::
   :header-rows: 1

   * - Tap
     - Droop, ff_cold, lscale 1.1
     - Output P1dB, ff_cold, lscale 1.1
     - Model IMD3 at ss_cold
   * - 0.61
     - 0.93 dB
     - 15.9 dBm
     - -30.2 dBc (CI run at 1eeaae4)
   * - 0.63
     - 0.75 dB
     - 16.5 dBm
     - -29.5 dBc
   * - 0.65
     - 0.56 dB
     - 16.8 dBm
     - -28.8 dBc

The tap is now 0.65 (XRaux_upper 32.3 um, XRaux_lower 59.9 um), which
keeps 0.44 dB between the droop and the criterion with the windings 10 %
high at ff_cold, and spends about 1.4 dB of the IMD3 margin at ss_cold,
where it stays more than 3.5 dB inside -25 dBc. The model bench at ss_hot
read -30.1 dBc on the same tap.
