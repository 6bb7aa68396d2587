"""Gate, contact and route resistance estimates inserted into a cell's extracted netlist."""

import argparse
import dataclasses
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from veetra.units import parse_value

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
NET = re.compile(r"^[A-Za-z0-9_.:\[\]<>#$/-]+$")
TC1 = re.compile(r"^tc1=(.+)$", re.IGNORECASE)
CORNER_VALUE = re.compile(r"^(low|typical)=(.+)$", re.IGNORECASE)

# The res corners a row may give a value at; the fourth field is the high one
RES_CORNERS = ("high", "typical", "low")

# Terminal names of a four-terminal MOS line, for the notes
MOS_TERMINALS = ("drain", "gate", "source", "body")


class ResistanceError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    """One estimate: picked devices' terminals on net move to net_label, behind ohms."""
    label: str
    picker: str
    net: str
    ohms: float
    tc1: float
    note: str
    line: int
    corners: tuple = ()

    def at(self, res):
        """Ohms at the res corner: high is the fourth field, low= and typical= the others."""
        if res == "high":
            return self.ohms
        value = dict(self.corners).get(res)
        if value is None:
            raise ResistanceError(f"line {self.line} ({self.label} on {self.net}) gives no "
                                  f"{res}= value")
        return value

    @property
    def node(self):
        return f"{self.net}_{self.label}"

    @property
    def resistor(self):
        return f"R{self.label}_{self.net}"


@dataclass(frozen=True)
class Estimate:
    """An estimate resistor as it stands in an estimated netlist."""
    name: str
    net: str
    node: str
    ohms: float
    tc1: float


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    line: int
    mos: bool

    def __post_init__(self):
        self.original = tuple(self.nodes)


# Rows

