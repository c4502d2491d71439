Auxiliary stage conducting in the low range
===========================================

The low range ties the auxiliary gate bias to vss, so the stage should carry
no current. With a low-range tail of 1.4 mA at tt, the auxiliary mean current
across the low-range drive sweep stayed below 0.02 mA at tt, ss_hot and
ss_cold, but reached 0.08 mA at ff_cold and 0.3 mA at ff_hot. At ff the low-range tail current is about 40 % above its
typical value, the interstage swing grows with it, and at +5 dBm drive the
grounded auxiliary gates swing above the low ff threshold.

The attempts are recorded below. The third one met the row.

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
   * - 3
     - vcas_aux back at about 1.2 V, low-range tail cut from 1.4 mA to 1.1 mA
       at tt, so the tail-bounded swing no longer reaches the ff threshold
     - 0.080 mA

The cascode does not block the current, because its gate still has about
1 V of drive once the auxiliary drain is pulled down, so the fix limits the
gate swing itself. The same tail must still swing the main gates far enough
for 6 dBm at ss_hot, where 1.0 mA gave only 6.5 % PAE at 6 dBm and 1.1 mA
gives 10.2 %. Both figures come from the schematic drive sweep. The margins
at ss_hot and ff_hot are small, and a low-range tail reference that does not
rise at ff would widen them.

At the crossing corners
-----------------------

After the coils were set to a Q of 10, the low-range tail was raised 20 %
for ss_hot with every winding 10 % low. ``make crossings`` at commit
1eeaae4 then read the auxiliary stage's largest step current in the low
range at 0.128 mA at ss_hot_rc_low and 0.101 mA at ff_hot_3v0, against the
0.1 mA of aux_off_low, while the five sign-off corners stayed at 0.072 mA or
less. The cause is the one above: at 85 C with low resistors, or at 3.0 V,
the tail-bounded swing at the top of the sweep passes the threshold of the
grounded auxiliary gates. The fix is again in the tail: the raise is now
15 % (XMtail_low, XMdrive_low and XRfoot_low scaled alike), which reads
0.088 and 0.072 mA there and 9.22 % PAE at 6 dBm at ss_hot with the
windings 10 % low. The four attempts, one of which pulled the auxiliary
cascode gate below threshold at a cost of 0.75 V of gate-rating margin, are
in the record of the crossing corners.
