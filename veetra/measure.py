"""Figures of the LNA benches from ngspice wrdata files."""

import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN

from veetra.resistance import ResistanceError, base_nets, estimates, logical_lines
from veetra.units import Parser, argument_value

T0 = 290.0

# An exact match would print -inf, which no reader takes as a number
DB_FLOOR = -300.0

# Samples per RF period for the envelope
ENVELOPE_SAMPLES = 32

SETTLED_DB = 1.0
FLAT_DB = 0.1
FINAL_WINDOW = 100e-9

# Relative slack on a frequency that must lie inside a sweep
EDGE_TOLERANCE = 1e-6


class MeasureError(Exception):
    pass


# Reader

def read_wrdata(path, scale_again=False):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns {name: array} in file order, with the scale first. A complex
    vector takes two columns under one name (real, imaginary) and comes back
    complex. With scale_again, a second column under the scale's name, which
    `wrdata all` writes, is checked against the scale and dropped.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    header_line, names = numbered[0]
    if all(is_number(name) for name in names):
        raise MeasureError(f"{path}: line {header_line} has no vector names; "
                           f"write the file with wr_vecnames set")
    rows = numbered[1:]
    if scale_again and len(names) > 1 and names[1] == names[0]:
        for number, fields in rows:
            if len(fields) > 1 and fields[1] != fields[0]:
                raise MeasureError(f"{path}: line {number}: the second {names[0]} column "
                                   f"differs from the scale")
        names = names[:1] + names[2:]
        rows = [(number, fields[:1] + fields[2:]) for number, fields in rows]
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    # column groups
    groups = []
    column = 1
    while column < len(names):
        name = names[column]
        width = 2 if column + 1 < len(names) and names[column + 1] == name else 1
        if column + width < len(names) and names[column + width] == name:
            raise MeasureError(f"{path}: {name} takes more than two columns")
        groups.append((name, column, width))
        column += width
    seen = [names[0]] + [name for name, _, _ in groups]
    repeated = sorted({name for name in seen if seen.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: vector {repeated[0]} appears twice; "
                           f"write the file with wr_singlescale set")

    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields "
                               f"but the header names {len(names)} columns")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not is_number(field):
                    raise MeasureError(f"{path}: line {number}: {field!r} is not a number") from None
        raise
    if not np.all(np.isfinite(table)):
        row, col = np.argwhere(~np.isfinite(table))[0]
        raise MeasureError(f"{path}: line {rows[row][0]}: {rows[row][1][col]} in column "
                           f"{names[col]} is not a finite number")

    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the scale {names[0]} goes backwards")

    data = {names[0]: scale}
    for name, column, width in groups:
        if width == 2:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]
    return data


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def scale_of(data, path, expected):
    name = next(iter(data))
    if name != expected:
        raise MeasureError(f"{path}: scale is {name}, expected {expected}")
    return data[name]


def vector(data, path, name, complex_values=None):
    if name not in data:
        raise MeasureError(f"{path}: no vector {name} (has {', '.join(data)})")
    values = data[name]
    if complex_values is True and not np.iscomplexobj(values):
        raise MeasureError(f"{path}: {name} is real; an AC run writes it complex")
    if complex_values is False and np.iscomplexobj(values):
        raise MeasureError(f"{path}: {name} is complex; expected a transient vector")
    return values


# Basic definitions

def db20(values):
    magnitude = np.abs(values)
    with np.errstate(divide="ignore"):
        return np.maximum(20 * np.log10(magnitude), DB_FLOOR)


def gain_db(v_out, v_emf):
    """Voltage gain against the available voltage, half the source EMF."""
    v_emf = nonzero(v_emf, "source EMF")
    return db20(v_out / (np.abs(v_emf) / 2))


def input_impedance(v_in, v_emf, rs):
    with np.errstate(divide="ignore", invalid="ignore"):
        return rs * v_in / (v_emf - v_in)


def s11(v_in, v_emf):
    """Reflection at a port driven with EMF v_emf through its reference resistance."""
    return 2 * v_in / nonzero(v_emf, "source EMF") - 1


def nonzero(values, what):
    values = np.asarray(values)
    if np.any(values == 0):
        raise MeasureError(f"{what} is zero")
    return values


