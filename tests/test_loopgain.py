import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from veetra import loopgain
from veetra.loopgain import LoopGainError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FREQ = np.logspace(3, 10, 141)


def two_pole(freq, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * np.asarray(freq)
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def two_pole_figures(dc_gain, first_pole, second_pole):
    """Unity-gain frequency and phase margin of a two-pole loop, solved directly."""
    fu = brentq(lambda f: abs(two_pole(f, dc_gain, first_pole, second_pole)) - 1,
                1e-3 * first_pole, 1e3 * dc_gain * first_pole, xtol=1e-6, rtol=1e-14)
    pm = 180 - math.degrees(math.atan(fu / first_pole) + math.atan(fu / second_pole))
    return fu, pm


def injections(forward, z_driver, z_load):
    """What the two runs measure at a break between a driver and a load.

    The driver is a Thevenin source -forward * v_load behind z_driver and the
    load is z_load to ground, so the true loop gain is
    forward * z_load / (z_driver + z_load). The series source is 1 V in the
    first run, and the second run injects 1 A into the driver's node.
    """
    ratio = z_driver / z_load
    v_load = 1 / (1 + forward + ratio)
    v_driver = v_load - 1
    node = 1 / (1 / z_load + (1 + forward) / z_driver)
    i_load = node / z_load
    i_driver = -(1 + forward) * node / z_driver
    return v_load, v_driver, i_load, i_driver


def loaded_two_pole(freq, dc_gain=100.0, first_pole=1e6, resistance=1e3, capacitance=1e-12):
    """A one-pole forward gain whose second pole comes only from loading at the break."""
    s = 2j * np.pi * freq
    forward = dc_gain / (1 + s / (2 * np.pi * first_pole))
    z_driver = np.full_like(s, resistance)
    z_load = 1 / (s * capacitance)
    second_pole = 1 / (2 * np.pi * resistance * capacitance)
    return injections(forward, z_driver, z_load), second_pole


# Loop gain formula

def test_double_injection_recovers_loaded_loop():
    measured, second_pole = loaded_two_pole(FREQ)
    expected = two_pole(FREQ, 100.0, 1e6, second_pole)
    assert np.allclose(loopgain.loop_gain(*measured), expected, rtol=1e-9, atol=0)


def test_figures_of_two_pole_loop():
    measured, second_pole = loaded_two_pole(FREQ)
    fu, pm = two_pole_figures(100.0, 1e6, second_pole)
    figures = loopgain.loop_figures(FREQ, loopgain.loop_gain(*measured))
    assert figures["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["fu_hz"] == pytest.approx(fu, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.3)


def test_current_direction_matters():
    # Taking the return current into the driver instead of out of it is the slip to catch
    measured, second_pole = loaded_two_pole(FREQ)
    v_load, v_driver, i_load, i_driver = measured
    _, pm = two_pole_figures(100.0, 1e6, second_pole)
    wrong = loopgain.loop_gain(v_load, v_driver, i_load, -i_driver)
    assert not np.allclose(wrong, two_pole(FREQ, 100.0, 1e6, second_pole), rtol=0.05, atol=0)
    try:
        wrong_pm = loopgain.loop_figures(FREQ, wrong)["pm_deg"]
    except LoopGainError:
        return
    assert abs(wrong_pm - pm) > 10


def test_least_margin_over_several_crossings():
    # A resonance at 3 GHz lifts |T| above 1 again where the phase lag is larger
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * 3e9
    loop = two_pole(FREQ, 100.0, 3e5, 1e9) * (1 + 1000 * (s * w0 / 20) / (s ** 2 + s * w0 / 20 + w0 ** 2))
    assert np.count_nonzero((abs(loop[:-1]) >= 1) & (abs(loop[1:]) < 1)) == 2
    below = FREQ < 1e9
    first = loopgain.loop_figures(FREQ[below], loop[below])
    both = loopgain.loop_figures(FREQ, loop)
    assert both["fu_hz"] == pytest.approx(first["fu_hz"])
    assert both["pm_deg"] < first["pm_deg"] - 10


def test_no_unity_crossing_fails():
    loop = two_pole(FREQ, 1e6, 1e3, 1e12)
    with pytest.raises(LoopGainError, match="never falls through 1"):
        loopgain.loop_figures(FREQ[:40], loop[:40])


def test_dc_gain_below_one_fails():
    with pytest.raises(LoopGainError, match="DC loop gain"):
        loopgain.loop_figures(FREQ, two_pole(FREQ, 0.5, 1e6, 1e9))


def test_positive_feedback_fails():
    with pytest.raises(LoopGainError, match="not negative feedback"):
        loopgain.loop_figures(FREQ, -two_pole(FREQ, 100.0, 1e6, 1e9))


def test_bad_vectors_fail():
    loop = two_pole(FREQ, 100.0, 1e6, 1e9)
    with pytest.raises(LoopGainError):
        loopgain.loop_figures(FREQ[:-1], loop)
    with pytest.raises(LoopGainError):
        loopgain.loop_figures(FREQ[::-1], loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(LoopGainError):
        loopgain.loop_figures(FREQ, broken)
    with pytest.raises(LoopGainError):
        loopgain.loop_gain(np.zeros(3), np.ones(3), np.ones(3), np.ones(3))


# Known loop in ngspice

def run_case(deck, folder):
    loopgain.run_ngspice(CASES / deck, folder)


def test_ngspice_two_pole_loop(tmp_path):
    run_case("loopgain_two_pole.sp", tmp_path)
    freq, loop = loopgain.measured_loop(tmp_path / "loopgain_voltage.txt",
                                        tmp_path / "loopgain_current.txt", "x_loop", "x", "i(vbrk)")

    # values of the deck
    gm, r1, c1, ro, cin = 1e-3, 1e9, 15.9155e-12, 1e3, 15.9155e-12
    first_pole = 1 / (2 * math.pi * r1 * c1)
    second_pole = 1 / (2 * math.pi * ro * cin)
    assert np.allclose(loop, two_pole(freq, gm * r1, first_pole, second_pole), rtol=1e-3, atol=0)

    fu, pm = two_pole_figures(gm * r1, first_pole, second_pole)
    assert fu == pytest.approx(7.86e6, rel=0.002)
    assert pm == pytest.approx(51.8, abs=0.1)
    figures = loopgain.loop_figures(freq, loop)
    assert figures["fu_hz"] == pytest.approx(fu, rel=0.002)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)


def test_ngspice_refused_deck_fails(tmp_path):
    with pytest.raises(LoopGainError, match="unknown subckt"):
        run_case("loopgain_broken.sp", tmp_path)


def test_ngspice_error_in_control_fails(tmp_path):
    with pytest.raises(LoopGainError, match="no such vector"):
        run_case("loopgain_missing_vector.sp", tmp_path)


def test_log_markers():
    loopgain.check_log("Doing analysis at TEMP = 25\nNo. of Data Rows : 141\n", "run")
    for line in ("Error: no such vector v(q)", "doAnalyses: TRAN:  Timestep too small",
                 "stdin: error: bad line"):
        with pytest.raises(LoopGainError):
            loopgain.check_log(f"Circuit: test\n{line}\n", "run")


# wrdata files

def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopGainError, match="no such file"):
        loopgain.read_wrdata(tmp_path / "absent.txt")


def test_garbled_field_fails():
    with pytest.raises(LoopGainError, match="not a number"):
        loopgain.read_wrdata(CASES / "loopgain_garbled.txt")


def test_real_column_fails():
    with pytest.raises(LoopGainError, match="is real"):
        loopgain.read_wrdata(CASES / "loopgain_real_column.txt")


def test_header_only_and_empty_fail(tmp_path):
    header = tmp_path / "header.txt"
    header.write_text(" frequency v(x) v(x)\n")
    with pytest.raises(LoopGainError, match="no data rows"):
        loopgain.read_wrdata(header)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(LoopGainError, match="empty"):
        loopgain.read_wrdata(empty)


def test_missing_vector_fails(tmp_path):
    voltage = tmp_path / "voltage.txt"
    voltage.write_text(" frequency v(x_loop) v(x_loop)\n 1e3 1 0\n 1e4 1 0\n")
    current = tmp_path / "current.txt"
    current.write_text(" frequency i(vbrk) i(vbrk)\n 1e3 1 0\n 1e4 1 0\n")
    with pytest.raises(LoopGainError, match=r"no vector v\(x\)"):
        loopgain.measured_loop(voltage, current, "x_loop", "x", "i(vbrk)")


# Netlist rewrite

def bias_case():
    return (CASES / "loopgain_bias.spice").read_text()


def test_break_goes_on_follower_gate():
    text = loopgain.insert_break(bias_case())
    lines = text.splitlines()
    bias = lines[lines.index(".subckt lna_bias iref vb vg vbs vcas en vdda vssa"):]
    bias = bias[:bias.index(".ends") + 1]
    assert "XXMf vdda x_loop vb vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4" in bias
    assert bias[-3:] == ["Vbrk x_loop x dc 0 ac 0", "Ibrk 0 x dc 0 ac 0", ".ends"]

    # every other device keeps its nets, the decoy cell too
    assert "XXMx vb x d1r vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1" in lines
    assert "XXMsw x enb iref vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1" in lines
    assert "XXMf vdda x vb vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4" in lines
    assert text.count("x_loop") == 2



def test_break_goes_where_the_gate_line_leaves_x():
    # The follower's gate sits behind an estimate, so the estimate's x end
    # moves onto the break and the fingers keep their own node
    text = loopgain.insert_break((CASES / "loopgain_bias_estimated.spice").read_text())
    lines = text.splitlines()
    assert "Rmf_x x_loop x_mf 20 tc1=0.000514" in lines
    assert "XXMf vdda_mf x_mf vb vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4" in lines
    assert "XXMx vb x d1r vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1" in lines
    assert lines[-3:-1] == ["Vbrk x_loop x dc 0 ac 0", "Ibrk 0 x dc 0 ac 0"]
    assert text.count("x_loop") == 2

def test_follower_with_quoted_junction_formulas():
    # xschem writes the kit's junction formulas as quoted expressions with spaces
    quoted = ("XMf vdda x vb vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 "
              "ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1")
    text = bias_case().replace("XXMf vdda x vb vssa sky130_fd_pr__nfet_01v8_lvt\n+ L=0.5 W=40 nf=4", quoted)
    assert quoted in text
    assert "XMf vdda x_loop vb vssa" in loopgain.insert_break(text)


def test_no_follower_fails():
    text = bias_case().replace("XXMf vdda x vb", "XXMf vdda x d1r")
    with pytest.raises(LoopGainError, match="no device with gate x between vdda and vb, found none"):
        loopgain.insert_break(text)


def test_every_follower_finger_moves():
    # extracted fingers, the second with drain and source swapped
    text = bias_case().replace("XXMpx x enb vssa", "X7 vb x vdda vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5\n"
                               "XXMpx x enb vssa")
    broken = loopgain.insert_break(text)
    assert "X7 vb x_loop vdda vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5" in broken
    assert "XXMf vdda x_loop vb vssa" in broken
    assert "XXMpx x enb vssa" in broken


def test_missing_cell_fails():
    text = bias_case().replace(".subckt lna_bias", ".subckt lna_other")
    with pytest.raises(LoopGainError, match="0 definitions of lna_bias"):
        loopgain.insert_break(text)
    with pytest.raises(LoopGainError, match="no .ends"):
        loopgain.insert_break(".subckt lna_bias vb vdda vssa\nXXMf vdda x vb vssa nfet\n")


# Bench

def fake_root(tmp_path):
    (tmp_path / "spice").mkdir(parents=True)
    (tmp_path / "spice" / "lna.spice").write_text("* top\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "iref_source.spice").write_text(
        "* reference\n.subckt iref_source iref vdda vref\n.ends iref_source\n")
    return tmp_path


def test_deck_feeds_the_reference_source(tmp_path):
    root = fake_root(tmp_path)
    deck = loopgain.bench_deck(Path("/h.spice"), Path("/n.spice"), root, 1.62, "ss_cold")
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert "xiref iref vdda vref iref_source" in lines
    assert "Vref vref 0 {vdd}" in lines
    assert "alter @vfc[dc] = 1.62" in lines and "alter @vfc[dc] = 0" in lines
    assert lines.count("set num_threads=1") == 1


def run_bench(tmp_path, netlist_text, **overrides):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8 vddd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    env.update(overrides)
    env = {name: value for name, value in env.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "veetra.loopgain"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def assert_one_line_error(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("veetra.loopgain: error:") and message in lines[0]


def test_cli_without_follower_fails(tmp_path):
    text = bias_case().replace("XXMf vdda x vb", "XXMf vdda x d1r")
    assert_one_line_error(run_bench(tmp_path, text), "found none")


def test_cli_missing_inputs_fail(tmp_path):
    assert_one_line_error(run_bench(tmp_path, bias_case(), SIGNOFF_NETLIST=None),
                          "SIGNOFF_NETLIST is not set")
    assert_one_line_error(run_bench(tmp_path, bias_case(), SIGNOFF_NETLIST=str(tmp_path / "absent")),
                          "no such file")
    assert_one_line_error(run_bench(tmp_path, bias_case(), SIGNOFF_VDD="high"), "SIGNOFF_VDD")


def test_cli_simulation_failure_fails(tmp_path):
    # The header has no models and the netlist only a cut-down lna_bias, so ngspice must refuse
    result = run_bench(tmp_path, bias_case())
    assert_one_line_error(result, "ngspice on loopgain.sp")
    assert not list((tmp_path / "run").glob("loop_*.txt"))
