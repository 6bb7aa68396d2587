import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from veetra import sequencer
from veetra.sequencer import SequencerError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def read_case(name, figure="failures"):
    path = CASES / name
    return sequencer.read_figure(path.read_text(), figure, path.name)


# Log reading

def test_passing_logs():
    assert read_case("sequencer_pass.log") == 0
    assert read_case("sequencer_reset_pass.log", "reset_unknowns") == 0


def test_failures_are_counted():
    assert read_case("sequencer_failures.log") == 3


def test_missing_figure_fails():
    with pytest.raises(SequencerError, match="no line 'failures = N'"):
        read_case("sequencer_no_figure.log")
    # The main testbench's figure is no stand-in for the reset test's
    with pytest.raises(SequencerError, match="no line 'reset_unknowns = N'"):
        read_case("sequencer_pass.log", "reset_unknowns")


def test_garbled_figure_fails():
    with pytest.raises(SequencerError, match="not a count"):
        read_case("sequencer_garbled.log")
    for value in ("", "-1", "2.0", "nan", "0 0"):
        with pytest.raises(SequencerError, match="not a count"):
            sequencer.read_figure(f"failures = {value}\n", "failures", "log")


def test_cycle_limit_fails():
    with pytest.raises(SequencerError, match="still running after 20000 clock cycles"):
        read_case("sequencer_cycle_limit.log")


def test_repeated_figure_fails():
    with pytest.raises(SequencerError, match="2 lines"):
        sequencer.read_figure("failures = 0\nfailures = 4\n", "failures", "log")


def test_simulator_errors_fail():
    for line in ("FATAL: tb/lna_seq_tb.sv:70: phase 800 ps is inside the guard band",
                 "ERROR: tb/lna_seq_tb.sv:12: $readmemh: cannot open file"):
        with pytest.raises(SequencerError, match="guard band|cannot open"):
            sequencer.read_figure(f"{line}\nfailures = 0\n", "failures", "log")


# Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not on the PATH")


@needs_icarus
def test_bench_on_the_project(tmp_path):
    result = subprocess.run([sys.executable, "-m", "veetra.sequencer"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"]


@needs_icarus
def test_compile_error_fails(tmp_path):
    root = tmp_path / "project"
    for name in ("tb/lna_seq_tb.sv", "tb/lna_seq_reset_tb.sv"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    broken = (ROOT / sequencer.RTL).read_text().replace("endmodule", "")
    (root / "rtl").mkdir()
    (root / sequencer.RTL).write_text(broken)
    with pytest.raises(SequencerError, match="iverilog on lna_seq_tb exited with"):
        sequencer.run_testbench(root, tmp_path, *sequencer.TESTBENCHES[0])


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SequencerError, match="iverilog is not on the PATH"):
        sequencer.run_testbench(ROOT, tmp_path, *sequencer.TESTBENCHES[0])


def test_missing_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SequencerError, match="SIGNOFF_DIR is not set"):
        sequencer.bench(ROOT)
