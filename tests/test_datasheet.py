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
