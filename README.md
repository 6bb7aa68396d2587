# Veetra

Veetra is a 2.44 GHz low-noise amplifier for the receiver of a SKY130 wireless
microcontroller. A cascode common-source stage on nfet_01v8 drives a tuned
drain tank, and a transformer feeds the drain current back into M1's source in
the inverting connection. That one magnetic part sets the gain, the real part
of the input impedance and, through the tank's circulating current, the
reactance a gate coil would otherwise cancel. A source follower drives the
mixer's 200 fF input. The stage is biased from a 43 uA reference through a
replica of its own stack and an RC-filtered gate line, which a fast-charge
switch bypasses while the amplifier wakes. A small sequencer on its own digital
supply times that switch from a 32 MHz clock, so the radio can sniff for
packets at a low duty cycle.

```
 vdda ──┬───────────┬────────┐
        Lp          Rq  Ct   │                         lna_buffer
        └── tank ───┴───┴────┼──── M3 ── out ── 200 fF (mixer)
              │              │           │
     vcas ── M2                          M4 (vbs, 1.0 mA)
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
C). The margin is the distance from the worst corner to the limit. The run time
is the wall time of one `signoff sim signoff/lna.toml BENCH --corner tt` on this
machine, as `make benches` records it in `build/bench_seconds.txt`; the ac and
supply figures include their 20 mismatch samples, run in parallel.

| figure | tt | worst corner, extracted | margin | limit | bench | run time |
|---|---|---|---|---|---|---|
| gain from the available voltage, 2.44 GHz | 19.4 dB | 18.3 dB (ff_hot) | 6.3 dB | at least 12 dB | ac | 11 s |
| worst S11, 2.40 to 2.48 GHz | -15.7 dB | -10.8 dB (ss_cold) | 3.8 dB | at most -7 dB | ac | |
| the same under 20 mismatch seeds, ss_cold and ff_hot | | -9.2 dB (ss_cold) | 0.2 dB to our -9 dB | at most -7 dB | ac | |
| least Re Z_in, 0.5 to 6 GHz | 3.9 ohm | 3.0 ohm (ss_cold) | | above 0, printed | ac | |
| frequency of peak gain | 2.59 GHz | 2.53 to 2.62 GHz | | printed | ac | |
| noise figure, 2.44 GHz | 3.48 dB | 4.54 dB (ss_hot) | 0.46 dB | at most 5 dB, stretch 3.5 dB | noise | 8 s |
| least Rollett K, 0.1 to 10 GHz | 1.70 | 1.30 (ss_cold) | 0.30 | at least 1 | stability | 8 s |
| largest abs(delta), 0.1 to 10 GHz | 0.60 | 0.69 (ff_cold) | 0.31 | at most 1 | stability | |
| analog supply current | 3.55 mA | | 4.45 mA | at most 8 mA at tt | supply | 34 s |
| power-down current | 0.004 uA | 0.060 uA (ff_hot) | 0.94 uA | at most 1 uA | supply | |
| stage current | 2.60 mA | 2.91 mA (ff_hot) | -0.11 mA, pending | budget 2.8 mA | supply | |
| buffer current | 0.88 mA | 1.07 mA (ff_hot) | 0.03 mA | budget 1.1 mA | supply | |
| bias current, with the reference | 0.072 mA | 0.077 mA (ff_hot) | 0.023 mA | budget 0.1 mA | supply | |
| vdda less the iref pin, 43 uA | 0.57 V | 0.22 V (ss_cold) | 0.07 V | at least 0.15 V | supply | |
| wake-up from the wake edge | 0.33 us | 0.43 us (ss_cold) | 1.07 us | at most 1.5 us, stretch 0.5 us | wake | 246 s |
| gain after wake-up, transient | 19.5 dB | 18.4 dB (ff_hot) | 6.4 dB | at least 12 dB | wake | |
| bias loop phase margin, fc low and high | 93 deg | 91 deg (ss_hot) | 46 deg | at least 45 deg | loop | 7 s |
| IIP3 from the model | | | | at least -15 dBm | model | not built yet |

The locked mismatch rows (20 fixed seeds at tt) read gain of 18.5 dB or more
and S11 of -13.5 dB or better. Under the same seeds the stage current spreads
by 6.4 % (sigma over mean) and the buffer current by 9.5 %. The reference
current's area budget sets the replica's size, and with it the stage's spread.

Two figures miss our own targets and are listed in `signoff/pending`. The
stage draws 2.91 mA at ff_hot, 4 % over its 2.8 mA budget; at the other four
corners it draws 2.45 to 2.70 mA. Holding the budget at ff_hot would take a
reference of about 41.5 uA, which costs noise figure at ss_hot. The noise figure
at ss_hot is 4.54 dB, inside the specification's 5 dB but 0.04 dB short of the
0.5 dB margin we hold it to, since the extraction leaves out the gate fingers'
poly resistance. The three attempts at that margin are in `doc/attempts/`.

The gain peaks above the band, at 2.53 to 2.62 GHz, and falls by about 1 dB
across 2.40 to 2.48 GHz. The input match and the tank are tied through the
transformer, and centring S11 between ss_cold and ff_hot on the extracted cells
put the tank there. The wake bench co-simulates the sequencer in Icarus with
count = 8, so its figure includes the synchroniser's 81 ns. A two-tone
transient at tt on the extracted cells (2.44 and 2.45 GHz, -41, -36 and -31 dBm
each, run once outside CI) put IIP3 at -12.9, -13.3 and -14.4 dBm at the three
levels; the model and its row are not built yet.

## Reference current and supplies

| item | value |
|---|---|
| iref | 43 uA into the iref pin from a source on vdda |
| iref compliance | the source must work with its output 0.22 V below vdda at ss_cold (1.62 V, -40 C); the row iref_headroom holds at least 0.15 V |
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
| lna_bias | 65.9 x 32.4 um | vdda less iref at least 0.15 V: 0.215 V (ss_cold) | M1r and M9 as M1's 5 um unit finger in one row with dummies; their resistors side by side; M4r as one M4 finger |
| lna_fastcharge | 10.8 x 16.5 um | switch resistance at most 5 kohm: 4.62 kohm (ss_cold) | |
| lna_buffer | 24.4 x 25.7 um | follower gain into 200 fF at least -2.8 dB: -1.93 dB (ff_hot) | M4 as 96 fingers like M4r |

![lna_stage](doc/layout/lna_stage.png)

![lna_bias](doc/layout/lna_bias.png)

![lna_buffer](doc/layout/lna_buffer.png) ![lna_fastcharge](doc/layout/lna_fastcharge.png)

## Building and testing

The project needs these tools on the machine:

- `signoff`, the sign-off command. `signoff run signoff/lna.toml` judges every
  row of the specification. Only a run whose last line reads SIGNOFF PASS is
  signed off. While rows are open it ends in SIGNOFF OPEN.
- ngspice 45 with XSPICE and its Icarus co-simulation library (ivlng), Icarus
  Verilog 13, xschem, Magic and netgen, and the sky130A PDK under `$PDK_ROOT`.
  KLayout's Python module (in `$PYTHON_EXE`) draws the layout pictures.
- Python 3 with numpy, scipy, scikit-rf and pytest, which `make` installs from
  `requirements.txt`.

| command | what it does |
|---|---|
| `make` | netlists the cells, builds the transformer model and the sequencer, runs every bench at tt and prints the figures |
| `make check` | the unit tests, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `bash .ci/run` | what CI runs: installs what is missing, then `make check` |
| `make xfmr-update` | writes a fresh transformer model over `spice/lna_xfmr.spice` after a change of its arguments |
| `make layout` | runs each cell's Magic script into `build/layout/` (part of every build) |
| `make pictures` | redraws the layout pictures in `doc/layout/` |
| `make crossings` | runs every bench at the crossings of the ranges, outside CI, and writes `doc/crossings.rst` |

`signoff/pending` lists every row that is not met yet and every part of the
specification that is not built yet.

On this machine `bash .ci/run` on a clean clone with an empty HOME took 296 s
of wall time, most of it the amplifier's `signoff run` (245 s for its rows at
five corners, with 80 mismatch samples and the five wake transients run in
parallel). The crossings run is kept out of CI; it took about 45 minutes, with
other runs sharing the machine.

## Files

| folder | contents |
|---|---|
| `xschem/` | the four leaf cells: lna_stage, lna_bias, lna_fastcharge, lna_buffer |
| `layout/` | one Magic script for each cell, their shared drawing helpers and the picture script |
| `crossings/` | the extra corners of the crossings run |
| `spice/` | the hand-written top level `lna.spice` and the generated transformer model |
| `rtl/` | the sequencer, `lna_seq.sv` |
| `benches/` | the ngspice decks and their shared sources |
| `veetra/` | the transformer sizing tool, the measurement code and the loop-gain bench |
| `tests/` | unit tests, our own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the amplifier and each drawn cell), the locked limits and the pending list |
| `doc/` | the design review, the design-failure notes, the crossings, the recorded attempts and the layout pictures |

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
