# Veetra

Veetra is a 2.44 GHz low-noise amplifier for the receiver of a SKY130 wireless
microcontroller. A cascode common-source stage on nfet_01v8 drives a tuned
drain tank, and a transformer feeds the drain current back into M1's source in
the inverting connection. That one magnetic part sets the gain, the real part
of the input impedance and, through the tank's circulating current, the
reactance a gate coil would otherwise cancel. A source follower drives the
mixer's 200 fF input. The stage is biased from a 45 uA reference through a
replica of its own stack, whose diode-connected cascode also gives the main
cascode its gate voltage, and an RC-filtered gate line, which a fast-charge
switch bypasses while the amplifier wakes. A small sequencer on its own digital
supply times that switch from a 32 MHz clock, so the radio can sniff for
packets at a low duty cycle.

```
 vdda ──┬───────────┬────────┐
        Lp          Rq  Ct   │                         lna_buffer
        └── tank ───┴───┴────┼──── M3 ── out ── 200 fF (mixer)
              │              │           │
     vcas ── M2 (LVT)                    M4 (vbs, 1.0 mA)
              │
 rfin ── Cc ── vg ── M1 ── src ── Ls ── vssa   Lp, Ls coupled, k = 0.29 (lna_xfmr)
          Cd, Rd    Cex (vg to src)
               R_f ══ fast-charge switch (fc)      lna_fastcharge
               │
 iref ── switch (en) ── x: replica M2r/M1r, follower ── vb, vbs; Rcas ── vcas   lna_bias

 lna_seq (vddd, clk 32 MHz, wake, count[3:0]) ── en, fc ── sky130_fd_sc_hd buffers ── cells
```

## Results

Every figure below comes from one `signoff run signoff/lna.toml`, with the four
cells simulated from their extracted layouts (capacitance only) with the gate,
contact and route resistance that the extraction leaves out inserted as
estimates (see below), and the kit's own layout for the two sky130_fd_sc_hd
buffers that drive en and fc. The corners are the locked five: tt (1.8 V,
25 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, high R and C), ff_cold and
ff_hot (1.98 V, -40 and 85 C, low R and C). The margin is the distance from the
worst corner to the limit. `make benches` records each bench's wall time at tt
in `build/bench_seconds.txt`.

