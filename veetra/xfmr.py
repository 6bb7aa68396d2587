"""Transformer sizing and its lumped SPICE model.

The sizing follows the design procedure of J. R. Long, "Monolithic
Transformers for Silicon RF IC Design", IEEE JSSC 35(9), 2000, Section VII.B,
and the model written out is the compact model of its Section IV.B (Fig. 4).
"""

import argparse
import math
import shlex
import sys
from dataclasses import dataclass

from scipy.constants import mu_0
from scipy.optimize import brentq

from veetra.units import Parser, argument_value, format_argument

SUBCIRCUIT = "lna_xfmr"

# The input resistance is about wT*n*Lp*(n - 0.6*k*QL) below the tank
# resonance, so it goes negative where k*QL passes n/0.6 (0.7 at n = 0.42)
K_TANK_Q_PER_RATIO = 1 / 0.6

# Square spiral, modified Wheeler expression of S. S. Mohan et al., "Simple
# Accurate Expressions for Planar Spiral Inductances", IEEE JSSC 34(10), 1999,
# Section II
WHEELER_K1 = 2.34
WHEELER_K2 = 2.75

# sky130 typical-corner extraction figures of the PDK, used as estimates
MET5_SHEET_RESISTANCE = 0.029  # ohm/sq
MET5_MIN_WIDTH = 1.6e-6
MET5_MIN_SPACING = 1.6e-6
MET5_SIDEWALL_CAPACITANCE = 155e-18  # F, times facing length over (spacing + offset)
MET5_SIDEWALL_OFFSET = 0.5e-6
MET5_POLY_AREA_CAPACITANCE = 7.21e-6  # F/m^2
MET5_POLY_FRINGE_CAPACITANCE = 39.91e-12  # F/m of edge
POLY_SHEET_RESISTANCE = 48.2  # ohm/sq
POLY_AREA_CAPACITANCE = 106e-6  # F/m^2 to substrate

# The windings are assumed to sit over a patterned ground shield of poly
# strips, as in C. P. Yue and S. S. Wong, "On-Chip Spiral Inductors with
# Patterned Ground Shields for Si-Based RF IC's", IEEE JSSC 33(5), 1998.
# Over bare substrate of about 10 ohm cm the oxide capacitance would see a few
# hundred ohms of substrate, and that loss alone would take the winding Q well
# below the 10 we model.
SHIELD_STRIP_WIDTH = 1e-6
SHIELD_PITCH = 2e-6

# Width search
WIDTH_STEP = 0.5e-6
MAX_WIDTH = 50e-6
MAX_OUTER_DIAMETER = 5e-3

DEFAULT_TURNS = 4
DEFAULT_SPACING = 2e-6
DEFAULT_GAP = 10e-6


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Winding:
    inductance: float
    resistance: float
    turns: int
    width: float
    spacing: float
    outer_diameter: float
    inner_diameter: float
    length: float
    dc_resistance: float
    oxide_capacitance: float
    substrate_capacitance: float
    substrate_resistance: float


@dataclass(frozen=True)
class Design:
    freq: float
    ratio: float
    k: float
    q: float
    tank_q: float
    primary: Winding
    secondary: Winding
    mutual: float
    interwinding_capacitance: float
    gap: float

    @property
    def omega(self):
        return 2 * math.pi * self.freq

    @property
    def lp(self):
        return self.primary.inductance

    @property
    def ls(self):
        return self.secondary.inductance

    @property
    def rp(self):
        return self.primary.resistance

    @property
    def rs(self):
        return self.secondary.resistance

    @property
    def k_tank_q(self):
        return self.k * self.tank_q


def wheeler_inductance(outer_diameter, turns, width, spacing):
    inner_diameter = outer_diameter - 2 * (turns * width + (turns - 1) * spacing)
    average = (outer_diameter + inner_diameter) / 2
    fill = (outer_diameter - inner_diameter) / (outer_diameter + inner_diameter)
    return WHEELER_K1 * mu_0 * turns**2 * average / (1 + WHEELER_K2 * fill)


