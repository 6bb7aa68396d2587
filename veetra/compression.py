"""Input 1 dB compression point from a stepped single-tone transient."""

import math
import sys

import numpy as np

from veetra.measure import MeasureError, finite_figures, read_wrdata, scale_of, vector, write_figures
from veetra.units import Parser, argument_value

TONE = 2.44e9
RS = 50.0
COMPRESSION_DB = 1.0

# Largest change of a step's gain between the start and the end of its window
SETTLED_DB = 0.05

# A window fits the tone when it holds a whole number of periods to this many cycles
CYCLE_TOLERANCE = 1e-6

# Least number of record points in one period of the tone
POINTS_PER_PERIOD = 20

# Relative slack on the record's span against a whole number of steps
SPAN_TOLERANCE = 1e-6


def periods_in(window, tone):
    if window <= 0:
        raise MeasureError(f"the window must be positive, not {window:g} s")
    cycles = window * tone
    if abs(cycles - round(cycles)) > CYCLE_TOLERANCE or round(cycles) < 2:
        raise MeasureError(f"the window of {window * 1e9:g} ns holds {cycles:.6g} periods of "
                           f"{tone / 1e9:g} GHz; it must hold a whole number, at least two")
    return int(round(cycles))


def fundamental(time, values, start, window, tone):
    """Complex amplitude at the tone over [start, start + window].

    A Fourier integral by the trapezoid rule on the record's own points, with
    both ends of the window interpolated.
    """
    stop = start + window
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    largest = float(np.max(np.diff(grid)))
    if largest * tone * POINTS_PER_PERIOD > 1 + 1e-9:
        raise MeasureError(f"the record steps up to {largest * 1e12:.4g} ps between "
                           f"{start * 1e9:.4g} and {stop * 1e9:.4g} ns; {tone / 1e9:g} GHz "
                           f"needs {POINTS_PER_PERIOD} points a period")
    # The output sits on a DC level tens of times its tone at the lowest step,
    # so the window's mean comes off first to keep the end intervals' error out.
    samples = samples - np.trapezoid(samples, grid) / window
    phasor = np.exp(-2j * np.pi * tone * grid)
    return 2 / window * np.trapezoid(samples * phasor, grid)


def available_dbm(emf_amplitude, rs=RS):
    """Available power of a source of this EMF amplitude behind rs."""
    if emf_amplitude <= 0:
        raise MeasureError("the source has no tone in a window")
    return 10 * math.log10((emf_amplitude / 2) ** 2 / (2 * rs) / 1e-3)


def gain_db(out_amplitude, emf_amplitude):
    """Gain from the available voltage, half the EMF."""
    if out_amplitude <= 0:
        raise MeasureError("the output has no tone in a window")
    return 20 * math.log10(out_amplitude / (emf_amplitude / 2))


def step_count(time, step):
    if step <= 0:
        raise MeasureError(f"the step must be positive, not {step:g} s")
    span = time[-1] - time[0]
    count = round(span / step)
    if count < 2 or abs(span - count * step) > SPAN_TOLERANCE * step:
        raise MeasureError(f"the record spans {span * 1e9:.6g} ns, not a whole number (two or "
                           f"more) of {step * 1e9:g} ns steps")
    return count


