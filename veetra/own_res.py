"""A deck run on the drawn cells with their resistance estimates at the corner's own res.

The sign-off's netlists carry the high-R estimates at every corner. This
command bench sets each cell's estimates to the values of the corner's res
(low at the fast corners, typical at tt) and runs the deck on them.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from veetra.loopgain import LoopGainError, environment, run_ngspice
from veetra.resistance import ResistanceError, at_res, read_rows

CELLS = ("lna_stage", "lna_bias", "lna_fastcharge", "lna_buffer")

# signoff names the res corner high, low or typ
RES = {"high": "high", "low": "low", "typ": "typical"}

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)$")


class OwnResError(Exception):
    pass


def corner_res():
    text = os.environ.get("SIGNOFF_RES", "")
    if text not in RES:
        raise OwnResError(f"SIGNOFF_RES is {text!r}, not one of {', '.join(RES)}")
    return RES[text]


def cells_at(netlist_text, rows_folder, res):
    for cell in CELLS:
        netlist_text = at_res(netlist_text, read_rows(rows_folder / f"{cell}.res"), cell, res,
                              "the sign-off netlist")
    return netlist_text


def deck_text(deck, header, netlist, res):
    """The deck with the header and netlist first and its includes made absolute."""
    lines = deck.read_text(encoding="utf-8").splitlines()
    if not lines or not lines[0].startswith("*"):
        raise OwnResError(f"{deck}: the first line must be the deck's title")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = (deck.parent / match.group(1)).resolve()
            if not path.is_file():
                raise OwnResError(f"{deck}: {match.group(1)}: no such file")
            line = f".include {path}"
        body.append(line)
    return "\n".join([f"{lines[0]}, estimates at {res} R", f".include {header}",
                      f".include {netlist}", *body]) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match["name"]] = float(match["value"])
            except ValueError:
                raise OwnResError(f"unparsed figure line {line.strip()!r}") from None
    if not found:
        raise OwnResError("the deck printed no figures")
    return found


def bench(deck, rows_folder):
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist_in = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    res = corner_res()
    if not deck.is_file():
        raise OwnResError(f"{deck}: no such file")
    try:
        text = netlist_in.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise OwnResError(f"{netlist_in}: cannot read: {error}") from None

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"cells_{res}.spice"
    netlist.write_text(cells_at(text, rows_folder, res))
    run = folder / f"{deck.stem}_{res}.sp"
    run.write_text(deck_text(deck.resolve(), header, netlist, res))
    run_ngspice(run, folder)
    return figures((folder / f"{run.stem}.log").read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="veetra.own_res", description=__doc__)
    parser.add_argument("deck", type=Path, help="a plain ngspice deck that prints NAME = VALUE")
    parser.add_argument("--rows", type=Path, default=Path("build/layout"),
                        help="folder of the cells' .res files (default build/layout)")
    args = parser.parse_args(argv)
    try:
        found = bench(args.deck, args.rows)
    except (OwnResError, ResistanceError, LoopGainError) as error:
        sys.stderr.write(f"{parser.prog}: error: {error}\n")
        return 1
    for name, value in found.items():
        sys.stdout.write(f"{name} = {value:.6g}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
