Noise margin, attempt 3: a smaller gate resistor
================================================

The gate resistor Rg holds 7 % of the added noise at ss_hot on the extracted
netlist, so cutting it from 6 ohm should win back most of that.

In the extracted netlist of a scratch copy at ss_cold, Rg of 4 ohm left
Rollett K at -15.8 near 8.3 GHz (Re Z_in below zero), and 5 ohm left the least
Re Z_in at 0.06 ohm, with no room for mismatch or the crossings. The noise
figure at ss_hot was 0.1 dB lower at 4 ohm. Stability comes first, so Rg stays
at 6 ohm and ss_hot reads 4.54 dB, 0.46 dB inside the 5 dB limit.
