"""Loop gain and phase margin of the bias follower loop in lna_bias, fc low and high."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from veetra import measure
from veetra.resistance import ResistanceError, base_nets, estimates

CELL = "lna_bias"
GATE = "x"
SOURCE = "vb"
DRAIN = "vdda"
BREAK_NODE = "x_loop"
INSTANCE = "xdut.xcore.xbias"

SWEEP = "dec 20 1k 10g"
NGSPICE_MINUTES = 10

LOG_ERRORS = ("Error", "error:", "Timestep too small")

class LoopGainError(Exception):
    pass


# Loop gain

def loop_gain(v_load, v_driver, i_load, i_driver):
    """Loop gain T from double injection at one break (R. D. Middlebrook,
    "Measurement of loop gain in feedback systems", Int. J. Electronics, 1975).

    Voltage run: v_load and v_driver are the node voltages on either side of
    the series source, the load side being the one the loop enters next.
    Current run: i_load flows into the load side and i_driver flows out of the
    driving side towards the break, both in the direction of travel around
    the loop. T is positive real at low frequency for negative feedback.
    """
    arrays = [np.asarray(values, dtype=complex) for values in (v_load, v_driver, i_load, i_driver)]
    if len({values.shape for values in arrays}) != 1:
        raise LoopGainError("the four injection vectors differ in length")
    v_load, v_driver, i_load, i_driver = arrays
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise LoopGainError("a load-side voltage or current is zero; the break is not in the loop")

    voltage_ratio = -v_driver / v_load
    current_ratio = -i_driver / i_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_figures(freq, loop):
    """DC gain, unity-gain frequency and phase margin of a loop gain.

    The DC gain is |T| at the first frequency. fu is the first frequency at
    which |T| falls through 1, and the phase margin is the least one over
    every such crossing, interpolated on a log frequency axis.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or len(freq) < 2:
        raise LoopGainError("frequency and loop gain must be vectors of one length, two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise LoopGainError("the loop gain or its frequencies hold a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopGainError("frequencies must be positive and rising")

    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise LoopGainError("the loop gain is zero at some frequency")
    dc_gain = magnitude[0]
    if dc_gain < 1:
        raise LoopGainError(f"DC loop gain {dc_gain:.4g} at {freq[0]:.4g} Hz is below 1")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise LoopGainError(f"loop gain phase {phase[0]:.1f} deg at {freq[0]:.4g} Hz; "
                            f"the loop is not negative feedback there")

    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falls) == 0:
        raise LoopGainError(f"|T| never falls through 1 up to {freq[-1]:.4g} Hz")

    crossings = []
    for index in falls:
        log_freq = np.log(freq[index:index + 2])
        log_magnitude = np.log(magnitude[index:index + 2])
        share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
        crossing = math.exp(log_freq[0] + share * (log_freq[1] - log_freq[0]))
        margin = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((crossing, margin))

    return {
        "dc_gain_db": 20 * math.log10(dc_gain),
        "fu_hz": crossings[0][0],
        "pm_deg": float(min(margin for _, margin in crossings)),
    }


# wrdata files

def read_wrdata(path):
    """Frequency and {name: complex array} of an AC file written by wrdata."""
    try:
        data = measure.read_wrdata(path)
        freq = measure.scale_of(data, path, "frequency")
        vectors = {name: measure.vector(data, path, name, complex_values=True)
                   for name in list(data)[1:]}
    except measure.MeasureError as error:
        raise LoopGainError(str(error)) from None
    return freq, vectors


def vector(data, path, name):
    if name not in data:
        raise LoopGainError(f"{path}: no vector {name} (has {', '.join(data) or 'none'})")
    return data[name]


def measured_loop(voltage_path, current_path, load_node, driver_node, branch):
    """Loop gain from the files of the two runs.

    The break source runs from load_node (+) to driver_node (-), so its branch
    current flows out of the load side. The current run injects 1 A into
    driver_node.
    """
    freq, voltage_run = read_wrdata(voltage_path)
    current_freq, current_run = read_wrdata(current_path)
    if len(freq) != len(current_freq) or not np.allclose(freq, current_freq, rtol=1e-9, atol=0):
        raise LoopGainError(f"{voltage_path} and {current_path} have different frequencies")

    v_load = vector(voltage_run, voltage_path, f"v({load_node})")
    v_driver = vector(voltage_run, voltage_path, f"v({driver_node})")
    i_load = -vector(current_run, current_path, branch)
    i_driver = i_load - 1
    return freq, loop_gain(v_load, v_driver, i_load, i_driver)


