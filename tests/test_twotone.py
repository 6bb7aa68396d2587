import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import cli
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


def time_grid(span=210e-9, step=STEP, start=190e-9):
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


def assert_cli_error(result, message):
    cli.assert_cli_error(result, "veetra.twotone", message)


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
    values = cli.printed(run_measure(cubic_record(tmp_path / "cubic.txt", -45.0), "--window", "200n"))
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
    (0.9, 3.0, "fundamental's slope of 0.9 is outside its expected range of 0.95 to 1.05"),
    (1.1, 3.0, "fundamental's slope of 1.1 is outside"),
    (1.0, 3.36, "IM3 slope of 3.36 is outside its expected range of 2.8 to 3.2"),
    (1.0, 2.6, "IM3 slope of 2.6 is outside"),
])
def test_slopes_out_of_range_noted(fund_slope, im3_slope, message):
    levels = [{"pin_dbm": pin, "fund_dbm": fund_slope * pin, "im3_dbm": im3_slope * pin - 20}
              for pin in (-41, -36, -31)]
    fitted = twotone.fit(levels)
    assert fitted["fund_slope"] == pytest.approx(fund_slope)
    assert fitted["im3_slope"] == pytest.approx(im3_slope)
    notes = twotone.slope_notes(fitted)
    assert len(notes) == 1 and message in notes[0]


def test_slope_just_outside_reads_as_outside():
    levels = [{"pin_dbm": pin, "fund_dbm": 0.9497 * pin, "im3_dbm": 3.0 * pin} for pin in (-41, -36, -31)]
    assert "slope of 0.9497 is outside" in twotone.slope_notes(twotone.fit(levels))[0]


def test_slopes_in_range_give_no_note():
    assert twotone.slope_notes(twotone.fit([cubic_figures(level) for level in (-60, -55, -50)])) == []


def test_fit_needs_three_levels():
    with pytest.raises(TwoToneError, match="at least three"):
        twotone.fit([cubic_figures(-45.0), cubic_figures(-40.0)])


def test_parallel_lines_refused():
    levels = [{"pin_dbm": pin, "fund_dbm": pin, "im3_dbm": pin - 60} for pin in (-41, -36, -31)]
    with pytest.raises(TwoToneError, match="do not cross"):
        twotone.fit(levels)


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


def test_default_corners_are_in_the_configuration():
    assert set(twotone.CORNERS) <= set(twotone.known_corners())
    assert set(twotone.LEVELS_DBM) == set(twotone.CORNERS)


MODEL_IIP3 = {"tt": -9.8, "ss_cold": -13.1}


def model_line(corner):
    return (f"model {corner}: gain_db=19.1, nf_db=3.4, iip3_dbm={MODEL_IIP3[corner]}, "
            f"iip3_m1_dbm=1.9, iip3_buffer_dbm=-9.9, m1_gm_ms=44.25 and 5 more")


def fake_signoff(model_lines=None, model_code=0, run_line=None, figures=cubic_figures):
    """Stands in for signoff: two-tone runs from the cubic, and the model bench."""
    calls = []

    def signoff(arguments):
        calls.append(arguments)
        corner = arguments[arguments.index("--corner") + 1]
        if arguments[2] == "model":
            line = (model_lines or {}).get(corner, model_line(corner))
            return model_code, line + "\nNot a sign-off.\n"
        level = float(arguments[arguments.index("--at") + 1].split("=")[1])
        line = run_line or (f"two_tone {corner} pin_dbm={level}: "
                            + ", ".join(f"{name}={value:.5g}" for name, value in figures(level).items()))
        return 0, "Configured netlists\n" + line + "\n"

    return signoff, calls


def clipped_figures(level):
    """A response whose IM3 rises at 3.36 dB/dB and whose gain falls with level."""
    fund = level + 20 - 0.06 * (level + 46)
    im3 = 3.36 * (level + 46) - 110
    return {"pin_dbm": level, "fund_dbm": fund, "im3_dbm": im3, "gain_db": fund - level,
            "iip3_dbm": level + (fund - im3) / 2, "iip3_lower_dbm": level + (fund - im3) / 2,
            "iip3_upper_dbm": level + (fund - im3) / 2, "floor_dbm": -150.0}


def level_calls(calls, corner):
    return sorted(float(call[call.index("--at") + 1].split("=")[1]) for call in calls
                  if call[2] == "two_tone" and call[call.index("--corner") + 1] == corner)