| figure | tt | worst corner | margin | limit | bench |
|---|---|---|---|---|---|
| gain from the available voltage, 2.44 GHz | 19.1 dB | 17.6 dB (ff_hot) | 5.6 dB | at least 12 dB | ac |
| worst S11, 2.40 to 2.48 GHz | -15.0 dB | -10.3 dB (ff_hot) | 3.3 dB | at most -7 dB | ac |
| the same under 20 mismatch seeds, ss_cold and ff_hot | | -9.6 dB (ff_hot) | 0.6 dB to our -9 dB | at most -7 dB | ac |
| least Re Z_in, 0.5 to 6 GHz | 10.1 ohm | 8.8 ohm (ff_cold) | 8.8 ohm | above 0 ohm, stretch 20 ohm | ac |
| noise figure, 2.44 GHz | 3.82 dB | 4.77 dB (ss_hot) | 0.23 dB | at most 5 dB, stretch 3.5 dB | noise |
| NF_min and optimum source impedance, printed | 2.88 dB, 37 + j48 ohm | 3.85 dB, 36 + j43 ohm (ss_hot) | | | noise |
| the same with the windings' metal tc | | 4.96 dB (ss_hot) | 0.04 dB | our own 5 dB | noise_windings |
| least Rollett K, 0.1 to 10 GHz | 2.15 | 1.69 (ss_cold) | 0.69 | at least 1 | stability |
| largest abs(delta), 0.1 to 10 GHz | 0.45 | 0.52 (ff_cold) | 0.48 | at most 1 | stability |
| analog supply current | 3.71 mA | | 4.29 mA | at most 8 mA at tt | supply |
| power-down current | 0.007 uA | 0.070 uA (ff_hot) | 0.93 uA | at most 1 uA | supply |
| stage current | 2.63 mA | 2.73 mA (ff_hot), least 2.49 mA (ss_cold) | 0.07 mA | budget 2.8 mA | supply |
| the same with each corner's own estimates and 45 uA into iref | 2.76 mA | 2.83 mA (ff_hot), missed | -0.03 mA | budget 2.8 mA | currents |
| its spread under 20 seeds at tt | 6.8 % | | -1.8 % | our own 5 % | supply |
| the same under 20 seeds at ff_hot, printed | | 3.21 mA (10 of 20 seeds over) | -0.41 mA | budget 2.8 mA | supply |
| buffer current | 0.99 mA | 1.05 mA (ff_hot), least 0.91 mA (ss_cold) | 0.05 mA | budget 1.1 mA | supply |
| its spread under 20 seeds at tt | 9.5 % | | -4.5 % | our own 5 % | supply |
| the same under 20 seeds at ff_hot, printed | | 1.27 mA (7 of 20 seeds over) | -0.17 mA | budget 1.1 mA | supply |
| bias current, with the reference | 0.091 mA | 0.096 mA (ff_hot) | 0.004 mA | budget 0.1 mA | supply |
| vdda less the iref pin, 45 uA | 0.48 V | 0.17 V (ss_cold) | 0.02 V | at least 0.15 V | supply |
| wake-up from the wake edge, count = 0, final taken 1.72 to 1.82 us after the edge | 0.35 us | 0.57 us (ss_cold) | 0.93 us | at most 1.5 us, stretch 0.5 us | wake |
| gain after wake-up, transient | 19.3 dB | 17.8 dB (ff_hot) | 5.8 dB | at least 12 dB | wake |
| bias loop phase margin, fc low and high | 107 deg | 106 deg (ff_cold) | 61 deg | at least 45 deg | loop |
| IIP3 from the model | -9.5 dBm | -12.8 dBm (ss_cold) | 2.2 dB | at least -15 dBm | model |
| the same under 20 mismatch seeds, ss_cold | | -15.21 dBm (one of 20 seeds below -15) | -0.21 dB | printed | model |
| model NF less transistor NF | 0.009 dB | 0.010 dB (ss_cold) | 0.49 dB | at most 0.5 dB | model |
| input 1 dB compression point, printed | -18.5 dBm | -20.8 dBm (ss_cold) | 4.2 dB | at least -25 dBm | compression |
| sequencer testbench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | sequencer |
| setup and hold slack, slow corner, 5 % derate | 4.18 ns, 0.65 ns | | | at least 0 | flow |
| setup and hold slack, fast corner, 5 % derate | 4.76 ns, 0.13 ns | | | at least 0 | flow |
| route violations | 0 | | | 0 | flow |

Every binding row of the specification is met at the five corners, with the
noise figure 0.23 dB inside its 5 dB at ss_hot once the vg line and the route
from the rfin pin are counted with every other estimate. The stage's 2.8 mA
budget from the specification's text is missed at ff_hot by 0.03 mA once the
low-R estimates and an ideal 45 uA are used, as described below. The locked
mismatch rows (20 fixed seeds at tt) read gain of 18.7 dB or more and S11 of
-13.7 dB or better. The datasheet (`doc/datasheet.rst`) gives every row at every corner,
the spread of the block currents over the corners, out's level in power-down,
the model's figures and the noise and gain budgets, with the amplifier's noise
parameters at every corner.

The feedback sets the input impedance and leaves the amplifier's noise
optimum where M1's input capacitance and the secondary put it, near 36 + j43
ohm at ss_hot, so the noise figure from 50 ohm sits about 0.9 dB above NF_min.
The stage was re-sized for the noise it can reach instead: M1 as 120 fingers
at the same current takes half its drain junction and overlap off the
cascode node, Cex (15.2 um) makes up the input capacitance, and the
transformer moved to n 0.637 and k 0.29 to re-centre the match. Each gate is
fed from both ends by a poly bar along its row, and a damping branch from vg
holds the input's resistance positive near 8 GHz at low R and C. The sweeps
behind these choices, with each design's noise figure at ss_hot and Rollett K
at ss_cold_rcl, are in `doc/attempts/nf_margin_*.rst`.

At the crossings of the ranges (`make crossings`, `doc/crossings.rst`), with
the resistance estimates at each crossing's res corner, every row of the
specification holds: the noise figure reads 4.76 dB at ss_hot_rcl, the least
Rollett K 1.63 at ss_cold_hv, and at ss_cold_rcl, where K read -7.7 at 8.3 GHz
before the re-size, it reads 2.42 with the damping branch. The least Re Z_in
from 0.5 to 6 GHz is 7.4 ohm (ss_cold_rcl) or more at every crossing. The run
took 40 minutes with five benches at once.

