"""Model bench: the model's parameters from the cells at one corner, its figures, and the transistors' beside them.

Two ngspice runs share the corner's header and the cells' netlist. The
amplifier run gives the operating point, the gain at 2.44 GHz and the noise
figure from .noise. The fixture run places each block's devices alone, their
nets held at the operating point by sources, and reads their admittances,
their noise currents and the drain currents of M1 and M3 against their gate
voltages. The wiring capacitance comes from the netlist's own capacitors, and
the gate, contact and route resistance estimates from the netlist's own
resistors, measured in the fixture at the corner's temperature.
"""

import dataclasses
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from veetra import measure, model
from veetra.loopgain import LoopGainError, environment, run_ngspice
from veetra.model import GROUND, Amplifier, Estimate, ModelError, Transformer, Transistor
from veetra.resistance import ResistanceError, base_nets, estimates
from veetra.units import parse_value

FREQ = 2.44e9
RS = 50.0
LOAD = 200e-15

# Drain currents are fitted with a fifth-order polynomial over the gate
# voltage, +-60 mV about the bias in 1 mV steps
SWEEP_SPAN = 0.06
SWEEP_STEP = 0.001
SWEEP_ORDER = 5

# The fitted gm must agree with the fixture's small-signal gm this closely
GM_AGREEMENT = 0.02

# Nets of the operating point, by their path in the amplifier deck
OPERATING_NETS = {
    "vg": "xdut.xcore.vg",
    "d1": "xdut.xcore.xstage.d1",
    "src": "xdut.xcore.src",
    "tank": "xdut.xcore.tank",
    "vcas": "xdut.xcore.vcas",
    "out": "out",
    "vbs": "xdut.xcore.vbs",
    "vb": "xdut.xcore.vb",
}

# Transistors: cell, and the drain, gate and source nets of every finger
TRANSISTORS = {
    "m1": ("lna_stage", ("d1", "vg", "src")),
    "m2": ("lna_stage", ("tank", "vcas", "d1")),
    "m3": ("lna_buffer", ("vdda", "tank", "out")),
    "m4": ("lna_buffer", ("out", "vbs", "vssa")),
}

# Transistors whose drain current is swept against their gate voltage
SWEPT = {name: TRANSISTORS[name] for name in ("m1", "m3")}

# Two-terminal parts: cell, kind and the nets at their two ends
PASSIVES = {
    "cc": ("lna_stage", "cap", ("vg", "rfin")),
    "cex": ("lna_stage", "cap", ("vg", "src")),
    "ct": ("lna_stage", "cap", ("tank", "vdda")),
    "ccas": ("lna_stage", "cap", ("vcas", "vssa")),
    "rq": ("lna_stage", "res", ("tank", "vdda")),
    "rf": ("lna_bias", "res", ("vg", "vb")),
    "cd": ("lna_stage", "cap", ("vg", "damp")),
    "rd": ("lna_stage", "res", ("damp", "vssa")),
}

# Routes of the top level in series with each winding, which the model adds to
# the winding's own resistance
ROUTES = {"rr_tank": "rp", "rr_supply": "rp", "rr_src": "rs", "rr_return": "rs"}

# The route from the rfin pin to the stage, between the model's source and rfin
INPUT_ROUTE = "rr_rfin"

# Model node of each cell net; every other net is an AC ground to the model
CELL_NODES = {
    "lna_stage": {"rfin": "rfin", "vg": "vg", "src": "src", "d1": "d1",
                  "tank": "tank", "vcas": "vcas", "damp": "damp"},
    "lna_buffer": {"tank": "tank", "out": "out"},
    "lna_bias": {"vg": "vg"},
    "lna_fastcharge": {"vg": "vg"},
}
CORE_NODES = {"tank": "tank", "src": "src", "vg": "vg", "out": "out", "rfin_stage": "rfin"}
INSTANCES = {"lna_stage": "xstage", "lna_bias": "xbias", "lna_fastcharge": "xfastcharge",
             "lna_buffer": "xbuffer"}

# The fixture's estimate must equal the netlist's value at the corner's
# temperature, with ngspice's nominal temperature, this closely
ESTIMATE_AGREEMENT = 0.02
NOMINAL_C = 27.0


class BenchError(Exception):
    pass


# Netlist

