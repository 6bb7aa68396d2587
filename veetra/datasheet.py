"""Datasheet of Veetra from the last signoff run of signoff/lna.toml."""

import csv
import datetime
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from veetra.measure import FINAL_WINDOW, SHARE_BLOCKS, MeasureError, covers, read_wrdata, scale_of
from veetra.units import Parser, parse_value

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lna.toml"
RUN = ROOT / "build" / "signoff" / "lna"
DOC = ROOT / "doc"
OUT = DOC / "datasheet.rst"
PLOT_FOLDER = DOC / "plots"
LAYOUT_FOLDER = DOC / "layout"
CROSSINGS = DOC / "crossings.rst"
LINEARITY = DOC / "linearity.rst"

LAYOUT_CELLS = ("lna_stage", "lna_bias", "lna_fastcharge", "lna_buffer")

# File name, corners and caption of each plot that veetra.plots draws
PLOTS = (
    ("gain.png", ("tt", "ss_hot", "ff_hot"),
     "Gain from the available voltage against frequency, extracted cells"),
    ("s11.png", ("tt", "ss_hot", "ff_hot"),
     "S11 against frequency, extracted cells"),
    ("nf.png", ("tt", "ss_hot", "ff_hot"),
     "Noise figure against frequency, extracted cells"),
    ("wake.png", ("tt", "ss_cold"),
     "Output envelope and en after the wake edge, extracted cells"),
)

BAND = (2.40e9, 2.48e9)


def reference_ua():
    """The benches' reference current, from the Iset line of benches/iref_source.spice."""
    try:
        text = IREF_SOURCE.read_text()
    except OSError as error:
        raise DatasheetError(f"{IREF_SOURCE}: cannot read: {error}") from None
    match = re.search(r"^Iset\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{IREF_SOURCE}: no Iset line")
    try:
        amps = parse_value(match.group(1))
    except ValueError:
        raise DatasheetError(f"{IREF_SOURCE}: Iset is not a number: {match.group(1)!r}") from None
    return f"{amps * 1e6:g}"

IREF_SOURCE = ROOT / "benches" / "iref_source.spice"
WAKE_BENCH = ROOT / "benches" / "wake.sp"
CLOCK_MHZ = 32
SOURCE_OHM = 50
LOAD_FF = 200

MODEL_FIGURES = (
    "gain_db", "nf_db", "iip3_dbm", "iip3_m1_dbm", "iip3_buffer_dbm",
    "budget_input_loop_db", "budget_stage_db", "budget_buffer_db",
    "transistor_gain_db", "transistor_nf_db",
    "transistor_budget_input_loop_db", "transistor_budget_stage_db",
    "transistor_budget_buffer_db",
) + tuple(f"share_{block}_pct" for block in SHARE_BLOCKS) \
  + tuple(f"transistor_share_{block}_pct" for block in SHARE_BLOCKS)

NOISE_FIGURES = ("nf_db",) + tuple(f"share_{block}_pct" for block in SHARE_BLOCKS)

# The amplifier's noise parameters at 2.44 GHz, from the noise bench's source sweep
NOISE_PARAMETERS = ("nf_db", "nf_min_db", "optimum_resistance_ohm", "optimum_reactance_ohm",
                    "noise_resistance_ohm")

# Currents whose spread over the corners the datasheet prints
SPREAD_ROWS = ("stage_current", "buffer_current")

BLOCK_NAMES = {
    "m1": "M1, input device",
    "m2": "M2, cascode",
    "rq": "Rq, tank loss",
    "windings": "transformer windings",
    "buffer": "output buffer",
    "rest": "everything else",
    "estimates": "gate, contact and route resistance (estimates)",
}

GAIN_STAGES = (
    ("input_loop", "input loop, source to M1's gate and source"),
    ("stage", "stage, M1's gate and source to the tank"),
    ("buffer", "buffer, tank to the 200 fF load"),
)

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
WHERE_CORNER = re.compile(r"^(?P<corner>\w+)$")
WHERE_SAMPLE = re.compile(r"^(?P<corner>\w+) sample (?P<sample>\d+)$")
WHERE_STATISTIC = re.compile(r"^(?P<corner>\w+), (?P<statistic>[\w/]+) of (?P<count>\d+) samples$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\S+), (?P<verdict>\w+):")
CROSSING_COMMAND = re.compile(r"^``signoff sim \S+ (?P<bench>\S+) --corner (?P<corner>\S+)``$")
CROSSING_MISS = re.compile(r"^- (?P<config>\S+) (?P<row>\S+) at (?P<corner>\S+): "
                           r"(?P<value>.+?) \((?P<limit>at (?:most|least) [^)]+)\)$")


class DatasheetError(Exception):
    pass


class MissingInput(DatasheetError):
    """An input that the run has no output for at all."""


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{shown(path)}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{shown(path)}: cannot read: {error}") from None


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{source}: {text!r} is not a finite number")
    return value


# Configuration

@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    corners: list = None

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{fmt(self.minimum)} to {fmt(self.maximum)}{unit}"
        if self.minimum is not None:
            return f"at least {fmt(self.minimum)}{unit}"
        if self.maximum is not None:
            return f"at most {fmt(self.maximum)}{unit}"
        return "none"

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins) if margins else None


