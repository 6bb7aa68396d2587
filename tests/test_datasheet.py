import json
import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from veetra import datasheet, plots
from veetra.datasheet import DatasheetError, MissingInput, Row

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

CORNERS = ["tt", "ss_cold", "ff_hot"]
NF = dict(figure="noise.nf_db", maximum=5, unit="dB")
GAIN = dict(figure="ac.gain_db", minimum=12, unit="dB")


def summary_of(name, row, places=CORNERS, case="datasheet_values.csv"):
    values = datasheet.read_values(CASES / case)
    return datasheet.summarize(row, values.get(name, []), places, case)


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# Worst corner and margin

@pytest.mark.parametrize("name, corner", [("nf_rising", "ff_hot"), ("nf_falling", "tt")])
def test_max_row_takes_the_largest_value(name, corner):
    summary = summary_of(name, Row(name, **NF))
    assert summary.worst == 4.75
    assert summary.where == corner
    assert summary.margin == 0.25
    assert summary.count == 3
    assert sorted(summary.cells.values()) == ["3.5", "4.25", "4.75"]
    assert summary.cells[corner] == "4.75"


@pytest.mark.parametrize("name, corner", [("gain_rising", "tt"), ("gain_falling", "ff_hot")])
def test_min_row_takes_the_smallest_value(name, corner):
    summary = summary_of(name, Row(name, **GAIN))
    assert summary.worst == 12.5
    assert summary.where == corner
    assert summary.margin == 0.5


def test_missed_row_has_a_negative_margin():
    summary = summary_of("nf_rising", Row("nf_rising", figure="noise.nf_db", maximum=4.5, unit="dB"))
    assert summary.margin == -0.25


def test_mismatch_row_gives_its_worst_sample_and_count():
    row = Row("s11_mismatch", figure="ac.s11_db", maximum=-7, unit="dB", samples=3)
    summary = summary_of("s11_mismatch", row, ["tt"])
    assert (summary.worst, summary.where, summary.count) == (-9.5, "tt sample 2", 3)
    assert summary.margin == 2.5
    assert summary.cells == {"tt": "-9.5 (3)"}


def test_statistic_row_is_printed_as_is():
    row = Row("stage_spread", figure="supply.stage_ma", samples=3, statistic="sigma/mean",
              stretch=True)
    summary = summary_of("stage_spread", row, ["tt"])
    assert summary.worst == 0.0625
    assert summary.margin is None
    assert summary.cells == {"tt": "0.0625 (sigma/mean, 3)"}


# Failures

def test_missing_corner_fails():
    with pytest.raises(DatasheetError, match="no value at ss_cold"):
        summary_of("nf_rising", Row("nf_rising", **NF), case="datasheet_values_missing_corner.csv")


def test_corner_outside_the_row_fails():
    with pytest.raises(DatasheetError, match="not ss_cold"):
        summary_of("nf_rising", Row("nf_rising", **NF), ["tt", "ff_hot"])


def test_missing_sample_fails():
    row = Row("s11_mismatch", figure="ac.s11_db", maximum=-7, unit="dB", samples=4)
    with pytest.raises(DatasheetError, match="expected 1 to 4"):
        summary_of("s11_mismatch", row, ["tt"])


def test_wrong_unit_fails():
    with pytest.raises(DatasheetError, match="the configuration says 'mA'"):
        summary_of("nf_rising", Row("nf_rising", figure="noise.nf_db", maximum=5, unit="mA"))


def test_row_without_values_is_missing():
    with pytest.raises(MissingInput, match="row iip3 has no value"):
        summary_of("iip3", Row("iip3", figure="model.iip3_dbm", minimum=-15, unit="dBm"))