def read_rows(path):
    """Rows of a .res file: label, picker, net, ohms at the high res corner, tc1=VALUE,
    optional low=VALUE and typical=VALUE, and a quoted note."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ResistanceError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ResistanceError(f"{path}: cannot read: {error}") from None
    return parse_rows(text, str(path))


def parse_rows(text, origin="rows"):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        where = f"{origin}, line {number}"
        try:
            fields = shlex.split(stripped, posix=True)
        except ValueError as error:
            raise ResistanceError(f"{where}: {error}") from None
        if not 6 <= len(fields) <= 8 or not re.search(r"[\"']\s*$", stripped):
            raise ResistanceError(f"{where}: expected label, picker, net, ohms, tc1=VALUE, "
                                  f"optional low= and typical= values and a quoted note, "
                                  f"not {stripped!r}")
        label, picker, net, value, tc1_field, *extra, note = fields
        if not NAME.match(label):
            raise ResistanceError(f"{where}: label {label!r} is not a plain name")
        for what, name in (("picker", picker), ("net", net)):
            if not NET.match(name):
                raise ResistanceError(f"{where}: {what} {name!r} is not a net or device name")
        try:
            ohms = parse_value(value)
        except ValueError:
            raise ResistanceError(f"{where}: {value!r} is not a number of ohms") from None
        if ohms <= 0:
            raise ResistanceError(f"{where}: {ohms:g} ohm must be positive")
        match = TC1.match(tc1_field)
        if not match:
            raise ResistanceError(f"{where}: expected tc1=VALUE, not {tc1_field!r}")
        try:
            tc1 = parse_value(match.group(1))
        except ValueError:
            raise ResistanceError(f"{where}: {tc1_field!r} is not a number") from None
        corners = {}
        for field in extra:
            match = CORNER_VALUE.match(field)
            if not match:
                raise ResistanceError(f"{where}: expected low=VALUE or typical=VALUE, not {field!r}")
            corner = match.group(1).lower()
            if corner in corners:
                raise ResistanceError(f"{where}: {corner}= given twice")
            try:
                corners[corner] = parse_value(match.group(2))
            except ValueError:
                raise ResistanceError(f"{where}: {field!r} is not a number") from None
            if corners[corner] <= 0:
                raise ResistanceError(f"{where}: {field!r} must be positive")
        if not note.strip():
            raise ResistanceError(f"{where}: the note is empty; give the arithmetic")
        rows.append(Row(label.lower(), picker.lower(), net.lower(), ohms, tc1, note.strip(), number,
                        tuple(sorted(corners.items()))))

    seen = {}
    for row in rows:
        for key in ((row.label, row.net), (row.picker, row.net)):
            if key in seen:
                raise ResistanceError(f"{origin}, line {row.line}: duplicates line {seen[key]} "
                                      f"({key[0]} on {key[1]})")
            seen[key] = row.line
    return rows


# Netlist

def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_span(lines, cell, origin):
    """Index of the .subckt line of cell and of its .ends."""
    starts = [k for k, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise ResistanceError(f"{origin}: {len(starts)} definitions of .subckt {cell}, expected one")
    start = starts[0]
    for k in range(start + 1, len(lines)):
        if lines[k].lower().startswith(".ends"):
            return start, k
    raise ResistanceError(f"{origin}: .subckt {cell} has no .ends")


def element(line, number):
    """Device of an X or M line, with its nodes before the model, or None."""
    fields = line.split()
    if not fields or fields[0][0].lower() not in "xm":
        return None
    nodes = []
    for field in fields[1:]:
        if "=" in field:
            break
        nodes.append(field.lower())
    if len(nodes) < 2:
        return None
    model = nodes.pop()
    mos = "fet" in model and len(nodes) == 4
    return Device(fields[0], nodes, model, number, mos)


def cell_body(text, cell, origin):
    lines = logical_lines(text)
    start, end = subckt_span(lines, cell, origin)
    devices = []
    nets = set(lines[start].lower().split()[2:])
    names = set()
    for k in range(start + 1, end):
        line = lines[k]
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = line.split()
        names.add(fields[0].lower())
        device = element(line, k)
        if device:
            devices.append(device)
            nets.update(device.nodes)
        elif len(fields) >= 3 and fields[0][0].lower() in "rcl":
            nets.update(field.lower() for field in fields[1:3])
    return lines, start, end, devices, nets, names


# Insertion

def insert(text, rows, cell, origin="netlist", title=None):
    """The netlist with each row's resistor in place, as text.

    A row picks every transistor whose gate is on its picker net, or every
    instance of the device its picker names, or with MODEL:W only those of
    width W (um). Their terminals on the row's net
    move to net_label, and the resistor joins net_label to net.
    """
    lines, start, end, devices, nets, names = cell_body(text, cell, origin)
    models = {device.model for device in devices}
    moved = {}
    inserted = []

    for row in rows:
        where = f"row {row.label} {row.picker} {row.net} (line {row.line})"
        model, _, width = row.picker.partition(":")
        if width and model in models:
            picked = [device for device in devices
                      if device.model == model and same_width(lines[device.line], width)]
            kind = f"device {model} of width {width}"
            if not picked:
                raise ResistanceError(f"{where}: no {model} in {cell} has w={width}")
        elif row.picker in models:
            picked = [device for device in devices if device.model == row.picker]
            kind = f"device {row.picker}"
        else:
            picked = [device for device in devices if device.mos and device.original[1] == row.picker]
            kind = f"gate net {row.picker}"
            if not picked:
                raise ResistanceError(f"{where}: {kind} picks no transistor in {cell}")
        if row.net not in nets:
            raise ResistanceError(f"{where}: {cell} has no net {row.net}")
        if row.node in nets:
            raise ResistanceError(f"{where}: {cell} already has a net {row.node}")
        if row.resistor.lower() in names:
            raise ResistanceError(f"{where}: {cell} already has an element {row.resistor}")

        terminals = [(device, position) for device in picked
                     for position, node in enumerate(device.original) if node == row.net]
        if not terminals:
            raise ResistanceError(f"{where}: the devices that {kind} picks do not touch {row.net}")
        for device, position in terminals:
            key = (device.line, position)
            if key in moved:
                raise ResistanceError(f"{where}: {device.name}'s terminal on {row.net} is "
                                      f"already moved by line {moved[key]}")
            moved[key] = row.line
            device.nodes[position] = row.node
        nets.add(row.node)
        names.add(row.resistor.lower())
        inserted.append((row, len({device.line for device, _ in terminals}), terminals))

    changed = {device.line: device for device in devices if any(key[0] == device.line for key in moved)}
    output = [title] if title else []
    for k, line in enumerate(lines):
        if k == end:
            for row, count, terminals in inserted:
                roles = sorted({MOS_TERMINALS[position] if device.mos else "terminal"
                                for device, position in terminals})
                devices = "1 device" if count == 1 else f"{count} devices"
                output.append(f"* {row.label} {row.picker} {row.net}: {row.note} "
                              f"({devices}, {' and '.join(roles)})")
                output.append(f"{row.resistor} {row.net} {row.node} {row.ohms!r} tc1={row.tc1!r}")
        if k in changed:
            output.append(relabel(line, changed[k]))
        else:
            output.append(line)
    return "\n".join(output) + "\n"


def same_width(line, width):
    """Whether an instance line's w= parameter is width, in um."""
    for field in line.split():
        name, _, value = field.partition("=")
        if name.lower() == "w":
            try:
                return abs(parse_value(value) - parse_value(width)) < 1e-6
            except ValueError:
                return False
    return False