def cell_bodies(path):
    try:
        lines = measure.netlist_lines(path)
        return {cell: measure.subckt_body(lines, cell, path) for cell in CELL_NODES}
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


class Cell:
    """A cell's body with its resistance estimates and the nets they hang from."""

    def __init__(self, name, body):
        self.name = name
        self.body = body
        try:
            self.estimates = estimates(body)
            self.bases = base_nets(self.estimates)
        except ResistanceError as error:
            raise BenchError(f"{name}: {error}") from None

    def base(self, node):
        return self.bases.get(node, node)

    def model_node(self, node):
        """The model node of a cell node: an estimate's own, or its net's."""
        if node in self.bases:
            return node
        return CELL_NODES[self.name].get(node, GROUND)


def cell_estimates(bodies):
    return {cell: Cell(cell, body) for cell, body in bodies.items()}


def base_line(line, bases):
    """A device line with every moved terminal back on the net it hangs from."""
    device = measure.device_nets(line)
    if device is None or not bases:
        return line
    fields = line.split()
    count = len(device[1])
    return " ".join([fields[0], *(bases.get(node.lower(), node) for node in fields[1:count + 1]),
                     *fields[count + 1:]])


def transistor_lines(body, nets, cell, name, bases=None):
    """Every finger whose gate and channel ends match, drain and source either way round."""
    drain, gate, source = nets
    bases = bases or {}
    found = []
    for line in body:
        device = measure.device_nets(line)
        if not device or "fet" not in device[2] or len(device[1]) != 4:
            continue
        nodes = [bases.get(node, node) for node in device[1]]
        if nodes[1] == gate and {nodes[0], nodes[2]} == {drain, source}:
            found.append(line)
    if not found:
        raise BenchError(f"{cell} has no transistor that reads as {name.upper()} "
                         f"(gate {gate}, channel {drain} to {source})")
    return found


def transistor_nodes(lines, nets, cell, name):
    """The cell nodes of a group's drain, gate, source and body, one for all fingers."""
    drain = nets[0]
    seen = [set(), set(), set(), set()]
    for line in lines:
        nodes = measure.device_nets(line)[1]
        if cell.base(nodes[0]) != drain:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
        for terminal, node in zip(seen, nodes):
            terminal.add(node)
    return tuple(single(terminal, cell, name, role)
                 for terminal, role in zip(seen, ("drain", "gate", "source", "body")))


def passive_nodes(lines, ends, cell, name):
    """The cell nodes of a passive group's two ends, one for all its devices."""
    result = []
    for end in ends:
        found = {node for line in lines for node in measure.device_nets(line)[1][:2]
                 if cell.base(node) == end}
        result.append(single(found, cell, name, end))
    return tuple(result)


def single(nodes, cell, name, role):
    if len(nodes) != 1:
        raise BenchError(f"{cell.name}: the devices of {name.upper()} have their {role} on "
                         f"{len(nodes)} nodes ({', '.join(sorted(nodes)) or 'none'}), expected one")
    return next(iter(nodes))


def passive_lines(body, kind, ends, ports, cell, name, bases=None):
    """Devices of one kind between two nets, through nets that are not the cell's ports.

    The extracted bias resistor is two strips joined by an inner net, so the
    chain is followed from one end until it reaches the other.
    """
    bases = bases or {}
    devices = []
    for line in body:
        device = measure.device_nets(line)
        if device and kind in device[2] and len(device[1]) >= 2:
            devices.append((line, [bases.get(node, node) for node in device[1][:2]]))

    first, second = ends
    found, reached, frontier = [], {first}, [first]
    while frontier:
        net = frontier.pop()
        for line, pair in devices:
            if net in pair and line not in found:
                other = pair[1] if pair[0] == net else pair[0]
                if other == second or (other not in ports and other not in reached):
                    found.append(line)
                    if other != second:
                        reached.add(other)
                        frontier.append(other)
    found = [(line, pair) for line, pair in devices if line in found
             and set(pair) <= reached | {second}]

    # A branch off the chain that ends in a net of its own (a damping
    # capacitor to a resistor of another kind, say) is not part of it
    while True:
        ends = Counter(net for _, pair in found for net in set(pair))
        kept = [(line, pair) for line, pair in found
                if all(net in (first, second) or ends[net] > 1 for net in pair)]
        if len(kept) == len(found):
            break
        found = kept
    if not any(second in pair for _, pair in found):
        raise BenchError(f"{cell} has no {kind} that reads as {name} between {first} and {second}")
    return [line for line, _ in found]


