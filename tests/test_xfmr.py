import math
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from veetra import xfmr
from veetra.units import parse_value

ROOT = Path(__file__).resolve().parent.parent

TYPICAL = ["--freq", "2.44e9", "--inductance", "6n", "--ratio", "0.58", "--k", "0.2",
           "--q", "10", "--tank-q", "3.2"]


def run(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "veetra.xfmr", *args], cwd=cwd,
                          capture_output=True, text=True, timeout=60)


def table_values(text):
    values = {}
    for line in text.splitlines():
        name, number = line.split(" = ")
        values[name] = float(number)
    return values


def run_ngspice(deck, cwd):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# Known answers

def test_50_ohm_winding_at_2g44():
    result = xfmr.design(2.44e9, reactance=50, ratio=1, k=0.2, q=10, tank_q=3.2)
    assert result.lp == pytest.approx(3.26e-9, abs=0.005e-9)
    assert result.rp == pytest.approx(5.0, abs=0.005)


def test_inductance_and_reactance_agree():
    by_reactance = xfmr.design(2.44e9, reactance=50, ratio=0.58, k=0.2, q=10, tank_q=3.2)
    by_inductance = xfmr.design(2.44e9, inductance=by_reactance.lp, ratio=0.58, k=0.2,
                                q=10, tank_q=3.2)
    assert by_inductance.lp == pytest.approx(by_reactance.lp, rel=1e-12)
    assert by_inductance.rs == pytest.approx(by_reactance.rs, rel=1e-12)


def test_ratio_and_mutual():
    result = xfmr.design(2.44e9, inductance=6e-9, ratio=0.58, k=0.2, q=10, tank_q=3.2)
    assert result.ls == pytest.approx(0.58**2 * 6e-9, rel=1e-12)
    assert result.ls == pytest.approx(2.0184e-9, rel=1e-4)
    assert result.mutual == pytest.approx(0.2 * math.sqrt(6e-9 * 2.0184e-9), rel=1e-9)
    assert result.mutual == pytest.approx(0.696e-9, rel=1e-3)
    omega = 2 * math.pi * 2.44e9
    assert result.rp == pytest.approx(omega * 6e-9 / 10, rel=1e-12)
    assert result.rs == pytest.approx(omega * 2.0184e-9 / 10, rel=1e-9)


def test_geometry_is_consistent():
    result = xfmr.design(2.44e9, inductance=6e-9, ratio=0.58, k=0.2, q=10, tank_q=3.2)
    for side in (result.primary, result.secondary):
        assert xfmr.wheeler_inductance(side.outer_diameter, side.turns, side.width,
                                       side.spacing) == pytest.approx(side.inductance, rel=1e-6)
        assert side.inner_diameter > 0
        assert side.dc_resistance <= side.resistance
        assert side.width >= xfmr.MET5_MIN_WIDTH
    # small shunt parasitics, well under the tank's tuning capacitance
    assert result.primary.oxide_capacitance / 2 < 0.3e-12
    assert result.interwinding_capacitance < 50e-15


def test_k_times_tank_q_limit():
    # n = 0.42 allows k*QL up to 0.7, exactly
    with pytest.raises(xfmr.DesignError, match="0.72 is above n/0.6 = 0.7;"):
        xfmr.design(2.44e9, inductance=6e-9, ratio=0.42, k=0.2, q=10, tank_q=3.6)
    accepted = xfmr.design(2.44e9, inductance=6e-9, ratio=0.42, k=0.2, q=10, tank_q=3.25)
    assert accepted.k_tank_q == pytest.approx(0.65)
    xfmr.design(2.44e9, inductance=6e-9, ratio=0.42, k=0.2, q=10, tank_q=3.5)
    # n = 0.58 allows up to 0.967
    with pytest.raises(xfmr.DesignError, match="0.99 is above n/0.6 = 0.967"):
        xfmr.design(2.44e9, inductance=6e-9, ratio=0.58, k=0.3, q=10, tank_q=3.3)
    xfmr.design(2.44e9, inductance=6e-9, ratio=0.58, k=0.3, q=10, tank_q=3.2)


@pytest.mark.parametrize("changes, message", [
    ({"freq": -2.44e9}, "frequency"),
    ({"k": 1.0}, "k must"),
    ({"k": 0.0}, "k must"),
    ({"q": 0.0}, "Q must"),
    ({"ratio": -0.58}, "ratio"),
    ({"tank_q": float("nan")}, "tank Q"),
    ({"inductance": None}, "exactly one"),
    ({"reactance": 50}, "exactly one"),
    ({"turns": 0}, "turns"),
])
def test_design_rejects(changes, message):
    arguments = dict(freq=2.44e9, inductance=6e-9, ratio=0.58, k=0.2, q=10, tank_q=3.2)
    arguments.update(changes)
    freq = arguments.pop("freq")
    with pytest.raises(xfmr.DesignError, match=message):
        xfmr.design(freq, **arguments)