def relabel(line, device):
    fields = line.split()
    return " ".join([fields[0], *device.nodes, *fields[len(device.nodes) + 1:]])


def estimate_netlist(extracted, rows_path, out, cell, res="high"):
    try:
        text = Path(extracted).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise ResistanceError(f"{extracted}: no such file") from None
    except OSError as error:
        raise ResistanceError(f"{extracted}: cannot read: {error}") from None
    rows = [dataclasses.replace(row, ohms=row.at(res)) for row in read_rows(rows_path)]
    title = (f"* Generated by veetra.resistance from {extracted} and {rows_path}, "
             f"with the estimates at the {res} res corner")
    result = insert(text, rows, cell, str(extracted), title)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    temporary = Path(f"{out}.partial")
    temporary.write_text(result, encoding="utf-8")
    temporary.replace(out)
    return rows


def at_res(text, rows, cell, res, origin="netlist"):
    """An estimated netlist with cell's estimates set to their values at res.

    Every estimate resistor in the cell must be one of the rows, on the row's
    nets, and every row must be there.
    """
    lines = logical_lines(text)
    start, end = subckt_span(lines, cell, origin)
    wanted = {row.resistor.lower(): row for row in rows}
    present = {estimate.name for estimate in estimates(lines[start + 1:end])}
    if present != set(wanted):
        extra = ", ".join(sorted(present - set(wanted))) or "none"
        missing = ", ".join(sorted(set(wanted) - present)) or "none"
        raise ResistanceError(f"{origin}: the estimates of {cell} are not its rows' "
                              f"(not in the rows: {extra}; missing: {missing})")
    for k in range(start + 1, end):
        fields = lines[k].split()
        row = wanted.get(fields[0].lower()) if fields else None
        if row is None:
            continue
        if [field.lower() for field in fields[1:3]] != [row.net.lower(), row.node.lower()]:
            raise ResistanceError(f"{origin}: {fields[0]} in {cell} does not join "
                                  f"{row.net} to {row.node}")
        fields[3] = repr(row.at(res))
        lines[k] = " ".join(fields)
    return "\n".join(lines) + "\n"


# Reading an estimated netlist back

def estimates(lines):
    """Estimate resistors among a cell body's lines: R<label>_<net> from net to net_<label>."""
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("r"):
            continue
        name, net, node = fields[0].lower(), fields[1].lower(), fields[2].lower()
        label = node[len(net) + 1:] if node.startswith(net + "_") else ""
        if not label or name != f"r{label}_{net}":
            continue
        try:
            ohms = parse_value(fields[3])
        except ValueError:
            raise ResistanceError(f"estimate {fields[0]} has a value that is not a number: "
                                  f"{fields[3]!r}") from None
        tc1 = 0.0
        for field in fields[4:]:
            match = TC1.match(field)
            if match:
                try:
                    tc1 = parse_value(match.group(1))
                except ValueError:
                    raise ResistanceError(f"estimate {fields[0]}: {field!r} is not a number") from None
        found.append(Estimate(name, net, node, ohms, tc1))
    return found


def base_nets(found):
    """Net that each estimate node stands beside, following chains of estimates."""
    parent = {estimate.node: estimate.net for estimate in found}
    result = {}
    for node in parent:
        net, steps = parent[node], 0
        while net in parent:
            net, steps = parent[net], steps + 1
            if steps > len(parent):
                raise ResistanceError(f"estimates form a loop through {node}")
        result[node] = net
    return result


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="veetra.resistance",
        description="Write a cell's extracted netlist with its resistance estimates inserted.")
    parser.add_argument("extracted", metavar="NETLIST", help="Magic's netlist of the cell")
    parser.add_argument("rows", metavar="RES", help="the cell's .res file")
    parser.add_argument("--cell", required=True, help="the cell's .subckt name")
    parser.add_argument("--out", required=True, metavar="FILE")
    parser.add_argument("--res", choices=RES_CORNERS, default="high",
                        help="the res corner whose values are written (default high)")
    args = parser.parse_args(argv)
    try:
        rows = estimate_netlist(args.extracted, args.rows, args.out, args.cell, args.res)
    except ResistanceError as error:
        parser.exit(1, f"{parser.prog}: error: {error}\n")
    sys.stdout.write(f"wrote {args.out} with {len(rows)} estimates\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
