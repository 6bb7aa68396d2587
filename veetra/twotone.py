"""Two-tone intercept of the amplifier at tt and ss_cold, from transients on the extracted cells."""

import datetime
import json
import math
import re
import resource
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from veetra.measure import MeasureError, finite_figures, read_wrdata, scale_of, vector, write_figures
from veetra.units import Parser, argument_value, format_argument

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lna.toml"
WORK = ROOT / "build" / "two_tone"
SCRATCH_NAME = "lna_two_tone"
REPORT = ROOT / "doc" / "linearity.rst"
RECORD_FILE = "figures.json"

BENCH = "two_tone"
DECK = "benches/two_tone.sp"
RECORD = "two_tone.txt"

# ss_cold is where the model puts the intercept lowest
CORNERS = ("tt", "ss_cold")

# Each corner's levels reach about 5 dB into the onset of clipping, where the
# gain has begun to fall, so that the report shows where the fit stops holding.
LEVELS_DBM = {
    "tt": (-41.0, -36.0, -31.0, -26.0, -21.0),
    "ss_cold": (-46.0, -41.0, -36.0, -31.0, -26.0),
}
WORKERS = 2

LOWER = 2.44e9
UPPER = 2.45e9
WINDOW = 200e-9
SETTLE = 200e-9
STEP = 5e-12
RS = 50.0

# Within these slopes the fitted crossing is taken as a third-order intercept
FUNDAMENTAL_SLOPE = (0.95, 1.05)
IM3_SLOPE = (2.8, 3.2)

FLOOR_MARGIN_DB = 20.0
LEVEL_TOLERANCE_DB = 0.01
TONE_BALANCE_DB = 0.05

# A frequency fits the window when it holds a whole number of periods to this many cycles
CYCLE_TOLERANCE = 1e-6

# Least number of record points in one period of the highest frequency taken apart
POINTS_PER_PERIOD = 40

FIGURES = ("pin_dbm", "fund_dbm", "im3_dbm", "gain_db", "iip3_dbm",
           "iip3_lower_dbm", "iip3_upper_dbm", "floor_dbm")

RECORD_KEYS = ("corner", "command", "started", "wall_seconds", "cpu_seconds", "levels", "model")

FIGURE_ITEM = re.compile(r"^\s*(?P<name>[A-Za-z_][\w.]*)\s*=\s*(?P<value>\S+)\s*$")

# signoff shortens a long line of figures to its first ones and "and N more"
LEFT_OFF = re.compile(r"^(?P<item>.*\S) and (?P<count>\d+) more$")

MODEL_DEVICES = {"iip3_m1_dbm": "M1", "iip3_buffer_dbm": "the follower M3"}


class TwoToneError(Exception):
    pass


# Spectrum of the record

def frequencies(lower=LOWER, upper=UPPER):
    """The tones, their third-order products and the half-spacing bins between them."""
    spacing = upper - lower
    return {
        "lower": lower,
        "upper": upper,
        "im3_lower": 2 * lower - upper,
        "im3_upper": 2 * upper - lower,
        "floor": [lower + (k + 0.5) * spacing for k in range(-2, 3)],
    }


def check_window(window, spacing, tones):
    if window <= 0:
        raise MeasureError(f"the window must be positive, not {window:g} s")
    beats = window * spacing
    if abs(beats - round(beats)) > CYCLE_TOLERANCE or round(beats) < 2 or round(beats) % 2:
        raise MeasureError(f"the window of {window * 1e9:g} ns holds {beats:.6g} periods of the "
                           f"{spacing / 1e6:g} MHz beat; it must hold an even whole number, so that "
                           f"the half-spacing bins between the products are exact")
    for tone in tones:
        cycles = tone * window
        if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise MeasureError(f"the window of {window * 1e9:g} ns holds {cycles:.6g} periods of "
                               f"{tone / 1e9:g} GHz; it must hold a whole number")


