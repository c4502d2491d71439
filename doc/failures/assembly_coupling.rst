Wiring of the assembled core against the interstage
===================================================

The first assembly of ustra_core took 0.8 dB of high-range gain at tt
(19.17 to 18.38 dB) and 0.56 dB of output P1dB against the drawn leaves
with estimated wire loads, both from the sweep bench at tt on the
extraction (signoff sim on a working copy). The interstage bench put the
interstage resonance at 2.222 GHz against 2.292 GHz on the leaves. The
total capacitance of drv_p had hardly moved (569 fF against 555 fF with the
40 fF estimate), so the cause was not the load itself but two couplings
that the stages multiply.

The drv strap that feeds the auxiliary stage crosses the main stage's pa
run outside the stage, metal5 over metal4, which put 6.3 fF between drv_p
and pa_p. The cascode stage's voltage gain multiplies it at the driver
drains as a Miller capacitance. The gate-bias lead of each power stage ran
on metal2 under the bottom plates of its DC blocks and put 13.4 fF from
each gate to vg_main, which the DC block's divider reflects to drv.

The pa run now passes the drv strap on metal3 alone under a metal4 plate
tied to vss, and the pa straps lie 18 um outside the drv straps instead of
6 um, which leaves 0.76 fF between drv_p and pa_p. The gate-bias lead runs
down the stage axis and west below the DC blocks, which brings each gate
back to 256 fF against 254 fF on the leaf. The resonance rose to 2.264 GHz.

The rest of the difference is the drawn wiring in place of the estimated
loads. The drv straps add about 6 fF a side more than the estimate, and the
drain of each power stage has 46 fF less than the 100 fF that was assumed,
so the output tuning rose by about 2 %. The windings were re-centred on the
assembled extraction: the interstage at 3.71 nH (from 3.8 nH), which put
its resonance back at 2.291 GHz, and each primary half at 1.75 nH (from
1.68 nH), which tunes 1.034 pF per drain at tt against 1.080 pF before.
The sweep at tt then read 19.24 dB of gain and 16.81 dBm of output P1dB,
and the transformer loss of the coils bench stayed at 1.173 dB at ff.
