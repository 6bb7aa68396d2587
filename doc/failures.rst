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

Match off centre once layout capacitance was added
--------------------------------------------------

The first cut's tank was almost all junction and gate capacitance (Ct 0.1 pF
of about 0.7 pF), and its match had drifted to S11 of -10.8 dB at ss_cold and
-9.1 dB at ff_hot, with the gain peaking at 2.29 to 2.40 GHz. With the tank's
wire load raised from 20 fF to 50 fF, the ac bench under 20 mismatch seeds at
ss_cold read -6.46 dB in its worst sample, past the -7 dB limit. Moving Ct or
Cex alone traded one corner for the other, because the match spread between
ss_cold and ff_hot follows gm1 times the source winding's resistance and the
tank frequency together. We re-centred with a 5 nH primary at a turns ratio of
0.579 and k of 0.30, a tank QL of 3.1, Cex of 0.26 pF and half the cascode
width, and put 50 fF on the tank, 30 fF on src and 30 fF on vg as wire loads
until the cells were drawn. The sizing tool's rule k·QL at most 0.7 was the
special case n = 0.42 of the real condition k·QL at most n/0.6, and the tool
now applies the general one.

Stage current 10 % high at ff_hot
---------------------------------

The replica copies M1's current only while M2r stays in saturation. At
ff_hot the follower's gate, which is M2r's drain, sits low because the
low-threshold follower needs little gate drive, and M2r entered the triode
region, so the stage drew 2.97 mA against 2.70 mA at tt. A resistor of 60
times the source winding's DC resistance under M1r, and 120 times under M9,
gives the replica the same source drop as M1 and removed part of the error.
The rest stays (2.86 mA at ff_hot against the 2.8 mA budget), because a lower
reference current to hold the budget costs noise at ss_hot.

Fast-charge switch dead at ss_cold
----------------------------------

The drawn fast-charge cell's own bench read 11.5 kohm of switch resistance at
ss_cold, against 3.6 kohm at tt. vb sits near 0.79 V there, so with regular
threshold devices both halves of the transmission gate had less than 0.1 V of
overdrive. Low-threshold halves (nfet_01v8_lvt at L 0.15 and pfet_01v8_lvt at
its least length of 0.35 um) keep the overdrive.

Power-down leakage of the wider switches
----------------------------------------

Widening the iref switch for compliance raised the power-down current at
ff_hot to 0.67 uA, most of it subthreshold leakage of the standard pfets that
sit across vdda when off. The iref switch and the cascode gate driver's pfet
are now pfet_01v8_hvt, and the supply bench reads 0.06 uA at ff_hot.

Negative input resistance near 8 GHz once M1 was extracted
----------------------------------------------------------

With the drawn stage in place of its schematic, the stability bench read
Rollett K of -177 at 10 GHz at ss_cold, and Re Z_in fell to -1.5 ohm near
8.3 GHz. The schematic had K of 2.3 or more. Swapping cells one at a time in
the extracted netlist put the cause in M1 alone. The schematic draws M1 as one
device of 120 fingers, and the model's fixed body resistances then damp the
junctions of all 120 fingers as if they were one small device. Extracted, M1 is
120 single-finger devices, each with its own body resistances, and that hidden
loss is gone. Above the resonance of the source winding with the capacitance on
src (the winding's own oxide capacitance, M1's junctions and the wiring), the
source impedance turns capacitive, and gm times a capacitive source impedance
is a negative input resistance. None of the coupling capacitances of the
layout mattered when removed one by one.

A shunt RC at the input or on vg cured it but cost 0.3 to 0.6 dB of noise
figure at ss_hot. A 6 ohm poly resistor in series with M1's gates (Rg) cures it
for 0.15 dB, together with a lower k of 0.25, Rq of L 8 and Cex and Ct re-trimmed
to 12 and 8 um. With 4 ohm, K stayed negative at ss_cold. Note that the gate
fingers add real poly resistance of about 4.5 ohm in series (5 um fingers
contacted at one end), which capacitance-only extraction does not see, so the
noise figure in silicon will read somewhat higher than the sign-off's.