@dataclass
class Config:
    path: Path
    corners: list
    rows: list
    benches: list
    cells: list
    library: list

    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def typical(self):
        for corner in self.corners:
            if corner.get("process") == "tt":
                return corner["name"]
        raise DatasheetError(f"{shown(self.path)}: no corner with process tt")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{shown(self.path)}: no [[spec]] row {name}")

    def places(self, row):
        """Corners at which a row is judged."""
        if row.corners:
            return list(row.corners)
        return [self.typical()] if row.samples else self.corner_names()

    def bench_corners(self, bench):
        for entry in self.benches:
            if entry.get("name") == bench:
                return [self.typical()] if entry.get("no_corners") else self.corner_names()
        raise DatasheetError(f"{shown(self.path)}: no [[bench]] named {bench}")


def load_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None


def load_config(path=CONFIG):
    path = Path(path)
    data = load_toml(path)
    parts = [data]
    if "include" in data:
        parts.insert(0, load_toml(ROOT / data["include"]))
    merged = {key: [entry for part in parts for entry in part.get(key, [])]
              for key in ("corner", "spec", "bench", "cell")}
    if not merged["corner"]:
        raise DatasheetError(f"{shown(path)}: no [[corner]]")

    rows = []
    for entry in merged["spec"]:
        where = f"{shown(path)}: row {entry.get('name', '?')}"
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{where}: no name or figure")
        if "at" in entry:
            raise DatasheetError(f"{where}: rows with at = {{...}} are not read by the datasheet")
        rows.append(Row(
            name=entry["name"], figure=entry["figure"], minimum=entry.get("min"),
            maximum=entry.get("max"), unit=entry.get("unit", ""), about=entry.get("about", ""),
            stretch=bool(entry.get("stretch", False)), samples=int(entry.get("samples", 0)),
            statistic=entry.get("statistic", ""), corners=entry.get("corners")))
    library = data.get("library", {}).get("cells", [])
    return Config(path, merged["corner"], rows, merged["bench"], merged["cell"], library)


def parasitics(config):
    """What the extraction of the drawn cells keeps; every library cell must have a layout."""
    drawn = {cell["name"]: cell for cell in config.cells if cell.get("layout")}
    missing = [name for name in config.library if name not in drawn]
    if missing or not config.library:
        raise DatasheetError(f"{shown(config.path)}: no layout for {', '.join(missing) or 'any cell'}; "
                             f"the datasheet is of the extracted cells")
    kinds = {drawn[name].get("parasitics") for name in config.library}
    if kinds == {"c"}:
        return "capacitance only"
    if kinds == {"rc"}:
        return "resistance and capacitance"
    raise DatasheetError(f"{shown(config.path)}: the cells are extracted with {sorted(map(str, kinds))}")


def supply_range(config, key):
    if key == "vdd":
        values = [corner["vdd"] for corner in config.corners]
    else:
        values = [corner.get("params", {}).get(key) for corner in config.corners]
    if any(value is None for value in values):
        raise DatasheetError(f"{shown(config.path)}: a corner does not set {key}")
    return min(values), max(values)


# The run

@dataclass
class Entry:
    row: str
    where: str
    value: float
    unit: str
    line: int


@dataclass
class Report:
    path: Path
    verdict: str
    written: datetime.datetime
    items: dict
    stretch: dict
    not_run: list


def read_report(run):
    path = Path(run) / "report.json"
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    try:
        verdict = data["verdict"]
        spec = data["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(path)}: no {error} in the report") from None
    stretch = {}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match["name"]] = match["verdict"]
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime)
    return Report(path, verdict, written, items, stretch, list(data.get("not_run", [])))


def read_values(path):
    """Entries of spec/values.csv by row, in file order."""
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)}: the first line is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(lines[1:], 2):
        source = f"{shown(path)}: line {line_number}"
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{source}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        if not value.strip():
            raise DatasheetError(f"{source}: row {row} at {where} has no value")
        if netlist not in ("configured", ""):
            raise DatasheetError(f"{source}: row {row} ran on the {netlist} netlist, "
                                 f"not the configured (extracted) one")
        values.setdefault(row, []).append(Entry(row, where, number(value, source), unit, line_number))
    return values


@dataclass
class Summary:
    row: Row
    cells: dict
    worst: float
    where: str
    count: int
    margin: float = None
    status: str = ""
    values: dict = field(default_factory=dict)


