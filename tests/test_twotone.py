import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from veetra import twotone
from veetra.measure import MeasureError
from veetra.twotone import TwoToneError
from veetra.units import parse_value

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

LOWER = twotone.LOWER
UPPER = twotone.UPPER
WINDOW = 200e-9
STEP = 5e-12

# Pure cubic with 20 dB of gain and an intercept of -10 dBm
A1 = 10.0
IIP3_DBM = -10.0
IIP3_AMPLITUDE = math.sqrt(2 * 50 * 1e-3 * 10 ** (IIP3_DBM / 10))
A3 = -4 / 3 * A1 / IIP3_AMPLITUDE ** 2


def available_amplitude(pin_dbm):
    """Amplitude of each tone at the available voltage, half the EMF."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def time_grid(span=210e-9, step=STEP, start=490e-9):
    return start + step * np.arange(int(round(span / step)) + 1)


def two_tones(time, amplitude, lower=LOWER, upper=UPPER):
    return amplitude * (np.cos(2 * np.pi * lower * time) + np.cos(2 * np.pi * upper * time))


def cubic(x):
    return 1.0 + A1 * x + A3 * x ** 3


def write_record(path, time, emf, out):
    """A transient file as wrdata writes it with wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" time              v(emf)            v(out)           \n")
        np.savetxt(handle, np.column_stack([time, emf, out]), fmt="% .10e", delimiter="  ")


def cubic_record(path, pin_dbm, **grid):
    time = time_grid(**grid)
    x = two_tones(time, available_amplitude(pin_dbm))
    write_record(path, time, 2 * x, cubic(x))
    return path


def cubic_figures(pin_dbm):
    time = time_grid()
    x = two_tones(time, available_amplitude(pin_dbm))
    return twotone.two_tone_figures(time, 2 * x, cubic(x), WINDOW)


