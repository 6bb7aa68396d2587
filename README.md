# Veetra

Veetra is a 2.44 GHz low-noise amplifier for the receiver of a SKY130 wireless
microcontroller. A cascode common-source stage on nfet_01v8 drives a tuned
drain tank, and a transformer feeds the drain current back into M1's source in
the inverting connection. That one magnetic part sets the gain, the real part
of the input impedance and, through the tank's circulating current, the
reactance a gate coil would otherwise cancel. A source follower drives the
mixer's 200 fF input. The stage is biased from a 41 uA reference through a
replica of its own stack and an RC-filtered gate line, which a fast-charge
switch bypasses while the amplifier wakes. A small sequencer on its own digital
supply times that switch from a 32 MHz clock, so the radio can sniff for
packets at a low duty cycle.

```
 vdda ──┬───────────┬────────┐
        Lp          Rq  Ct   │                         lna_buffer
        └── tank ───┴───┴────┼──── M3 ── out ── 200 fF (mixer)
              │              │           │
     vcas ── M2                          M4 (vbs, 0.9 mA)
              │
 rfin ── Cc ── vg ── Rg ── M1 ── src ── Ls ── vssa   Lp, Ls coupled, k = 0.25 (lna_xfmr)
               │    Cex (vg to src)
               R_f ══ fast-charge switch (fc)      lna_fastcharge
               │
 iref ── switch (en) ── replica M2r/M1r, follower ── vb, vbs      lna_bias

 lna_seq (vddd, clk 32 MHz, wake, count[3:0]) ── en, fc ── sky130_fd_sc_hd buffers ── cells
```

## Results

Every figure below comes from one `signoff run signoff/lna.toml`, with the four
cells simulated from their extracted layouts (capacitance only) and the kit's
own layout for the two sky130_fd_sc_hd buffers that drive en and fc. The
corners are the locked five: tt (1.8 V, 25 C), ss_cold and ss_hot (1.62 V, -40
and 85 C, high R and C), ff_cold and ff_hot (1.98 V, -40 and 85 C, low R and
C). The margin is the distance from the worst corner to the limit. `make
benches` records each bench's wall time at tt in `build/bench_seconds.txt`.

| figure | tt | worst corner, extracted | margin | limit | bench |
|---|---|---|---|---|---|
| gain from the available voltage, 2.44 GHz | 19.0 dB | 18.0 dB (ff_hot) | 6.0 dB | at least 12 dB | ac |
| worst S11, 2.40 to 2.48 GHz | -14.4 dB | -10.9 dB (ff_hot) | 3.9 dB | at most -7 dB | ac |
| the same under 20 mismatch seeds, ss_cold and ff_hot | | -10.2 dB (ff_hot) | 1.2 dB to our -9 dB | at most -7 dB | ac |
| least Re Z_in, 0.5 to 6 GHz | 4.0 ohm | 3.1 ohm (ss_cold) | | above 0, printed | ac |
| frequency of peak gain | 2.61 GHz | 2.54 to 2.64 GHz | | printed | ac |
| noise figure, 2.44 GHz | 3.51 dB | 4.59 dB (ss_hot) | 0.41 dB | at most 5 dB, stretch 3.5 dB | noise |
| least Rollett K, 0.1 to 10 GHz | 1.72 | 1.33 (ss_cold) | 0.33 | at least 1 | stability |
| largest abs(delta), 0.1 to 10 GHz | 0.60 | 0.69 (ff_cold) | 0.31 | at most 1 | stability |
| analog supply current | 3.45 mA | | 4.55 mA | at most 8 mA at tt | supply |
| power-down current | 0.003 uA | 0.068 uA (ff_hot) | 0.93 uA | at most 1 uA | supply |
| stage current | 2.48 mA | 2.79 mA (ff_hot) | 0.007 mA | budget 2.8 mA | supply |
| buffer current | 0.89 mA | 1.03 mA (ff_hot) | 0.07 mA | budget 1.1 mA | supply |
| bias current, with the reference | 0.082 mA | 0.088 mA (ff_hot) | 0.012 mA | budget 0.1 mA | supply |
| vdda less the iref pin, 41 uA | 0.58 V | 0.23 V (ss_cold) | 0.08 V | at least 0.15 V | supply |
| wake-up from the wake edge | 0.24 us | 0.33 us (ff_hot) | 1.17 us | at most 1.5 us, stretch 0.5 us | wake |
| gain after wake-up, transient | 19.2 dB | 18.2 dB (ff_hot) | 6.2 dB | at least 12 dB | wake |
| bias loop phase margin, fc low and high | 93 deg | 91 deg (ss_hot) | 46 deg | at least 45 deg | loop |
| IIP3 from the model | -9.8 dBm | -13.1 dBm (ss_cold) | 1.9 dB | at least -15 dBm | model |
| the same under 20 mismatch seeds, ss_cold | | -15.4 dBm (one of 20 seeds below -15) | -0.4 dB | printed | model |
| model NF less transistor NF | 0.014 dB | 0.019 dB (ss_hot) | 0.48 dB | at most 0.5 dB | model |
| model gain less ac gain | -0.07 dB | -0.10 dB (ss_hot) | | printed | model |
| sequencer testbench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | sequencer |
| setup and hold slack, slow corner, 5 % derate | 4.16 ns, 0.66 ns | | | at least 0 | flow |
| setup and hold slack, fast corner, 5 % derate | 4.75 ns, 0.16 ns | | | at least 0 | flow |
| route violations | 0 | | | 0 | flow |

