Noise margin on the re-sized stage, attempt 1: the noise match
==============================================================

At ss_hot the amplifier's own optimum source impedance sits near 36 + j47 ohm
with an NF_min of 3.95 dB, against 5.03 dB from the 50 ohm source once the vg
line and the rfin route are counted. We tried to bring the optimum to 50 ohm
with the knobs the topology has: the gate-source capacitance (Cex), the
secondary's inductance (the turns ratio n) and the coupling k.

These are scratch runs of the noise bench at ss_hot on the schematic-level
stage with every resistance estimate, the vg line (0.3 ohm) and the rfin route
counted, and M1 as 120 fingers of 2.5 um with its replica at the same density.
NF_min and the optimum come from 12 source impedances around 50 ohm and a
least-squares fit of F = Fmin + Rn/Gs |Ys - Yopt|^2. K is the least Rollett K
from the stability bench at ss_cold_rcl.

==============================  ==========  ==========  ===============  =========  ==================
change from Cex 15.2 um,        NF from 50  NF_min      optimum (ohm)    K least    S11 worst, ss_cold
n 0.637, k 0.29                 ohm (dB)    (dB)                                    and ff_hot (dB)
==============================  ==========  ==========  ===============  =========  ==================
none                            4.77        3.76        36 + j45         2.38       -10.0
k 0.22                          4.84        3.76        34 + j46
Cex 12 um                       4.74        3.30        39 + j62         -146       -7.8
Cex 19 um                       4.98        4.37        33 + j28
n 0.70                          4.90        4.18        47 + j43         -57        -8.6
==============================  ==========  ==========  ===============  =========  ==================

The coupling moves the input impedance and leaves the noise parameters where
they are: the drain current's noise is fed back like its signal, so a
noiseless feedback cannot move the optimum. A larger Cex brings the optimum's
reactance down but raises NF_min as fast, because M1's share grows with the
input capacitance. A larger secondary helps the optimum's real part and costs
more in the winding's own loss, which a Q of 10 ties to its inductance. A
smaller Cex lowers NF_min most, but its optimum moves further from 50 ohm, the
match at ff_hot is lost and the input goes unstable near 10 GHz at
ss_cold_rcl.

Without a gate coil, which would depart from a match by transformer feedback
alone, the optimum stays near 35 + j45 ohm. Not kept: the design keeps Cex
15.2 um, n 0.637 and k 0.29, where the match holds over the corners.
