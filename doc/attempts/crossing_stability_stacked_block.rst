Input stability at low R, attempt 3: a larger DC block for the damping branch
=============================================================================

A larger Cc lowers the noise figure at ss_hot without moving K, and six
cap_mim_m3_2 units stacked over the six units of Cc double it without adding
bottom plate on rfin (two more cap_mim_m3_1 units, with their bottom-plate
capacitance, gained only 0.01 dB). In the scratch runs of attempt 1, the
stacked Cc with the drawn rfin branch read:

=============================  =============  ================
figure                         stacked Cc     drawn today
=============================  =============  ================
K least at ss_cold_rcl         2.9            -7.7
NF at ss_hot                   4.92 dB        4.99 dB
NF at tt                       3.81 dB        3.89 dB
S11 at ff_hot                  -11.2 dB       -10.3 dB
S11 at ss_cold                 -12.2 dB       -12.4 dB
gain at ff_hot                 17.7 dB        17.6 dB
=============================  =============  ================

It doubles the capacitance on vg. The supply bench, which enables the
amplifier without fast charge and reads the currents 3 us later, then read
the stage at 1.55 mA at ss_cold, still charging. A copy of the wake bench's
run at ss_cold with the stacked Cc had not settled by the end of its 2.2 us
transient: the gain in its final window still moved by 0.134 dB, over the
0.1 dB that the wake reader accepts, so it gave no figure. With the fast
charge's switch and its resistor repeated twice in the same copy, it read
0.51 us, and three times 0.41 us, against the specification's 1.5 us and
the 0.5 us stretch. The fast-charge switch, the supply bench's timing and the
stacked units' drawing and rule check are what remain. Not built in this
cut; it is the planned repair.