def subckt_ports(text, cell):
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"the netlist has no .subckt {cell}")
    return [net.lower() for net in match.group(1).split() if "=" not in net]


def wiring(bodies, core_lines):
    """Capacitance between model nodes, from the cells' and the core's own capacitors."""
    parasitics = {}

    def add(nets, farads, nodes):
        a, b = (nodes.get(net, model.GROUND) for net in nets)
        if a == b:
            return
        key = tuple(sorted((a, b)))
        parasitics[key] = parasitics.get(key, 0.0) + farads

    for cell, body in bodies.items():
        for line in body:
            capacitor = capacitor_line(line)
            if capacitor:
                add(*capacitor, CELL_NODES[cell])
    for line in core_lines:
        capacitor = capacitor_line(line)
        if capacitor:
            add(*capacitor, CORE_NODES)
    return parasitics


def capacitor_line(line):
    fields = line.split()
    if not fields[0].lower().startswith("c") or len(fields) < 4:
        return None
    try:
        farads = parse_value(fields[3])
    except ValueError:
        raise BenchError(f"capacitor with a value that is not a number: {line}") from None
    return [fields[1].lower(), fields[2].lower()], farads


def spice_value(text, name, path):
    try:
        return parse_value(text)
    except ValueError:
        raise BenchError(f"{path}: {name} is not a number: {text!r}") from None


def transformer(path):
    """Long's compact model as spice/lna_xfmr.spice writes it."""
    try:
        lines = measure.subckt_body(measure.netlist_lines(path), "lna_xfmr", path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    elements = {line.split()[0].lower(): line.split() for line in lines}
    wanted = {"lp": ("lpri", 3), "ls": ("lsec", 3), "k": ("kxfmr", 3), "rp": ("rpri", 3),
              "rs": ("rsec", 3), "cw": ("cw2", 3), "cox_p": ("coxp2", 3), "rsub_p": ("rsubp2", 3),
              "csub_p": ("csubp2", 3), "cox_s": ("coxs2", 3), "rsub_s": ("rsubs2", 3),
              "csub_s": ("csubs2", 3)}
    values = {}
    for name, (element, column) in wanted.items():
        if element not in elements or len(elements[element]) <= column:
            raise BenchError(f"{path}: lna_xfmr has no {element}")
        values[name] = spice_value(elements[element][column], element, path)
    return Transformer(**values)


def route_values(path, core, temp_c):
    """Each route of the top level at the corner's temperature.

    ngspice prints each route's value at its nominal temperature, and the
    line in lna_core gives its tc1.
    """
    values = {name.split(".")[-1].split("[")[0]: float(np.real(value))
              for name, value in read_prints(path).items()}
    result = {}
    for name in (*ROUTES, INPUT_ROUTE):
        line = next((line for line in core if line.split()[0].lower() == name), None)
        if line is None or name not in values:
            raise BenchError(f"lna_core has no route {name} that ngspice printed")
        tc1 = next((parse_value(field.split("=", 1)[1]) for field in line.split()[4:]
                    if field.lower().startswith("tc1=")), 0.0)
        result[name] = values[name] * (1 + tc1 * (temp_c - NOMINAL_C))
    return result


def routed(xfmr, routes):
    """The transformer with the top level's routes added to its windings."""
    added = {"rp": 0.0, "rs": 0.0}
    for name, winding in ROUTES.items():
        added[winding] += routes[name]
    return dataclasses.replace(xfmr, rp=xfmr.rp + added["rp"], rs=xfmr.rs + added["rs"])


def core_lines(path):
    try:
        return measure.subckt_body(measure.netlist_lines(path), "lna_core", path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


# Decks

def operating_nets(cells):
    """The operating point's nets, and every estimate node of every cell."""
    nets = dict(OPERATING_NETS)
    for cell in cells.values():
        for estimate in cell.estimates:
            if estimate.node in nets:
                raise BenchError(f"estimate node {estimate.node} is in more than one cell")
            nets[estimate.node] = f"xdut.xcore.{INSTANCES[cell.name]}.{estimate.node}"
    return nets


def amplifier_deck(header, netlist, root, operating=OPERATING_NETS,
                   vgs=("xdut.xcore.vg", "xdut.xcore.src")):
    saves = " ".join(f"{name}" for name in operating)
    lets = [f"let {name} = v({path})" for name, path in operating.items()]
    return "\n".join([
        "* Veetra model bench: operating point, gain and noise figure of the amplifier",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'spice' / 'lna.spice'}",
        f".include {root / 'spice' / 'lna_xfmr.spice'}",
        f".include {root / 'benches' / 'iref_source.spice'}",
        "",
        "Vdda vdda 0 {vdd}",
        "Vref vref 0 {vdd}",
        "Ven en 0 {vddd}",
        "Vfc fc 0 0",
        "xiref iref vdda vref iref_source",
        "",
        "* The source resistor is noiseless; its noise is the reference at 290 K",
        "Vsource emf 0 dc 0 ac 1",
        f"Rsource emf rfin {RS} noisy=0",
        "xdut rfin out en fc iref vdda 0 lna",
        f"Cload out 0 {LOAD}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *lets,
        f"print {saves} > operating_point.txt",
        "print " + " ".join(f"@r.xdut.xcore.{name}[resistance]" for name in (*ROUTES, INPUT_ROUTE))
        + " > routes.txt",
        f"ac lin 1 {FREQ} {FREQ}",
        f"wrdata amplifier_ac.txt v(emf) v(rfin) v({vgs[0]}) v({vgs[1]}) v(xdut.xcore.tank) v(out)",
        f"noise v(out) Vsource lin 1 {FREQ} {FREQ} 1",
        "setplot noise1",
        "wrdata amplifier_noise.txt onoise_spectrum",
        "wrdata amplifier_noise_devices.txt all",
        ".endc",
        ".end",
    ]) + "\n"


def read_prints(path):
    """name = value lines that ngspice's print writes."""
    values = {}
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise BenchError(f"{path}: not name = value: {line!r}")
        fields = value.strip().split(",")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}: {name.strip()} is not a number: {value.strip()!r}") from None
        if len(numbers) == 2:
            values[name.strip().lower()] = complex(numbers[0], numbers[1])
        elif len(numbers) == 1:
            values[name.strip().lower()] = numbers[0]
        else:
            raise BenchError(f"{path}: {name.strip()} has {len(numbers)} fields")
    return values