@pytest.fixture
def driver(tmp_path, monkeypatch):
    monkeypatch.setattr(twotone, "WORK", tmp_path / "work")
    monkeypatch.setattr(twotone, "REPORT", tmp_path / "linearity.rst")
    return tmp_path / "linearity.rst"


def test_report_written_with_both_corners(driver, monkeypatch, capsys):
    signoff, calls = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    assert twotone.main(["--levels", "-60", "-55", "-50"]) == 0

    text = driver.read_text()
    lines = text.splitlines()
    flat = " ".join(text.split())
    assert lines[0] == ".. Generated by veetra/twotone.py (make two-tone); do not edit."
    assert "two_tone --corner CORNER --at pin_dbm=LEVEL" in text
    assert "model --corner CORNER --samples 0" in text
    assert "Results at tt" in lines and "Results at ss_cold" in lines
    assert lines.index("Results at tt") < lines.index("Results at ss_cold")

    fitted = re.findall(r"cross at an input of (\S+) dBm", flat)
    assert [float(value) for value in fitted] == pytest.approx([IIP3_DBM] * 2, abs=0.05)
    rows = [match.groups() for match in
            map(re.compile(r"^(model|fitted less model) {2,}(\S+)$").match, lines) if match]
    assert rows[0] == ("model", "-9.80")
    assert rows[2] == ("model", "-13.10")
    assert float(rows[1][1]) == pytest.approx(IIP3_DBM + 9.8, abs=0.05)
    assert float(rows[3][1]) == pytest.approx(IIP3_DBM + 13.1, abs=0.05)
    assert any(re.fullmatch(r"model, follower M3 alone +-9.90", line) for line in lines)
    assert "At tt the fitted crossing and the model agree within 0.5 dB" in flat
    assert "At ss_cold the fitted crossing reads 3.1 dB above the model" in flat
    assert "Both slopes lie within their expected ranges." in flat
    assert "products of M1 and the follower M3" in flat
    assert "``python3 -m veetra.twotone --levels -60 -55 -50``" in text

    assert level_calls(calls, "tt") == [-60, -55, -50]
    assert level_calls(calls, "ss_cold") == [-60, -55, -50]
    assert all(call[-2:] == ["-j", "1"] for call in calls)
    assert all(call[1].endswith("lna_two_tone.toml") for call in calls)
    out = capsys.readouterr().out
    assert "tt slopes" in out and "ss_cold slopes" in out


def test_each_corner_keeps_its_record(driver, monkeypatch):
    signoff, _ = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    twotone.main(["--levels", "-60", "-55", "-50"])
    for corner in twotone.CORNERS:
        record = twotone.read_record(corner)
        assert record["corner"] == corner
        assert [level["pin_dbm"] for level in record["levels"]] == pytest.approx([-60, -55, -50], abs=1e-6)
        assert record["model"]["iip3_dbm"] == MODEL_IIP3[corner]
        assert record["cpu_seconds"] >= 0 and record["wall_seconds"] >= 0
    assert (twotone.WORK / "ss_cold" / "figures.json").is_file()


def test_default_levels_of_each_corner(driver, monkeypatch):
    signoff, calls = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    assert twotone.main([]) == 0
    assert level_calls(calls, "tt") == list(twotone.LEVELS_DBM["tt"])
    assert level_calls(calls, "ss_cold") == list(twotone.LEVELS_DBM["ss_cold"])
    assert sum(call[2] == "model" for call in calls) == 2


def test_slope_outside_its_range_is_stated(driver, monkeypatch):
    signoff, _ = fake_signoff(figures=clipped_figures)
    monkeypatch.setattr(twotone, "signoff", signoff)
    twotone.main(["--levels", "-46", "-41", "-36", "-31", "-26"])
    flat = " ".join(driver.read_text().split())
    assert "The IM3 slope of 3.36 is outside its expected range of 2.8 to 3.2." in flat
    assert "The gain at -26 dBm is 1.20 dB below its value at -46 dBm." in flat
    assert "not a third-order intercept" in flat


def test_one_corner_reruns_and_the_other_is_read(driver, monkeypatch):
    signoff, _ = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    twotone.main(["--levels", "-60", "-55", "-50"])
    signoff, calls = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    assert twotone.main(["--corners", "tt", "--levels", "-58", "-53", "-48"]) == 0
    assert level_calls(calls, "ss_cold") == [] and level_calls(calls, "tt") == [-58, -53, -48]
    text = driver.read_text()
    assert "``python3 -m veetra.twotone --corners tt --levels -58 -53 -48``" in text
    assert "``python3 -m veetra.twotone --levels -60 -55 -50``" in text
    assert "Results at ss_cold" in text