def run_measure(*args):
    return subprocess.run([sys.executable, "-m", "veetra.twotone", "measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def printed(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, number = line.split(" = ")
        values[name] = float(number)
    return values


def assert_cli_error(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("veetra.twotone: error:"), result.stderr
    assert message in lines[0]


# Known answers

@pytest.mark.parametrize("pin_dbm", [-50.0, -45.0, -40.0])
def test_cubic_gives_textbook_intercept(pin_dbm):
    figures = cubic_figures(pin_dbm)
    assert figures["pin_dbm"] == pytest.approx(pin_dbm, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.03)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)
    assert figures["iip3_lower_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)
    assert figures["iip3_upper_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)
    assert figures["im3_dbm"] - figures["floor_dbm"] > 100


def test_cubic_through_the_command_line(tmp_path):
    values = printed(run_measure(cubic_record(tmp_path / "cubic.txt", -45.0), "--window", "200n"))
    assert set(values) == set(twotone.FIGURES)
    assert values["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)


def test_fit_recovers_slopes_and_intercept():
    fitted = twotone.fit([cubic_figures(level) for level in (-60.0, -55.0, -50.0)])
    assert fitted["fund_slope"] == pytest.approx(1.0, abs=0.01)
    assert fitted["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert fitted["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)


def test_fit_on_exact_lines():
    levels = [{"pin_dbm": pin, "fund_dbm": pin + 20, "im3_dbm": 3 * pin + 40} for pin in (-40, -35, -30)]
    fitted = twotone.fit(levels)
    assert fitted["fund_slope"] == pytest.approx(1.0)
    assert fitted["im3_slope"] == pytest.approx(3.0)
    assert fitted["iip3_dbm"] == pytest.approx(-10.0)


# Frequencies and scale

def test_amplitudes_at_their_own_frequencies():
    time = time_grid()
    phases = np.random.default_rng(7).uniform(0, 2 * np.pi, 4)
    amplitudes = {LOWER: 10e-3, UPPER: 20e-3, 2 * LOWER - UPPER: 1e-3, 2 * UPPER - LOWER: 3e-3}
    out = 0.9 + sum(amplitude * np.cos(2 * np.pi * freq * time + phase)
                    for (freq, amplitude), phase in zip(amplitudes.items(), phases))
    found = twotone.tone_amplitudes(time, out, list(amplitudes), WINDOW)
    assert np.abs(found) == pytest.approx(list(amplitudes.values()), rel=1e-9)


def test_figures_name_each_product_by_its_side():
    time = time_grid()
    tone = available_amplitude(-40.0)
    emf = 2 * two_tones(time, tone)
    out = (10 * tone * (np.cos(2 * np.pi * LOWER * time) + np.cos(2 * np.pi * UPPER * time))
           + 1e-5 * np.cos(2 * np.pi * (2 * LOWER - UPPER) * time)
           + 4e-5 * np.cos(2 * np.pi * (2 * UPPER - LOWER) * time))
    figures = twotone.two_tone_figures(time, emf, out, WINDOW)
    fund = 10 * math.log10((10 * tone) ** 2 / 100 / 1e-3)
    im3_lower = 10 * math.log10(1e-10 / 100 / 1e-3)
    im3_upper = 10 * math.log10(16e-10 / 100 / 1e-3)
    assert figures["pin_dbm"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["fund_dbm"] == pytest.approx(fund, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["iip3_lower_dbm"] == pytest.approx(-40 + (fund - im3_lower) / 2, abs=1e-6)
    assert figures["iip3_upper_dbm"] == pytest.approx(-40 + (fund - im3_upper) / 2, abs=1e-6)


def test_source_level_reads_half_the_emf():
    time = time_grid()
    for pin_dbm in (-41.0, -36.0, -31.0):
        emf = 2 * two_tones(time, available_amplitude(pin_dbm))
        figures = twotone.two_tone_figures(time, emf, 1 + emf, WINDOW)
        assert figures["pin_dbm"] == pytest.approx(pin_dbm, abs=1e-6)
        assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_unequal_source_tones_refused():
    time = time_grid()
    tone = available_amplitude(-40.0)
    emf = 2 * tone * (np.cos(2 * np.pi * LOWER * time) + 1.1 * np.cos(2 * np.pi * UPPER * time))
    with pytest.raises(MeasureError, match="source tones differ"):
        twotone.two_tone_figures(time, emf, 10 * emf, WINDOW)


# Windows and records

@pytest.mark.parametrize("window", [150e-9, 100e-9, 300e-9, 200.1e-9])
def test_window_must_hold_an_even_number_of_beats(window):
    time = time_grid(span=410e-9)
    x = two_tones(time, available_amplitude(-40.0))
    with pytest.raises(MeasureError, match="even whole number"):
        twotone.two_tone_figures(time, 2 * x, cubic(x), window)


def test_window_of_four_beats_taken():
    time = time_grid(span=410e-9)
    x = two_tones(time, available_amplitude(-40.0))
    figures = twotone.two_tone_figures(time, 2 * x, cubic(x), 400e-9)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.02)


def test_tone_off_the_window_grid_refused():
    lower, upper = 2.4405e9, 2.4505e9
    time = time_grid()
    x = two_tones(time, available_amplitude(-40.0), lower, upper)
    with pytest.raises(MeasureError, match="periods of 2.4405 GHz"):
        twotone.two_tone_figures(time, 2 * x, cubic(x), WINDOW, lower, upper)


def test_record_shorter_than_window_refused(tmp_path):
    path = cubic_record(tmp_path / "short.txt", -40.0, span=150e-9)
    assert_cli_error(run_measure(path, "--window", "200n"), "shorter than the 200 ns window")


def test_coarse_step_refused(tmp_path):
    path = cubic_record(tmp_path / "coarse.txt", -40.0, step=20e-12)
    assert_cli_error(run_measure(path, "--window", "200n"), "steps up to 20 ps")


def test_window_argument_checked_on_the_command_line(tmp_path):
    path = cubic_record(tmp_path / "cubic.txt", -40.0)
    assert_cli_error(run_measure(path, "--window", "150n"), "even whole number")


def test_missing_file(tmp_path):
    assert_cli_error(run_measure(tmp_path / "absent.txt"), "no such file")


def test_garbled_record():
    assert_cli_error(run_measure(CASES / "two_tone_garbled.txt"), "is not a number")


def test_record_without_output():
    assert_cli_error(run_measure(CASES / "two_tone_no_out.txt"), "no vector v(out)")


def test_empty_record():
    assert_cli_error(run_measure(CASES / "empty.txt"), "empty file")


# The bench deck against the measurement

def test_deck_record_covers_the_window():
    deck = (ROOT / twotone.DECK).read_text()
    fields = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", deck, re.MULTILINE).groups()
    step, stop, start, largest = map(parse_value, fields)
    assert largest == step == twotone.STEP
    assert stop - twotone.SETTLE == pytest.approx(twotone.WINDOW)
    assert start < twotone.SETTLE
    assert step * max(twotone.frequencies()["floor"]) * twotone.POINTS_PER_PERIOD <= 1
    assert f"wrdata {twotone.RECORD} v(emf) v(out)" in deck
    assert "set num_threads=1" in deck


# Driver

LINE = ("two_tone tt pin_dbm=-41.0: pin_dbm=-41, fund_dbm=-21.575, im3_dbm=-77.877, gain_db=19.425, "
        "iip3_dbm=-12.849, iip3_lower_dbm=-12.712, iip3_upper_dbm=-12.978, floor_dbm=-142.78")


def test_figures_line_read():
    figures = twotone.parse_figures("Configured netlists\n" + LINE + "\nNot a sign-off.\n",
                                    "two_tone", "run")
    assert figures["im3_dbm"] == -77.877
    assert set(figures) == set(twotone.FIGURES)


def test_shortened_figures_line():
    text = "model tt: gain_db=19.2, iip3_dbm=-9.6552, iip3_m1_dbm=1.8766, m1_gm_ms=44.25 and 5 more"
    figures = twotone.parse_figures(text, "model", "model")
    assert figures == {"gain_db": 19.2, "iip3_dbm": -9.6552, "iip3_m1_dbm": 1.8766, "m1_gm_ms": 44.25}


def test_figures_line_with_spaced_items():
    figures = twotone.parse_figures("model tt: gain_db = 19.1, iip3_dbm = -9.5", "model", "model")
    assert figures == {"gain_db": 19.1, "iip3_dbm": -9.5}


@pytest.mark.parametrize("text, message", [
    ("two_tone tt pin_dbm=-41.0: no line 'name = number' was printed", "cannot read"),
    (LINE.replace("im3_dbm=-77.877", "im3_dbm=-77.8.7"), "is not a number"),
    (LINE.replace("-142.78", "nan"), "floor_dbm is nan"),
    ("SIGNOFF ERROR: unknown bench", "0 lines of figures"),
    (LINE + "\n" + LINE, "2 lines of figures"),
])
def test_garbled_figures_line_refused(text, message):
    with pytest.raises(TwoToneError, match=message):
        twotone.parse_figures(text, "two_tone", "run")


def test_level_checks():
    figures = twotone.parse_figures(LINE, "two_tone", "run")
    twotone.check_level(-41.0, figures)
    with pytest.raises(TwoToneError, match="source gave"):
        twotone.check_level(-36.0, figures)
    with pytest.raises(TwoToneError, match="above the floor"):
        twotone.check_level(-41.0, {**figures, "floor_dbm": -90.0})
    missing = dict(figures)
    del missing["iip3_dbm"]
    with pytest.raises(TwoToneError, match="no iip3_dbm"):
        twotone.check_level(-41.0, missing)


@pytest.mark.parametrize("fund_slope, im3_slope, message", [
    (0.7, 3.0, "fundamental's slope"),
    (1.0, 3.7, "IM3 slope"),
    (1.0, 2.2, "IM3 slope"),
])
def test_slopes_out_of_range_refused(fund_slope, im3_slope, message):
    levels = [{"pin_dbm": pin, "fund_dbm": fund_slope * pin, "im3_dbm": im3_slope * pin}
              for pin in (-41, -36, -31)]
    with pytest.raises(TwoToneError, match=message):
        twotone.fit(levels)


def test_fit_needs_three_levels():
    with pytest.raises(TwoToneError, match="at least three"):
        twotone.fit([cubic_figures(-45.0), cubic_figures(-40.0)])


def test_scratch_config(tmp_path, monkeypatch):
    monkeypatch.setattr(twotone, "WORK", tmp_path)
    with open(twotone.scratch_config(), "rb") as handle:
        config = tomllib.load(handle)
    assert config["name"] == "lna_two_tone"
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["two_tone"]["deck"] == twotone.DECK
    assert "measure $SIGNOFF_DIR/two_tone.txt --window 2e-07" in benches["two_tone"]["post"]
    assert set(benches) - {"two_tone"} <= {bench["name"] for bench in
                                            tomllib.loads(twotone.CONFIG.read_text())["bench"]}


MODEL_LINE = ("model tt: gain_db=19.1, nf_db=3.4, iip3_dbm=-9.8, iip3_m1_dbm=1.9, "
              "iip3_buffer_dbm=-9.9, m1_gm_ms=44.25 and 5 more")


def fake_signoff(model_line=MODEL_LINE, model_code=0,
                 run_line=None):
    """Stands in for signoff: two-tone runs from the cubic, then the model bench."""
    calls = []

    def signoff(arguments):
        calls.append(arguments)
        if arguments[2] == "model":
            return model_code, model_line + "\nNot a sign-off.\n"
        level = float(arguments[arguments.index("--at") + 1].split("=")[1])
        figures = cubic_figures(level)
        line = run_line or (f"two_tone tt pin_dbm={level}: "
                            + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()))
        return 0, "Configured netlists\n" + line + "\n"

    return signoff, calls


@pytest.fixture
def driver(tmp_path, monkeypatch):
    monkeypatch.setattr(twotone, "WORK", tmp_path / "work")
    monkeypatch.setattr(twotone, "REPORT", tmp_path / "linearity.rst")
    return tmp_path / "linearity.rst"


def test_report_written_with_the_model_figure(driver, monkeypatch, capsys):
    signoff, calls = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    assert twotone.main(["--levels", "-60", "-55", "-50"]) == 0

    text = driver.read_text()
    lines = text.splitlines()
    assert lines[0] == ".. Generated by veetra/twotone.py (make two-tone); do not edit."
    assert "signoff sim build/two_tone/lna_two_tone.toml two_tone --corner tt --at pin_dbm=LEVEL" in text
    assert "-60.0" in text and "-55.0" in text and "-50.0" in text
    fitted = re.search(r"cross at an input of (\S+) dBm", text.replace("\n", " "))
    assert float(fitted.group(1)) == pytest.approx(IIP3_DBM, abs=0.05)
    rows = dict(match.groups() for match in
                map(re.compile(r"^(model|transient less model) {2,}(\S+)$").match, lines) if match)
    assert rows["model"] == "-9.80"
    assert "model, M1 alone            1.90" in lines
    assert "model, follower M3 alone   -9.90" in lines
    assert "products of M1 and the follower M3" in " ".join(text.split())
    assert float(rows["transient less model"]) == pytest.approx(IIP3_DBM + 9.8, abs=0.05)
    assert "agree within 0.5 dB" in text

    levels = sorted(call[call.index("--at") + 1] for call in calls if call[2] == "two_tone")
    assert levels == ["pin_dbm=-50", "pin_dbm=-55", "pin_dbm=-60"]
    assert all(call[-2:] == ["-j", "1"] for call in calls)
    assert "fitted IIP3" in capsys.readouterr().out


def test_report_says_which_side_the_transient_lies(driver, monkeypatch):
    signoff, _ = fake_signoff(model_line="model tt: iip3_dbm=-6.0")
    monkeypatch.setattr(twotone, "signoff", signoff)
    twotone.main(["--levels", "-60", "-55", "-50"])
    text = " ".join(driver.read_text().split())
    assert "the transient reads 4.0 dB below the model" in text


@pytest.mark.parametrize("options, message", [
    ({"model_code": 1, "model_line": "SIGNOFF ERROR: bench model: No module named veetra.model_bench"},
     "model bench at tt: signoff exited 1"),
    ({"model_line": "model tt: gain_db=19.1, nf_db=3.4"}, "no iip3_dbm"),
    ({"model_line": "model tt: gain_db=19.1, nf_db=3.4 and 9 more"}, "no iip3_dbm"),
    ({"model_line": "model tt: gain_db=19.1, iip3_dbm=-9.8 and more"}, "cannot read"),
    ({"run_line": "two_tone tt: no line 'name = number' was printed"}, "cannot read"),
])
def test_failure_leaves_no_report(driver, monkeypatch, capsys, options, message):
    signoff, _ = fake_signoff(**options)
    monkeypatch.setattr(twotone, "signoff", signoff)
    with pytest.raises(SystemExit) as stop:
        twotone.main(["--levels", "-60", "-55", "-50"])
    assert stop.value.code == 1
    assert message in capsys.readouterr().err
    assert not driver.exists()


def test_failed_run_leaves_no_report(driver, monkeypatch, capsys):
    monkeypatch.setattr(twotone, "signoff", lambda arguments: (1, "SIGNOFF ERROR: deck failed"))
    with pytest.raises(SystemExit) as stop:
        twotone.main([])
    assert stop.value.code == 1
    assert "signoff exited 1 (SIGNOFF ERROR: deck failed)" in capsys.readouterr().err
    assert not driver.exists()
