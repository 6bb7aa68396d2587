Noise margin on the re-sized stage, attempt 3: the drawn input path
===================================================================

With M1 drawn as 120 fingers, the extracted stage and its estimates read
4.81 dB at ss_hot. Its remaining input-path losses were taken out one at a
time in copies of the noise bench's run at ss_hot, on the drawn netlists with
the replica at M1's density (two fingers, 480 ohm units, the follower at L
0.35):

============================================================  ===========
change on the drawn stage                                     NF (dB)
============================================================  ===========
as drawn first, each gate fed at one end (5.5 ohm)            4.81
M1's gate estimate set to 1 mohm                              4.66
the vg line's estimate set to 1 mohm                          4.78
no damping branch                                             4.76
damping branch of 1 kohm and 12 fF instead of 600 ohm, 25 fF  4.78
poly bars joining each finger's free end (3.9 ohm), kept      4.77
============================================================  ===========

The generator contacts each gate at one end, alternating, since the pitch
leaves no room for contacts at both. A poly bar 0.075 um off the diffusion at
each end of a row joins every free end to its neighbours' pads, so each
finger is fed from both ends. That took the gate estimate from 5.54 to 3.89
ohm at the high-R corner and 0.04 dB off the noise figure; the contacts, one
per finger, are the rest. The damping branch costs 0.05 dB and holds the
input resistance above 5 GHz at ss_cold_rcl at 0.44 ohm, against 0.04 ohm
without it, so it stays.

The drawn design reads 4.77 dB at ss_hot, 0.27 dB short of our 4.5 dB. What
is left would take a gate coil, more stage current than the 2.8 mA budget at
ff_hot allows, or windings better than the specification's Q of 10.
