Noise margin, attempt 3: the cascode gate above the replica's
=============================================================

With vcas taken from the replica node x, M1's drain sits at 0.45 V at ss_hot,
and M2's noise takes a quarter of the output's, because the junctions at d1
grow as their reverse voltage falls.

A pfet copy of 1.2 uA from the buffer mirror, run into a 100 kohm Rcas from
vcas to x with M2r's gate moved onto vcas, raised d1 to 0.56 V and read
5.52 dB at ss_hot against 5.65 dB. The copy's current also runs through the
replica, and it fades at ss_cold where the pfet runs out of room, so the stage
current then spread from 2.36 to 2.64 mA over the corners. For comparison,
vcas tied to vdda (the old connection) read 5.08 dB, but only because the
stage drew 2.82 mA at ss_hot from the drain-voltage error that this repair
removes. The level shift was not kept.