def tone_amplitudes(time_points, values, tones, window):
    """Complex amplitude at each tone over the record's last window.

    A Fourier integral over exactly the window, by the trapezoid rule on the
    record's own points, with the window's first point interpolated. On a
    uniform grid this is the DFT at those frequencies.
    """
    time_points = np.asarray(time_points, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time_points) < 2:
        raise MeasureError("the record has fewer than two points")
    span = time_points[-1] - time_points[0]
    if span < window * (1 - 1e-9):
        raise MeasureError(f"the record spans {span * 1e9:.6g} ns, shorter than the "
                           f"{window * 1e9:g} ns window")

    start = time_points[-1] - window
    inside = time_points > start
    grid = np.concatenate(([start], time_points[inside]))
    samples = np.concatenate(([np.interp(start, time_points, values)], values[inside]))

    step = float(np.max(np.diff(grid)))
    highest = max(tones)
    if step * highest * POINTS_PER_PERIOD > 1 + 1e-9:
        raise MeasureError(f"the record steps up to {step * 1e12:.4g} ps in the window; "
                           f"{highest / 1e9:g} GHz needs {POINTS_PER_PERIOD} points a period, "
                           f"so at most {1e12 / (highest * POINTS_PER_PERIOD):.4g} ps")

    result = []
    for tone in tones:
        phasor = np.exp(-2j * np.pi * tone * grid)
        result.append(2 / window * np.trapezoid(samples * phasor, grid))
    return np.array(result)


def dbm(amplitude, resistance=RS):
    """Power in dBm of a sine of this amplitude across the resistance."""
    power = np.abs(amplitude) ** 2 / (2 * resistance)
    if np.any(power <= 0):
        raise MeasureError("a tone has zero amplitude")
    return 10 * np.log10(power / 1e-3)


def mean_dbm(levels):
    return float(10 * np.log10(np.mean(10 ** (np.asarray(levels) / 10))))


def two_tone_figures(time_points, emf, out, window, lower=LOWER, upper=UPPER):
    """Per-level figures, the input referred to the available power of each tone.

    Output levels are what the output amplitude would deliver into RS, so the
    output level less the input level is the gain from the available voltage.
    """
    bins = frequencies(lower, upper)
    tones = [bins["lower"], bins["upper"], bins["im3_lower"], bins["im3_upper"]]
    check_window(window, upper - lower, tones + bins["floor"])

    source = tone_amplitudes(time_points, emf, tones[:2], window)
    available = dbm(np.abs(source) / 2)
    if abs(available[0] - available[1]) > TONE_BALANCE_DB:
        raise MeasureError(f"the source tones differ by {abs(available[0] - available[1]):.3g} dB; "
                           f"they must be equal")

    output = tone_amplitudes(time_points, out, tones + bins["floor"], window)
    fund_lower, fund_upper, im3_lower, im3_upper = dbm(output[:4])
    floor = float(np.max(dbm(np.maximum(np.abs(output[4:]), 1e-30))))

    pin = mean_dbm(available)
    fund = mean_dbm([fund_lower, fund_upper])
    im3 = mean_dbm([im3_lower, im3_upper])
    return {
        "pin_dbm": pin,
        "fund_dbm": fund,
        "im3_dbm": im3,
        "gain_db": fund - pin,
        "iip3_dbm": pin + (fund - im3) / 2,
        "iip3_lower_dbm": pin + (fund - im3_lower) / 2,
        "iip3_upper_dbm": pin + (fund - im3_upper) / 2,
        "floor_dbm": floor,
    }


def record_figures(path, window):
    data = read_wrdata(path)
    time_points = scale_of(data, path, "time")
    emf = vector(data, path, "v(emf)", complex_values=False)
    out = vector(data, path, "v(out)", complex_values=False)
    return two_tone_figures(time_points, emf, out, window)


# Fit over the levels

def fit(levels):
    """Straight lines through the fundamental and IM3 against the input level.

    levels holds one figures dict per level. Returns the slopes, the fitted
    intercept (where the lines cross) and the intercepts of both lines. Slopes
    outside their expected ranges are kept; slope_notes says so.
    """
    if len(levels) < 3:
        raise TwoToneError(f"the fit needs at least three levels, got {len(levels)}")
    pin = np.array([figures["pin_dbm"] for figures in levels])
    if len(set(np.round(pin, 6))) != len(pin):
        raise TwoToneError("two levels have the same input power")
    fund_slope, fund_offset = np.polyfit(pin, [figures["fund_dbm"] for figures in levels], 1)
    im3_slope, im3_offset = np.polyfit(pin, [figures["im3_dbm"] for figures in levels], 1)
    if abs(im3_slope - fund_slope) < 0.1:
        raise TwoToneError(f"the fundamental and IM3 rise alike ({fund_slope:.3f} and "
                           f"{im3_slope:.3f}), so their lines do not cross")
    return {
        "fund_slope": float(fund_slope),
        "im3_slope": float(im3_slope),
        "fund_offset_db": float(fund_offset),
        "im3_offset_db": float(im3_offset),
        "iip3_dbm": float((fund_offset - im3_offset) / (im3_slope - fund_slope)),
    }


