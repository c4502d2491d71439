Driver pair in triode under a narrow cascode
============================================

The first driver had 48 um g5v0d10v5 cascodes under a 2.2 V cascode gate.
At 2.7 mA a side the cascode needed about 1.5 V of gate drive, so the
common-source drain sat at 0.67 V and the pair ran with 0.23 V across it. The
pair's gm fell to 10 mS and the whole amplifier gave 14 dB at 2.44 GHz.

The cascode gate cannot simply be raised, because with the pair cut off its
source climbs to about 0.4 V below the gate, and that drain must stay under
1.8 V against the substrate. The cascodes were widened to 192 um, so the
same gate now leaves about 1 V on the common-source drain, and the pair was
widened to 64 um for more gm at the same current.