def summarize(row, entries, places, source="values.csv"):
    """Worst value of a row, where it occurs and its margin, with each corner's own figure.

    A mismatch row gives each corner the worst of its samples, with their count.
    """
    if not entries:
        raise MissingInput(f"{source}: row {row.name} has no value")
    for entry in entries:
        if entry.unit != row.unit:
            raise DatasheetError(f"{source}: line {entry.line}: row {row.name} is in {entry.unit!r}, "
                                 f"the configuration says {row.unit!r}")

    by_corner = {}
    for entry in entries:
        match = (WHERE_STATISTIC.match(entry.where) if row.statistic else
                 WHERE_SAMPLE.match(entry.where) if row.samples else
                 WHERE_CORNER.match(entry.where))
        if not match:
            raise DatasheetError(f"{source}: line {entry.line}: cannot read {entry.where!r} "
                                 f"as a place of row {row.name}")
        corner = match["corner"]
        if corner not in places:
            raise DatasheetError(f"{source}: line {entry.line}: row {row.name} is judged at "
                                 f"{', '.join(places)}, not {corner}")
        if row.statistic and (match["statistic"] != row.statistic or int(match["count"]) != row.samples):
            raise DatasheetError(f"{source}: line {entry.line}: expected {row.statistic} of "
                                 f"{row.samples} samples")
        by_corner.setdefault(corner, []).append((match, entry))

    for corner in places:
        found = by_corner.get(corner, [])
        if not found:
            raise DatasheetError(f"{source}: row {row.name} has no value at {corner}")
        if row.samples and not row.statistic:
            numbers = sorted(int(match["sample"]) for match, _ in found)
            if numbers != list(range(1, row.samples + 1)):
                raise DatasheetError(f"{source}: row {row.name} at {corner} has samples "
                                     f"{compact(numbers)}, expected 1 to {row.samples}")
        elif len(found) != 1:
            raise DatasheetError(f"{source}: row {row.name} has {len(found)} values at {corner}")

    ordered = [entry for corner in places for _, entry in by_corner[corner]]
    worst = pick_worst(row, ordered)

    cells = {}
    values = {}
    for corner in places:
        group = [entry for _, entry in by_corner[corner]]
        local = pick_worst(row, group)
        if local is None:
            raise DatasheetError(f"{source}: row {row.name} has several values at {corner} "
                                 f"and no limit to pick the worst by")
        values[corner] = local.value
        if row.statistic:
            cells[corner] = f"{fmt(local.value)} ({row.statistic}, {row.samples})"
        elif row.samples:
            cells[corner] = f"{fmt(local.value)} ({len(group)})"
        else:
            cells[corner] = fmt(local.value)
    if worst is None:
        return Summary(row, cells, None, "", len(ordered), values=values)
    return Summary(row, cells, worst.value, worst.where, len(ordered), row.margin(worst.value),
                   values=values)


def corner_spread(summary):
    """Largest over least of a row's corner values, with the two corners."""
    values = summary.values
    if len(values) < 2:
        raise DatasheetError(f"row {summary.row.name} has {len(values)} corner value, "
                             f"a spread needs two")
    largest = max(values, key=values.get)
    least = min(values, key=values.get)
    if values[least] <= 0:
        raise DatasheetError(f"row {summary.row.name} is {values[least]:g} at {least}, "
                             f"not a current to take a ratio of")
    return values[largest] / values[least], largest, least


def pick_worst(row, entries):
    """The entry nearest to failing its limit; the first one of equals wins."""
    if row.minimum is None and row.maximum is None:
        return entries[0] if len(entries) == 1 else None
    best = entries[0]
    for entry in entries[1:]:
        if row.margin(entry.value) < row.margin(best.value):
            best = entry
    return best


def compact(numbers):
    return ", ".join(map(str, numbers)) if numbers else "none"


def row_status(row, report):
    if row.stretch:
        verdict = report.stretch.get(row.name)
        if row.minimum is None and row.maximum is None:
            return "printed only"
        if verdict in ("met", "missed"):
            return f"printed only, {verdict}"
        raise DatasheetError(f"{shown(report.path)}: no note on stretch row {row.name}")
    item = report.items.get(row.name)
    if item is None:
        raise DatasheetError(f"{shown(report.path)}: no verdict on row {row.name}; "
                             f"the configuration has changed since the run")
    status = item.get("status")
    if status == "pass":
        return "met"
    if status == "fail":
        text = "missed"
        if item.get("may_stand"):
            text += ", out of reach"
        if item.get("pending"):
            text += ", pending"
        return text
    raise DatasheetError(f"{shown(report.path)}: row {row.name} has status {status!r}")


def read_figures(path, names):
    """name = number lines of a bench log; other lines without '=' are messages."""
    if not Path(path).is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if "=" not in line:
            continue
        source = f"{shown(path)}: line {line_number}"
        match = FIGURE_LINE.match(line)
        if not match:
            raise DatasheetError(f"{source}: cannot read {line.strip()!r} as name = number")
        if match["name"] in figures:
            raise DatasheetError(f"{source}: {match['name']} is given twice")
        figures[match["name"]] = number(match["value"], source)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{shown(path)}: no {', '.join(missing)}")
    return figures


def read_measure(path, name):
    """The value of one .meas result in an ngspice log, as `name = value from= ... to= ...`."""
    if not Path(path).is_file():
        raise DatasheetError(f"{shown(path)}: no such file")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(?P<value>\S+)")
    found = [(line_number, match["value"]) for line_number, line in enumerate(read_text(path).splitlines(), 1)
             if (match := pattern.match(line))]
    if len(found) != 1:
        raise DatasheetError(f"{shown(path)}: {len(found)} results for {name}, expected one")
    line_number, value = found[0]
    return number(value, f"{shown(path)}: line {line_number}")