Floating sources in the first buffer layout
-------------------------------------------

The first buffer layout failed LVS with every M4 source and every body
floating. Magic's generator draws the guard ring in local interconnect only
unless ``viagb`` and ``viagt`` are given, so the metal1 rail and the source
stubs touched nothing. Every ring now takes both options.

MIM clearance in the stage and bias layouts
-------------------------------------------

Magic's DRC flagged capm.11 where the metal3 of a via stack came within 0.5 um
of Ct and 1.2 um of Ccas, and within 0.7 um of Cbs in the bias cell. A MIM needs
1.34 um to any metal3 that is not its own plate. The stacks were pulled back,
and Cbs's top plate now lands above the capacitor through a longer metal4 lead.

Tap rings drawn by hand
-----------------------

The bias cell's own tap rings first ran their contacts into the corners, which
broke licon.7 and li.5, and the metal1 over the contacts ended flush with them
(met1.4, met1.5). The contacts now stop 0.25 um short of each corner, as the
kit's own ring does, and the metal1 runs 0.06 um past each end.

Wire loads far below the drawn cells
------------------------------------

The schematic carried 20 fF on the tank, 10 fF on src and 20 fF on vg. The
extracted stage has 48 fF on the tank, 174 fF on src and 67 fF on M1's gates,
most of it the coupling between neighbouring source and drain stripes inside
the fingered devices (about 0.77 fF a pair), and the buffer puts 72 fF on out
against 10 fF. The match moved to S11 of -7.0 dB at ss_cold before Ct was
trimmed, which is why every row is now judged on the extracted cells.

Intercept of -17 dBm at ss_cold, set by the follower
----------------------------------------------------

The first model bench on the drawn cells put IIP3 at -13.4 dBm at tt and
-17.3 dBm at ss_cold, against the specification's -15 dBm. M1 alone would give
+0.8 dBm or better at every corner; the follower M3 set the figure. Its current
swings with the current into its load, and the load on ``out`` was 200 fF of
mixer plus 87 fF of M4's own drain and gate-drain capacitance and 72 fF of the
buffer cell's wiring. At ss_cold the buffer also ran at its lowest current,
0.76 mA, because M9's drain sat at 0.38 V behind the pfet diode.

M4 is now 45 fingers of 1.3 um at L 1 (35 fF on ``out``), the buffer cell keeps
``out`` off ``vdda`` and ``vbs`` on metal1 (28 fF of wiring), M9 has a cascode
on vcas like M1r's, and the buffer mirror is a 1:1 pair of LVT pfets at L 2.
With the 43 uA reference of that time the buffer current ran from 0.91 mA
(ss_cold) to 1.07 mA (ff_hot), and the model bench read IIP3 of -12.9 dBm at
ss_cold and -9.7 dBm at tt. With today's 41 uA reference (see the stage current
below) they read -13.1 and -9.8 dBm. A wider
M3 would have raised the gain by retuning the tank and lowered IIP3 by 4 dB, so
M3 stayed as it was.

Sink bias taken from the schematic
----------------------------------

The buffer cell's own bench first fed its diode 19.4 uA, chosen on the
schematic, where one instance of 45 fingers draws about 6 % more than 45 drawn
single fingers at the same bias. The extracted cell then carried 0.88 mA. The
bench's bias was re-chosen on the extracted netlist (20.5 uA for 0.93 mA).

Metal2 ends at the bias cascode
-------------------------------

The p and d9 tracks end at vias on M9c's two stripes, 0.44 um apart, and their
0.32 um square ends left 0.12 um of metal2 between them (met2.2). Each track now
stops 0.03 um short of its via's centre, which leaves the pads 0.18 um apart.

Sequencer testbench checking the wrong edge
-------------------------------------------

