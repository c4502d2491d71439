Low-range tail window
=====================

The low-range driver tail bounds the swing of the power-stage gates. Too
little tail and the main stage cannot reach 6 dBm output efficiently at
ss_hot. Too much and the grounded auxiliary gates conduct at ff_hot. The tail
copied mirror_main, whose current is (vdd - Vgs)/R with part of its vdd slope
peaked out, so it rose about 40 % at ff_hot (3.6 V, resistors low, hot) and
fell 14 % at ss_hot against tt. The window between the two rows was about
plus or minus 5 % of tail current.

The attempts are listed below. Every figure is from the low-range drive
sweep on the schematic. The last column moves the tail 10 % down at ss_hot
and 10 % up at ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Tail at ss_hot and ff_hot
     - Result
   * - 1
     - Tail copies mirror_cascode, the peaked cascode reference, at L 4 um
     - 1.12 and 1.32 mA
     - Both rows met with the tail moved 10 % (PAE 11.3 %, auxiliary
       0.050 mA), but vcas_main was 22 mV from its final value 1 us after
       the ramp at ss_cold, because the copy added gate area to a node that
       12 uA charges.
   * - 2
     - Copy at L 2 um against the L 4 um diode
     - 1.02 and 1.53 mA
     - Settling 8.8 mV, but the short copy rose at ff, and the auxiliary
       current reached 0.17 mA with the tail 10 % up.
   * - 3
     - A separate copy of reference_gate, the first peaked stage
     - 1.19 and 1.85 mA
     - The nMOS copy is faster at ff, and the auxiliary current reached
       0.26 mA with no shift at all.
   * - 4
     - The diode mirror_cascode and every copy of it at L 2 um, widths
       halved, the tail copy among them
     - 1.02 and 1.17 mA
     - Both rows met with the tail moved 10 % (PAE 10.3 % at ss_hot,
       auxiliary 0.018 mA at ff_hot), and every bias settles within 0.4 mV
       1 us after the ramp at ss_cold.

The fourth attempt is the design. The cascode reference is peaked in two
stages against vdd, and its nMOS and pMOS mirrors cancel most of the process
shift, so the tail now moves 15 % between ss_hot and ff_hot instead of 60 %.

On the first extraction of the drawn core, with the interstage coil
re-centred to 3.7 nH, the low-range PAE at 6 dBm fell to 8.95 % at ss_hot,
because the extracted gate and DC-block parasitics cost the low range about
2 dB of gain there. The auxiliary current at ff_hot was only 0.0027 mA, so
the tail was raised by 25 % (XMtail_low 46 um to 57.5 um, about 1.4 mA at
tt), which the flatter reference allows.

The moved-tail runs were made on that extraction with
``signoff sim signoff/ustra.toml sweep --at high_range=0`` on a scratch copy
whose XMtail_low was 10 % narrower (51.75 um, run at ss_hot) or 10 % wider
(63.25 um, run at ff_hot).

.. list-table::
   :header-rows: 1

   * - Run
     - Tail at 6 dBm
     - PAE at 6 dBm
     - Auxiliary mean current
   * - ss_hot, tail 10 % down
     - 1.13 mA
     - 11.0 %
     - 0.0008 mA
   * - ff_hot, tail 10 % up
     - 1.61 mA
     - 9.9 %
     - 0.038 mA

Both pae_6dbm_low (at least 8 %) and aux_off_low (at most 0.1 mA) hold.