class Run:
    """The files of one signoff run, spec/BENCH/CORNER/FILE."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not (self.folder / "report.json").is_file():
            raise DatasheetError(f"{shown(self.folder)}: no report.json; "
                                 f"the datasheet needs a whole signoff run")

    def bench_file(self, bench, corner, name):
        bench_folder = self.folder / "spec" / bench
        if not bench_folder.is_dir():
            raise MissingInput(f"{shown(bench_folder)}: the run has no {bench} bench")
        corner_folder = bench_folder / corner
        if not corner_folder.is_dir():
            raise DatasheetError(f"{shown(corner_folder)}: the {bench} bench has no run at {corner}")
        return corner_folder / name

    def figures(self, bench, corner, log, names):
        return read_figures(self.bench_file(bench, corner, log), names)


# Tables

def fmt(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    text = f"{value:.3g}"
    return "0" if text in ("-0", "0") else text


def table(header, rows):
    """A simple reST table; an empty first cell is written as n/a."""
    rows = [[cell if cell or k else "n/a" for k, cell in enumerate(row)] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def wrap(text, width=79):
    words = text.split()
    lines, current = [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    if current:
        lines.append(current)
    return lines + [""]


# Sections

class Datasheet:
    def __init__(self, config, run_folder, partial=False):
        self.config = config
        self.report = read_report(run_folder)
        self.run = Run(run_folder)
        self.partial = partial
        self.missing = []
        self.values = read_values(Path(run_folder) / "spec" / "values.csv")
        self.values_source = shown(Path(run_folder) / "spec" / "values.csv")
        self.extraction = parasitics(config)
        known = {row.name for row in config.rows}
        extra = [name for name in self.values if name not in known]
        if extra:
            raise DatasheetError(f"{self.values_source}: rows {', '.join(extra)} are not in "
                                 f"{shown(config.path)}; the configuration has changed since the run")
        if self.report.not_run:
            self.lack(MissingInput(f"{shown(self.report.path)}: not run: "
                                   f"{', '.join(map(str, self.report.not_run))}"))
        self.summaries = {}
        for row in config.rows:
            try:
                summary = summarize(row, self.values.get(row.name, []), config.places(row),
                                    self.values_source)
            except MissingInput as error:
                self.lack(error)
                continue
            summary.status = row_status(row, self.report)
            self.summaries[row.name] = summary

    def lack(self, error):
        """Record a missing input, which only --partial lets through."""
        if str(error) not in self.missing:
            self.missing.append(str(error))

    def attempt(self, function, *args):
        try:
            return function(*args)
        except MissingInput as error:
            self.lack(error)
            return None

    def summary(self, name):
        if name not in self.summaries:
            raise MissingInput(f"{self.values_source}: row {name} has no value")
        return self.summaries[name]

    def tt_value(self, name):
        row = self.config.row(name)
        summary = self.summary(name)
        return summary.cells[self.config.typical()], row.unit

    # Design

    def design(self):
        lines = heading("Veetra datasheet", "=")
        figures = self.attempt(lambda: {name: self.tt_value(name) for name in
                                        ("gain", "nf", "supply_current", "wake")})
        lines += wrap(
            "Veetra is a low-noise amplifier for the 2.40 to 2.48 GHz band, built for the "
            "receiver of a SKY130 wireless microcontroller. It takes the antenna's signal from "
            f"a {SOURCE_OHM} ohm source at rfin and drives the mixer's {LOAD_FF} fF input at out. "
            "A small sequencer, lna_seq, wakes it from power-down on request, so the radio can "
            "listen for packets at a low duty cycle.")
        if figures:
            (gain, gain_unit), (nf, nf_unit), (idd, idd_unit), (wake, wake_unit) = figures.values()
            lines += wrap(
                f"At tt the amplifier gives {gain} {gain_unit} of gain from the source's available "
                f"voltage at 2.44 GHz with a noise figure of {nf} {nf_unit}, draws {idd} {idd_unit} "
                f"from vdda and is awake {wake} {wake_unit} after the wake edge. The figures below "
                f"cover every corner.")
        lines += wrap(
            "The core is a cascode common-source stage on nfet_01v8 (M1 and M2) with a tuned tank "
            "at its drain. A transformer couples the tank current back into M1's source in the "
            "inverting sense. That one part sets the gain and the real part of the input "
            "impedance, and the tank's circulating current cancels the input capacitance, so no "
            "gate inductor is needed. A source follower drives the output.")
        lines += wrap(
            f"The stage is biased from a {reference_ua()} uA reference through a replica of its own stack, "
            "whose diode-connected cascode also sets the main cascode's gate, "
            "and an RC-filtered gate line. While the amplifier wakes, a fast-charge switch (fc) "
            "bypasses the filter's resistor so the gate line charges quickly. lna_seq runs "
            f"on its own digital supply (vddd) from a {CLOCK_MHZ} MHz clock. Once the wake request "
            "has passed a two-flop synchroniser, it asserts en and fc together and releases fc "
            "count clock cycles later, or eight cycles later where count is smaller. A falling wake clears both and powers the amplifier down.")
        lines += ["::", ""] + [f"    {line}".rstrip() for line in DIAGRAM.strip("\n").splitlines()] + [""]
        return lines

    def pins(self):
        lines = heading("Pins", "-")
        lines += table(["pin", "block", "direction", "function"], PINS)
        lines += wrap(
            "en and fc are outputs of lna_seq, each through a sky130_fd_sc_hd__buf_2 on vddd, and "
            "inputs of the amplifier. With en low the amplifier is powered down.")
        lines += wrap(
            "In power-down every bias gate line is at ground, but the follower's gate is the tank, "
            "which the primary winding ties to vdda. With the sink off, nothing pulls out down, and "
            "it floats up to vdda less about a threshold, so the mixer's input steps by roughly a "
            "volt at each wake-up. The mixer must AC-couple its input or take that step. The "
            "supply bench reads out in power-down:")
        try:
            levels = [[corner, fmt(read_measure(self.run.bench_file("supply", corner, "run.log"), "out_pd_v"))]
                      for corner in self.config.bench_corners("supply")]
        except MissingInput as error:
            self.lack(error)
            return lines + wrap("The run has no output of the supply bench.")
        lines += table(["corner", "out in power-down (V)"], levels)
        return lines

    def conditions(self):
        lines = heading("Operating conditions", "-")
        vdda = supply_range(self.config, "vdd")
        vddd = supply_range(self.config, "vddd")
        temps = [corner["temp"] for corner in self.config.corners]
        rows = [
            ["vdda", f"{fmt(vdda[0])} to {fmt(vdda[1])} V"],
            ["vddd", f"{fmt(vddd[0])} to {fmt(vddd[1])} V"],
            ["temperature", f"{fmt(min(temps))} to {fmt(max(temps))} C"],
            ["iref", f"{reference_ua()} uA into the pin, from a current source on vdda"],
        ]
        headroom = self.attempt(self.summary, "iref_headroom")
        if headroom:
            row = headroom.row
            rows.append(["iref compliance",
                         f"the source must work with only {fmt(headroom.worst)} {row.unit} "
                         f"between vdda and iref ({headroom.where}), against "
                         f"{row.limit_text()} held by row iref_headroom"])
        else:
            rows.append(["iref compliance", "not in this run (row iref_headroom)"])
        rows += [
            ["clk", f"{CLOCK_MHZ} MHz"],
            ["source", f"{SOURCE_OHM} ohm at rfin"],
            ["load", f"{LOAD_FF} fF at out"],
        ]
        lines += table(["condition", "value"], rows)
        lines += wrap("The run's corners are these:")
        corner_rows = [[corner["name"], corner.get("process", ""), fmt(corner["vdd"]),
                        fmt(corner.get("params", {}).get("vddd")), fmt(corner["temp"]),
                        corner.get("res", "typical")] for corner in self.config.corners]
        lines += table(["corner", "process", "vdda (V)", "vddd (V)", "temp (C)", "R and C"],
                       corner_rows)
        return lines

    def characteristics(self):
        lines = heading("Characteristics", "-")
        lines += wrap(
            f"Every row of the specification is listed with its value at each corner of the run. "
            f"The four drawn cells are simulated from their extracted layouts "
            f"({self.extraction}). The worst corner is the one nearest its limit, and the margin "
            f"is its distance from the limit, negative where the row is missed. A mismatch row "
            f"gives the worst of its samples at each corner, with their count in parentheses. "
            f"A row judged at fewer corners is blank at the others. Stretch rows are printed "
            f"only and gate nothing.")
        corners = self.config.corner_names()
        rows = []
        for row in self.config.rows:
            summary = self.summaries.get(row.name)
            if summary is None:
                rows.append([f"``{row.name}``", row.unit] + [""] * len(corners) +
                             ["", "", row.limit_text(), "", "not in this run"])
                continue
            cells = [summary.cells.get(corner, "") for corner in corners]
            rows.append([f"``{row.name}``", row.unit] + cells +
                         [fmt(summary.worst), summary.where, row.limit_text(),
                          fmt(summary.margin), summary.status])
        lines += table(["row", "unit"] + corners + ["worst", "at", "limit", "margin", "status"],
                       rows)
        spreads = []
        for name in SPREAD_ROWS:
            if name in self.summaries:
                ratio, largest, least = corner_spread(self.summaries[name])
                spreads.append([f"``{name}``", f"{ratio:.3f}", largest, least])
        if spreads:
            lines += wrap("The replica bias holds the block currents over the corners. Their "
                          "largest over least corner value:")
            lines += table(["row", "largest over least", "largest at", "least at"], spreads)
        lines += wrap("What each row measures:")
        lines += table(["row", "figure", "measured"],
                       [[f"``{row.name}``", f"``{row.figure}``", measured(row, self.config)]
                        for row in self.config.rows])
        return lines

    def model(self):
        lines = heading("Model", "-")
        lines += wrap(
            "The model bench builds the amplifier's model from the extracted cells at each corner "
            "and computes its gain, noise figure and IIP3, with the transistor-level gain and noise "
            "figure beside them. The IIP3 of M1 alone and of the buffer alone show where the "
            "distortion comes from.")
        corners = self.config.bench_corners("model")
        try:
            logs = {corner: self.run.figures("model", corner, "command.log", MODEL_FIGURES)
                    for corner in corners}
        except MissingInput as error:
            self.lack(error)
            return lines + wrap("The run has no output of the model bench.")
        rows = [[corner, fmt(log["gain_db"]), fmt(log["transistor_gain_db"]), fmt(log["nf_db"]),
                 fmt(log["transistor_nf_db"]), fmt(log["iip3_dbm"]), fmt(log["iip3_m1_dbm"]),
                 fmt(log["iip3_buffer_dbm"])] for corner, log in logs.items()]
        lines += table(["corner", "gain, model (dB)", "gain, transistors (dB)", "NF, model (dB)",
                        "NF, transistors (dB)", "IIP3 (dBm)", "IIP3, M1 (dBm)",
                        "IIP3, buffer (dBm)"], rows)
        return lines

    def sequencer(self):
        lines = heading("Sequencer", "-")
        lines += wrap(
            "lna_seq is checked by its own self-checking testbench and reset test in Icarus, and "
            "placed and routed with the kit's stock OpenROAD flow, which times it at its own slow "
            "and fast corners. These run once, because no analog corner bears on them.")
        rows = []
        for bench in ("sequencer", "flow"):
            bench_rows = [row for row in self.config.rows if row.bench == bench]
            names = [row.figure.split(".", 1)[1] for row in bench_rows]
            try:
                log = self.run.figures(bench, self.config.typical(), "command.log", names)
            except MissingInput as error:
                self.lack(error)
                rows += [[f"``{row.figure}``", "", f"``{row.name}``", row.limit_text(),
                          "not in this run"] for row in bench_rows]
                continue
            for row, name in zip(bench_rows, names):
                summary = self.summaries.get(row.name)
                status = summary.status if summary else "no row value in this run"
                rows.append([f"``{row.figure}``", f"{fmt(log[name])} {row.unit}".strip(),
                             f"``{row.name}``", row.limit_text(), status])
        lines += table(["figure", "value", "row", "limit", "status"], rows)
        return lines

    def noise_budget(self):
        lines = heading("Noise budget", "-")
        try:
            worst = self.summary("nf").where
        except MissingInput as error:
            self.lack(error)
            return lines + wrap("The run has no noise figure, so no budget is given.")
        corners = list(dict.fromkeys([self.config.typical(), worst]))
        lines += wrap(
            "Each block's share of the noise that the amplifier adds at its output, at 2.44 GHz, "
            f"at tt and at {worst}, where the noise figure is worst. The noise bench splits the "
            "transistor-level .noise run by device, and the model bench computes the same split "
            "from the model.")
        header = ["block"]
        columns = []
        for corner in corners:
            noise = self.attempt(self.run.figures, "noise", corner, "post.log", NOISE_FIGURES)
            model = self.attempt(self.run.figures, "model", corner, "command.log", MODEL_FIGURES)
            header += [f"{corner}, transistors (%)", f"{corner}, model (%)"]
            columns.append((noise, model))
        rows = []
        for block in SHARE_BLOCKS:
            row = [BLOCK_NAMES[block]]
            for noise, model in columns:
                row += [share(noise, f"share_{block}_pct"), share(model, f"share_{block}_pct")]
            rows.append(row)
        total = ["noise figure (dB)"]
        for noise, model in columns:
            total += [share(noise, "nf_db"), share(model, "nf_db")]
        lines += table(header, rows + [total])
        lines += self.noise_parameters()
        return lines

    def noise_parameters(self):
        lines = wrap(
            "The feedback sets the input impedance, not the amplifier's noise optimum, so part "
            "of the noise figure is the distance between the 50 ohm source and that optimum. The "
            "noise bench fits NF_min, the optimum source impedance and the noise resistance Rn "
            "to 16 source impedances at 2.44 GHz.")
        rows = []
        for corner in self.config.corner_names():
            figures = self.attempt(self.run.figures, "noise", corner, "post.log", NOISE_PARAMETERS)
            if not figures:
                continue
            reactance = figures["optimum_reactance_ohm"]
            optimum = (f"{fmt(figures['optimum_resistance_ohm'])} {'-' if reactance < 0 else '+'} "
                       f"j{fmt(abs(reactance))}")
            rows.append([corner, share(figures, "nf_db"), share(figures, "nf_min_db"), optimum,
                         share(figures, "noise_resistance_ohm")])
        if not rows:
            return lines + wrap("The run has no noise parameters.")
        return lines + table(["corner", "NF from 50 ohm (dB)", "NF_min (dB)", "optimum (ohm)",
                              "Rn (ohm)"], rows)

    def gain_budget(self):
        lines = heading("Gain budget", "-")
        try:
            least = self.summary("gain").where
        except MissingInput as error:
            self.lack(error)
            return lines + wrap("The run has no gain, so no budget is given.")
        corners = list(dict.fromkeys([self.config.typical(), least]))
        lines += wrap(
            "The gain at 2.44 GHz split at M1's gate and source and at the tank, from the model "
            f"bench, with the model beside the transistors, at tt and at {least}, where the gain "
            "is least.")
        try:
            logs = [self.run.figures("model", corner, "command.log", MODEL_FIGURES)
                    for corner in corners]
        except MissingInput as error:
            self.lack(error)
            return lines + wrap("The run has no output of the model bench, so no budget is given.")
        header = ["part"]
        for corner in corners:
            header += [f"{corner}, model (dB)", f"{corner}, transistors (dB)"]
        rows = []
        for key, name in GAIN_STAGES:
            row = [name]
            for log in logs:
                row += [fmt(log[f"budget_{key}_db"]), fmt(log[f"transistor_budget_{key}_db"])]
            rows.append(row)
        total = ["gain"]
        for log in logs:
            total += [fmt(log["gain_db"]), fmt(log["transistor_gain_db"])]
        lines += table(header, rows + [total])
        return lines

    def elsewhere(self):
        lines = heading("Crossings and linearity", "-")
        crossings = read_crossings(CROSSINGS)
        lines += wrap(
            f"The crossings run (``make crossings``, outside CI) runs every bench at "
            f"{len(crossings['corners'])} extra corners that cross the specification's ranges, "
            f"with the resistance estimates at each crossing's res corner. "
            f"Its figures are on the Crossings page (`crossings.rst <crossings.rst>`_). Of its "
            f"{crossings['checks']} row checks, {len(crossings['misses'])} missed"
            + (":" if crossings["misses"] else "."))
        if crossings["failed_runs"]:
            lines += wrap(f"{crossings['failed_runs']} of its bench runs gave no figures.")
        if crossings["misses"]:
            lines += table(["configuration", "row", "crossing", "value", "limit"],
                           crossings["misses"])
        if LINEARITY.is_file():
            lines += wrap(
                "The two-tone transient at tt and ss_cold on the extracted cells, and its "
                "comparison with the model's IIP3 at each of them, are on the Linearity page "
                "(`linearity.rst <linearity.rst>`_), made by ``make two-tone`` outside CI.")
        else:
            self.lack(MissingInput(f"{shown(LINEARITY)}: no such file; run make two-tone"))
            lines += wrap("The Linearity page of the two-tone run is not written yet.")
        return lines

    def plots(self):
        lines = heading("Plots", "-")
        for name, corners, caption in PLOTS:
            path = PLOT_FOLDER / name
            if not path.is_file():
                raise DatasheetError(f"{shown(path)}: no such file; run python3 -m veetra.plots")
            if path.stat().st_mtime < self.report.path.stat().st_mtime:
                raise DatasheetError(f"{shown(path)} is older than {shown(self.report.path)}; "
                                     f"run python3 -m veetra.plots")
            lines += [f".. figure:: plots/{name}", "", f"   {caption}, at {', '.join(corners)}.", ""]
        for corner in next(corners for name, corners, _ in PLOTS if name == "nf.png"):
            self.attempt(self.noise_sweep, corner)
        return lines

    def noise_sweep(self, corner):
        """A sweep short of the band is drawn only with plots' --narrow-noise."""
        path = self.run.bench_file("noise", corner, "noise.txt")
        try:
            freq = scale_of(read_wrdata(path), path, "frequency")
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        if not covers(freq, *BAND):
            raise MissingInput(f"{shown(path)}: the noise sweep runs {freq[0] / 1e9:g} to "
                               f"{freq[-1] / 1e9:g} GHz, short of the band {BAND[0] / 1e9:g} to "
                               f"{BAND[1] / 1e9:g} GHz")

    def layout(self):
        lines = heading("Layout", "-")
        for cell in LAYOUT_CELLS:
            path = LAYOUT_FOLDER / f"{cell}.png"
            if not path.is_file():
                raise DatasheetError(f"{shown(path)}: no such file; run make pictures")
            lines += [f".. figure:: layout/{cell}.png", "", f"   {cell}", ""]
        return lines

    # The specification has the datasheet close with the noise and gain budget
    SECTIONS = ("design", "pins", "conditions", "characteristics", "model", "sequencer",
                "elsewhere", "plots", "layout", "noise_budget", "gain_budget")
    BUDGET = ("noise_budget", "gain_budget")

    def write(self, out):
        parts = {name: getattr(self, name)() for name in self.SECTIONS}
        if self.missing and not self.partial:
            raise DatasheetError("inputs missing from the run:\n  " + "\n  ".join(self.missing))
        body = [line for name in self.SECTIONS if name not in self.BUDGET for line in parts[name]]
        if self.missing:
            body += heading("Missing from this run", "-")
            body += wrap("This datasheet was written from an incomplete run, without these inputs:")
            body += [f"- {item}" for item in self.missing] + [""]
        body += [line for name in self.BUDGET for line in parts[name]]
        first = (f".. Generated by veetra/datasheet.py (make datasheet) from "
                 f"{shown(self.report.path)}, verdict {self.report.verdict}, dated "
                 f"{self.report.written:%Y-%m-%d %H:%M}"
                 + ("; partial, see Missing from this run" if self.missing else "")
                 + "; do not edit.")
        text = "\n".join([first, ""] + body).rstrip() + "\n"
        out = Path(out)
        temporary = out.with_name(f".{out.name}.tmp")
        temporary.write_text(text, encoding="utf-8")
        temporary.replace(out)
        return text