# Netlist

def terminals(line):
    """Drain, gate, source and bulk of a transistor line, or None for any other line."""
    # Quoted and braced expressions hold spaces, such as xschem's ad='int((nf+1)/2) * W/nf * 0.29'
    line = re.sub(r"'[^']*'|\"[^\"]*\"|\{[^}]*\}", "0", line)
    fields = re.sub(r"\s*=\s*", "=", line).split()
    nodes = [field for field in fields if "=" not in field]
    if not nodes:
        return None
    kind = nodes[0][0].lower()
    if kind == "m" and len(nodes) >= 6:
        return nodes[1:5]
    if kind == "x" and len(nodes) == 6 and "fet" in nodes[5].lower():
        return nodes[1:5]
    return None


def insert_break(text):
    """Move the follower's gate in lna_bias, every finger of it, onto x_loop and add the break sources.

    Vbrk runs from x_loop (+) to x (-) and Ibrk injects into x. Both carry
    AC 0 here; the bench sets the magnitudes of each run.
    """
    lines = measure.logical_lines(text)
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{CELL}\b", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise LoopGainError(f"the netlist holds {len(starts)} definitions of {CELL}, expected one")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise LoopGainError(f"{CELL} has no .ends")

    body = range(start + 1, end)
    nets = {field.lower() for k in body if not lines[k].lstrip().startswith("*")
            for field in re.sub(r"\s*=\s*", "=", lines[k]).split()[1:]}
    if BREAK_NODE in nets:
        raise LoopGainError(f"{CELL} already has a net {BREAK_NODE}")

    # Terminals moved behind a resistance estimate count as the net it hangs from
    try:
        found = estimates([lines[k] for k in body if not lines[k].lstrip().startswith("*")])
        bases = base_nets(found)
    except ResistanceError as error:
        raise LoopGainError(f"{CELL}: {error}") from None

    def base(node):
        return bases.get(node.lower(), node.lower())

    # An extracted follower is one device a finger, some with drain and source swapped
    followers = [k for k in body if (nodes := terminals(lines[k])) and base(nodes[1]) == GATE
                 and {base(nodes[0]), base(nodes[2])} == {DRAIN, SOURCE}]
    if not followers:
        raise LoopGainError(f"{CELL} has no device with gate {GATE} between {DRAIN} and {SOURCE}, "
                            f"found none")

    # The break goes where the gate line leaves x: at the fingers, or at the
    # estimate that the fingers' gates sit behind
    behind = {terminals(lines[k])[1].lower() for k in followers} - {GATE}
    for follower in followers:
        fields = lines[follower].split()
        if fields[2].lower() == GATE:
            fields[2] = BREAK_NODE
            lines[follower] = " ".join(fields)
    for k in body:
        fields = lines[k].split()
        if len(fields) >= 3 and fields[0].lower() in {e.name for e in found if e.node in behind}:
            fields[1] = BREAK_NODE
            lines[k] = " ".join(fields)
    lines[end:end] = [f"Vbrk {BREAK_NODE} {GATE} dc 0 ac 0", f"Ibrk 0 {GATE} dc 0 ac 0"]
    return "\n".join(lines) + "\n"


# Bench

RUNS = [("fc_low", False), ("fc_high", True)]


