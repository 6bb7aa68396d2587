import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import cli
from veetra import compression
from veetra.measure import MeasureError
from veetra.units import parse_value

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORDS = tomllib.loads((CASES / "compression_records.toml").read_text())

RS = 50.0
ONE_DB = 10 ** (-1 / 20)


def watts(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def amplitude(dbm):
    """Available voltage amplitude, half the EMF, for this power from 50 ohm."""
    return math.sqrt(2 * RS * watts(dbm))


def synthetic(name, **changes):
    """Time, EMF and output of one case of compression_records.toml."""
    case = {**RECORDS[name], **changes}
    tone, step = case["tone_hz"], case["step_s"]
    levels = case["levels_dbm"]
    per_step = math.ceil(step * tone * case["points_per_period"])
    sample = np.arange(len(levels) * per_step + 1)
    time = step / per_step * sample
    # A step's level holds up to and including its last point
    index = np.maximum((sample - 1) // per_step, 0)
    x = np.array([amplitude(level) for level in levels])[index] * np.sin(2 * np.pi * tone * time)

    a1 = 10 ** (case["gain_db"] / 20)
    a3 = 0.0
    if "iip3_dbm" in case:
        a3 = -4 / 3 * a1 / amplitude(case["iip3_dbm"]) ** 2
    out = case.get("offset_v", 0.0) + a1 * x + case.get("a2", 0.0) * x ** 2 + a3 * x ** 3
    if "recovery_s" in case:
        since = time - index * step
        out = out * (1 - case["recovery_depth"] * np.exp(-since / case["recovery_s"]))
    return time, 2 * x, out


def expected(name):
    """Closed-form P1dB and gain of a cubic, against the gain at the first step.

    The voltage gain is a1 (1 - P / P_iip3), so P1dB = P_iip3 (1 - r) + r P0,
    with r the 1 dB ratio and P0 the first level.
    """
    case = RECORDS[name]
    intercept, first = watts(case["iip3_dbm"]), watts(case["levels_dbm"][0])
    p1db = intercept * (1 - ONE_DB) + ONE_DB * first
    gain = case["gain_db"] + 20 * math.log10(1 - first / intercept)
    return 10 * math.log10(p1db / 1e-3), gain


def write_record(path, time, emf, out):
    """A transient file as wrdata writes it with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" time              v(emf)            v(out)           \n")
        np.savetxt(handle, np.column_stack([time, emf, out]), fmt="% .10e", delimiter="  ")
    return path


def case_steps(name, **changes):
    case = RECORDS[name]
    return compression.step_figures(*synthetic(name, **changes), case["tone_hz"],
                                    case["step_s"], case["window_s"])


def run_cli(path, *args):
    return subprocess.run([sys.executable, "-m", "veetra.compression", str(path), *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def case_cli(name, tmp_path, **arguments):
    case = RECORDS[name]
    path = write_record(tmp_path / f"{name}.txt", *synthetic(name))
    options = {"tone": case["tone_hz"], "step": case["step_s"], "window": case["window_s"],
               **arguments}
    args = [item for key, value in options.items()
            for item in ((f"--{key}",) if value is None else (f"--{key}", value))]
    return run_cli(path, *args)


def assert_cli_error(result, message):
    cli.assert_cli_error(result, "veetra.compression", message)


# Known answers

@pytest.mark.parametrize("name", ["cubic_20db", "cubic_12db"])
def test_cubic_gives_its_closed_form(name, tmp_path):
    p1db, gain = expected(name)
    values = cli.printed(case_cli(name, tmp_path))
    assert set(values) == {"p1db_dbm", "small_signal_gain_db"}
    assert values["p1db_dbm"] == pytest.approx(p1db, abs=0.01)
    assert values["small_signal_gain_db"] == pytest.approx(gain, abs=0.01)


def test_levels_and_gain_of_each_step():
    steps = case_steps("cubic_12db")
    case = RECORDS["cubic_12db"]
    assert [step["pin_dbm"] for step in steps] == pytest.approx(case["levels_dbm"], abs=1e-4)
    intercept = watts(case["iip3_dbm"])
    for step, level in zip(steps, case["levels_dbm"]):
        gain = case["gain_db"] + 20 * math.log10(1 - watts(level) / intercept)
        assert step["gain_db"] == pytest.approx(gain, abs=1e-4)
        assert abs(step["drift_db"]) < 1e-4


def test_linear_amplifier_never_compresses(tmp_path):
    assert_cli_error(case_cli("linear", tmp_path), "never reach 1 dB of compression")


def test_gain_of_a_linear_amplifier():
    steps = case_steps("linear")
    assert [step["gain_db"] for step in steps] == pytest.approx([19.0] * len(steps), abs=1e-6)


def test_swapped_steps_refused(tmp_path):
    assert_cli_error(case_cli("swapped", tmp_path), "the levels must rise")


def test_unsettled_step_refused(tmp_path):
    assert_cli_error(case_cli("unsettled", tmp_path), "has not settled")


def test_steps_after_the_crossing_need_not_settle():
    steps = case_steps("cubic_20db")
    steps[-1]["drift_db"] = 0.3
    p1db, _ = expected("cubic_20db")
    assert compression.compression_point(steps) == pytest.approx(p1db, abs=0.01)


def test_crossing_interpolated_between_its_own_steps():
    steps = [{"pin_dbm": pin, "gain_db": gain, "drift_db": 0.0}
             for pin, gain in ((-40, 20.0), (-30, 19.8), (-20, 18.5), (-10, 15.0))]
    wanted = 10 ** (19 / 20)
    low, high = 10 ** (19.8 / 20), 10 ** (18.5 / 20)
    power = watts(-30) + (wanted - low) / (high - low) * (watts(-20) - watts(-30))
    assert compression.compression_point(steps) == pytest.approx(10 * math.log10(power / 1e-3))


# Windows, steps and records

@pytest.mark.parametrize("window", ["4.9n", "5.5n", "0.5n"])
def test_window_of_part_periods_refused(tmp_path, window):
    assert_cli_error(case_cli("cubic_20db", tmp_path, window=window), "whole number")


def test_window_as_long_as_the_step_refused(tmp_path):
    assert_cli_error(case_cli("cubic_20db", tmp_path, window="6n"), "no time to settle")


def test_step_that_does_not_fit_the_record_refused(tmp_path):
    assert_cli_error(case_cli("cubic_20db", tmp_path, step="7n"), "not a whole number")


def test_coarse_record_refused(tmp_path):
    path = write_record(tmp_path / "coarse.txt", *synthetic("cubic_20db", points_per_period=10))
    assert_cli_error(run_cli(path, "--tone", "1g", "--step", "6n", "--window", "5n"),
                     "needs 20 points a period")


def test_missing_record(tmp_path):
    assert_cli_error(run_cli(tmp_path / "absent.txt", "--step", "30n", "--window", "25n"),
                     "no such file")


def test_garbled_record():
    assert_cli_error(run_cli(CASES / "compression_garbled.txt", "--step", "30n", "--window", "25n"),
                     "is not a number")


def test_record_without_output():
    assert_cli_error(run_cli(CASES / "compression_no_out.txt", "--step", "30n", "--window", "25n"),
                     "no vector v(out)")


def test_empty_record():
    assert_cli_error(run_cli(CASES / "empty.txt", "--step", "30n", "--window", "25n"),
                     "empty file")


def test_step_table_on_request(tmp_path):
    result = case_cli("cubic_20db", tmp_path, steps=None)
    assert result.returncode == 0, result.stderr
    assert len(re.findall(r"^step \d+: pin ", result.stderr, re.MULTILINE)) == 8


# The bench deck against the measurement

def deck_staircase():
    text = (ROOT / "benches" / "compression.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    points = re.search(r"^Venvelope envelope 0 pwl\((.*)\)$", joined, re.MULTILINE).group(1).split()
    pairs = list(zip(points[::2], points[1::2]))
    levels = [float(re.fullmatch(r"\{emf\((\S+)\)\}", value).group(1)) for _, value in pairs]
    times = [parse_value(moment) for moment, _ in pairs]
    tran = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE).groups()
    return text, times, levels, [parse_value(field) for field in tran]


def bench_post():
    config = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    post = benches["compression"]["post"]
    options = dict(re.findall(r"--(\w+) (\S+)", post))
    return benches["compression"], {key: parse_value(value) for key, value in options.items()}


def test_deck_steps_match_the_post():
    text, times, levels, (step, stop, start, largest) = deck_staircase()
    bench, options = bench_post()
    assert bench["deck"] == "benches/compression.sp"
    assert "$SIGNOFF_DIR/compression.txt" in bench["post"]
    length, window, tone = options["step"], options["window"], options["tone"]

    ends = times[1::2]
    assert ends == pytest.approx([length * (k + 1) for k in range(len(levels) // 2)])
    assert stop == pytest.approx(ends[-1])
    assert start == 0
    assert compression.periods_in(window, tone) == round(window * tone)
    ramp = times[2] - times[1]
    assert length - ramp - window > 0
    assert largest == step and step * tone * compression.POINTS_PER_PERIOD <= 1
    assert f"sin(2 * pi * {tone:g} * time)" in text.replace("2.44e9", f"{tone:g}")
    assert "wrdata compression.txt v(emf) v(out)" in text
    assert "set num_threads=1" in text


def test_deck_levels_rise_from_a_small_signal_reference():
    _, _, levels, _ = deck_staircase()
    assert levels[::2] == levels[1::2]
    steps = levels[::2]
    assert all(later > earlier for earlier, later in zip(steps, steps[1:]))
    assert steps[1] - steps[0] >= 10
