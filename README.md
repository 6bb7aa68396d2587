# Veetra

Veetra is a 2.44 GHz low-noise amplifier for the receiver of a SKY130 wireless
microcontroller. A cascode common-source stage on nfet_01v8 drives a tuned
drain tank, and a transformer feeds the drain current back into M1's source in
the inverting connection. That one magnetic part sets the gain, the real part
of the input impedance and, through the tank's circulating current, the
reactance a gate coil would otherwise cancel. A source follower drives the
mixer's 200 fF input. The stage is biased from a 25 uA reference through a
replica of its own stack and an RC-filtered gate line, which a fast-charge
switch bypasses while the amplifier wakes. A small sequencer on its own digital
supply times that switch from a 32 MHz clock, so the radio can sniff for
packets at a low duty cycle.

```
 vdda ──┬───────────┬────────┐
        Lp          Rq  Ct   │                         lna_buffer
        └── tank ───┴───┴────┼──── M3 ── out ── 200 fF (mixer)
              │              │           │
     vcas ── M2                          M4 (vbs, 1.1 mA)
              │
 rfin ── Cc ── vg ── M1 ── src ── Ls ── vssa       Lp, Ls coupled, k = 0.25 (lna_xfmr)
               │    Cex (vg to src)
               R_f ══ fast-charge switch (fc)      lna_fastcharge
               │
 iref ── switch (en) ── replica M2r/M1r, follower ── vb, vbs      lna_bias

 lna_seq (vddd, clk 32 MHz, wake, count[3:0]) ── en, fc ── sky130_fd_sc_hd buffers ── cells
```

## Results at typical

Every figure below comes from the schematic netlists at tt (1.8 V, 25 C), run
by `make benches`, which calls `signoff sim signoff/lna.toml BENCH --corner tt`
for each bench. The worst corner is from the same benches at all five corners
in `signoff run signoff/lna.toml`. The run time is the wall time of one
`signoff sim` at tt on this machine; the ac figure includes its 20 mismatch
samples, run in parallel.

| figure | tt | worst corner | limit | bench | run time |
|---|---|---|---|---|---|
| gain from the available voltage, 2.44 GHz | 21.8 dB | 20.4 dB (ff_hot) | at least 12 dB | ac | 4.2 s |
| worst S11, 2.40 to 2.48 GHz | -13.6 dB | -9.1 dB (ff_hot) | at most -7 dB | ac | |
| least Re Z_in, 0.5 to 6 GHz | 13.9 ohm | 13.2 ohm (ff_hot) | above 0, printed | ac | |
| noise figure, 2.44 GHz | 3.34 dB | 4.39 dB (ss_hot) | at most 5 dB, stretch 3.5 dB | noise | 1.9 s |
| least Rollett K, 0.1 to 10 GHz | 3.24 | 2.62 (ss_cold) | above 1 | stability | 2.0 s |
| largest abs(delta), 0.1 to 10 GHz | 0.59 | 0.67 (ff_cold) | below 1 | stability | |
| analog supply current | 3.91 mA | | at most 8 mA at tt | supply | 1.9 s |
| power-down current | 0.004 uA | 0.35 uA (ff_hot) | at most 1 uA | supply | |
| stage, buffer, bias current | 2.77, 1.08, 0.062 mA | | budgets 2.8, 1.1, 0.1 mA at tt | supply | |
| room for the iref source and switch | 0.53 V | 0.18 V (ss_cold) | at least 0.15 V | supply | |
| wake-up from the wake edge | 0.26 us | 0.37 us (ss_cold) | at most 1.5 us, stretch 0.5 us | wake | 39 s |
| gain after wake-up, transient | 21.6 dB | 20.3 dB (ff_hot) | at least 12 dB | wake | |
| bias loop phase margin, fc low and high | 88.7 deg | 88.4 deg (ss_hot) | at least 45 deg | loop | 1.6 s |
| IIP3 from the model | | | at least -15 dBm | model | not built yet |

The mismatch run (20 fixed seeds at tt) reads gain from 21.2 to 22.7 dB and S11
from -15.3 to -11.5 dB. The least Re Z_in is below the 20 ohm the first plan
aimed for, because we moved the match towards lower noise (C_in cut to about
0.9 pF); Rollett K stays at 2.6 or more. Nothing here is extracted from a
layout yet. The wake bench co-simulates the sequencer in Icarus with count = 8, so the figure
includes the synchroniser's 81 ns.

## Building and testing

The project needs these tools on the machine:

- `signoff`, the sign-off command. `signoff run signoff/lna.toml` judges every
  row of the specification. Only a run whose last line reads SIGNOFF PASS is
  signed off. While rows are open it ends in SIGNOFF OPEN.
- ngspice 45 with XSPICE and its Icarus co-simulation library (ivlng), Icarus
  Verilog 13, xschem, and the sky130A PDK under `$PDK_ROOT`.
- Python 3 with numpy, scipy, scikit-rf and pytest, which `make` installs from
  `requirements.txt`.

| command | what it does |
|---|---|
| `make` | netlists the cells, builds the transformer model and the sequencer, runs every bench at tt and prints the figures |
| `make check` | the unit tests, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `bash .ci/run` | what CI runs: installs what is missing, then `make check` |
| `make xfmr-update` | writes a fresh transformer model over `spice/lna_xfmr.spice` after a change of its arguments |

`signoff/pending` lists every row that is not met yet and every part of the
specification that is not built yet.

## Files

| folder | contents |
|---|---|
| `xschem/` | the four leaf cells: lna_stage, lna_bias, lna_fastcharge, lna_buffer |
| `spice/` | the hand-written top level `lna.spice` and the generated transformer model |
| `rtl/` | the sequencer, `lna_seq.sv` |
| `benches/` | the ngspice decks and their shared sources |
| `veetra/` | the transformer sizing tool, the measurement code and the loop-gain bench |
| `tests/` | unit tests, our own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design-failure notes |

## Transformer model

`python3 -m veetra.xfmr` follows the design procedure of J. R. Long,
"Monolithic Transformers for Silicon RF IC Design" (IEEE JSSC, 2000, Section
VII.B): from the primary's inductance or reactance, the turns ratio, k and the
winding Q to both inductances, their series losses and a geometry estimate,
and writes the compact model of Section IV.B. It refuses a product of k and the
tank's loaded Q above 0.7, since more feedback drives the input resistance
negative below the tank's resonance. The model in `spice/lna_xfmr.spice` is
built with 6 nH, ratio 0.42, k = 0.25, Q = 10 and a tank Q of 2.6, and the
sign-off holds it equal to a fresh build.