def slope_notes(fitted):
    """A sentence for each slope outside its expected range."""
    notes = []
    for key, name, (low, high) in (("fund_slope", "fundamental's slope", FUNDAMENTAL_SLOPE),
                                   ("im3_slope", "IM3 slope", IM3_SLOPE)):
        if not low <= fitted[key] <= high:
            notes.append(f"The {name} of {fitted[key]:.4g} is outside its expected range of "
                         f"{low:g} to {high:g}.")
    return notes


def check_level(level, figures):
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TwoToneError(f"{level:g} dBm: no {', '.join(missing)} in the bench's figures")
    if abs(figures["pin_dbm"] - level) > LEVEL_TOLERANCE_DB:
        raise TwoToneError(f"{level:g} dBm: the source gave {figures['pin_dbm']:.4f} dBm per tone")
    margin = figures["im3_dbm"] - figures["floor_dbm"]
    if margin < FLOOR_MARGIN_DB:
        raise TwoToneError(f"{level:g} dBm: IM3 is only {margin:.1f} dB above the floor, "
                           f"{FLOOR_MARGIN_DB:g} dB needed")


# Runs through signoff

def scratch_config():
    """signoff/lna.toml under its own name, with the two-tone bench added."""
    text = CONFIG.read_text()
    bench = (f'\n[[bench]]\nname = "{BENCH}"\ndeck = "{DECK}"\n'
             f'post = "python3 -m veetra.twotone measure $SIGNOFF_DIR/{RECORD} '
             f'--window {format_argument(WINDOW)}"\n')
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{SCRATCH_NAME}.toml"
    path.write_text(f'name = "{SCRATCH_NAME}"\n' + text + bench)
    return path