The first directed restart check in ``tb/lna_seq_tb.sv`` reported 8 failures
for counts 0 to 3. Its wake dip came one cycle after the wake, while the first
rise was still in the synchroniser, so the check saw the first en rise rather
than the restart. The check now requires en low at the second edge and high at
the third after each wake, and reads fc at the first.

Icarus 12 and break statements
------------------------------

Debian's Icarus 12 in /usr/bin rejects ``break`` ("sorry: break statements not
supported"), so the testbench failed to compile wherever /usr/bin came first on
the PATH. Its loops now end on a flag, and Icarus 12 and 13 give the same
figures. A variable named ``before``, a SystemVerilog keyword, was renamed too.

Slow corner of the flow taken hot
---------------------------------

The flow first timed its slow corner with the 100 C library at 1.60 V. In this
kit the -40 C library is slower at that supply: setup slack read 4.17 ns cold
against 4.31 ns hot on the same layout. The slow corner is now
``ss_n40C_1v60``. The fast corner stays ``ff_n40C_1v95``, whose hold slack is
the smaller one (0.160 against 0.174 ns at 100 C).

Two-tone floor set by the solver's tolerance
--------------------------------------------

The first two-tone deck, at ngspice's default reltol with 100 ns of settling,
put the numerical floor between the products at -94.7 dBm against IM3 at
-77.9 dBm (-41 dBm per tone), only 17 dB apart. Settling for 500 ns lowered it
only to -101.9 dBm, so the tolerance set the floor, not the settling. With
``reltol=1e-5`` and ``vntol=1e-9`` the floor fell to -142.8 dBm, and a 2.5 ps
step read IM3 within 0.1 dB of the 5 ps step. The run fails where IM3 is less
than 20 dB above the floor.

Stage current 2.91 mA at ff_hot
-------------------------------

With a 43 uA reference the stage drew 2.45 to 2.67 mA at four corners and
2.91 mA at ff_hot, over its 2.8 mA budget. At ff_hot the follower's gate x sits
only 53 mV above M1r's drain, so the replica's cascode M2r is in triode and
holds M1r's drain 0.175 V below M1's. M1r then needs a higher gate voltage for
iref, and M1 follows with more current. Lifting x costs the reference its
compliance at ss_cold: a 30 kohm resistor in the follower's source, tried in a
scratch copy, brought ff_hot to 2.82 mA but left the reference 0.137 V at
ss_cold, against the 0.15 V we hold. The reference is now 41 uA, which gives
2.79 mA at ff_hot. The noise figure at ss_hot rose from 4.50 to 4.59 dB, inside
the specification's 5 dB but 0.09 dB outside our own 0.5 dB margin.

Noise figure 7.5 dB at ss_hot once the resistance was counted
-------------------------------------------------------------

The capacitance-only extraction carried no gate, contact or route resistance,
and the figure of 4.59 dB at ss_hot rested on that. With the drawn stage's
resistance written as estimates beside its devices, the noise bench read
7.47 dB at ss_hot (estimates at the kit's high-R corner, ``signoff sim`` in a
scratch copy of ``signoff/lna.toml``). The estimates took a third of the
output noise: Rg's two contact heads (about 15 ohm each), M2's gate and its
1 um metal2 route to Ccas (49 ohm), M1's body ties on the li-only ring sides
of the inner rows (15 ohm), M1's gate bars on metal1 and the riser beside Rg,
and the 2 um src bar on metal2. Magic's own resistance extraction, run once as
a check, read 26 ohm from Rg's inner end to M1's gates and 7.3 dB in all.

The stage was redrawn: M1's gate on metal2 bars over every pad row, fed from a
2 um riser at the vg line, every ring line strapped on metal1 to the vssa
spine, the spine stacked to a metal5 return, src on one metal3 sheet over the
stack with via2 along every strap, M2's gate bars under a metal3 sheet, and
Ccas beside the tank with its plates returned on metal5. Rg went; the fingers'
own resistance damps the source node. M1 and M2 went to 2.5 um fingers and
the follower M3 in lna_buffer likewise. The estimates now take 12 % of the
output noise at ss_hot.

