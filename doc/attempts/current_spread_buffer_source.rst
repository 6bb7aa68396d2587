Block currents under mismatch, attempt 2: a larger buffer bias device
=====================================================================

M9 copies the replica's current into the buffer chain from vb, so it is one
of M1's fingers at M1's density, and its 0.375 um^2 of gate sets 9.4 % of the
buffer's spread. Scratch variants of lna_bias, each at the five corners and
under 20 seeds at tt:

==========================================  ==========  ===========================
M9                                          its share   buffer current over corners
==========================================  ==========  ===========================
one 2.5 x 0.15 um finger (drawn)            9.4 %       0.905 to 1.055 mA
2.5 x 1 um                                  1.4 %       1.25 mA at ss_cold, 0.85 mA at ff_hot
L 0.3 to 0.5, standard and LVT              2 to 5 %    drifts by 15 % or more
stacked M1 fingers                                      drifts by about 12 % with temperature
two fingers at M1's density                 6.7 %       bias current 0.0997 mA at ff_hot
==========================================  ==========  ===========================

A longer M9 matches, but it no longer tracks M1's short channel, and the
buffer's current leaves its 1.1 mA budget at ss_cold. A second finger costs
22.5 uA of the bias budget, which leaves the M8 branch at about 5 uA and
charges vbs about five times slower. Not kept.