def known_corners():
    """Corner names of signoff/lna.toml and the file it includes."""
    try:
        data = tomllib.loads(CONFIG.read_text())
        parts = [data]
        if "include" in data:
            parts.append(tomllib.loads((ROOT / data["include"]).read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TwoToneError(f"cannot read the corners of {shown(CONFIG)}: {error}") from None
    return [corner["name"] for part in parts for corner in part.get("corner", [])]


def signoff(arguments):
    """Runs signoff; returns its exit code and its output."""
    result = subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse_figures(text, bench, what, corner="tt"):
    """The figures of the line that signoff prints for one run of a bench."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (?P<figures>.*)$")
    lines = [match["figures"] for match in map(pattern.match, text.splitlines()) if match]
    if len(lines) != 1:
        last = (text.strip().splitlines() or ["no output"])[-1]
        raise TwoToneError(f"{what}: {len(lines)} lines of figures, expected one ({last})")
    items = lines[0].split(",")
    left_off = LEFT_OFF.match(items[-1].strip())
    if left_off:
        items[-1] = left_off["item"]
    figures = {}
    for item in items:
        match = FIGURE_ITEM.match(item)
        if not match:
            raise TwoToneError(f"{what}: cannot read {item.strip()!r} in '{lines[0]}'")
        try:
            value = float(match["value"])
        except ValueError:
            raise TwoToneError(f"{what}: {match['name']} = {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise TwoToneError(f"{what}: {match['name']} is {value}")
        figures[match["name"]] = value
    return figures


def shown(path):
    """A path as signoff takes it, from the project's root where it lies inside."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def level_command(config, corner, level="LEVEL"):
    return ["sim", shown(config), BENCH, "--corner", corner, "--at", f"pin_dbm={level}"]


def model_command(config, corner):
    # The nominal run alone; the model's mismatch row would print a second line
    return ["sim", shown(config), "model", "--corner", corner, "--samples", "0"]


def run_level(config, corner, level):
    folder = WORK / corner / f"pin{level:+g}dbm"
    arguments = level_command(config, corner, f"{level:g}") + ["--out", shown(folder), "-j", "1"]
    code, output = signoff(arguments)
    what = f"two-tone run at {corner}, {level:g} dBm"
    if code != 0:
        last = (output.strip().splitlines() or ["no output"])[-1]
        raise TwoToneError(f"{what}: signoff exited {code} ({last})")
    figures = parse_figures(output, BENCH, what, corner)
    check_level(level, figures)
    return figures


def model_figures(config, corner):
    arguments = model_command(config, corner) + ["--out", shown(WORK / corner / "model"), "-j", "1"]
    code, output = signoff(arguments)
    what = f"model bench at {corner}"
    if code != 0:
        last = (output.strip().splitlines() or ["no output"])[-1]
        raise TwoToneError(f"{what}: signoff exited {code} ({last}); no model IIP3 to compare with")
    figures = parse_figures(output, "model", what, corner)
    if "iip3_dbm" not in figures:
        raise TwoToneError(f"{what}: no iip3_dbm among the figures printed "
                           f"({', '.join(figures) or 'none'})")
    return figures


def run_jobs(jobs, workers):
    """Results of the jobs in order; the first failure cancels those not yet started."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def run_corner(config, corner, levels, workers, command):
    """Every level and the model bench at one corner, kept as the corner's record.

    The old record goes first, so that a failed run leaves none.
    """
    record_path(corner).unlink(missing_ok=True)
    started = datetime.datetime.now()
    clock = time.monotonic()
    cpu = child_cpu_seconds()
    jobs = [lambda: model_figures(config, corner)]
    jobs += [lambda level=level: run_level(config, corner, level) for level in sorted(levels)]
    model, *results = run_jobs(jobs, workers)
    fit(results)
    record = {
        "corner": corner,
        "command": command,
        "started": started.isoformat(timespec="seconds"),
        "wall_seconds": round(time.monotonic() - clock, 1),
        "cpu_seconds": round(child_cpu_seconds() - cpu, 1),
        "levels": results,
        "model": model,
    }
    write_record(record)
    return record


# Records

def record_path(corner):
    return WORK / corner / RECORD_FILE


def write_record(record):
    path = record_path(record["corner"])
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(json.dumps({"generator": "veetra/twotone.py", **record}, indent=1) + "\n")
    temporary.replace(path)
    return path


def finite(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    return float(value)


def read_record(corner):
    """A corner's record, checked, with its fit; a missing or garbled one fails."""
    path = record_path(corner)
    where = shown(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise TwoToneError(f"{where}: no record of the two-tone run at {corner}; "
                           f"run make two-tone CORNERS={corner}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TwoToneError(f"{where}: cannot read: {error}") from None
    if not isinstance(data, dict):
        raise TwoToneError(f"{where}: not a record")
    missing = [key for key in RECORD_KEYS if key not in data]
    if missing:
        raise TwoToneError(f"{where}: no {', '.join(missing)}")
    if data["corner"] != corner:
        raise TwoToneError(f"{where}: the record is of {data['corner']!r}, not {corner}")
    try:
        if not isinstance(data["command"], str) or not isinstance(data["levels"], list):
            raise ValueError("the command or the levels are of the wrong kind")
        record = {
            "corner": corner,
            "command": data["command"],
            "started": datetime.datetime.fromisoformat(data["started"]),
            "wall_seconds": finite(data["wall_seconds"]),
            "cpu_seconds": finite(data["cpu_seconds"]),
            "levels": [{name: finite(level[name]) for name in FIGURES} for level in data["levels"]],
            "model": {name: finite(value) for name, value in data["model"].items()},
        }
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise TwoToneError(f"{where}: garbled record: {error}") from None
    if "iip3_dbm" not in record["model"]:
        raise TwoToneError(f"{where}: no model iip3_dbm")
    try:
        record["fitted"] = fit(record["levels"])
    except TwoToneError as error:
        raise TwoToneError(f"{where}: {error}") from None
    return record


# Report

def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=79).splitlines() + [""]


def table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def difference_text(corner, levels, fitted, model, difference):
    """How the transient stands against the model at one corner."""
    if abs(difference) < 0.5:
        text = (f"At {corner} the fitted crossing and the model agree within 0.5 dB "
                f"({difference:+.1f} dB).")
    else:
        side = "below" if difference < 0 else "above"
        text = f"At {corner} the fitted crossing reads {abs(difference):.1f} dB {side} the model."
    per_level = [figures["iip3_dbm"] for figures in levels]
    text += (
        " A pure third-order response would give the same figure at every level. Here the "
        f"per-level figure runs from {per_level[0]:.1f} dBm at the lowest level to "
        f"{per_level[-1]:.1f} dBm at the highest."
    )
    if max(per_level) - min(per_level) >= 0.5:
        text += (
            " Terms above the third order therefore add to the products within this range, "
            "and the fitted crossing depends on the levels chosen."
        )
    lowest = per_level[0] - model["iip3_dbm"]
    side = "below" if lowest < 0 else "above"
    text += f" The lowest level's own figure reads {abs(lowest):.1f} dB {side} the model."
    return paragraph(text)


def model_text(records):
    """Why the transient and the model differ, once for every corner."""
    text = (
        "The transient sees every nonlinearity of the circuit at once: M1, the cascode M2, "
        "the follower M3 and its current sink M4, the bias network and every junction "
        "capacitance, each at its own signal swing. "
    )
    devices = [device for name, device in MODEL_DEVICES.items()
               if all(name in record["model"] for record in records)]
    if devices:
        text += (
            f"The model takes the third-order products of {' and '.join(devices)} from their "
            "gm2 and gm3 in a small-signal network with the transformer's feedback, and "
            "keeps the rest of the circuit linear."
        )
    else:
        text += (
            "The model takes its third-order products from transistors' gm2 and gm3 in a "
            "small-signal network with the transformer's feedback, and keeps the rest of "
            "the circuit linear."
        )
    lines = heading("Transient and model", "-")
    lines += paragraph(text)
    lines += paragraph(
        "We have not split the transient's products by device, so which part of the circuit "
        "takes the difference from the model is not computed here."
    )
    return lines


def corner_section(record):
    corner, levels, fitted, model = (record[key] for key in ("corner", "levels", "fitted", "model"))
    difference = fitted["iip3_dbm"] - model["iip3_dbm"]
    reference = levels[0]["gain_db"]
    rows = [[f"{figures['pin_dbm']:.1f}", f"{figures['fund_dbm']:.2f}", f"{figures['im3_dbm']:.2f}",
             f"{figures['gain_db']:.2f}", f"{figures['gain_db'] - reference:+.2f}",
             f"{figures['iip3_dbm']:.2f}", f"{figures['floor_dbm']:.1f}"]
            for figures in levels]

    lines = heading(f"Results at {corner}", "-")
    lines += paragraph(f"From the run of {record['started']:%Y-%m-%d %H:%M} at {corner}.")
    lines += table(["Pin (dBm)", "fundamental (dBm)", "IM3 (dBm)", "gain (dB)",
                    "gain change (dB)", "IIP3 (dBm)", "floor (dBm)"], rows)
    text = (
        f"Straight lines fitted over the {len(levels)} levels have a slope of "
        f"{fitted['fund_slope']:.4g} for the fundamental and {fitted['im3_slope']:.4g} for "
        f"IM3, and they cross at an input of {fitted['iip3_dbm']:.2f} dBm. "
    )
    notes = slope_notes(fitted)
    if notes:
        text += " ".join(notes) + (
            " The fitted crossing is therefore not a third-order intercept, and the "
            "per-level figures at the lowest levels are the better estimate of it.")
    else:
        text += "Both slopes lie within their expected ranges."
    text += (f" The gain at {levels[-1]['pin_dbm']:g} dBm is "
             f"{abs(levels[-1]['gain_db'] - reference):.2f} dB "
             f"{'below' if levels[-1]['gain_db'] < reference else 'above'} its value at "
             f"{levels[0]['pin_dbm']:g} dBm.")
    lines += paragraph(text)

    comparison = [
        ["two-tone transient, fitted", f"{fitted['iip3_dbm']:.2f}"],
        ["two-tone transient, lowest level", f"{levels[0]['iip3_dbm']:.2f}"],
        ["model", f"{model['iip3_dbm']:.2f}"],
    ]
    comparison += [[f"model, {device.removeprefix('the ')} alone", f"{model[name]:.2f}"]
                   for name, device in MODEL_DEVICES.items() if name in model]
    comparison.append(["fitted less model", f"{difference:+.2f}"])
    lines += table([f"IIP3 at {corner}", "dBm"], comparison)
    lines += difference_text(corner, levels, fitted, model, difference)
    return lines


def report(records, config):
    """The page, from each corner's record."""
    floor_bins = frequencies()["floor"]
    names = [record["corner"] for record in records]

    lines = [
        ".. Generated by veetra/twotone.py (make two-tone); do not edit.",
        "",
        "Linearity",
        "=========",
        "",
    ]
    lines += paragraph(
        f"The third-order intercept is measured here on transistors at {' and '.join(names)}. "
        f"Two equal tones at {LOWER / 1e9:g} and {UPPER / 1e9:g} GHz drive the amplifier from "
        "the 50 ohm source, the four cells are simulated from their extracted layouts "
        "(capacitance only), and the output is taken at the 200 fF load. The amplifier is "
        "awake from the operating point, with fc low. The follower M3 over its sink M4 sets "
        "the intercept, and its current is least at ss_cold. Each level takes minutes of "
        "simulation, so the run is kept out of CI and recorded here. The specification's "
        "IIP3 row is judged on the model, whose figure at the same corner stands beside "
        "each result."
    )
    summary = []
    for record in records:
        fitted, model, levels = record["fitted"], record["model"], record["levels"]
        notes = slope_notes(fitted)
        summary.append([
            record["corner"], f"{fitted['iip3_dbm']:.2f}", f"{fitted['fund_slope']:.4g}",
            f"{fitted['im3_slope']:.4g}", "outside" if notes else "within",
            f"{levels[0]['iip3_dbm']:.2f}", f"{model['iip3_dbm']:.2f}",
            f"{levels[-1]['gain_db'] - levels[0]['gain_db']:+.2f}"])
    lines += table(["corner", "fitted IIP3 (dBm)", "fundamental slope", "IM3 slope",
                    "slopes", "lowest level's IIP3 (dBm)", "model IIP3 (dBm)",
                    "gain change (dB)"], summary)
    lines += paragraph(
        "The gain change is that of the highest level against the lowest. A slope outside its "
        f"expected range ({FUNDAMENTAL_SLOPE[0]:g} to {FUNDAMENTAL_SLOPE[1]:g} for the "
        f"fundamental, {IM3_SLOPE[0]:g} to {IM3_SLOPE[1]:g} for IM3) means that the levels "
        "reach beyond the third-order region, so the fitted crossing is not an intercept there."
    )

    lines += heading("Runs", "-")
    lines += paragraph(
        "Each corner's figures come from one run of the recipe of ``make two-tone`` at that "
        "corner, with two benches at a time and ngspice on one thread. The CPU time counts "
        "signoff and every simulation it started, the model bench included."
    )
    lines += table(["corner", "command", "started", "levels (dBm)", "wall (s)", "CPU (s)"],
                   [[record["corner"], f"``{record['command']}``",
                     f"{record['started']:%Y-%m-%d %H:%M}",
                     ", ".join(f"{figures['pin_dbm']:g}" for figures in record["levels"]),
                     f"{record['wall_seconds']:.0f}", f"{record['cpu_seconds']:.0f}"]
                    for record in records])
    lines += paragraph(
        f"Each level is one run of the bench ``{DECK}``, added to a copy of "
        f"``signoff/lna.toml`` under the name {SCRATCH_NAME}, and the model's figure comes "
        "from the model bench of the same copy at the same corner:"
    )
    lines += ["::", ""]
    lines += [f"    signoff {' '.join(level_command(config, 'CORNER'))}",
              f"    signoff {' '.join(model_command(config, 'CORNER'))}", ""]

    lines += heading("Method", "-")
    lines += paragraph(
        "The input level is the available power of each tone from 50 ohm, read back from "
        "the source's EMF. An output level is the power that the output amplitude would "
        "deliver into 50 ohm, so the output level less the input level is the gain from the "
        "available voltage, as in every other figure of the project. The transient settles "
        f"for {SETTLE * 1e9:.0f} ns from the operating point on a fixed {STEP * 1e12:g} ps step, "
        "and its "
        f"last {WINDOW * 1e9:.0f} ns (two periods of the {(UPPER - LOWER) / 1e6:g} MHz beat) "
        "are taken apart at exactly the two tones and the two third-order products. Each "
        "level's IIP3 is its input level plus half the distance from the fundamental down to "
        "IM3, with the two tones' and the two products' powers averaged."
    )
    lines += paragraph(
        "The floor is the largest output at the half-spacing frequencies from "
        f"{min(floor_bins) / 1e9:g} to {max(floor_bins) / 1e9:g} GHz, between the products. "
        "A settled, periodic response has nothing there, so the floor holds what is left of "
        "the settling and the simulator's numerical error. The run fails where IM3 is less "
        f"than {FLOOR_MARGIN_DB:g} dB above it."
    )
    for record in records:
        lines += corner_section(record)
    lines += model_text(records)
    return "\n".join(lines).rstrip() + "\n"


def summary(record):
    corner, fitted = record["corner"], fit(record["levels"])
    lines = [f"{corner} pin {figures['pin_dbm']:.2f} dBm: fund {figures['fund_dbm']:.3f} dBm, "
             f"im3 {figures['im3_dbm']:.3f} dBm, gain {figures['gain_db']:.3f} dB, "
             f"iip3 {figures['iip3_dbm']:.3f} dBm, floor {figures['floor_dbm']:.1f} dBm"
             for figures in record["levels"]]
    lines.append(f"{corner} slopes {fitted['fund_slope']:.4f} (fundamental) and "
                 f"{fitted['im3_slope']:.4f} (IM3); fitted IIP3 {fitted['iip3_dbm']:.3f} dBm; "
                 f"model IIP3 {record['model']['iip3_dbm']:.3f} dBm; "
                 f"{record['wall_seconds']:.0f} s wall, {record['cpu_seconds']:.0f} s CPU")
    lines += [f"{corner} {note}" for note in slope_notes(fitted)]
    return "\n".join(lines) + "\n"


def report_corners(corners):
    return list(dict.fromkeys([*CORNERS, *corners]))


def corner_levels(corners, levels):
    """Levels of each corner; --levels applies to every corner named."""
    known = known_corners()
    unknown = [corner for corner in corners if corner not in known]
    if unknown:
        raise TwoToneError(f"no corner {', '.join(unknown)} in {shown(CONFIG)} "
                           f"(it has {', '.join(known)})")
    if len(set(corners)) != len(corners):
        raise TwoToneError(f"a corner is named twice: {' '.join(corners)}")
    result = {}
    for corner in corners:
        chosen = levels or LEVELS_DBM.get(corner)
        if not chosen:
            raise TwoToneError(f"no levels are set for {corner}; give --levels")
        result[corner] = sorted(chosen)
    return result


def run(corners, levels, workers, command, out=None):
    out = out or sys.stdout
    plan = corner_levels(corners, levels)
    config = scratch_config()
    for corner, chosen in plan.items():
        record = run_corner(config, corner, chosen, workers, command)
        out.write(summary(record))
        out.flush()
    records = [read_record(corner) for corner in report_corners(corners)]
    REPORT.write_text(report(records, config))
    out.write(f"{shown(REPORT)} written with {', '.join(record['corner'] for record in records)}\n")


# Command line

def parser():
    result = Parser(prog="veetra.twotone",
                    description="Every level at each corner, the fit and doc/linearity.rst; "
                                "or, as a bench's post, the figures of one level.")
    result.add_argument("--corners", nargs="+", default=list(CORNERS), metavar="CORNER",
                        help="corners to run (default tt ss_cold); the page holds these and "
                             "the default ones, from their records")
    result.add_argument("--levels", type=argument_value, nargs="+", metavar="DBM",
                        help="available power of each tone, at every corner named "
                             "(default: each corner's own levels)")
    result.add_argument("--workers", type=int, choices=(1, 2), default=WORKERS,
                        help="benches run at once")
    modes = result.add_subparsers(dest="mode", metavar="measure")

    measure = modes.add_parser("measure", help="figures of one level from its record")
    measure.add_argument("file", metavar="FILE", help="time, v(emf), v(out)")
    measure.add_argument("--window", type=argument_value, default=WINDOW, metavar="S",
                         help="final window, an even number of beat periods")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command_line = parser()
    args = command_line.parse_args(argv)
    try:
        if args.mode == "measure":
            write_figures(finite_figures(record_figures(args.file, args.window)))
        else:
            run(args.corners, args.levels, args.workers,
                " ".join(["python3 -m veetra.twotone", *argv]))
    except (MeasureError, TwoToneError, OSError) as error:
        sys.stdout.flush()
        command_line.exit(1, f"{command_line.prog}: error: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