Our own targets that are missed are listed in `signoff/pending`. The noise
figure is 0.27 dB short of the 0.5 dB margin we hold it to; three attempts on
the re-sized stage are in `doc/attempts/`. Under mismatch the stage and buffer
currents spread by 6.8 % and 9.5 % (sigma over mean, 20 seeds at tt), against
our 5 %, so at ff_hot many seeds pass their budgets. The seeds were split by
device: the replica M1r sets most of the stage's spread, and M9, which copies
it into the buffer chain, most of the buffer's. Both must be M1's own fingers
at M1's current density to track over the corners, so their area follows from
the 45 uA reference, and halving M1 at the same current halved it. The buffer
chain's mirrors were sized by area, which helped little; three attempts are
recorded for the spread rows. The buffer's spread moves the intercept too,
and one of 20 seeds at ss_cold reads 0.21 dB under -15 dBm.

The bias holds the currents to 9 % (stage) and 17 % (buffer) over the corners
from a fixed 45 uA. Part of it is the bench's reference source, a pfet mirror
that has 0.17 V at ss_cold; the rest is M1's short channel, whose current
follows its drain voltage.

The supply bench runs the sign-off's netlists, whose estimates sit at the
high-R corner everywhere, from that pfet source. With the low-R estimates of
the fast corners and the 45 uA the datasheet asks for, the `currents` bench
reads 2.83 mA at ff_hot, over the 2.8 mA budget (row stage_current_own_res).
The replica's cascode M2r is a diode on x, 1.18 V at ff_hot, while M2's drain
is the tank near vdda, so the LVT cascode's drain-induced barrier lowering
puts d1 61 mV above d1r and M1 runs 4.7 % over 60 times the reference. A
longer cascode and a trim amplifier that holds d1r at d1 both brought the
current under the budget, but the first cost the noise figure and the second
the buffer's spread (`doc/attempts/stage_current_*.rst`), so the row stays in
`signoff/pending`.

The wake bench co-simulates the sequencer in Icarus with count = 0, the least
allowed setting, which gives the sequencer's eight-cycle floor, so its figure
includes the synchroniser's 81 ns and 250 ns of fast charge. Its final
amplitude is the mean over 1.72 to 1.82 us after the wake edge, while out is
still rising (in the sign-off's waveforms the window reads 0.024 dB above the
100 ns before it at ss_cold, and 0.001 dB at ff_hot). The wake-up at ss_cold
reads 0.57 us, over the 0.5 us stretch row, against 0.50 us on the earlier
240-finger stage; the split of that change between the stage and the bias was
not measured. Against the settled amplitude, taken from 6 us runs of the same
deck at ss_cold and ss_hot outside `make`, whose last 0.6 us move by 0.0002 dB
at most, that window sits 0.12 and 0.10 dB low and the wake-up reads 0.63 us at
ss_cold and 0.48 us at ss_hot, against 0.57 and 0.46 us in the sign-off. The
two-tone transients at tt and ss_cold and their comparison with the model
(`doc/linearity.rst`) were run on the earlier stage and not again on this one.

## Gate, contact and route resistance

Magic extracts the cells for capacitance only, and the kit's MOS models carry
no gate resistance, so each cell's script also writes `build/layout/CELL.res`:
one row for each gate, contact or route resistance that the extraction leaves
out, worked from the script's own geometry with the kit's sheet and contact
figures (`layout/resistance.tcl`). A row gives its value at the kit's high-R
corner, where the noise figure is worst, then its low-R and typical values, and
a note with the arithmetic. The sign-off takes one netlist for every corner, so
it runs the high-R values; `make estimated-corners` writes the low-R and
typical netlists as well, which the crossings at those res corners run. `make
build` extracts each cell with `signoff extract` and inserts the rows with
`veetra.resistance` into `build/estimated/CELL.spice`, which every
configuration simulates as the cell's extracted netlist. Each row moves the
devices' terminals on one net to a node of their own behind an ideal resistor
with its material's tc1. For example, `m1 vg vg 3.89` puts M1's 120 gates 3.89
ohm behind vg, and `cc sky130_fd_pr__cap_mim_m3_1:28.5 vg 0.297` puts the six
Cc units' top plates behind the vg line. The routes between the cells, from
the rfin pin to the stage and to the transformer's windings are estimated in
`spice/lna.spice` beside their wire capacitors, as 100 um of metal5, 20 um
wide.