def escape(text):
    """Plain text for reST, where | and * mark up."""
    for mark in ("\\", "|", "*", "`"):
        text = text.replace(mark, "\\" + mark)
    return text


def share(figures, name):
    return fmt(figures[name]) if figures else "not in this run"


def wake_final_us():
    """Start and end of the wake bench's final window, in us from the wake edge.

    The edge is taken halfway up the last step of Vwake's pwl, as the
    measurement finds it at half of vddd, and the window ends with the run.
    """
    try:
        text = WAKE_BENCH.read_text()
    except OSError as error:
        raise DatasheetError(f"{WAKE_BENCH}: cannot read: {error}") from None
    stop = re.search(r"^tran\s+\S+\s+(\S+)", text, re.MULTILINE)
    wake = re.search(r"^Vwake\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, re.MULTILINE)
    if not stop or not wake:
        raise DatasheetError(f"{WAKE_BENCH}: no tran line or no Vwake pwl")
    try:
        end = parse_value(stop.group(1))
        times = [parse_value(word) for word in wake.group(1).split()[0::2]]
    except ValueError:
        raise DatasheetError(f"{WAKE_BENCH}: a time of the tran line or of Vwake is not a number") from None
    if len(times) < 2:
        raise DatasheetError(f"{WAKE_BENCH}: Vwake's pwl has no step")
    edge = (times[-2] + times[-1]) / 2
    return (end - edge - FINAL_WINDOW) * 1e6, (end - edge) * 1e6


def measured(row, config):
    """What a row measures, with the wake row narrowed to the bench's own final."""
    text = escape(row.about) or same_as(row, config)
    if row.figure == "wake.wake_us" and row.about:
        start, end = wake_final_us()
        text += (f". Final is the mean amplitude {start:.2f} to {end:.2f} us after the wake edge, "
                 "while out is still rising")
    return text


def same_as(row, config):
    for other in config.rows:
        if other is not row and other.figure == row.figure and other.about:
            return f"as {other.name}"
    return ""


def read_crossings(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{shown(path)}: no such file; run make crossings")
    lines = read_text(path).splitlines()
    corners, checks, failed_runs = set(), 0, 0
    for line in lines:
        match = CROSSING_COMMAND.match(line.strip())
        if match:
            corners.add(match["corner"])
        stripped = line.strip()
        if stripped.startswith("- row "):
            checks += 1
        if stripped.startswith("no figures:"):
            failed_runs += 1
    if "Misses" not in lines:
        raise DatasheetError(f"{shown(path)}: no Misses section")
    start = lines.index("Misses") + 2
    misses = []
    for line_number, line in enumerate(lines[start:], start + 1):
        if not line.strip() or line.strip() == "None.":
            continue
        match = CROSSING_MISS.match(line)
        if not match:
            raise DatasheetError(f"{shown(path)}: line {line_number}: cannot read {line!r} as a miss")
        misses.append([match["config"], f"``{match['row']}``", match["corner"], match["value"],
                       match["limit"]])
    if not corners or not checks:
        raise DatasheetError(f"{shown(path)}: no runs listed")
    return {"corners": corners, "checks": checks, "failed_runs": failed_runs, "misses": misses}


DIAGRAM = """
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
"""

PINS = [
    ["rfin", "amplifier", "input", f"RF input from a {SOURCE_OHM} ohm source, AC-coupled on chip"],
    ["out", "amplifier", "output", f"source follower output into the mixer's {LOAD_FF} fF input; "
     "in power-down it floats up toward vdda less a threshold (see below)"],
    ["en", "amplifier", "input", "enable, high while active"],
    ["fc", "amplifier", "input", "fast charge, high while the bias gate line charges"],
    ["iref", "amplifier", "input", f"{reference_ua()} uA reference current from a source on vdda"],
    ["vdda", "amplifier", "supply", "analog supply"],
    ["vssa", "amplifier", "ground", "analog ground"],
    ["clk", "sequencer", "input", f"{CLOCK_MHZ} MHz clock"],
    ["rst_n", "sequencer", "input", "asynchronous reset, active low"],
    ["wake", "sequencer", "input", "wake request, asynchronous, through a two-flop synchroniser"],
    ["count[3:0]", "sequencer", "input",
     "fast-charge length in clock cycles, sampled at the wake edge; any value under 8 gives 8"],
    ["vddd", "sequencer", "supply", "digital supply of lna_seq and its en and fc buffers"],
]


def main(argv=None):
    parser = Parser(prog="veetra.datasheet", description="Write doc/datasheet.rst from the last signoff run.")
    parser.add_argument("--run", type=Path, default=RUN, help="the run's folder (build/signoff/lna)")
    parser.add_argument("--config", type=Path, default=CONFIG, help="its configuration")
    parser.add_argument("--out", type=Path, default=OUT, help="the datasheet to write")
    parser.add_argument("--partial", action="store_true",
                        help="list benches and rows that the run lacks instead of failing")
    args = parser.parse_args(argv)
    try:
        sheet = Datasheet(load_config(args.config), args.run, args.partial)
        sheet.write(args.out)
    except (DatasheetError, OSError) as error:
        parser.exit(1, f"veetra.datasheet: error: {error}\n")
    for item in sheet.missing:
        sys.stderr.write(f"veetra.datasheet: missing: {item}\n")
    sys.stdout.write(f"{shown(args.out)} written from {shown(args.run)}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