def test_garbled_value_fails():
    with pytest.raises(DatasheetError, match=r"line 3: '4.2.5' is not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_empty_value_fails():
    with pytest.raises(DatasheetError, match="row nf_rising at ss_cold has no value"):
        datasheet.read_values(CASES / "datasheet_values_empty_value.csv")


def test_missing_values_file_fails():
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(CASES / "datasheet_no_such_values.csv")


# Bench logs

def test_log_figures_are_read_past_messages():
    figures = datasheet.read_figures(CASES / "datasheet_command.log",
                                     ["setup_slack_slow_ns", "route_violations"])
    assert figures["setup_slack_slow_ns"] == 4.1622
    assert figures["route_violations"] == 0


def test_missing_figure_fails():
    with pytest.raises(DatasheetError, match="no hold_slack_fast_ns"):
        datasheet.read_figures(CASES / "datasheet_command.log", ["hold_slack_fast_ns"])


def test_garbled_figure_fails():
    with pytest.raises(DatasheetError, match="line 2: cannot read"):
        datasheet.read_figures(CASES / "datasheet_command_garbled.log", ["hold_slack_slow_ns"])


def test_missing_log_fails():
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_figures(CASES / "datasheet_no_such.log", ["gain_db"])


def test_run_without_report_writes_nothing(tmp_path):
    out = tmp_path / "datasheet.rst"
    result = subprocess.run([sys.executable, "-m", "veetra.datasheet", "--run",
                             str(tmp_path / "no_run"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "veetra.datasheet: error:" in result.stderr
    assert "no such file" in result.stderr
    assert not out.exists()


# Plots

def test_gain_plot_is_written(tmp_path):
    curves = plots.ac_curves({"tt": CASES / "datasheet_ac.txt"})
    images = plots.render({"gain.png": plots.gain_figure(curves, 12)})
    plots.save(images, tmp_path)
    assert png_size(tmp_path / "gain.png") == (640, 400)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gain.png"]


def test_failed_input_leaves_no_plot(tmp_path):
    run = tmp_path / "run"
    for corner in ("tt", "ss_hot", "ff_hot"):
        folder = run / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_ac.txt", folder / "ac.txt")
    out = tmp_path / "plots"
    with pytest.raises(plots.PlotError, match="noise_ac.txt: no such file"):
        plots.draw(run, datasheet.CONFIG, out)
    assert not out.exists() or not list(out.iterdir())


def test_narrow_sweep_fails(tmp_path):
    lines = (CASES / "datasheet_ac.txt").read_text().splitlines()
    narrow = tmp_path / "ac.txt"
    narrow.write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.ac_curves({"tt": narrow})


# Rows at fewer corners

P1DB = dict(figure="compression.p1db_dbm", minimum=-25, unit="dBm", stretch=True,
            corners=["tt", "ss_cold"])


@pytest.mark.parametrize("name, corner", [("p1db", "ss_cold"), ("p1db_falling", "tt")])
def test_row_at_two_corners_takes_the_lower_value(name, corner):
    summary = summary_of(name, Row(name, **P1DB), ["tt", "ss_cold"],
                         case="datasheet_values_two_corners.csv")
    assert (summary.worst, summary.where) == (-21.4, corner)
    assert summary.margin == pytest.approx(3.6)
    assert sorted(summary.cells) == ["ss_cold", "tt"]


def test_compression_row_is_judged_at_its_own_corners():
    config = datasheet.load_config(datasheet.CONFIG)
    row = config.row("p1db")
    assert row.stretch and row.unit == "dBm"
    assert config.places(row) == ["tt", "ss_cold"]


# The whole sheet

def whole_sheet(tmp_path):
    """A partial datasheet of the project's configuration from a run that holds only p1db."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values_two_corners.csv", run / "spec" / "values.csv")
    values = (run / "spec" / "values.csv").read_text().splitlines()
    (run / "spec" / "values.csv").write_text("\n".join(values[:3]) + "\n")
    report = run / "report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {
        "items": [], "notes": ["stretch row p1db, met: -21.4 dBm (at least -25) at ss_cold"]}}}))
    # Older than the committed plots, which the sheet checks
    os.utime(report, (0, 0))
    out = tmp_path / "datasheet.rst"
    sheet = datasheet.Datasheet(datasheet.load_config(datasheet.CONFIG), run, partial=True)
    return sheet.write(out).splitlines()


def headings(lines, mark):
    return [lines[k] for k in range(len(lines) - 1)
            if lines[k] and set(lines[k + 1]) == {mark} and len(lines[k + 1]) == len(lines[k])]


def test_sheet_closes_with_the_budget(tmp_path):
    lines = whole_sheet(tmp_path)
    sections = headings(lines, "-")
    assert sections[-2:] == ["Noise budget", "Gain budget"]
    for earlier in ("Crossings and linearity", "Plots", "Layout", "Missing from this run"):
        assert sections.index(earlier) < sections.index("Noise budget")
    assert "see Missing from this run" in lines[0]


def test_sheet_lists_the_compression_row_at_its_corners(tmp_path):
    lines = whole_sheet(tmp_path)
    header = next(line for line in lines if line.startswith("row ") and " tt " in line)
    row = next(line for line in lines if line.startswith("``p1db``") and "dBm" in line)
    columns = [header.index(corner) for corner in ("tt", "ss_cold", "ss_hot")]
    assert row[columns[0]:].split()[0] == "-18.9"
    assert row[columns[1]:].split()[0] == "-21.4"
    assert row[columns[2]:columns[2] + 6].strip() == ""
    assert "printed only, met" in row


# Spread of a current over the corners

def spread_of(values):
    row = Row("stage_current", figure="supply.stage_ma", maximum=2.8, unit="mA")
    return datasheet.corner_spread(datasheet.Summary(row, {}, None, "", len(values), values=values))


def test_corner_spread_is_largest_over_least_in_either_order():
    ratio, largest, least = spread_of({"tt": 2.6, "ff_hot": 2.75, "ss_cold": 2.5})
    assert (ratio, largest, least) == (pytest.approx(1.1), "ff_hot", "ss_cold")
    ratio, largest, least = spread_of({"ss_cold": 2.75, "tt": 2.6, "ff_hot": 2.5})
    assert (ratio, largest, least) == (pytest.approx(1.1), "ss_cold", "ff_hot")


def test_corner_spread_needs_two_positive_values():
    with pytest.raises(DatasheetError, match="a spread needs two"):
        spread_of({"tt": 2.6})
    with pytest.raises(DatasheetError, match="not a current"):
        spread_of({"tt": 2.6, "ff_hot": 0.0})


# One .meas result of a deck's log

def test_measure_read_from_its_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                   "out_pd_v            =  1.391997e+00 from=  9.500000e-06 to=  1.000000e-05\n"
                   "idd                 =  -3.3e-03 from=  5.0e-06 to=  6.0e-06\n")
    assert datasheet.read_measure(log, "out_pd_v") == pytest.approx(1.391997)
    assert datasheet.read_measure(log, "idd") == pytest.approx(-3.3e-3)


def test_measure_missing_twice_or_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_pd_v = 1.39 from= 0 to= 1\nout_pd_v = 1.40 from= 0 to= 1\nidd = failed\n")
    with pytest.raises(DatasheetError, match="2 results for out_pd_v"):
        datasheet.read_measure(log, "out_pd_v")
    with pytest.raises(DatasheetError, match="0 results for ipd"):
        datasheet.read_measure(log, "ipd")
    with pytest.raises(DatasheetError):
        datasheet.read_measure(log, "idd")
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_measure(tmp_path / "absent.log", "idd")


# The wake row's final window

WAKE_DECK = """* wake deck
Vwake wake_source 0 pwl(0 0 81n 0 82n {vddd})
.control
tran 20p 1.9u 0 20p
.endc
"""


def wake_deck(tmp_path, monkeypatch, text):
    path = tmp_path / "wake.sp"
    path.write_text(text)
    monkeypatch.setattr(datasheet, "WAKE_BENCH", path)


def test_final_window_ends_with_the_run(tmp_path, monkeypatch):
    wake_deck(tmp_path, monkeypatch, WAKE_DECK)
    start, end = datasheet.wake_final_us()
    assert start == pytest.approx(1.7185)
    assert end == pytest.approx(1.8185)


def test_deck_without_a_tran_line_fails(tmp_path, monkeypatch):
    wake_deck(tmp_path, monkeypatch, WAKE_DECK.replace("tran 20p 1.9u 0 20p\n", ""))
    with pytest.raises(DatasheetError, match="no tran line"):
        datasheet.wake_final_us()


def test_wake_row_names_its_final_window(tmp_path, monkeypatch):
    wake_deck(tmp_path, monkeypatch, WAKE_DECK)
    wake = Row("wake", "wake.wake_us", maximum=1.5, unit="us",
               about="enable to output amplitude within 1 dB of final")
    stretch = Row("wake_stretch", "wake.wake_us", maximum=0.5, unit="us", stretch=True)
    config = datasheet.Config(tmp_path, [], [wake, stretch], [], [], [])
    assert datasheet.measured(wake, config).endswith(
        "Final is the mean amplitude 1.72 to 1.82 us after the wake edge, while out is still rising")
    assert datasheet.measured(stretch, config) == "as wake"