| cell | row | high R | typical |
|---|---|---|---|
| lna_stage | M1's gate: 120 fingers of 2.5 um fed at both ends, bars, riser | 3.89 ohm | 2.82 ohm |
| lna_stage | the vg line from Cc's top plates to the riser | 0.30 ohm | 0.26 ohm |
| lna_stage | M1's source: stripes, the metal3 sheet, the pad's vias | 1.02 ohm | 0.60 ohm |
| lna_stage | M1's body: five ring lines to the spine and metal5 | 5.54 ohm | 4.18 ohm |
| lna_stage | M2's gate: 60 fingers of 2.5 um and the route to Ccas | 11.9 ohm | 9.30 ohm |
| lna_buffer | M3's gate: 64 fingers of 2.5 um and the tank bars | 11.4 ohm | 9.02 ohm |

The high-R figures of poly and its contacts are the kit's continuous
parameters (55.6 ohm a square, 229 ohm a contact), which sit above its rescap
corner's 53.5 and 214.

At ss_hot the estimates take 9.5 % of the noise the amplifier adds (`signoff
sim signoff/lna.toml noise --corner ss_hot`). Magic's own resistance
extraction (`parasitics = "rc"` in a scratch configuration) was used as a check
of the arithmetic: it gave 11.4 ohm for M3's gate against the row's 11.0 at
the rescap deck's poly figures, once its half-channel lumping of the poly is
allowed for.

## Reference current and supplies

| item | value |
|---|---|
| iref | 45 uA into the iref pin from a source on vdda |
| iref compliance | the source must deliver 45 uA with only 0.167 V between vdda and iref at ss_cold (1.62 V, -40 C), the supply bench's figure in the results above; the row iref_headroom holds at least 0.15 V |
| vdda | 1.62 to 1.98 V |
| vddd (sequencer and its output buffers) | 1.62 to 1.98 V |
| temperature | -40 to 85 C |

## Layout

Each leaf cell is drawn by one short Magic script in `layout/`, which places
the kit's devices with Magic's own sky130 generators and draws the wiring and
the matching by hand. `make layout` writes `build/layout/CELL.mag` and
`CELL.gds`, and each cell has its own configuration, `signoff/CELL.toml`, whose
run checks DRC in Magic and KLayout, LVS, and one row of that block alone on
its extracted netlist, with its resistance estimates, at tt, ss_cold and
ff_hot. The amplifier's configuration simulates all four cells the same way,
and the routes between the cells and to the transformer stay as estimated wire
loads in `spice/lna.spice`.

| cell | size | own row, worst of tt, ss_cold, ff_hot | what is matched and where the resistance goes |
|---|---|---|---|
| lna_stage | 245.9 x 59.9 um | M1's gm at least 41 mS: 30.8 mS (ff_hot), missed, pending | M1 in four rows of 30 fingers of 2.5 um, each row's gates joined at both ends by poly bars, on metal2 bars from a 2 um riser, every ring line strapped to the vssa spine and a metal5 return, src on one metal3 sheet; the vg line strapped on metal5 past Cc, with the damping branch (Cd, Rd) beside it; M2 (LVT) in two rows under a metal3 vcas sheet; Ccas beside the tank; tank, src, vdda and vssa on metal5 pads |
| lna_bias | 85.6 x 42.8 um | vdda less iref at least 0.15 V: 0.159 V (ss_cold) | M1ra, M9 and M1rb as one of M1's 2.5 um fingers each, in one row with dummies, each over its own resistor unit; M7 and M8 as four 6 x 3 um fingers each, common-centroid in two rows; M4r as a five-stage stack of M4's own fingers |
| lna_fastcharge | 10.8 x 16.5 um | switch resistance at most 5 kohm: 4.62 kohm (ss_cold) | |
| lna_buffer | 32.9 x 10.4 um | follower gain into 200 fF at least -2.8 dB: -1.81 dB (ss_cold) | M3 as 64 fingers of 2.5 um; M4 as 46 fingers like M4r; out kept off vdda and vbs (34 fF of wiring) |

The stage's own gm row was set for M1 as 240 fingers. With the cascode biased
from the replica that M1 read 35.6 mS at ff_hot, and more fingers, the full
2.8 mA budget and a higher cascode gate reached 38.2 mS together
(`doc/attempts/stage_gm_*.rst`). M1 is now half as wide at the same current,
which trades gm for the drain capacitance on d1 and the input match's noise
(`doc/attempts/nf_margin_input_width.rst`), so the row reads 30.8 mS at
ff_hot and stays in `signoff/pending` with its figure.

![lna_stage](doc/layout/lna_stage.png)

![lna_bias](doc/layout/lna_bias.png)