def step_figures(time, emf, out, tone, step, window, rs=RS):
    """Input level, gain and the gain's drift across the window, for each step."""
    time = np.asarray(time, dtype=float)
    emf = np.asarray(emf, dtype=float)
    out = np.asarray(out, dtype=float)
    periods = periods_in(window, tone)
    if window >= step:
        raise MeasureError(f"the {window * 1e9:g} ns window leaves no time to settle in a "
                           f"{step * 1e9:g} ns step")
    part = (periods // 2) / tone

    steps = []
    for index in range(step_count(time, step)):
        start = time[0] + (index + 1) * step - window
        source = abs(fundamental(time, emf, start, window, tone))
        pin = available_dbm(source, rs)
        gain = gain_db(abs(fundamental(time, out, start, window, tone)), source)
        early = gain_db(abs(fundamental(time, out, start, part, tone)),
                        abs(fundamental(time, emf, start, part, tone)))
        late = gain_db(abs(fundamental(time, out, start + window - part, part, tone)),
                       abs(fundamental(time, emf, start + window - part, part, tone)))
        steps.append({"pin_dbm": pin, "gain_db": gain, "drift_db": late - early})

    for index in range(1, len(steps)):
        if steps[index]["pin_dbm"] <= steps[index - 1]["pin_dbm"]:
            raise MeasureError(f"step {index + 1} is at {steps[index]['pin_dbm']:.3f} dBm, "
                               f"not above step {index}'s {steps[index - 1]['pin_dbm']:.3f} dBm; "
                               f"the levels must rise")
    return steps


def compression_point(steps, compression_db=COMPRESSION_DB):
    """Input level where the gain has fallen compression_db below the first step's.

    Between the two steps that bracket it, the voltage gain is taken as a
    straight line in the input power, which is exact for a cubic.
    """
    reference = steps[0]["gain_db"]
    target = reference - compression_db
    for index in range(1, len(steps)):
        if steps[index]["gain_db"] > target:
            continue
        for number in range(index + 1):
            drift = steps[number]["drift_db"]
            if abs(drift) > SETTLED_DB:
                raise MeasureError(f"step {number + 1} at {steps[number]['pin_dbm']:.2f} dBm "
                                   f"has not settled: its gain moves {drift:+.3f} dB across the "
                                   f"window, {SETTLED_DB} dB allowed")
        low, high = steps[index - 1], steps[index]
        power = [10 ** (low["pin_dbm"] / 10), 10 ** (high["pin_dbm"] / 10)]
        gain = [10 ** (low["gain_db"] / 20), 10 ** (high["gain_db"] / 20)]
        wanted = 10 ** (target / 20)
        crossing = power[0] + (wanted - gain[0]) * (power[1] - power[0]) / (gain[1] - gain[0])
        return 10 * math.log10(crossing)
    last = steps[-1]
    raise MeasureError(f"the steps never reach {compression_db:g} dB of compression: the last, "
                       f"at {last['pin_dbm']:.2f} dBm, is {reference - last['gain_db']:.3f} dB "
                       f"below the first step's gain")


def record_steps(path, tone, step, window, rs=RS):
    data = read_wrdata(path)
    time = scale_of(data, path, "time")
    emf = vector(data, path, "v(emf)", complex_values=False)
    out = vector(data, path, "v(out)", complex_values=False)
    return step_figures(time, emf, out, tone, step, window, rs)


def figures(steps):
    return {
        "p1db_dbm": compression_point(steps),
        "small_signal_gain_db": steps[0]["gain_db"],
    }


# Command line

def parser():
    result = Parser(prog="veetra.compression",
                    description="Input 1 dB compression point from a stepped single-tone record.")
    result.add_argument("file", metavar="FILE", help="time, v(emf), v(out)")
    result.add_argument("--tone", type=argument_value, default=TONE, metavar="HZ")
    result.add_argument("--step", type=argument_value, required=True, metavar="S",
                        help="length of each level, from the record's start")
    result.add_argument("--window", type=argument_value, required=True, metavar="S",
                        help="end of each step that is measured, a whole number of periods")
    result.add_argument("--rs", type=argument_value, default=RS, metavar="OHM")
    result.add_argument("--steps", action="store_true",
                        help="also print each step's level, gain and drift on stderr")
    return result


def main(argv=None):
    command_line = parser()
    args = command_line.parse_args(argv)
    try:
        if args.tone <= 0 or args.rs <= 0:
            raise MeasureError("the tone and the source resistance must be positive")
        steps = record_steps(args.file, args.tone, args.step, args.window, args.rs)
        if args.steps:
            reference = steps[0]["gain_db"]
            for number, entry in enumerate(steps, 1):
                sys.stderr.write(f"step {number}: pin {entry['pin_dbm']:.3f} dBm, gain "
                                 f"{entry['gain_db']:.3f} dB ({entry['gain_db'] - reference:+.3f}), "
                                 f"drift {entry['drift_db']:+.4f} dB\n")
        result = finite_figures(figures(steps))
    except MeasureError as error:
        command_line.exit(1, f"{command_line.prog}: error: {error}\n")
    write_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