@dataclass(frozen=True)
class Fixture:
    deck: str
    groups: dict
    placement: dict
    estimates: dict
    biases: dict


def fixture_deck(header, cells, ports, volts, vdd):
    """Each block's devices alone, every net held at its operating point.

    Group NAME has sources vNAME_NET on its nets (vssa is ground) and a
    current-controlled source whose output voltage is its source-pin current,
    for .noise. Moved terminals go back on their nets here, and a transistor
    whose body an estimate moves gets a source on its body too. Each estimate
    is a group of its own, so that its resistance is read at the corner's
    temperature. Returns the deck, each group's nets, each device's model
    nodes and the estimates' groups.
    """
    lines = ["* Veetra model bench: the blocks' devices alone at the operating point",
             f".include {header}", ""]
    groups = {}
    group_levels = {}
    placement = {}

    def place(name, cell, device_lines, nets, sense, levels, inner=None):
        if inner is None:
            inner = sorted({net for line in device_lines
                            for net in measure.device_nets(line)[1] if net in ports[cell]} | set(nets))
        lines.append(f".subckt fixture_{name} {' '.join(inner)}")
        lines.extend(device_lines)
        lines.append(".ends")
        nodes = []
        for net in inner:
            if net == "vssa" and net not in nets:
                nodes.append("0")
                continue
            node = f"{name}_{net}"
            level = levels.get(net, vdd if net == "vdda" else volts.get(net, 0.0))
            lines.append(f"v{name}_{net} {node} 0 dc {level!r} ac 0")
            nodes.append(node)
        lines.append(f"x{name} {' '.join(nodes)} fixture_{name}")
        if sense:
            lines.append(f"h{name} sense_{name} 0 v{name}_{sense} 1")
        lines.append("")
        groups[name] = nets
        group_levels[name] = levels

    def levels_of(nets, nodes):
        return {net: volts[node] for net, node in zip(nets, nodes) if node in volts}

    for name, (cell_name, nets) in TRANSISTORS.items():
        cell = cells[cell_name]
        found = transistor_lines(cell.body, nets, cell_name, name, cell.bases)
        nodes = transistor_nodes(found, nets, cell, name)
        body = cell.base(nodes[3])
        terminals = nets
        if nodes[3] in cell.bases:
            if body in nets:
                raise BenchError(f"{name.upper()}'s body and a channel end share {body}, so the "
                                 f"fixture cannot hold them apart")
            terminals = (*nets, body)
        placement[name] = tuple(cell.model_node(node) for node in nodes[:3]) \
            + (cell.model_node(nodes[3]) if nodes[3] in cell.bases else GROUND,)
        place(name, cell_name, [base_line(line, cell.bases) for line in found], terminals, nets[2],
              levels_of(terminals, nodes))
    for name, (cell_name, kind, ends) in PASSIVES.items():
        cell = cells[cell_name]
        found = passive_lines(cell.body, kind, ends, ports[cell_name], cell_name, name, cell.bases)
        nodes = passive_nodes(found, ends, cell, name)
        placement[name] = tuple(cell.model_node(node) for node in nodes)
        place(name, cell_name, [base_line(line, cell.bases) for line in found], ends, None,
              levels_of(ends, nodes))

    estimate_groups = {}
    for cell in cells.values():
        for estimate in cell.estimates:
            name = f"e{estimate.name}"
            line = next(line for line in cell.body if line.split()[0].lower() == estimate.name)
            ends = (estimate.net, estimate.node)
            place(name, cell.name, [line], ends, None,
                  {net: volts[net] for net in ends if net in volts}, inner=list(ends))
            estimate_groups[name] = (cell, estimate)

    currents = " ".join(f"i(v{name}_{net})" for name, nets in groups.items() for net in nets)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for position in range(max(len(nets) for nets in groups.values())):
        driven = [f"v{name}_{nets[position]}" for name, nets in groups.items() if position < len(nets)]
        lines += [f"alter @{source}[acmag] = 1" for source in driven]
        lines += [f"ac lin 1 {FREQ} {FREQ}", f"print {currents} > fixture_ac_{position}.txt"]
        lines += [f"alter @{source}[acmag] = 0" for source in driven]
    for name in TRANSISTORS:
        gate = TRANSISTORS[name][1][1]
        lines += [f"noise v(sense_{name}) v{name}_{gate} lin 1 {FREQ} {FREQ} 1",
                  f"print onoise_spectrum > fixture_noise_{name}.txt", "setplot const"]
    biases = {}
    for name, (cell, (drain, gate, source)) in SWEPT.items():
        bias = biases[name] = group_levels[name].get(gate, volts[gate])
        lines += [f"dc v{name}_{gate} {bias - SWEEP_SPAN!r} {bias + SWEEP_SPAN + SWEEP_STEP / 2!r} "
                  f"{SWEEP_STEP!r}", f"wrdata fixture_sweep_{name}.txt i(v{name}_{source})"]
    lines += [".endc", ".end"]
    return Fixture("\n".join(lines) + "\n", groups, placement, estimate_groups, biases)


