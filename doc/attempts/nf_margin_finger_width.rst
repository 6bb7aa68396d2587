Noise margin, attempt 2: shorter gate fingers on M1
===================================================

Each finger of M1 is fed at one end, so with 5 um fingers the gate poly and
its contacts came to 8.8 ohm at the high-R corner, in series with the gate.

The same netlist with that estimate set to 2.5 ohm read 5.39 dB at ss_hot
against 5.65 dB, and Rollett K at ss_cold stayed at 2.7 with nothing near
8 GHz, because the source and body estimates now damp the source node. M1 was
redrawn as 240 fingers of 2.5 um (2.9 ohm at the high-R corner), with the
replica in lna_bias at the same finger width, and kept. Halving the fingers
again would take about 1.5 ohm more off the gate, worth about 0.06 dB, with
sixteen rows and more drain capacitance at d1, which raises M2's share.
