Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in
the design. Figures come from the benches named, run on the schematic.

Transformer in the plain connection
-----------------------------------

With the secondary's dot end on M1's source, the induced voltage added to the
input capacitance: the first stage deck read S11 of -1.8 dB and Re Z_in of
26 ohm at 2.44 GHz at tt, with X about -100 ohm. The drain current must be fed
back in the inverting connection. We ground the secondary's dot end (s1), which
gave S11 below -18 dB at once. The wrong connection is kept as the planted fault
``tests/faults/reversed_transformer.patch`` (ac bench, S11 -1.4 dB at tt).

Noise figure 5.6 dB at ss_hot
-----------------------------

The first full cut followed the plan's C_in of about 1.5 pF (Cex 0.8 pF, with
M1 at 600 um), Ls of 1.2 nH and a 4 pF Cc. The noise bench read 4.3 dB at tt and
5.6 dB at ss_hot, against the specification's 5 dB. A per-device breakdown of
the ``.noise`` run at tt put 64 % of the added noise in M1, 14 % in Rq, 7 % in
M2 and 7 % in the windings. With no gate coil the source voltage that reaches
M1's gate falls as 1/(ωC_in), so a large C_in costs noise directly.

We cut Cex to 0.17 pF (C_in about 0.9 pF with Cgs), lowered the turns ratio
from 0.447 to 0.42 (Ls 1.06 nH), trimmed Ct to 7 x 7 um, and raised Cc to
6 pF. The ac and noise benches at the five corners then read 2.2 to 4.4 dB
(ss_hot worst), S11 of -9.2 dB or better, and gain of 20.4 dB or more. Widening
M1 to 900 um at the same current, with Cex nearly gone, gained only 0.1 dB at
tt.

Buffer current 0.45 mA at ff_cold
---------------------------------

The buffer mirror first copied M1r's gate voltage with a 2.5 um device against
M1r's 5 um finger, and M4r was 1 um wide against M4's 5.5 um fingers. Narrow
width effects then differed with temperature, so the buffer current ran from
0.45 mA (ff_cold) to 1.09 mA (ss_hot) against its 1.1 mA budget, in an early
deck that moved the transistor corners only. Now every
copy uses the same finger as the device it mirrors: M9 is one 5 um finger like
M1r, and M4 is 108 fingers of 0.86 um like M4r. The supply bench reads 0.95 to
1.23 mA over the corners.

No room for the reference source at ss_cold
-------------------------------------------

With a regular-threshold follower of 10 um, the replica's drain sat 1.50 V up
at ss_cold (vdda 1.62 V), so the pfet reference source and the iref switch had
120 mV between them, and the stage current fell to 1.84 mA. We use a
low-threshold follower (nfet_01v8_lvt, 40 um at L 0.5 um) and a small follower
load, which leaves 0.18 V at ss_cold. The supply bench prints this margin as
``iref_headroom_v``, and the row ``iref_headroom`` holds it at 0.15 V or more.

Reference netlists without junction areas
-----------------------------------------

A first netlist written by hand had no ad, as, pd or ps on the transistors.
It read S11 of -11.9 dB at tt where the same circuit with the kit's junction
areas reads -19 dB, because the drain junctions are part of the tank. Every
figure since comes from the xschem netlists, whose symbols fill in the areas.

Slow wake-up at ss_cold
-----------------------

The wake bench read 0.83 us at ss_cold against 0.21 to 0.32 us elsewhere, and
the loop bench showed the same loop with fc high as with fc low there. vb sits
near 0.77 V, so at 1.62 V and -40 C the 1 um nfet and 2 um pfet of the
fast-charge switch hardly conduct, and the gate node charged through R_f alone.
Widening them to 4 um and 8 um brought ss_cold to 0.35 us. Low-threshold
devices did as well (0.34 us), but the wider regular pair needs no extra
threshold implant in the layout.

Bias loop phase margin 41 deg at ff_cold
----------------------------------------

The wider switch then cost the replica loop its margin: with fc high the loop
bench read 41 deg at ff_cold, against the 45 deg we hold it to, because the
follower now drove the 7 pF gate node with no resistance in between. The
narrow switch's on-resistance had been doing the compensation. We put about
2.8 kohm of res_high_po in series with the switch, which puts a zero near 8 MHz
and brings the worst case to 88 deg (ss_hot, fc low), while ss_cold still wakes in
0.37 us.