![lna_buffer](doc/layout/lna_buffer.png) ![lna_fastcharge](doc/layout/lna_fastcharge.png)

## Building and testing

The project needs these tools on the machine:

- `signoff`, the sign-off command. `signoff run signoff/lna.toml` judges every
  row of the specification. Only a run whose last line reads SIGNOFF PASS is
  signed off. While rows are open it ends in SIGNOFF OPEN.
- ngspice 45 with XSPICE and its Icarus co-simulation library (ivlng), Icarus
  Verilog 13 (12 also runs the sequencer's testbenches), xschem, Magic and
  netgen, and the sky130A PDK under `$PDK_ROOT`. KLayout's Python module (in
  `$PYTHON_EXE`) draws the layout pictures.
- Yosys, OpenROAD and the stock OpenROAD flow scripts under `$FLOW_HOME`, for
  the sequencer's flow.
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, which `make`
  installs from `requirements.txt`.

| command | what it does |
|---|---|
| `make` | netlists the cells, builds the transformer model and the sequencer, runs every bench at tt, four at a time (`BENCH_JOBS=N` to change), printing each one as it starts and ends, and prints the figures |
| `make check` | the unit tests, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `bash .ci/run` | what CI runs: installs what is missing, then `make check` |
| `make xfmr-update` | writes fresh transformer models over `spice/lna_xfmr.spice` and `spice/lna_xfmr_tc.spice` after a change of their arguments |
| `make layout` | runs each cell's Magic script into `build/layout/` (part of every build) |
| `make estimated` | extracts each drawn cell and writes `build/estimated/CELL.spice` with its resistance estimates (part of every build) |
| `make pictures` | redraws the layout pictures in `doc/layout/` |
| `make crossings` | runs every bench at the crossings of the ranges, outside CI, with the resistance estimates at each crossing's res corner, and writes `doc/crossings.rst` |
| `make two-tone` | the two-tone transient on the extracted cells at tt and ss_cold (or `CORNERS="tt"`), outside CI, and writes `doc/linearity.rst` from each corner's record |
| `make sequencer` | the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the sequencer, with its slack at both corners and its route violations |
| `make datasheet` | the plots in `doc/plots/` and `doc/datasheet.rst` from the last `signoff run signoff/lna.toml` (it starts no run) |

`signoff/pending` lists every row that is not met yet and every part of the
specification that is not built yet.

On this machine `bash .ci/run` on a clean clone with an empty HOME took 1133 s
(18.9 minutes) of wall time, most of it the amplifier's `signoff run` (900 s
for its rows at five corners, with the mismatch samples, the five wake
transients, the model bench and the OpenROAD flow run in parallel). The
crossings run and the two-tone run are kept out of CI; the crossings took 40
minutes with five benches at once (`python3 -m veetra.crossings --workers 5`,
after `make build estimated-corners`), and the two-tone run at tt and ss_cold
took 35 minutes.

In `make`, the wake bench is the longest: its 1.9 us transient at a 20 ps step
takes about 300 s at tt, so it starts first and the other benches share the
remaining slots. Each bench runs its mismatch samples on one core, so at most
`BENCH_JOBS` simulators run at once.

## Files

| folder | contents |
|---|---|
| `xschem/` | the four leaf cells: lna_stage, lna_bias, lna_fastcharge, lna_buffer |
| `layout/` | one Magic script for each cell, their shared drawing helpers, the resistance-estimate helpers and the picture script |
| `crossings/` | the extra corners of the crossings run |
| `spice/` | the hand-written top level `lna.spice` and the generated transformer model |
| `rtl/` | the sequencer, `lna_seq.sv` |
| `tb/` | the sequencer's self-checking testbench and its reset test |
| `flow/` | the OpenROAD flow's configuration and constraints for the sequencer |
| `benches/` | the ngspice decks and their shared sources |
| `veetra/` | the transformer sizing tool, the measurement code, the resistance estimates' insertion, the model and the command benches (loop gain, model, sequencer, flow, and the currents deck on the cells with their own res corner's estimates), the two-tone run, the compression measurement, the plots and the datasheet generator |
| `tests/` | unit tests, our own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the amplifier and each drawn cell), the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review, the design-failure notes, the crossings, the two-tone record, the recorded attempts and the layout pictures |

## Transformer model