def spiral(inductance, turns, width, spacing):
    """Outer and inner diameter of a square spiral with this inductance."""
    smallest = 2 * (turns * width + (turns - 1) * spacing)
    if wheeler_inductance(smallest, turns, width, spacing) > inductance:
        raise DesignError(
            f"{turns} turns of {width * 1e6:g} um metal give more than "
            f"{inductance * 1e9:.3g} nH even when filled; use fewer turns")
    if wheeler_inductance(MAX_OUTER_DIAMETER, turns, width, spacing) < inductance:
        raise DesignError(
            f"{inductance * 1e9:.3g} nH needs an outer diameter above "
            f"{MAX_OUTER_DIAMETER * 1e3:g} mm with {turns} turns; use more turns")
    outer = brentq(lambda d: wheeler_inductance(d, turns, width, spacing) - inductance,
                   smallest, MAX_OUTER_DIAMETER, xtol=1e-12)
    return outer, outer - 2 * (turns * width + (turns - 1) * spacing)


def winding(inductance, resistance, turns, spacing):
    """Narrowest metal5 square spiral whose DC resistance fits the Q budget.

    Long's procedure asks for the narrowest practical line because it couples
    best, and the winding loss bounds it from below. Skin, proximity and
    substrate loss come on top of the DC figure, so a drawn winding of this
    width will land somewhat below the Q it was sized for.
    """
    steps = int(round((MAX_WIDTH - MET5_MIN_WIDTH) / WIDTH_STEP))
    for step in range(steps + 1):
        width = MET5_MIN_WIDTH + step * WIDTH_STEP
        try:
            outer, inner = spiral(inductance, turns, width, spacing)
        except DesignError:
            if step == steps:
                raise
            continue
        length = 2 * turns * (outer + inner)
        dc_resistance = MET5_SHEET_RESISTANCE * length / width
        if dc_resistance <= resistance:
            break
    else:
        raise DesignError(
            f"no metal5 width up to {MAX_WIDTH * 1e6:g} um keeps a {inductance * 1e9:.3g} nH "
            f"winding of {turns} turns within {resistance:.3g} ohm; lower Q or change the turns")

    # shunt to the shield, whose strips run half the outer diameter to the ground ring
    area = length * width
    oxide = MET5_POLY_AREA_CAPACITANCE * area + MET5_POLY_FRINGE_CAPACITANCE * 4 * (outer + inner)
    strips = length / SHIELD_PITCH
    substrate_resistance = POLY_SHEET_RESISTANCE * (outer / 2) / SHIELD_STRIP_WIDTH / strips
    substrate_capacitance = POLY_AREA_CAPACITANCE * area * SHIELD_STRIP_WIDTH / SHIELD_PITCH

    return Winding(
        inductance=inductance,
        resistance=resistance,
        turns=turns,
        width=width,
        spacing=spacing,
        outer_diameter=outer,
        inner_diameter=inner,
        length=length,
        dc_resistance=dc_resistance,
        oxide_capacitance=oxide,
        substrate_capacitance=substrate_capacitance,
        substrate_resistance=substrate_resistance,
    )


def check_positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise DesignError(f"{name} must be a positive number, got {value}")


def design(freq, *, inductance=None, reactance=None, ratio, k, q, tank_q,
           turns=DEFAULT_TURNS, spacing=DEFAULT_SPACING, gap=DEFAULT_GAP):
    """Size the transformer from the primary's inductance or reactance at freq.

    ratio is the secondary-to-primary turns ratio N, so Ls = N^2 Lp, and q is
    the Q of each winding at freq.
    """
    check_positive("frequency", freq)
    if (inductance is None) == (reactance is None):
        raise DesignError("give exactly one of inductance and reactance")
    omega = 2 * math.pi * freq
    if reactance is not None:
        check_positive("reactance", reactance)
        inductance = reactance / omega
    check_positive("inductance", inductance)
    check_positive("ratio", ratio)
    check_positive("Q", q)
    check_positive("tank Q", tank_q)
    if not math.isfinite(k) or not 0 < k < 1:
        raise DesignError(f"k must lie between 0 and 1, got {k}")
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
        raise DesignError(f"turns must be a whole number of at least 1, got {turns}")
    check_positive("spacing", spacing)
    check_positive("gap", gap)
    if spacing < MET5_MIN_SPACING or gap < MET5_MIN_SPACING:
        raise DesignError(f"spacing and gap must be at least the metal5 minimum of "
                          f"{MET5_MIN_SPACING * 1e6:g} um")

    # The tolerance keeps 0.2 * 3.5 = 0.7 at n = 0.42 legal in floating point
    limit = ratio * K_TANK_Q_PER_RATIO
    if k * tank_q > limit * (1 + 1e-9):
        raise DesignError(
            f"k*QL = {k * tank_q:.3g} is above n/0.6 = {limit:.3g}; the input resistance "
            f"goes negative below the tank resonance")

    secondary_inductance = ratio**2 * inductance
    primary = winding(inductance, omega * inductance / q, turns, spacing)
    secondary = winding(secondary_inductance, omega * secondary_inductance / q,
                        max(1, round(turns * ratio)), spacing)

    # interwinding capacitance from the outer turn of the smaller winding facing the other
    facing = 4 * min(primary.outer_diameter, secondary.outer_diameter)
    interwinding = MET5_SIDEWALL_CAPACITANCE * facing / (gap + MET5_SIDEWALL_OFFSET)

    return Design(
        freq=freq,
        ratio=ratio,
        k=k,
        q=q,
        tank_q=tank_q,
        primary=primary,
        secondary=secondary,
        mutual=k * math.sqrt(inductance * secondary_inductance),
        interwinding_capacitance=interwinding,
        gap=gap,
    )


