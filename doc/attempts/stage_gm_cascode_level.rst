Stage transconductance, attempt 3: the cascode gate higher
==========================================================

A higher vcas raises d1, which lowers M1's output conductance and the junction
capacitance at d1, so more of M1's current reaches the tank. In the cell bench
the vcas diode narrowed from 0.65 to 0.42 um raises vcas by 0.05 V at ss_cold,
and the row read 36.7 mS at ff_hot against 35.6 mS.

In the amplifier vcas comes from the replica's diode M2r, so that d1 tracks
d1r. Lifting it takes a level shift between the replica node and the cascode
gates, and the one tried for the noise margin (its attempt 3) drew its current
through the replica and spread the stage current from 2.36 to 2.64 mA over
the corners. For about 1 mS the shift was not made.