def test_missing_record_of_the_other_corner_fails(driver, monkeypatch, capsys):
    signoff, _ = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    with pytest.raises(SystemExit) as stop:
        twotone.main(["--corners", "tt", "--levels", "-60", "-55", "-50"])
    assert stop.value.code == 1
    assert "no record of the two-tone run at ss_cold" in capsys.readouterr().err
    assert not driver.exists()


@pytest.mark.parametrize("text, message", [
    ("{", "cannot read"),
    ("[]", "not a record"),
    ('{"corner": "ss_cold"}', "no command"),
])
def test_unreadable_record_fails(driver, monkeypatch, capsys, text, message):
    signoff, _ = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    twotone.main(["--levels", "-60", "-55", "-50"])
    driver.unlink()
    (twotone.WORK / "ss_cold" / "figures.json").write_text(text)
    with pytest.raises(SystemExit):
        twotone.main(["--corners", "tt", "--levels", "-60", "-55", "-50"])
    assert message in capsys.readouterr().err
    assert not driver.exists()


@pytest.mark.parametrize("change, message", [
    (lambda data: data["levels"][1].update(im3_dbm=float("nan")), "garbled record"),
    (lambda data: data["levels"][1].pop("floor_dbm"), "garbled record"),
    (lambda data: data["levels"].pop(), "at least three"),
    (lambda data: data["model"].pop("iip3_dbm"), "no model iip3_dbm"),
    (lambda data: data.update(corner="tt"), "not ss_cold"),
    (lambda data: data.update(started="yesterday"), "garbled record"),
])
def test_garbled_record_fails(driver, monkeypatch, change, message):
    signoff, _ = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    twotone.main(["--levels", "-60", "-55", "-50"])
    path = twotone.WORK / "ss_cold" / "figures.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(TwoToneError, match=message):
        twotone.read_record("ss_cold")


def test_unknown_corner_refused(driver, monkeypatch, capsys):
    signoff, calls = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    with pytest.raises(SystemExit):
        twotone.main(["--corners", "tt", "hot_nowhere"])
    assert "no corner hot_nowhere" in capsys.readouterr().err
    assert calls == []


def test_corner_without_levels_refused(driver, monkeypatch, capsys):
    signoff, calls = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    with pytest.raises(SystemExit):
        twotone.main(["--corners", "ff_hot"])
    assert "no levels are set for ff_hot" in capsys.readouterr().err
    assert calls == []


def test_report_says_which_side_the_transient_lies(driver, monkeypatch):
    signoff, _ = fake_signoff(model_lines={"tt": "model tt: iip3_dbm=-6.0"})
    monkeypatch.setattr(twotone, "signoff", signoff)
    twotone.main(["--levels", "-60", "-55", "-50"])
    text = " ".join(driver.read_text().split())
    assert "At tt the fitted crossing reads 4.0 dB below the model" in text


@pytest.mark.parametrize("options, message", [
    ({"model_code": 1, "model_lines": {"tt": "SIGNOFF ERROR: bench model: No module named veetra.model_bench"}},
     "model bench at tt: signoff exited 1"),
    ({"model_lines": {"ss_cold": "model ss_cold: gain_db=19.1, nf_db=3.4"}}, "no iip3_dbm"),
    ({"model_lines": {"tt": "model tt: gain_db=19.1, nf_db=3.4 and 9 more"}}, "no iip3_dbm"),
    ({"model_lines": {"tt": "model tt: gain_db=19.1, iip3_dbm=-9.8 and more"}}, "cannot read"),
    ({"model_lines": {"ss_cold": "model tt: gain_db=19.1, iip3_dbm=-9.8"}}, "0 lines of figures"),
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


def test_failed_run_leaves_no_report_and_no_record(driver, monkeypatch, capsys):
    signoff, _ = fake_signoff()
    monkeypatch.setattr(twotone, "signoff", signoff)
    twotone.main(["--levels", "-60", "-55", "-50"])
    driver.unlink()
    monkeypatch.setattr(twotone, "signoff", lambda arguments: (1, "SIGNOFF ERROR: deck failed"))
    with pytest.raises(SystemExit) as stop:
        twotone.main([])
    assert stop.value.code == 1
    assert "signoff exited 1 (SIGNOFF ERROR: deck failed)" in capsys.readouterr().err
    assert not driver.exists()
    assert not (twotone.WORK / "tt" / "figures.json").exists()
    assert (twotone.WORK / "ss_cold" / "figures.json").exists()