def noise_factor(onoise, h, rs, temperature=T0):
    """F from the circuit's own output noise density and h = v_out / v_emf.

    The source resistor must be noiseless in the run that gives onoise.
    """
    source = 4 * BOLTZMANN * temperature * rs * np.abs(nonzero(h, "transfer v_out/v_emf")) ** 2
    return 1 + np.abs(onoise) ** 2 / source


def noise_figure_db(onoise, h, rs, temperature=T0):
    return 10 * np.log10(noise_factor(onoise, h, rs, temperature))


# Noise parameters

# Four unknowns; twice as many points leave a residual worth reading
NOISE_FIT_LEAST_POINTS = 8

# Smallest singular value of the column-normalised fit matrix, against the largest
NOISE_FIT_CONDITION = 1e-6

# A linear two-port follows the fit exactly, so anything above rounding means
# the points do not come from one circuit at one frequency
NOISE_FIT_RESIDUAL_DB = 0.01

# Relative slack on the real part of a source impedance against its resistor
SOURCE_RESISTANCE_TOLERANCE = 1e-6


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex
    residual_db: float

    @property
    def zopt(self):
        return 1 / self.yopt

    def factor(self, zs):
        ys = 1 / np.asarray(zs, dtype=complex)
        return self.fmin + self.rn / ys.real * np.abs(ys - self.yopt) ** 2


def source_impedances(rsource, emf, source, rfin):
    """Source impedance from the EMF to rfin, with source the node after the resistor."""
    rsource = np.asarray(rsource, dtype=float)
    current = (emf - source) / rsource
    impedance = (emf - rfin) / nonzero(current, "current in the source resistor")
    off = np.abs(impedance.real - rsource) > SOURCE_RESISTANCE_TOLERANCE * np.abs(impedance)
    if np.any(off):
        k = np.flatnonzero(off)[0]
        raise MeasureError(f"source {k + 1}: the impedance reads {impedance[k].real:.6g} "
                           f"{impedance[k].imag:+.6g}j ohm against a {rsource[k]:.6g} ohm "
                           f"resistor; the series reactance is not lossless")
    return impedance