# Parameters from the fixture

def admittances(folder, groups, omega):
    """y[k][j] of each group: current into net k for 1 V on net j."""
    runs = [read_prints(folder / f"fixture_ac_{position}.txt")
            for position in range(max(len(nets) for nets in groups.values()))]
    result = {}
    for name, nets in groups.items():
        size = len(nets)
        y = np.zeros((size, size), dtype=complex)
        for column in range(size):
            for row, net in enumerate(nets):
                key = f"i(v{name}_{net})"
                if key not in runs[column]:
                    raise BenchError(f"fixture_ac_{column}.txt has no {key}")
                # ngspice's source current flows into its + node, so out of the device
                y[row, column] = -runs[column][key]
        result[name] = y
    return result


def transistor_parameters(y, omega, noise):
    return Transistor(y.real, y.imag / omega, noise)


def passive_value(name, kind, y, omega):
    transfer = y[1, 0]
    if kind == "cap":
        farads = -transfer.imag / omega
        if farads <= 0:
            raise BenchError(f"{name} reads {farads:.4g} F")
        return farads
    if transfer.real >= 0:
        raise BenchError(f"{name} has no resistance between its ends")
    return -1 / transfer.real


def noise_density(folder, name):
    values = read_prints(folder / f"fixture_noise_{name}.txt")
    if "onoise_spectrum" not in values:
        raise BenchError(f"fixture_noise_{name}.txt has no onoise_spectrum")
    return abs(values["onoise_spectrum"]) ** 2