The locked mismatch rows (20 fixed seeds at tt) read gain of 18.4 dB or more
and S11 of -13.1 dB or better. Under the same seeds the stage current spreads
by 4.8 % (sigma over mean) and the buffer current by 12.2 %. The reference
current's area budget sets the replica's size, and with it the stage's spread.
The buffer's spread moves the intercept by about 1 dB (sigma) at ss_cold,
where one of 20 seeds reads -15.4 dBm. M9, a single 5 um finger, is the
smallest device in its mirror chain and the likely cause. That row is our own and printed only; the specification's row holds
the nominal corners.

One of our own targets is missed and listed in `signoff/pending`. The noise
figure at ss_hot is 4.59 dB, inside the specification's 5 dB but 0.09 dB short
of the 0.5 dB margin we hold it to, since the extraction leaves out the gate
fingers' poly resistance. A 43 uA reference met that margin (4.50 dB) but put
the stage at 2.91 mA at ff_hot, over the specification's 2.8 mA budget, so the
reference is 41 uA. The three attempts at the margin are in `doc/attempts/`.

The gain peaks above the band, at 2.54 to 2.64 GHz, and falls by about 1 dB
across 2.40 to 2.48 GHz. The input match and the tank are tied through the
transformer, and centring S11 between ss_cold and ff_hot on the extracted cells
put the tank there. The wake bench co-simulates the sequencer in Icarus with
count = 8, so its figure includes the synchroniser's 81 ns. The two-tone
transient at tt and its comparison with the model are in `doc/linearity.rst`,
and `doc/datasheet.rst` gives every row at every corner with the noise and gain
budgets.

## Reference current and supplies

| item | value |
|---|---|
| iref | 41 uA into the iref pin from a source on vdda |
| iref compliance | the source must work with its output 0.23 V below vdda at ss_cold (1.62 V, -40 C); the row iref_headroom holds at least 0.15 V |
| vdda | 1.62 to 1.98 V |
| vddd (sequencer and its output buffers) | 1.62 to 1.98 V |
| temperature | -40 to 85 C |

## Layout

Each leaf cell is drawn by one short Magic script in `layout/`, which places
the kit's devices with Magic's own sky130 generators and draws the wiring and
the matching by hand. `make layout` writes `build/layout/CELL.mag` and
`CELL.gds`, and each cell has its own configuration, `signoff/CELL.toml`, whose
run checks DRC in Magic and KLayout, LVS, and one row of that block alone on
its extracted netlist at tt, ss_cold and ff_hot. The amplifier's configuration
simulates all four cells from their extracted netlists (capacitance only), and
the routes between the cells and to the transformer stay as estimated wire
loads in `spice/lna.spice`.