def fit_noise_parameters(zs, factors):
    """Fmin, Rn and Yopt by least squares over source impedances zs.

    F = Fmin + Rn/Gs |Ys - Yopt|^2 is linear in Rn, Fmin - 2 Rn Gopt,
    -2 Rn Bopt and Rn |Yopt|^2 against |Ys|^2/Gs, 1, Bs/Gs and 1/Gs.
    """
    zs = np.asarray(zs, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if zs.shape != factors.shape or zs.ndim != 1:
        raise MeasureError("give one noise factor for each source impedance")
    if len(zs) < NOISE_FIT_LEAST_POINTS:
        raise MeasureError(f"{len(zs)} source impedances; the noise parameters need at "
                           f"least {NOISE_FIT_LEAST_POINTS}")
    if not np.all(np.isfinite(zs)) or not np.all(np.isfinite(factors)):
        raise MeasureError("a source impedance or a noise factor is not a finite number")
    if np.any(zs.real <= 0):
        raise MeasureError("every source impedance needs a positive real part")
    if np.any(factors < 1):
        raise MeasureError("a noise factor is below 1")

    ys = 1 / zs
    gs, bs = ys.real, ys.imag
    matrix = np.column_stack([np.abs(ys) ** 2 / gs, np.ones_like(gs), bs / gs, 1 / gs])
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1
    singular = np.linalg.svd(matrix / scale, compute_uv=False)
    if singular[-1] < NOISE_FIT_CONDITION * singular[0]:
        raise MeasureError("the source impedances do not tell the four noise parameters "
                           "apart; spread them in both resistance and reactance")
    solution = np.linalg.lstsq(matrix / scale, factors, rcond=None)[0] / scale
    rn, offset, bs_term, magnitude_term = solution

    if rn <= 0:
        raise MeasureError(f"the fit gives a noise resistance of {rn:.4g} ohm")
    bopt = -bs_term / (2 * rn)
    gopt_squared = magnitude_term / rn - bopt ** 2
    if gopt_squared <= 0:
        raise MeasureError("the fit gives no optimum with a positive conductance")
    gopt = math.sqrt(gopt_squared)
    fmin = offset + 2 * rn * gopt
    if fmin < 1:
        raise MeasureError(f"the fit gives a least noise factor of {fmin:.4g}, below 1")

    parameters = NoiseParameters(fmin=fmin, rn=rn, yopt=complex(gopt, bopt), residual_db=0.0)
    residual = float(np.max(np.abs(10 * np.log10(parameters.factor(zs) / factors))))
    if residual > NOISE_FIT_RESIDUAL_DB:
        raise MeasureError(f"the noise parameters miss a point by {residual:.3g} dB, more "
                           f"than {NOISE_FIT_RESIDUAL_DB} dB")
    return replace(parameters, residual_db=residual)


def noise_parameter_figures(path, freq):
    """Noise parameters from the bench's source impedances, one row each, all at freq."""
    data = read_wrdata(path)
    scale = scale_of(data, path, "frequency")
    if np.any(np.abs(scale - freq) > EDGE_TOLERANCE * freq):
        raise MeasureError(f"{path}: every source must be run at {freq:g} Hz")
    rsource = vector(data, path, "rsource", complex_values=False)
    emf, source, rfin, out = (vector(data, path, name, complex_values=True)
                              for name in ("emf", "source", "rfin", "out"))
    onoise = vector(data, path, "onoise", complex_values=False)
    if np.any(rsource <= 0):
        raise MeasureError(f"{path}: a source resistor is not positive")

    try:
        zs = source_impedances(rsource, emf, source, rfin)
        factors = noise_factor(onoise, out / nonzero(emf, "source EMF"), rsource)
        return fit_noise_parameters(zs, factors)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# Noise budget

# Blocks of the added output noise, and the cell instances of lna_core that hold them
NOISE_BLOCKS = ("m1", "m2", "rq", "windings", "buffer", "rest")
STAGE = "xstage"
BUFFER = "xbuffer"
TRANSFORMER = "xxfmr"
CELLS = {"xstage": "lna_stage", "xbias": "lna_bias", "xfastcharge": "lna_fastcharge", "xbuffer": "lna_buffer"}

# The gate, contact and route resistance estimates of every cell, wherever they sit
ESTIMATES = "estimates"
SHARE_BLOCKS = NOISE_BLOCKS + (ESTIMATES,)

# Relative slack on the device terms adding up to the output noise
NOISE_SUM_TOLERANCE = 1e-3


def netlist_lines(path):
    """Lines of a SPICE netlist with + continuations joined and comments dropped."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    kept = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return [line.strip() for line in logical_lines("\n".join(kept))]


def subckt_body(lines, name, path):
    starts = [k for k, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MeasureError(f"{path}: {len(starts)} definitions of {name}, expected one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise MeasureError(f"{path}: {name} has no .ends")


def device_nets(line):
    """Name, nets and model of a kit device line, or None for any other line."""
    fields = line.split()
    models = [k for k, field in enumerate(fields) if field.lower().startswith("sky130_fd_pr__")]
    if not fields[0].lower().startswith("x") or not models:
        return None
    return fields[0].lower(), [net.lower() for net in fields[1:models[0]]], fields[models[0]].lower()


def cell_estimates(lines, path):
    try:
        found = estimates(lines)
        return found, base_nets(found)
    except ResistanceError as error:
        raise MeasureError(f"{path}: {error}") from None


def stage_roles(path):
    """Block of each device of lna_stage, by its nets.

    M1 runs between d1 and src, M2 between d1 and tank and Rq between tank and
    vdda. This holds for the schematic and for
    the extracted netlist, whose devices are renumbered and may have drain and
    source swapped, but keep the net names. A terminal moved behind a
    resistance estimate counts as the net the estimate hangs from, and the
    estimates themselves are their own block.
    """
    lines = subckt_body(netlist_lines(path), "lna_stage", path)
    found, bases = cell_estimates(lines, path)
    roles = {estimate.name: ESTIMATES for estimate in found}
    for line in lines:
        device = device_nets(line)
        if device is None:
            continue
        name, nets, model = device
        nets = [bases.get(net, net) for net in nets]
        if "fet" in model and len(nets) == 4:
            sides = {nets[0], nets[2]}
            if sides == {"d1", "src"}:
                roles[name] = "m1"
            elif sides == {"d1", "tank"}:
                roles[name] = "m2"
        elif "res" in model and set(nets[:2]) == {"tank", "vdda"}:
            roles[name] = "rq"
    for role in ("m1", "m2", "rq"):
        if role not in roles.values():
            raise MeasureError(f"{path}: lna_stage has no device that reads as {role.upper()}")
    return roles


def netlist_roles(path):
    """Roles of lna_stage's devices, and the estimates of every cell, by cell."""
    lines = netlist_lines(path)
    roles = {"lna_stage": stage_roles(path)}
    for cell in CELLS.values():
        if cell == "lna_stage":
            continue
        defined = any(line.lower().split()[:2] == [".subckt", cell] for line in lines)
        body = subckt_body(lines, cell, path) if defined else []
        roles[cell] = {estimate.name: ESTIMATES for estimate in cell_estimates(body, path)[0]}
    return roles


def device_terms(names):
    """Names of the per-device totals in a noise summary, without their sub-terms."""
    candidates = [name for name in names
                  if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"
                  and not name.endswith(("_1overf", "_thermal"))]
    prefixes = set(candidates)
    return [name for name in candidates
            if not any(name[:k] in prefixes for k in range(len(name)) if name[k] == ".")]


def block_of(term, roles):
    path = term.split(".")[1:]
    for k, segment in enumerate(path[:-1]):
        if segment in CELLS and roles.get(CELLS[segment], {}).get(path[k + 1]) == ESTIMATES:
            return ESTIMATES
        if segment == TRANSFORMER:
            return "windings"
        if segment == BUFFER:
            return "buffer"
        if segment == STAGE:
            return roles.get(CELLS[STAGE], {}).get(path[k + 1], "rest")
    return "rest"


def noise_shares(devices_path, netlist_path, freq):
    """Share of each block in the added output noise power at freq, in percent."""
    data = read_wrdata(devices_path, scale_again=True)
    scale = scale_of(data, devices_path, "frequency")
    total = value_at(scale, vector(data, devices_path, "onoise_spectrum",
                                   complex_values=False) ** 2, freq)
    if total <= 0:
        raise MeasureError(f"{devices_path}: no output noise at {freq:g}")
    terms = device_terms(data)
    if not terms:
        raise MeasureError(f"{devices_path}: no device noise terms; run noise with a summary")

    roles = netlist_roles(netlist_path)
    power = dict.fromkeys(SHARE_BLOCKS, 0.0)
    for term in terms:
        values = vector(data, devices_path, term, complex_values=False)
        power[block_of(term, roles)] += value_at(scale, values ** 2, freq)
    if abs(sum(power.values()) - total) > NOISE_SUM_TOLERANCE * total:
        raise MeasureError(f"{devices_path}: the device terms add up to {sum(power.values()):.4g} "
                           f"V^2/Hz, not the output noise {total:.4g}")
    return {f"share_{block}_pct": 100 * power[block] / total for block in SHARE_BLOCKS}


# Picking from a sweep

def covers(scale, low, high):
    slack = EDGE_TOLERANCE * max(abs(low), abs(high))
    return scale[0] <= low + slack and scale[-1] >= high - slack


def value_at(scale, values, at):
    """Linear interpolation of values at one point inside the sweep."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values)
    if not covers(scale, at, at):
        raise MeasureError(f"{at:g} lies outside the sweep {scale[0]:g} to {scale[-1]:g}")
    if len(scale) == 1:
        return values[0]
    if np.iscomplexobj(values):
        return np.interp(at, scale, values.real) + 1j * np.interp(at, scale, values.imag)
    return float(np.interp(at, scale, values))


def band_points(scale, low, high):
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} is empty")
    if not covers(scale, low, high):
        raise MeasureError(f"band {low:g} to {high:g} is not covered by the sweep "
                           f"{scale[0]:g} to {scale[-1]:g}")
    slack = EDGE_TOLERANCE * max(abs(low), abs(high))
    inside = (scale >= low - slack) & (scale <= high + slack)
    if not np.any(inside):
        raise MeasureError(f"no point of the sweep lies in {low:g} to {high:g}")
    return np.flatnonzero(inside)


def band_max(scale, values, low, high):
    """Largest value in [low, high] and where it occurs."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    points = band_points(scale, low, high)
    if np.any(np.isnan(values[points])):
        raise MeasureError(f"the figure is undefined at {scale[points][np.isnan(values[points])][0]:g}")
    best = points[np.argmax(values[points])]
    return float(values[best]), float(scale[best])


def band_min(scale, values, low, high):
    """Smallest value in [low, high] and where it occurs."""
    value, at = band_max(scale, -np.asarray(values, dtype=float), low, high)
    return -value, at


# S-parameters

def two_port(freq, first, second, z0):
    """Network from two runs, each (emf, v1, v2) with the other port in z0.

    first drives port 1 and second drives port 2, each through z0.
    """
    emf1, v1_first, v2_first = first
    emf2, v1_second, v2_second = second
    emf1 = nonzero(emf1, "port 1 EMF")
    emf2 = nonzero(emf2, "port 2 EMF")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1_first / emf1 - 1
    s[:, 1, 0] = 2 * v2_first / emf1
    s[:, 0, 1] = 2 * v1_second / emf2
    s[:, 1, 1] = 2 * v2_second / emf2 - 1
    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0)