def nonlinearity(folder, name, bias):
    """gm, gm2 and gm3 from a swept drain current, as Taylor coefficients about the bias."""
    _, (_, gate, source) = SWEPT[name]
    path = folder / f"fixture_sweep_{name}.txt"
    try:
        data = measure.read_wrdata(path)
        volts = measure.scale_of(data, path, "v-sweep")
        current = measure.vector(data, path, f"i(v{name}_{source})", complex_values=False)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    expected = round(2 * SWEEP_SPAN / SWEEP_STEP) + 1
    if len(volts) != expected:
        raise BenchError(f"{path.name} has {len(volts)} points, expected {expected}")
    # The drain current leaves by the source pin, into its sensing source
    coefficients = np.polynomial.polynomial.polyfit(volts - bias, current, SWEEP_ORDER)
    return coefficients[1], coefficients[2], coefficients[3]


# Runs

def number_from_environment(name):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {text}")
    return value


def bench(root):
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    vdd = number_from_environment("SIGNOFF_VDD")
    temp_c = number_from_environment("SIGNOFF_TEMP")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("amplifier_*.txt")) + list(folder.glob("fixture_*.txt")) \
            + [folder / "operating_point.txt", folder / "routes.txt", folder / "model_parameters.txt"]:
        stale.unlink(missing_ok=True)

    # Netlist
    text = netlist.read_text(encoding="ascii", errors="replace")
    cells = cell_estimates(cell_bodies(netlist))
    ports = {cell: subckt_ports(text, cell) for cell in CELL_NODES}
    operating_nodes = operating_nets(cells)
    vgs = m1_terminals(cells["lna_stage"])

    # Amplifier
    deck = folder / "model_amplifier.sp"
    deck.write_text(amplifier_deck(header, netlist, root, operating_nodes, vgs))
    run_ngspice(deck, folder)
    operating = read_prints(folder / "operating_point.txt")
    missing = [name for name in operating_nodes if name not in operating]
    if missing:
        raise BenchError(f"operating_point.txt has no {', '.join(missing)}")
    volts = {name: float(np.real(value)) for name, value in operating.items()}

    # Fixture
    fixture = fixture_deck(header, cells, ports, volts, vdd)
    deck = folder / "model_fixture.sp"
    deck.write_text(fixture.deck)
    run_ngspice(deck, folder)

    omega = 2 * math.pi * FREQ
    y = admittances(folder, fixture.groups, omega)
    devices = {name: transistor_parameters(y[name], omega, noise_density(folder, name))
               for name in TRANSISTORS}
    nonlinear = {}
    for name in SWEPT:
        gm, gm2, gm3 = nonlinearity(folder, name, fixture.biases[name])
        if abs(gm - devices[name].gm) > GM_AGREEMENT * devices[name].gm:
            raise BenchError(f"{name.upper()}'s swept gm {gm * 1e3:.3f} mS differs from its "
                             f"small-signal {devices[name].gm * 1e3:.3f} mS; the fit is not trusted")
        nonlinear.update({f"{name}_gm2": gm2, f"{name}_gm3": gm3})
    passives = {name: passive_value(name, kind, y[name], omega)
                for name, (_, kind, _) in PASSIVES.items()}
    resistors = estimate_elements(fixture, y, omega, temp_c)
    core = core_lines(root / "spice" / "lna.spice")

    routes = route_values(folder / "routes.txt", core, temp_c)
    amp = Amplifier(freq=FREQ, temp_c=temp_c, rs=RS, load=LOAD, **devices, **nonlinear,
                    **passives, route_in=routes[INPUT_ROUTE],
                    transformer=routed(transformer(root / "spice" / "lna_xfmr.spice"), routes),
                    parasitics=wiring({name: cell.body for name, cell in cells.items()}, core),
                    placement=fixture.placement, estimates=resistors)
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    title = f"Generated by veetra.model_bench from the cells at {corner}"
    (folder / "model_parameters.txt").write_text(model.format_parameters(amp, title))

    # Model against the transistors
    figures = model.figures(amp)
    transistors = transistor_figures(folder)
    figures["nf_error_db"] = abs(figures["nf_db"] - transistors["transistor_nf_db"])
    figures["gain_error_db"] = figures["gain_db"] - transistors["transistor_gain_db"]
    figures.update(transistors)
    for name in SWEPT:
        figures.update({f"{name}_gm_ms": devices[name].gm * 1e3,
                        f"{name}_gm2_ma_per_v2": nonlinear[f"{name}_gm2"] * 1e3,
                        f"{name}_gm3_ma_per_v3": nonlinear[f"{name}_gm3"] * 1e3})
    return figures