@pytest.mark.parametrize("text, number", [
    ("6n", 6e-9), ("2.44G", 2.44e9), ("2.44g", 2.44e9), ("1meg", 1e6), ("10m", 10e-3),
    ("3.26e-9", 3.26e-9), (".5u", 0.5e-6), ("0.58", 0.58),
])
def test_spice_suffixes(text, number):
    assert parse_value(text) == number


@pytest.mark.parametrize("text", ["6nx", "abc", "", "nan", "inf", "1..2", "6 n", "1e999"])
def test_garbled_numbers(text):
    with pytest.raises(ValueError):
        parse_value(text)


# Command line

def test_cli_prints_table():
    result = run("--freq", "2.44G", "--reactance", "50", "--ratio", "1", "--k", "0.2",
                 "--q", "10", "--tank-q", "3.2")
    assert result.returncode == 0, result.stderr
    values = table_values(result.stdout)
    assert values["lp_nh"] == pytest.approx(3.26, abs=0.005)
    assert values["rp_ohm"] == pytest.approx(5.0, abs=0.005)
    assert values["ls_nh"] == pytest.approx(values["lp_nh"], rel=1e-6)


@pytest.mark.parametrize("changes, message", [
    ({"--tank-q": "5"}, "1 is above n/0.6 = 0.967"),
    ({"--k": "abc"}, "argument --k"),
    ({"--k": "1"}, "k must"),
    ({"--k": "-0.2"}, "k must"),
    ({"--q": "0"}, "Q must"),
    ({"--freq": "2.44GHz"}, "argument --freq"),
    ({"--freq": None}, "--freq"),
    ({"--inductance": None}, "one of the arguments --inductance --reactance is required"),
    ({"--ratio": "0"}, "ratio"),
    ({"--turns": "four"}, "argument --turns"),
])
def test_cli_rejects(changes, message):
    arguments = dict(zip(TYPICAL[::2], TYPICAL[1::2]))
    arguments.update(changes)
    words = [word for name, number in arguments.items() if number is not None
             for word in (name, number)]
    result = run(*words)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("veetra.xfmr: error:")
    assert message in lines[0]


def test_cli_rejects_both_primary_forms():
    result = run(*TYPICAL, "--reactance", "50")
    assert result.returncode != 0
    assert "not allowed with argument" in result.stderr


def test_written_model(tmp_path):
    out = tmp_path / "lna_xfmr.spice"
    result = run(*TYPICAL, "--out", str(out))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    lines = text.splitlines()

    assert lines[0].startswith("* Generated by veetra.xfmr: python3 -m veetra.xfmr ")
    assert ".subckt lna_xfmr p1 p2 s1 s2" in lines
    assert any("Dot ends are p1 and s1" in line for line in lines)

    elements = {line.split()[0]: line.split()[1:] for line in lines
                if line and not line.startswith(("*", "."))}
    assert elements["Lpri"][:2] == ["p1", "pri"]
    assert float(elements["Lpri"][2]) == pytest.approx(6e-9, rel=1e-5)
    assert float(elements["Rpri"][2]) == pytest.approx(9.19858, rel=1e-5)
    assert elements["Lsec"][:2] == ["s1", "sec"]
    assert float(elements["Lsec"][2]) == pytest.approx(2.0184e-9, rel=1e-5)
    assert float(elements["Rsec"][2]) == pytest.approx(3.0944, rel=1e-4)
    assert elements["Kxfmr"] == ["Lpri", "Lsec", "0.2"]
    assert elements["Cw1"][:2] == ["p1", "s1"]
    assert elements["Cw2"][:2] == ["p2", "s2"]
    for end in ("p1", "p2", "s1", "s2"):
        assert elements[f"Cox{end}"][0] == end
        assert elements[f"Rsub{end}"][1] == "0"
        assert elements[f"Csub{end}"][1] == "0"