def table(result):
    """Derived figures as name = value lines."""
    rows = [
        ("freq_ghz", result.freq / 1e9),
        ("lp_nh", result.lp * 1e9),
        ("ls_nh", result.ls * 1e9),
        ("m_nh", result.mutual * 1e9),
        ("k", result.k),
        ("xp_ohm", result.omega * result.lp),
        ("xs_ohm", result.omega * result.ls),
        ("rp_ohm", result.rp),
        ("rs_ohm", result.rs),
        ("q", result.q),
        ("tank_q", result.tank_q),
        ("k_tank_q", result.k_tank_q),
    ]
    for name, side in (("primary", result.primary), ("secondary", result.secondary)):
        rows += [
            (f"{name}_turns", side.turns),
            (f"{name}_width_um", side.width * 1e6),
            (f"{name}_outer_um", side.outer_diameter * 1e6),
            (f"{name}_inner_um", side.inner_diameter * 1e6),
            (f"{name}_length_um", side.length * 1e6),
            (f"{name}_rdc_ohm", side.dc_resistance),
            (f"{name}_cox_ff", side.oxide_capacitance * 1e15),
            (f"{name}_csub_ff", side.substrate_capacitance * 1e15),
            (f"{name}_rsub_ohm", side.substrate_resistance),
        ]
    rows.append(("interwinding_ff", result.interwinding_capacitance * 1e15))
    return "".join(f"{name} = {value:.6g}\n" for name, value in rows)


def value(number):
    return f"{number:.6g}"


def shunt_lines(label, ends, side):
    """Oxide capacitance to a substrate node with R || C to ground, half at each end."""
    lines = []
    for end in ends:
        node = f"sub_{end}"
        lines += [
            f"Cox{end} {end} {node} {value(side.oxide_capacitance / 2)}",
            f"Rsub{end} {node} 0 {value(2 * side.substrate_resistance)}",
            f"Csub{end} {node} 0 {value(side.substrate_capacitance / 2)}",
        ]
    return [f"* {label} to substrate"] + lines


def spice_model(result, command, winding_tc1=None):
    """The compact model as a subcircuit; command is the rebuild command line.

    winding_tc1, where given, goes on both winding resistors, so that their Q
    falls with temperature from its design value at ngspice's tnom.
    """
    primary, secondary = result.primary, result.secondary
    tc = "" if winding_tc1 is None else f" tc1={value(winding_tc1)}"
    temperature = [] if winding_tc1 is None else [
        f"* The winding resistance carries tc1 = {value(winding_tc1)} /K from tnom (27 C).",
    ]
    lines = [
        f"* Generated by veetra.xfmr: {command}",
        "* Veetra transformer, primary p1-p2 (drain tank), secondary s1-s2 (source).",
        "* Dot ends are p1 and s1: current into p1 drives s1 positive against s2.",
        "* Compact model of J. R. Long, \"Monolithic Transformers for Silicon RF IC Design\",",
        "* IEEE JSSC 35(9), 2000, Section IV.B (Fig. 4), with the coupling written as K",
        "* between the self-inductances (Fig. 5a). Winding loss is R = wL/Q at the design",
        "* frequency.",
        *temperature,
        "* The shunt parasitics are estimates for square spirals on sky130 metal5 over a",
        "* grounded poly shield, whose strip resistance and capacitance to substrate form",
        "* the R || C branch.",
        f"* f = {value(result.freq / 1e9)} GHz, Lp = {value(result.lp * 1e9)} nH, "
        f"Ls = {value(result.ls * 1e9)} nH, M = {value(result.mutual * 1e9)} nH, "
        f"k = {value(result.k)}, Q = {value(result.q)}, k*QL = {value(result.k_tank_q)}",
        "",
        f".subckt {SUBCIRCUIT} p1 p2 s1 s2",
        "* windings",
        f"Lpri p1 pri {value(primary.inductance)}",
        f"Rpri pri p2 {value(primary.resistance)}{tc}",
        f"Lsec s1 sec {value(secondary.inductance)}",
        f"Rsec sec s2 {value(secondary.resistance)}{tc}",
        f"Kxfmr Lpri Lsec {value(result.k)}",
        "",
        "* interwinding capacitance",
        f"Cw1 p1 s1 {value(result.interwinding_capacitance / 2)}",
        f"Cw2 p2 s2 {value(result.interwinding_capacitance / 2)}",
        "",
        *shunt_lines("primary", ("p1", "p2"), primary),
        "",
        *shunt_lines("secondary", ("s1", "s2"), secondary),
        f".ends {SUBCIRCUIT}",
    ]
    return "\n".join(lines) + "\n"