def bench_deck(header, netlist, root, vdd, corner):
    lna = root / "spice" / "lna.spice"
    iref_source = root / "benches" / "iref_source.spice"
    for path in (lna, iref_source):
        if not path.is_file():
            raise LoopGainError(f"{path}: no such file")

    load = f"{INSTANCE}.{BREAK_NODE}"
    driver = f"{INSTANCE}.{GATE}"
    lines = [
        f"* Veetra bias loop gain at {corner}, double injection at the follower gate",
        f".include {header}",
        f".include {netlist}",
        f".include {lna}",
        f".include {root / 'spice' / 'lna_xfmr.spice'}",
        f".include {iref_source}",
        "",
        "Vdda vdda 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vfc fc 0 0",
        "Vref vref 0 {vdd}",
        "xiref iref vdda vref iref_source",
        "xdut rfin out en fc iref vdda 0 lna",
        "Rsource rfin 0 50",
        "Cload out 0 200f",
        "",
        f".save v({load}) v({driver}) i(v.{INSTANCE}.vbrk)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, fc_high in RUNS:
        lines += [
            f"alter @vfc[dc] = {vdd if fc_high else 0}",
            f"alter @v.{INSTANCE}.vbrk[acmag] = 1",
            f"alter @i.{INSTANCE}.ibrk[acmag] = 0",
            f"ac {SWEEP}",
            f"wrdata loop_{name}_voltage.txt v({load}) v({driver})",
            f"alter @v.{INSTANCE}.vbrk[acmag] = 0",
            f"alter @i.{INSTANCE}.ibrk[acmag] = 1",
            f"ac {SWEEP}",
            f"wrdata loop_{name}_current.txt i(v.{INSTANCE}.vbrk)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(text, what):
    for line in text.splitlines():
        if any(marker in line for marker in LOG_ERRORS):
            raise LoopGainError(f"{what}: {line.strip()}")


def run_ngspice(deck, folder):
    """Run one deck in batch mode in folder; any error in its output fails."""
    deck = Path(deck).resolve()
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, errors="replace", timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise LoopGainError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise LoopGainError(f"ngspice on {deck.name} took over {NGSPICE_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    Path(folder, deck.stem + ".log").write_text(log)
    check_log(log, f"ngspice on {deck.name}")
    if result.returncode != 0:
        last = next((line.strip() for line in reversed(log.splitlines()) if line.strip()), "no output")
        raise LoopGainError(f"ngspice on {deck.name} exited with {result.returncode}: {last}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopGainError(f"{name} is not set")
    return value


def bench(root):
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist_in = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise LoopGainError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise LoopGainError(f"SIGNOFF_VDD must be a positive voltage, not {vdd}")
    if not header.is_file():
        raise LoopGainError(f"{header}: no such file")
    try:
        netlist_text = netlist_in.read_text(encoding="ascii")
    except FileNotFoundError:
        raise LoopGainError(f"{netlist_in}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LoopGainError(f"{netlist_in}: cannot read: {error}") from None

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "loopgain_cells.spice"
    netlist.write_text(insert_break(netlist_text))
    deck = folder / "loopgain.sp"
    deck.write_text(bench_deck(header, netlist, root, vdd, corner))

    # Stale results from an earlier run must not be read after a failed one
    for name, _ in RUNS:
        for run in ("voltage", "current"):
            folder.joinpath(f"loop_{name}_{run}.txt").unlink(missing_ok=True)
    run_ngspice(deck, folder)

    figures = {}
    for name, _ in RUNS:
        freq, loop = measured_loop(folder / f"loop_{name}_voltage.txt",
                                   folder / f"loop_{name}_current.txt",
                                   f"{INSTANCE}.{BREAK_NODE}", f"{INSTANCE}.{GATE}",
                                   f"i(v.{INSTANCE}.vbrk)")
        try:
            result = loop_figures(freq, loop)
        except LoopGainError as error:
            raise LoopGainError(f"{name}: {error}") from None
        figures[f"pm_{name}_deg"] = result["pm_deg"]
        figures[f"fu_{name}_mhz"] = result["fu_hz"] / 1e6
        figures[f"dc_gain_{name}_db"] = result["dc_gain_db"]
    figures["pm_min_deg"] = min(figures[f"pm_{name}_deg"] for name, _ in RUNS)
    return figures


ORDER = ["pm_fc_low_deg", "pm_fc_high_deg", "fu_fc_low_mhz", "fu_fc_high_mhz",
         "dc_gain_fc_low_db", "dc_gain_fc_high_db", "pm_min_deg"]


def main():
    try:
        figures = bench(Path.cwd())
    except LoopGainError as error:
        sys.stderr.write(f"veetra.loopgain: error: {error}\n")
        return 1
    for name in ORDER:
        sys.stdout.write(f"{name} = {figures[name]:.6g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