def rollett_k(network):
    return network.stability


def delta_magnitude(network):
    return np.abs(np.linalg.det(network.s))


# Envelope settling

def rising_edge(time, values, threshold):
    """Time of the first rising crossing of threshold, or None."""
    values = np.asarray(values, dtype=float)
    crossings = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold))
    if len(crossings) == 0:
        return None
    i = crossings[0]
    fraction = (threshold - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def envelope(time, values, tone):
    """Tone amplitude in consecutive RF periods that end at the last time point.

    Returns the end time of each period and the amplitude in it.
    """
    time = np.asarray(time, dtype=float)
    period = 1 / tone
    count = int(math.floor((time[-1] - time[0]) / period * (1 + 1e-12)))
    if count < 1:
        raise MeasureError("the record is shorter than one RF period")
    starts = time[-1] - period * np.arange(count, 0, -1)
    phase = np.arange(ENVELOPE_SAMPLES) / ENVELOPE_SAMPLES
    grid = starts[:, None] + period * phase[None, :]
    samples = np.interp(grid, time, values)
    samples -= samples.mean(axis=1, keepdims=True)
    rotation = np.exp(-2j * np.pi * phase)
    amplitude = 2 / ENVELOPE_SAMPLES * np.abs(samples @ rotation)
    return starts + period, amplitude


def settling(time, wake, enable, out, *, tone, available, threshold, floor_db, window=FINAL_WINDOW):
    """Wake-up time from the wake edge until the output stays within 1 dB of final.

    Final is the mean amplitude over the record's last window, so a record that
    ends before out has settled reads an early wake-up.

    Returns a dict with wake_us, gain_db and en_delay_us.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2:
        raise MeasureError("the transient has fewer than two points")

    wake_edge = rising_edge(time, wake, threshold)
    if wake_edge is None:
        raise MeasureError(f"no rising edge of wake through {threshold:g} V")
    enable_edge = rising_edge(time, enable, threshold)
    if enable_edge is None:
        raise MeasureError(f"no rising edge of en through {threshold:g} V")

    ends, amplitude = envelope(time, out, tone)
    periods = int(round(window * tone))
    if periods < 1 or periods > len(amplitude):
        raise MeasureError(f"the final window of {window:g} s needs {periods} RF periods, "
                           f"the record holds {len(amplitude)}")
    last = amplitude[-periods:]
    if np.min(last) <= 0:
        raise MeasureError("no tone at the output in the final window")
    spread = 20 * np.log10(np.max(last) / np.min(last))
    if spread > FLAT_DB:
        raise MeasureError(f"the final window is not flat: {spread:.3g} dB peak to peak, "
                           f"{FLAT_DB} dB allowed; run the transient longer")
    final = float(np.mean(last))
    gain = 20 * math.log10(final / available)
    if gain < floor_db:
        raise MeasureError(f"final gain {gain:.2f} dB is below the floor of {floor_db:g} dB")

    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(amplitude / final))
    outside = np.flatnonzero(error > SETTLED_DB)
    if len(outside) == 0:
        raise MeasureError("the output is within 1 dB of final in every period; "
                           "no wake-up was seen")
    settled = ends[outside[-1]]
    if settled < wake_edge:
        raise MeasureError("the output settled before the wake edge")
    return {
        "wake_us": float(settled - wake_edge) * 1e6,
        "gain_db": gain,
        "en_delay_us": (enable_edge - wake_edge) * 1e6,
    }


# Figures of each bench

def ac_figures(path, rs, freq, band, rin_band):
    data = read_wrdata(path)
    scale = scale_of(data, path, "frequency")
    emf = vector(data, path, "v(emf)", complex_values=True)
    rfin = vector(data, path, "v(rfin)", complex_values=True)
    out = vector(data, path, "v(out)", complex_values=True)
    s11_db = db20(s11(rfin, emf))
    resistance = input_impedance(rfin, emf, rs).real
    gain = gain_db(out, emf)
    return {
        "gain_db": value_at(scale, gain, freq),
        "peak_gain_ghz": float(scale[np.argmax(gain)]) / 1e9,
        "s11_db": band_max(scale, s11_db, *band)[0],
        "rin_min_ohm": band_min(scale, resistance, *rin_band)[0],
    }


def noise_figures(ac_path, noise_path, rs, freq, devices_path=None, netlist_path=None,
                  sources_path=None):
    ac = read_wrdata(ac_path)
    scale = scale_of(ac, ac_path, "frequency")
    emf = vector(ac, ac_path, "v(emf)", complex_values=True)
    out = vector(ac, ac_path, "v(out)", complex_values=True)
    h = value_at(scale, out / nonzero(emf, "source EMF"), freq)

    noise = read_wrdata(noise_path)
    noise_scale = scale_of(noise, noise_path, "frequency")
    onoise = value_at(noise_scale, vector(noise, noise_path, "onoise_spectrum",
                                          complex_values=False), freq)
    result = {"nf_db": float(noise_figure_db(onoise, h, rs))}
    if devices_path is not None:
        result.update(noise_shares(devices_path, netlist_path, freq))
    if sources_path is not None:
        parameters = noise_parameter_figures(sources_path, freq)
        at_rs = 10 * math.log10(parameters.factor([rs])[0])
        if abs(at_rs - result["nf_db"]) > NOISE_FIT_RESIDUAL_DB:
            raise MeasureError(f"{sources_path}: the noise parameters give {at_rs:.4f} dB "
                               f"from {rs:g} ohm, the sweep {result['nf_db']:.4f} dB")
        result.update({
            "nf_min_db": 10 * math.log10(parameters.fmin),
            "optimum_resistance_ohm": parameters.zopt.real,
            "optimum_reactance_ohm": parameters.zopt.imag,
            "noise_resistance_ohm": parameters.rn,
            "noise_fit_residual_db": parameters.residual_db,
        })
    return result


def stability_figures(port1_path, port2_path, z0, band):
    runs = []
    for path in (port1_path, port2_path):
        data = read_wrdata(path)
        scale = scale_of(data, path, "frequency")
        runs.append((scale, tuple(vector(data, path, name, complex_values=True)
                                  for name in ("v(emf)", "v(p1)", "v(p2)"))))
    (freq, first), (freq_second, second) = runs
    if len(freq) != len(freq_second) or not np.allclose(freq, freq_second, rtol=1e-9, atol=0):
        raise MeasureError(f"{port1_path} and {port2_path} hold different frequencies")

    network = two_port(freq, first, second, z0)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = rollett_k(network)
    k_min, k_at = band_min(freq, k, *band)
    if not math.isfinite(k_min):
        raise MeasureError("Rollett K is undefined in the band (S12*S21 is zero)")
    delta_max, delta_at = band_max(freq, delta_magnitude(network), *band)
    return {
        "k_min": k_min,
        "k_min_ghz": k_at / 1e9,
        "delta_max": delta_max,
        "delta_max_ghz": delta_at / 1e9,
    }


def wake_figures(path, tone, available, threshold, floor_db, window):
    data = read_wrdata(path)
    time = scale_of(data, path, "time")
    wake, enable, out = (vector(data, path, name, complex_values=False)
                         for name in ("v(wake)", "v(en)", "v(out)"))
    return settling(time, wake, enable, out, tone=tone, available=available,
                    threshold=threshold, floor_db=floor_db, window=window)


# Command line

def positive(text):
    value = argument_value(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text!r}")
    return value


def parser():
    result = Parser(prog="veetra.measure", description="Print bench figures as name = number.")
    benches = result.add_subparsers(dest="bench", required=True, metavar="BENCH")

    ac = benches.add_parser("ac", help="gain, worst S11 and least Re Zin")
    ac.add_argument("file", metavar="FILE", help="v(emf) v(rfin) v(out)")
    ac.add_argument("--rs", type=positive, required=True, metavar="OHM")
    ac.add_argument("--freq", type=positive, default=2.44e9, metavar="HZ")
    ac.add_argument("--band", type=positive, nargs=2, default=(2.40e9, 2.48e9),
                    metavar=("LO", "HI"), help="S11 band")
    ac.add_argument("--rin-band", type=positive, nargs=2, default=(0.5e9, 6e9),
                    metavar=("LO", "HI"), help="band for the least Re Zin")

    noise = benches.add_parser("noise", help="noise figure from .noise")
    noise.add_argument("--ac", required=True, metavar="FILE", help="v(emf) v(out)")
    noise.add_argument("--noise", required=True, metavar="FILE", help="onoise_spectrum")
    noise.add_argument("--rs", type=positive, required=True, metavar="OHM")
    noise.add_argument("--freq", type=positive, default=2.44e9, metavar="HZ")
    noise.add_argument("--devices", metavar="FILE",
                       help="noise summary with each device's term, for the blocks' shares")
    noise.add_argument("--netlist", metavar="FILE",
                       help="the cells' netlist, which tells M1, M2 and Rq apart")
    noise.add_argument("--sources", metavar="FILE",
                       help="one .noise point for each source impedance, for the noise parameters")

    stability = benches.add_parser("stability", help="Rollett K and |delta| from two AC runs")
    stability.add_argument("--port1", required=True, metavar="FILE",
                           help="port 1 driven: v(emf) v(p1) v(p2)")
    stability.add_argument("--port2", required=True, metavar="FILE",
                           help="port 2 driven: v(emf) v(p1) v(p2)")
    stability.add_argument("--z0", type=positive, required=True, metavar="OHM")
    stability.add_argument("--band", type=positive, nargs=2, default=(0.1e9, 10e9),
                           metavar=("LO", "HI"))

    wake = benches.add_parser("wake", help="wake-up time and gain from a transient")
    wake.add_argument("file", metavar="FILE", help="v(wake) v(en) v(out)")
    wake.add_argument("--tone", type=positive, required=True, metavar="HZ")
    wake.add_argument("--available", type=positive, required=True, metavar="VOLTS",
                      help="available amplitude of the source, half its EMF")
    wake.add_argument("--threshold", type=argument_value, required=True, metavar="VOLTS",
                      help="level at which wake and en are taken as risen")
    wake.add_argument("--floor-db", type=argument_value, required=True, metavar="DB",
                      help="least final gain")
    wake.add_argument("--window", type=positive, default=FINAL_WINDOW, metavar="S",
                      help="final window (default 100 ns)")
    return result


def figures(args):
    if args.bench == "ac":
        return ac_figures(args.file, args.rs, args.freq, args.band, args.rin_band)
    if args.bench == "noise":
        if (args.devices is None) != (args.netlist is None):
            raise MeasureError("give --devices and --netlist together")
        return noise_figures(args.ac, args.noise, args.rs, args.freq, args.devices, args.netlist,
                             args.sources)
    if args.bench == "stability":
        return stability_figures(args.port1, args.port2, args.z0, args.band)
    return wake_figures(args.file, args.tone, args.available, args.threshold,
                        args.floor_db, args.window)


def main(argv=None):
    command_line = parser()
    args = command_line.parse_args(argv)
    try:
        result = finite_figures(figures(args))
    except MeasureError as error:
        command_line.exit(1, f"{command_line.prog}: error: {error}\n")
    write_figures(result)
    return 0


def finite_figures(result):
    """The figures, once each is known to be a finite number."""
    for name, number in result.items():
        if not math.isfinite(number):
            raise MeasureError(f"{name} is {number}")
    return result


def write_figures(result):
    """name = number lines, as the sign-off reads a bench's figures."""
    for name, number in result.items():
        sys.stdout.write(f"{name} = {number:.6g}\n")


if __name__ == "__main__":
    sys.exit(main())
