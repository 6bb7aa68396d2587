Noise margin on the re-sized stage, attempt 2: a narrower M1
============================================================

With 240 fingers M1's drain junction and overlap put about 400 fF on d1, and
M2 added a quarter of the noise at ss_hot. At the same current a narrower M1
carries less of both onto d1, and Cex makes up the input capacitance it no
longer gives. Each width below was re-matched with Cex and the transformer,
and its replica kept at M1's current density (one finger of the replica for
every 60 of M1).

Scratch runs as in attempt 1, with the vg line at 0.3 ohm and the rfin route
counted. K is the least Rollett K at ss_cold_rcl, and the last column the
least Re Z_in from 5 to 10 GHz there, the margin left against the small
negative resistance of M1's capacitive source.

========  ======  ============  ========  ==========  ========  ========  =====================  ==========
M1        Cex     n, k          NF from   NF_min      M2's      K least   Re Z_in, 0.5 to 6 GHz  above 5 GHz
fingers   (um)                  50 (dB)   (dB)        share               ss_cold, ff_hot (ohm)  (ohm)
========  ======  ============  ========  ==========  ========  ========  =====================  ==========
240       11      0.579, 0.25   5.03      3.95        24 %      2.84      3.0, 4.8               0.10
180       14      0.600, 0.273  4.75      3.76        19 %      2.31      4.9, 6.5               0.01
120       15.2    0.637, 0.29   4.77      3.76        15 %      2.38      9.4, 10.7              0.12
========  ======  ============  ========  ==========  ========  ========  =====================  ==========

Both narrower widths gain about 0.27 dB. The 120-finger stage keeps its least
input resistance near 10 ohm at every corner, against 3 to 5 ohm, and its
replica splits into two equal units, so it was kept and drawn. Its gate, fed
at one end, came to 5.5 ohm at the high-R corner, so the drawn rows join each
finger's free end to its neighbours' pads with a poly bar (attempt 3).

The noise figure stays above our 4.5 dB at ss_hot, so this is not enough on
its own.
