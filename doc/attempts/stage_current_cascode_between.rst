Stage current at ff_hot, attempt 2: a cascode between the binned lengths
========================================================================

The kit's LVT model covers the lengths between 0.15 and 0.18 um within one
bin. At L 0.165 um the cascode's shift for the same drain voltages is
36.5 mV a finger. M2, M2r and M9c were set to L 0.165 um in the extracted
netlists (not redrawn) and run as in attempt 1:

========================  ============  ============
figure                    L 0.15 um     L 0.165 um
========================  ============  ============
stage current, ff_hot     2.827 mA      2.779 mA
stage current, tt         2.756 mA      2.740 mA
d1 above d1r, ff_hot      61.1 mV       37.0 mV
noise figure, ss_hot      4.770 dB      4.808 dB
nf_winding_tc, ss_hot     4.960 dB      4.998 dB
========================  ============  ============

The stage holds its budget by 0.02 mA, but nf_margin's miss grows from 0.27
to 0.31 dB, more than a tenth, and nf_winding_tc keeps 2 mdB to its 5 dB on
a netlist that was not redrawn. Not taken.