def rebuild_command(args):
    words = ["python3", "-m", "veetra.xfmr", "--freq", format_argument(args.freq)]
    if args.inductance is not None:
        words += ["--inductance", format_argument(args.inductance)]
    else:
        words += ["--reactance", format_argument(args.reactance)]
    words += [
        "--ratio", format_argument(args.ratio),
        "--k", format_argument(args.k),
        "--q", format_argument(args.q),
        "--tank-q", format_argument(args.tank_q),
        "--turns", str(args.turns),
        "--spacing", format_argument(args.spacing),
        "--gap", format_argument(args.gap),
    ]
    if args.winding_tc1 is not None:
        words += ["--winding-tc1", format_argument(args.winding_tc1)]
    if args.out:
        words += ["--out", args.out]
    return shlex.join(words)


def whole_number(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None


def parser():
    result = Parser(
        prog="veetra.xfmr",
        description="Size the LNA transformer and write its lumped SPICE model.")
    result.add_argument("--freq", type=argument_value, required=True, metavar="HZ",
                        help="design frequency, for example 2.44e9 or 2.44G")
    primary = result.add_mutually_exclusive_group(required=True)
    primary.add_argument("--inductance", type=argument_value, metavar="H",
                         help="primary self-inductance, for example 6n")
    primary.add_argument("--reactance", type=argument_value, metavar="OHM",
                         help="primary reactance at the design frequency")
    result.add_argument("--ratio", type=argument_value, required=True, metavar="N",
                        help="secondary to primary turns ratio, Ls = N^2 Lp")
    result.add_argument("--k", type=argument_value, required=True, help="coupling coefficient")
    result.add_argument("--q", type=argument_value, required=True,
                        help="Q of each winding at the design frequency")
    result.add_argument("--tank-q", type=argument_value, required=True, metavar="QL",
                        help="loaded Q of the drain tank; k*QL may not exceed N/0.6")
    result.add_argument("--turns", type=whole_number, default=DEFAULT_TURNS,
                        help="primary turns for the geometry estimate (default %(default)s)")
    result.add_argument("--spacing", type=argument_value, default=DEFAULT_SPACING, metavar="M",
                        help="line spacing within a winding (default 2u)")
    result.add_argument("--gap", type=argument_value, default=DEFAULT_GAP, metavar="M",
                        help="gap between the two windings (default 10u)")
    result.add_argument("--winding-tc1", type=argument_value, metavar="PER_K",
                        help="first-order temperature coefficient of both winding "
                             "resistors, for example 3.5e-3 (default none)")
    result.add_argument("--out", metavar="FILE", help="write the SPICE subcircuit here")
    return result


def main(argv=None):
    command_line = parser()
    args = command_line.parse_args(argv)
    try:
        result = design(args.freq, inductance=args.inductance, reactance=args.reactance,
                        ratio=args.ratio, k=args.k, q=args.q, tank_q=args.tank_q,
                        turns=args.turns, spacing=args.spacing, gap=args.gap)
    except DesignError as error:
        command_line.exit(2, f"{command_line.prog}: error: {error}\n")

    sys.stdout.write(table(result))
    if args.out:
        text = spice_model(result, rebuild_command(args), args.winding_tc1)
        try:
            with open(args.out, "w", encoding="ascii", newline="\n") as handle:
                handle.write(text)
        except OSError as error:
            command_line.exit(1, f"{command_line.prog}: error: cannot write {args.out}: "
                                 f"{error.strerror}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