def test_written_model_is_reproducible(tmp_path):
    out = tmp_path / "lna_xfmr.spice"
    assert run(*TYPICAL, "--out", str(out)).returncode == 0
    first = out.read_bytes()
    assert run(*TYPICAL, "--out", str(out)).returncode == 0
    assert out.read_bytes() == first

    # the command in the first line rebuilds the same file
    command = shlex.split(first.decode().splitlines()[0].split(": ", 1)[1])
    assert command[:3] == ["python3", "-m", "veetra.xfmr"]
    out.unlink()
    assert run(*command[3:]).returncode == 0
    assert out.read_bytes() == first


def primary_driven(tmp_path, *args, temperature=None):
    """v(p1) and v(s1) at 100 MHz with 1 A into the primary and the secondary open, as
    real and imaginary fields after the frequency, for a model built with args."""
    model = tmp_path / "lna_xfmr.spice"
    assert run(*TYPICAL, *args, "--out", str(model)).returncode == 0
    deck = tmp_path / "check.cir"
    temp = "" if temperature is None else f".temp {temperature}\n"
    deck.write_text(f"""transformer model check
.include {model}
{temp}Idrive 0 p1 dc 0 ac 1
Xxfmr p1 0 s1 0 lna_xfmr
Ropen s1 0 1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 100e6 100e6
wrdata check.txt v(p1) v(s1)
.endc
.end
""")
    run_ngspice(deck, tmp_path)
    return [float(field) for field in (tmp_path / "check.txt").read_text().splitlines()[1].split()]


def test_model_in_ngspice(tmp_path):
    """Winding impedance and dot polarity at 100 MHz, where the shunt parasitics are negligible."""
    fields = primary_driven(tmp_path)
    omega = 2 * math.pi * 100e6
    primary = complex(fields[1], fields[2])
    secondary = complex(fields[3], fields[4])
    assert primary.real == pytest.approx(2 * math.pi * 2.44e9 * 6e-9 / 10, rel=0.01)
    assert primary.imag == pytest.approx(omega * 6e-9, rel=0.01)
    # s1 leads by 90 degrees with magnitude omega*M, so the dot is at s1
    assert secondary.imag == pytest.approx(omega * 0.696e-9, rel=0.01)
    assert abs(secondary.real) < 0.01 * secondary.imag


# Windings' temperature coefficient

def winding_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.startswith(("Rpri", "Rsec"))}


def test_winding_tc1_on_both_windings(tmp_path):
    out = tmp_path / "lna_xfmr_tc.spice"
    result = run(*TYPICAL, "--winding-tc1", "3.5e-3", "--out", str(out))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    windings = winding_lines(text)
    assert windings["Rpri"][:2] == ["pri", "p2"] and windings["Rpri"][3:] == ["tc1=0.0035"]
    assert windings["Rsec"][:2] == ["sec", "s2"] and windings["Rsec"][3:] == ["tc1=0.0035"]
    assert float(windings["Rpri"][2]) == pytest.approx(9.19858, rel=1e-5)
    assert text.count("tc1=") == 2
    assert ".subckt lna_xfmr p1 p2 s1 s2" in text.splitlines()

    # the first line rebuilds it, tc and all
    command = shlex.split(text.splitlines()[0].split(": ", 1)[1])
    assert command[-4:-2] == ["--winding-tc1", "0.0035"]
    out.unlink()
    assert run(*command[3:]).returncode == 0
    assert out.read_text() == text


def test_winding_tc1_value_is_kept(tmp_path):
    out = tmp_path / "lna_xfmr_tc.spice"
    assert run(*TYPICAL, "--winding-tc1", "4m", "--out", str(out)).returncode == 0
    windings = winding_lines(out.read_text())
    assert windings["Rpri"][3:] == windings["Rsec"][3:] == ["tc1=0.004"]


def test_default_writes_no_tc(tmp_path):
    out = tmp_path / "lna_xfmr.spice"
    assert run(*TYPICAL, "--out", str(out)).returncode == 0
    text = out.read_text()
    assert "tc1" not in text and "tc2" not in text
    assert all(len(fields) == 3 for fields in winding_lines(text).values())


def test_winding_tc1_rejects_garbled_value():
    result = run(*TYPICAL, "--winding-tc1", "3.5e-3x")
    assert result.returncode != 0
    assert "argument --winding-tc1" in result.stderr


def test_winding_tc1_in_ngspice(tmp_path):
    """The primary's resistance at 85 C is 1 + 3.5e-3 * 58 times its value at tnom."""
    fields = primary_driven(tmp_path, "--winding-tc1", "3.5e-3", temperature=85)
    resistance = 2 * math.pi * 2.44e9 * 6e-9 / 10
    assert fields[1] == pytest.approx(resistance * (1 + 3.5e-3 * 58), rel=0.01)
