Stage current at ff_hot, attempt 3: a trim that holds d1r at d1
===============================================================

The replica's cascode was split into two M2 fingers: M2d, a diode on x, and
M2r, whose gate a small amplifier drives. The amplifier (an LVT pair at 4/1
um, a pfet mirror at 1/4 um, a tail copied from vb, 0.2 pF on its output)
compares d1r with d1, which leaves lna_stage through a 40 um high-resistance
poly sense resistor, and moves the reference between M2r and M2d until they
agree. The trim can only raise d1r, and at ss_cold M2d carries the whole
reference. Both cells were drawn, pass DRC and LVS, and were run through
``signoff run signoff/lna.toml``. The drawn design is kept on the branch
attempt-d1r-trim.

=============================  ============  ============
figure                         landed        with trim
=============================  ============  ============
stage_current_own_res, ff_hot  2.827 mA      2.693 mA
stage_current_own_res, tt      2.756 mA      2.714 mA
d1 above d1r, ff_hot           61.1 mV       -2.6 mV
noise figure, ss_hot           4.770 dB      4.790 dB
nf_winding_tc, ss_hot          4.960 dB      4.982 dB
stage_current_spread           6.8 %         7.5 %
buffer_current_spread          9.5 %         16.1 %
=============================  ============  ============

A scratch AC run with the trim's loop broken at M2r's gate gave 76 to 101
degrees of phase margin at tt, ss_hot, ff_cold and ff_hot, fc low and high.

The new devices take mismatch draws ahead of the old ones, so the 20 seeds
moved. With the trim defeated (M2r's gate on x) on the same draws the
supply bench read 7.6 % and 12.4 %. The stage's spread is the same with and
without the trim, and the buffer's grows from 12.4 to 16.1 %, more than a
tenth. A 100-sample supply run at tt gave the buffer a sigma of 0.109 mA on
the landed design and 0.125 mA with the trim. The trim holds M1r's drain at d1, while M9's drain
still sits a cascode Vgs below x, so M9 no longer sees the drain voltage of
the device it copies, and the amplifier's offset adds to what it does see.
Not taken.