| cell | size | own row, extracted, worst of tt, ss_cold, ff_hot | what is matched |
|---|---|---|---|
| lna_stage | 212.5 x 59.9 um | M1's gm at least 41 mS: 44.4 mS (ss_cold) | M1 in four rows of 30 fingers; M2 beside it; tank, src, vdda and vssa on metal5 pads |
| lna_bias | 67.7 x 32.4 um | vdda less iref at least 0.15 V: 0.221 V (ss_cold) | M1r and M9 as M1's 5 um unit finger in one row with dummies; their resistors side by side; M7 and M8 common-centroid in two rows; M4r as one M4 finger |
| lna_fastcharge | 10.8 x 16.5 um | switch resistance at most 5 kohm: 4.62 kohm (ss_cold) |
| lna_buffer | 22.1 x 15.5 um | follower gain into 200 fF at least -2.8 dB: -1.73 dB (ff_hot) | M4 as 45 fingers like M4r; out kept off vdda and vbs on metal1 (28 fF of wiring) |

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
| `make` | netlists the cells, builds the transformer model and the sequencer, runs every bench at tt and prints the figures |
| `make check` | the unit tests, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `bash .ci/run` | what CI runs: installs what is missing, then `make check` |
| `make xfmr-update` | writes a fresh transformer model over `spice/lna_xfmr.spice` after a change of its arguments |
| `make layout` | runs each cell's Magic script into `build/layout/` (part of every build) |
| `make pictures` | redraws the layout pictures in `doc/layout/` |
| `make crossings` | runs every bench at the crossings of the ranges, outside CI, and writes `doc/crossings.rst` |
| `make two-tone` | the two-tone transient at tt on the extracted cells, outside CI, and writes `doc/linearity.rst` |
| `make sequencer` | the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the sequencer, with its slack at both corners and its route violations |
| `make datasheet` | the plots in `doc/plots/` and `doc/datasheet.rst` from the last `signoff run signoff/lna.toml` (it starts no run) |

`signoff/pending` lists every row that is not met yet and every part of the
specification that is not built yet.

On this machine `bash .ci/run` on a clean clone with an empty HOME took 256 s
of wall time, most of it the amplifier's `signoff run` (196 s for its rows at
five corners, with the mismatch samples, the five wake transients, the model
bench and the OpenROAD flow run in parallel). The crossings run and the
two-tone run are kept out of CI; they took about 80 and 8 minutes, with other
runs sharing the machine.

## Files

| folder | contents |
|---|---|
| `xschem/` | the four leaf cells: lna_stage, lna_bias, lna_fastcharge, lna_buffer |
| `layout/` | one Magic script for each cell, their shared drawing helpers and the picture script |
| `crossings/` | the extra corners of the crossings run |
| `spice/` | the hand-written top level `lna.spice` and the generated transformer model |
| `rtl/` | the sequencer, `lna_seq.sv` |
| `tb/` | the sequencer's self-checking testbench and its reset test |
| `flow/` | the OpenROAD flow's configuration and constraints for the sequencer |
| `benches/` | the ngspice decks and their shared sources |
| `veetra/` | the transformer sizing tool, the measurement code, the model and the command benches (loop gain, model, sequencer, flow), the two-tone run, the plots and the datasheet generator |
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
`spice/lna_xfmr.spice` is built with 5 nH, ratio 0.579 (1.68 nH), k = 0.25,
Q = 10 and a tank Q of 3.5 (k·QL = 0.88 against 0.97), and the sign-off holds
it equal to a fresh build.

## Model

`veetra/model.py` writes the amplifier as its small-signal circuit at one
frequency and solves Kirchhoff's current law at every node: the 50 ohm source,
Cc, the gate line with Cex, Rg and the bias resistor, M1 under M2, the tank, the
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
capacitance comes from the extracted netlists. In the same bench a `.noise`
run of the whole amplifier gives the transistors' noise figure, and an ac point
their gain, beside the model's.

The follower, not M1, sets the intercept: M1 alone would give +0.8 dBm or more
at every corner. The follower's current swings with the current into its
load, so its intercept rises with its bias current and falls with the
capacitance on `out` and with the gain ahead of it.

## Sequencer

`rtl/lna_seq.sv` runs on vddd from the 32 MHz clock. A two-flop synchroniser
takes the wake request, and its rising edge asserts en and fc together. fc
falls after `count` clock cycles (count is sampled with the wake edge, and zero
gives no fast charge). A falling wake clears both outputs, and a wake that
falls and rises again during fast charge restarts the count.

| port | direction | function |
|---|---|---|
| clk | in | 32 MHz clock |
| rst_n | in | asynchronous reset, active low |
| wake | in | wake request, asynchronous to clk |
| count[3:0] | in | fast-charge length in clock cycles |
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