Replica and M1 in different width bins
--------------------------------------

The first replica drawn for 2.5 um fingers sat beside an M1 of 5 um fingers.
The kit's nfet_01v8 is binned by finger width, and at equal gate and drain
voltages 600 um of 5 um fingers against 5 um of 2.5 um fingers gave current
ratios of 132 at tt, 139 at ss_cold, 118 at ss_hot, 258 at ff_cold and 152 at
ff_hot, against 120 (a scratch DC sweep at each corner). M1 and its replica
now share one finger width, and M9 is drawn as the replica is.

M9 high at ff_hot with its cascode at M2's width
------------------------------------------------

With M9c drawn as one 2.5 um finger, like M2r but at half its current, d9 sat
60 mV above d1r at ff_hot and M9 carried 22.35 uA against 20.5 uA. M1's short
channel makes its current follow its drain voltage. M9c is back to 1.25 um,
half of M2r at half its current, so d9 and d1r sit at one current density.

Buffer over its budget with 50 sink fingers
-------------------------------------------

Fifty fingers in M4 put the buffer at 1.115 mA at ff_hot, over the
specification's 1.1 mA, because M4r in lna_bias copies half of the raised
45 uA reference. M4 has 46 fingers, 1.06 mA at ff_hot.

Wake-up held only at the strapped count
---------------------------------------

The wake row was only ever run with count = 8. With count 0, 1 or 2 the
amplifier took 2.40, 2.03 and 1.67 us to wake at ss_cold (copies of the wake
bench with other straps), over the specification's 1.5 us: the fast charge
ended before the gate line was charged and left the rest to the RC filter.
lna_seq now holds fc for a floor of cycles whatever the count, and the wake
bench runs at count 0, the least allowed setting.

Wake-up 0.81 us at ss_cold with the cascode gate on the replica
---------------------------------------------------------------

vcas now charges from x through Rcas, and only iref feeds x. With 3 pF on vcas
and the six-cycle floor the wake bench read 0.81 us at ss_cold; the gate line
had not settled when fc fell. An eight-cycle floor (250 ns) reads 0.46 us
there, and nine cycles 0.41 us (scratch copies of the wake bench).

Kit expressions refused in the extracted netlist
------------------------------------------------

