Replica beside the main array
=============================

The replica was first placed inside the outline of ustra_main, in the empty
space west of the p-side common-source array and level with it, about 2 um
from the array's guard ring. DRC found metal2 holes and spacing errors
there: the main stage's d bus and the source straps of its cascode fingers
come down to 8.7 um above the vss bus across the whole cascode width, and
the replica row is 13.4 um tall, so its straps met the d_p net. No position
inside the stage outline is free for the whole row.

The replica now stands just west of ustra_main, level with the
common-source row and in its orientation, with its four shorted dummies
around the unit finger, 40 um from the array's edge. Its vss rail rises to
the main vss band, and its ports climb on metal3 to their own rows of the
routing channel. Closer placement would need room in the power stage's
layout beside the common-source array.
