Stage current at ff_hot, attempt 1: a longer cascode
====================================================

With the low-R estimates and 45 uA into iref the stage draws 2.83 mA at
ff_hot, because M2's drain is the tank near vdda while the replica's M2r is a
diode on x, and the LVT cascode's drain-induced barrier lowering puts d1
61 mV above d1r. The shift is 58 mV a finger at L 0.15 um for the 0.72 V
between the two drain voltages, and 26 mV at L 0.18 um, so a longer cascode
narrows the gap without touching the replica's topology.

M2, M2r and M9c were set to L 0.18 um in the extracted netlists (not
redrawn) and run with the currents deck at the five corners and the noise
and noise_windings decks at ss_hot:

========================  ============  ============
figure                    L 0.15 um     L 0.18 um
========================  ============  ============
stage current, ff_hot     2.827 mA      2.755 mA
d1 above d1r, ff_hot      61.1 mV       25.6 mV
noise figure, ss_hot      4.770 dB      4.850 dB
nf_winding_tc, ss_hot     4.960 dB      5.040 dB
========================  ============  ============

The longer cascode puts more gate capacitance on d1 and a higher Vgs under
vcas, so the noise figure rose 0.08 dB and row nf_winding_tc failed its 5 dB.
Not taken.