def m1_terminals(cell):
    """Paths of M1's own gate and source in the amplifier deck, for its vgs."""
    found = transistor_lines(cell.body, TRANSISTORS["m1"][1], cell.name, "m1", cell.bases)
    _, gate, source, _ = transistor_nodes(found, TRANSISTORS["m1"][1], cell, "m1")
    paths = []
    for node in (gate, source):
        if node in cell.bases or node not in CORE_NODES:
            paths.append(f"xdut.xcore.{INSTANCES[cell.name]}.{node}")
        else:
            paths.append(f"xdut.xcore.{node}")
    return tuple(paths)


def estimate_elements(fixture, y, omega, temp_c):
    """Each estimate as the model's resistor, at the corner's temperature.

    Its node must hold a device that the model carries, or the model would
    leave the estimate dangling.
    """
    held = {node for nodes in fixture.placement.values() for node in nodes}
    resistors = []
    for name, (cell, estimate) in fixture.estimates.items():
        ohms = passive_value(estimate.name, "res", y[name], omega)
        expected = estimate.ohms * (1 + estimate.tc1 * (temp_c - NOMINAL_C))
        if abs(ohms - expected) > ESTIMATE_AGREEMENT * expected:
            raise BenchError(f"{cell.name}: estimate {estimate.name} reads {ohms:.4g} ohm in the "
                             f"fixture, not {expected:.4g} as its value and tc1 give")
        if estimate.node not in held:
            raise BenchError(f"{cell.name}: estimate {estimate.name} moves devices that the model "
                             f"does not carry")
        resistors.append(Estimate(estimate.name, cell.model_node(estimate.net), estimate.node, ohms))
    return tuple(resistors)


def transistor_figures(folder):
    """Gain, noise figure, gain budget and noise shares of the amplifier run."""
    try:
        data = measure.read_wrdata(folder / "amplifier_ac.txt")
        vectors = {name: measure.vector(data, folder / "amplifier_ac.txt", name, complex_values=True)
                   for name in list(data)[1:]}
        emf = measure.nonzero(vectors["v(emf)"], "v(emf)")[0]
        out = vectors["v(out)"][0]
        gate, source = list(vectors)[2:4]
        vgs = vectors[gate][0] - vectors[source][0]
        tank = vectors["v(xdut.xcore.tank)"][0]
        result = measure.noise_figures(folder / "amplifier_ac.txt", folder / "amplifier_noise.txt",
                                       RS, FREQ, folder / "amplifier_noise_devices.txt",
                                       Path(environment("SIGNOFF_NETLIST")))
    except (measure.MeasureError, KeyError) as error:
        raise BenchError(f"amplifier run: {error}") from None
    figures = {
        "transistor_gain_db": 20 * math.log10(abs(2 * out / emf)),
        "transistor_nf_db": result["nf_db"],
        "transistor_budget_input_loop_db": 20 * math.log10(abs(2 * vgs / emf)),
        "transistor_budget_stage_db": 20 * math.log10(abs(tank / vgs)),
        "transistor_budget_buffer_db": 20 * math.log10(abs(out / tank)),
    }
    figures.update({f"transistor_{name}": value for name, value in result.items()
                    if name.startswith("share_")})
    return figures


def main():
    try:
        figures = bench(Path.cwd())
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is {value}")
    except (BenchError, LoopGainError, ModelError) as error:
        sys.stderr.write(f"veetra.model_bench: error: {error}\n")
        return 1
    for name, value in figures.items():
        sys.stdout.write(f"{name} = {value:.6g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
