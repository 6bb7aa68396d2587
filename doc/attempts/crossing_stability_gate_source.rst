Input stability at low R, attempt 2: damping in the gate-source loop
====================================================================

The same scratch runs as attempt 1, with the damping moved into the loop that
the negative resistance comes from, or the drawn rfin branch offset by a
smaller Cex:

=================================================  ========  ==================
change                                             K least   NF at ss_hot (dB)
=================================================  ========  ==================
5 ohm in series with Cex                           0.61      5.01
2 ohm in series with Cex                           -4.3      5.00
3 kohm with 10 fF from vg to src                   -3.7      5.00
drawn rfin branch, Cex 10.5 um instead of 11 um    1.5       5.01
drawn rfin branch, Cex 10 um                       -2.7      5.00
=================================================  ========  ==================

A smaller Cex buys back noise figure but lowers K, because the gate-source
capacitance sets how much negative resistance M1 shows. None meets both
rows. Not kept.
