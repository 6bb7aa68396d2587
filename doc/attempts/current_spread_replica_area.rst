Block currents under mismatch, attempt 3: the replica's area
============================================================

The replica M1r sets 6.3 % of the stage's spread and 5.9 % of the buffer's.
It must be M1's own fingers at M1's current density to track over corners, so
its gate area follows from the reference current: two fingers of 2.5 x 0.15
um at the 45 uA reference. With the kit's mismatch figure for nfet_01v8
(3.356 mV um, times the model's geometry factor of 1.73 at this size) its
sigma of Vt is about 6.7 mV, and M1's gm over I of about 11 turns that into
7.5 % of the stage current.

Under 5 % would take about 3.7 times the area at the same density, so about
165 uA of reference current against the 0.1 mA budget of the whole bias,
reference included. The 240-finger stage of the earlier design ran its replica
at half the density with four fingers and read 4.7 % on the same seeds (6.4 %
from Pelgrom's law), at the cost of 0.26 dB of noise figure at ss_hot
(``nf_margin_input_width.rst``). Holding the stage's 2.8 mA at ff_hot over
every seed would need about 1.3 % of spread, 30 times the replica's area, or
a trim. Not reached: the noise figure was kept.
