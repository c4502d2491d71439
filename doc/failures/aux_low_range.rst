Auxiliary stage conducting in the low range
===========================================

The low range ties the auxiliary gate bias to vss, so the stage should carry
no current. Across the low-range drive sweep the auxiliary mean current stays
below 0.02 mA at tt, ss_hot and ss_cold, but reaches 0.08 mA at ff_cold and
0.3 mA at ff_hot. At ff the low-range tail current is about 40 % above its
typical value, the interstage swing grows with it, and at +5 dBm drive the
grounded auxiliary gates swing above the low ff threshold.

The attempts so far are recorded below. The row aux_off_low stays open.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Auxiliary mean current at ff_hot
   * - 1
     - Auxiliary gate bias switched to vss, vcas_aux lowered to 1.15 V
     - 0.297 mA
   * - 2
     - vcas_aux lowered further to 1.0 V, the least that keeps the cascode
       gate-to-drain voltage within 5.5 V at the drain peak
     - 0.277 mA

The cascode does not block the current, because its gate still has about
1 V of drive once the auxiliary drain is pulled down. The fix has to limit
the gate swing itself, for example a low-range tail current that does not
rise at ff.