`python3 -m veetra.xfmr` follows the design procedure of J. R. Long,
"Monolithic Transformers for Silicon RF IC Design" (IEEE JSSC, 2000, Section
VII.B): from the primary's inductance or reactance, the turns ratio, k and the
winding Q to both inductances, their series losses and a geometry estimate,
and writes the compact model of Section IV.B. Below the tank's resonance the
input resistance is about ωT·n·Lp·(n − 0.6·k·QL), so the tool refuses a
product of k and the tank's loaded Q above n/0.6. The model in
`spice/lna_xfmr.spice` is built with 5 nH, ratio 0.637 (2.03 nH), k = 0.29,
Q = 10 and a tank Q of 3.5 (k·QL = 1.02 against 1.06), and the sign-off holds
it equal to a fresh build. The windings of that model keep their Q of 10 at
every temperature, as the specification has it. `spice/lna_xfmr_tc.spice` is
the same model with the kit's metal5 tc1 (3.5e-3) on both windings, so their
Q falls to about 8.3 at 85 C; the `noise_windings` bench runs the amplifier
on it at ss_hot for our own row nf_winding_tc (at most 5 dB). `make
xfmr-update` writes both.

## Model

`veetra/model.py` writes the amplifier as its small-signal circuit at one
frequency and solves Kirchhoff's current law at every node: the 50 ohm source,
Cc, the gate line with Cex and the bias resistor, M1 under M2, the tank, the
transformer as Long's compact model, the follower M3 over its sink M4, and the
200 fF load. Each transistor enters as y = G + jωC on its drain, gate and
source, with its channel noise. The noise figure adds each noise current's
share at the output to the source's, so M1's term keeps the input loop's
reactance. IIP3 comes from the third-order products of M1 and of the follower
M3, each with gm2 and gm3 from a DC sweep and the second-order products fed
back through the circuit at the tones' difference and at twice the tone.

The model bench (`python3 -m veetra.model_bench`, the `model` bench of
`signoff/lna.toml`) takes every parameter from the cells at the same corner.
It places each block's devices alone with their nets held at the operating
point of the whole amplifier and reads their admittances at 2.44 GHz, their
noise currents and the swept drain currents of M1 and M3. The wiring
capacitance comes from the extracted netlists, and every resistance estimate
enters the model as a resistor with its thermal noise between the net it
hangs from and the devices it moves; the routes to the windings are added to
the windings' own resistance. In the same bench a `.noise`
run of the whole amplifier gives the transistors' noise figure, and an ac point
their gain, beside the model's.

The follower, not M1, sets the intercept: M1 alone would give +0.8 dBm or more
at every corner. The follower's current swings with the current into its
load, so its intercept rises with its bias current and falls with the
capacitance on `out` and with the gain ahead of it.

## Sequencer

`rtl/lna_seq.sv` runs on vddd from the 32 MHz clock. A two-flop synchroniser
takes the wake request, and its rising edge asserts en and fc together. fc
falls after `count` clock cycles, but never sooner than eight (250 ns,
`FAST_CHARGE_FLOOR`), so every count from 0 to 8 gives the same fast charge;
count is sampled with the wake edge. Below that the gate line is left to
finish charging through its RC filter, and at ss_cold counts 0, 1 and 2 took
2.40, 2.03 and 1.67 us to wake with the earlier design. A falling wake clears
both outputs, and a wake that falls and rises again during fast charge
restarts the count.

| port | direction | function |
|---|---|---|
| clk | in | 32 MHz clock |
| rst_n | in | asynchronous reset, active low |
| wake | in | wake request, asynchronous to clk |
| count[3:0] | in | fast-charge length in clock cycles, at least 8 |
| en | out | amplifier enable |
| fc | out | fast-charge switch |

`tb/lna_seq_tb.sv` checks en and fc every cycle against a cycle model of the
same behaviour, over every count with directed wakes and 600 random events
from a fixed seed (short pulses, dips during fast charge, count changes), and
prints `failures = N`. `tb/lna_seq_reset_tb.sv` holds reset with the inputs
unknown, releases it, and counts every unknown output sample
(`reset_unknowns = N`). The `sequencer` bench runs both in Icarus.

The `flow` bench runs the stock OpenROAD flow on sky130hd with
`flow/lna_seq/config.mk`: a 60 x 60 um die, slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty, and a 5 % derate in `flow/lna_seq/constraint.sdc`.
The kit has no Liberty at 1.62 or 1.98 V, so the fast corner sits 30 mV below
the top of the supply range. The flow's own reports merge the corners, so the
bench reads the slack from one OpenROAD timing session a corner on the routed
block, with the flow's final constraints and parasitics, and the route
violations from the detailed router's report.