The estimates were first written as expressions of the kit's rescap parameters
(rp1, rcp1, rm1 and so on), so that each would follow the res corner. The
sign-off reads the project's extracted netlist for its comparison with the
schematic and needs a number for every resistor ("cannot read the value in
'Rm1_vg vg vg_m1 {...}'"). Each estimate is now written at the high-R corner,
where the noise figure is worst, with its low-R and typical values beside it.
The routes between the cells stay as expressions in the top level, which only
the benches read.

Noise figure over its limit at a low-R crossing
-----------------------------------------------

The crossings run read 5.27 dB at ss_hot_rcl, slow transistors at 85 C with
low R and C, against the specification's 5 dB. Its netlists carried every
estimate at the high-R corner, as the sign-off's do, so a crossing at low R
ran resistances up to three times their low-R values. The crossings now run
copies of each configuration whose netlists carry the estimates at the
crossing's own res corner (``make estimated-corners``).

Rollett K below 1 at a low-R crossing
-------------------------------------

With the estimates at their low-R values, the crossings run read a least K of
-7.7 at 8.3 GHz at ss_cold_rcl. The input is almost lossless there, and M1,
whose source is capacitive above the secondary's self-resonance, shows a small
negative resistance at its gate. The sign-off's corners read K of 2.1 or more
with the high-R estimates, and ss_cold still reads 1.8 with the low-R ones; the
crossing's low MIM capacitance, which lowers the gate-source capacitance, tips
it. A damping branch on rfin fixes K but costs 0.03 dB at ss_hot, which the
noise figure did not have then. The re-sized stage below has the margin, and
now carries a damping branch of 25 fF and 600 ohm from vg to vssa, with the
rfin route counted. The stacked DC block was not needed.

Noise figure over 5 dB once the input path was counted
------------------------------------------------------

The metal4 line from Cc's top plates to M1's gate riser, about 0.3 ohm at the
high-R corner, had no estimate, and the route from the rfin pin to the stage
was not in the top level. Counted, they took the noise figure at ss_hot from
4.99 to 5.03 dB. A series ohm at the input costs about 0.09 dB there, because
the match comes from feedback and every later block's noise is referred
through the input loss. The line is now strapped on metal5 past the array
with its own estimate (the Cc units' top plates sit behind it), the rfin route
is estimated in the top level, and the stage was re-sized for noise: M1 as 120
fingers instead of 240, which takes half its drain junction and overlap off
d1, Cex at 15.2 um to make up the input capacitance, and the transformer at n
0.637 and k 0.29.

Stage current below its ratio with half the fingers
---------------------------------------------------

With M1 at 120 fingers the replica runs two fingers at M1's 22.5 uA each, and
the first scratch run read 2.51 mA at tt and 2.33 mA at ss_cold, with the
reference source's compliance at ss_cold down from 0.20 V to 0.137 V against
our 0.15 V. M1's source drop had grown (the secondary at n 0.637 has 3.1 ohm of
DC resistance, and half the fingers double M1's own source estimate) while the
replica's degeneration units still matched the old drop, and the higher
density put vb, and so the follower's gate and the iref pin, higher. The
degeneration units went from 14 to 20 um (about 480 ohm, 120 times the source
winding, its routes and M1's source estimate), the follower from L 0.5 to
0.35 and its load Mfl from 1 to 0.42 um. The scratch runs then read 2.63 mA at
tt and 0.167 V of compliance at ss_cold.

Stage over its budget at ff_hot with the low-R estimates
--------------------------------------------------------

The sign-off's netlists carry the high-R estimates at every corner, and the
supply bench feeds iref from a pfet mirror, not an ideal 45 uA. Together
they hid a miss: with the low-R estimates and 45 uA into iref the
stage drew 2.83 mA at ff_hot against its 2.8 mA budget. The replica's
cascode M2r is a diode on x, 1.18 V at ff_hot, while M2's drain is the tank
at 1.96 V, and through the LVT cascode's drain-induced barrier lowering d1
settles 61 mV above d1r, so M1 at L 0.15 um carries 4.7 % more than 60 times
the reference. The gap follows vdda (1 mV at ss_cold, 24 mV at tt). Row
stage_current_own_res now runs the currents deck with each corner's own
estimates and 45 uA. A longer cascode and a trim amplifier that holds d1r at
d1 both fixed the current but cost the noise figure or the buffer's spread
(``doc/attempts/stage_current_*.rst``), so the row stays open.

Wake-up judged against an amplitude still rising
------------------------------------------------

The wake rows take final as the mean amplitude over the last 100 ns of the 1.9
us run, 1.72 to 1.82 us after the wake edge, but the documents described it as
the settled amplitude. In the sign-off's waveforms out is still rising there at
every corner, by 0.024 dB from one 100 ns window to the next at ss_cold. In 6
us runs of the same deck at ss_cold and ss_hot, whose last 0.6 us move by
0.0002 dB at most, that window sits 0.12 and 0.10 dB below the settled
amplitude, and the wake-up against the settled amplitude reads 0.63 and 0.48 us
where the sign-off reads 0.57 and 0.46 us. The 1.5 us row holds either way, and
ss_hot stays within the 0.5 us stretch row by 17 ns. The bench is unchanged,
and the rows' description in the datasheet, the README and the pending list now
say where final is taken.

Reference compliance quoted from an earlier stage
-------------------------------------------------

The README asked for a reference source that works 0.20 V below vdda at
ss_cold. That was the headroom before M1 went to 120 fingers. The sign-off's
iref_headroom row reads 0.167 V there, so a source built for 0.20 V of
compliance runs out of it at ss_cold and delivers less than 45 uA. The README
now gives the row's figure.
