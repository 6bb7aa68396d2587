import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from veetra import model, model_bench
from veetra.model import GROUND, Estimate, ModelError, Network, Transistor

CASES = Path(__file__).parent / "cases"
PARAMETERS = CASES / "model_parameters_tt.txt"


def amplifier():
    return model.read_parameters(PARAMETERS)


# Linearity

def test_pure_cubic_gives_the_textbook_intercept():
    # y = x - x^3 / 3 has its intercept at A^2 = 4/3 * 3 = 4
    assert model.textbook_intercept(1.0, -1 / 3) == pytest.approx(2.0)
    assert model.textbook_intercept(1.0, 1 / 3) == pytest.approx(2.0)
    # The same cubic as a transconductor into 1 kohm, seen from the output
    load = 1e3
    assert model.intercept_emf(1.0 * load, -1 / 3 * load) == pytest.approx(2.0)


def test_intercept_scales_with_the_cubic_term():
    assert model.textbook_intercept(1.0, 0.04) == pytest.approx(model.textbook_intercept(1.0, 0.01) / 2)


def test_intercept_without_a_cubic_term_fails():
    with pytest.raises(ModelError, match="a3 is zero"):
        model.textbook_intercept(1.0, 0.0)
    with pytest.raises(ModelError, match="no third-order product"):
        model.intercept_emf(1.0, 0.0)


def test_available_power_of_one_volt_emf_into_50_ohm():
    # E^2 / (8 Rs) = 2.5 mW
    assert model.available_dbm(1.0, 50.0) == pytest.approx(10 * math.log10(2.5))


def test_effective_gm3_without_feedback_is_gm3():
    assert model.effective_gm3(0.3, 0.2, 0.0, 0.0) == 0.2


def test_effective_gm3_with_degeneration():
    # 0.2 + 2/3 * 0.01 * (2 * -10 - 20) = 0.2 - 0.26667
    assert model.effective_gm3(0.1, 0.2, -10.0, -20.0) == pytest.approx(-0.0666667, rel=1e-5)
    # Feedback at the beat counts twice, at the second harmonic once
    assert model.effective_gm3(0.1, 0.0, -10.0, 0.0) == pytest.approx(2 * model.effective_gm3(0.1, 0.0, 0.0, -10.0))


def test_amplifier_intercept_is_the_weaker_of_its_devices():
    amp = amplifier()
    both = model.iip3_dbm(amp)
    alone = [model.iip3_dbm(amp, (device,)) for device in ("m1", "m3")]
    assert both <= max(alone)
    # Without the follower's cubic term only M1 remains
    quiet = dataclasses.replace(amp, m3_gm2=0.0, m3_gm3=0.0)
    assert model.iip3_dbm(quiet) == pytest.approx(alone[0])


# Gain

def test_gm_only_stage_into_a_known_load():
    net = Network(2 * math.pi * 1e9, nodes=("gate", "drain"))
    net.resistor("gate", GROUND, 1.0)
    net.transistor("drain", "gate", GROUND, Transistor.simple(gm=20e-3))
    net.resistor("drain", GROUND, 1e3)
    voltages = net.solve({"gate": 1.0})
    assert voltages["gate"] == pytest.approx(1.0)
    assert voltages["drain"] == pytest.approx(-20.0)


def test_gm_stage_with_a_capacitive_load_rolls_off():
    omega = 2 * math.pi * 1e9
    net = Network(omega, nodes=("gate", "drain"))
    net.resistor("gate", GROUND, 1.0)
    net.transistor("drain", "gate", GROUND, Transistor.simple(gm=20e-3))
    net.resistor("drain", GROUND, 1e3)
    net.capacitor("drain", GROUND, 1 / (omega * 1e3))
    # Pole at 1 GHz: |gain| = 20 / sqrt(2)
    assert abs(net.solve({"gate": 1.0})["drain"]) == pytest.approx(20 / math.sqrt(2))


def test_transistor_from_small_signal_parts():
    device = Transistor.simple(gm=40e-3, gds=2e-3, gmb=5e-3, cgs=400e-15, cgd=100e-15)
    assert (device.gm, device.gds, device.gmb) == pytest.approx((40e-3, 2e-3, 5e-3))
    assert (device.cgs, device.cgd) == pytest.approx((400e-15, 100e-15))
    assert device.cgg == pytest.approx(500e-15)


def test_gain_budget_adds_up_to_the_gain():
    amp = amplifier()
    assert sum(model.gain_budget(amp).values()) == pytest.approx(model.gain_db(amp), abs=1e-9)


# Noise

def test_noiseless_stage_gives_zero_db():
    amp = amplifier()
    silent = {name: Transistor(getattr(amp, name).conductance, getattr(amp, name).capacitance, 0.0)
              for name in ("m1", "m2", "m3", "m4")}
    cold = dataclasses.replace(amp, temp_c=-model.KELVIN, **silent)
    assert model.nf_db(cold) == pytest.approx(0.0, abs=1e-12)


def test_noise_terms_follow_their_sources():
    amp = amplifier()
    terms = model.noise_terms(amp)
    louder = dataclasses.replace(amp, m1=Transistor(amp.m1.conductance, amp.m1.capacitance, 2 * amp.m1.noise))
    doubled = model.noise_terms(louder)
    assert doubled["m1"] == pytest.approx(2 * terms["m1"])
    assert doubled["rq"] == pytest.approx(terms["rq"])


def test_noise_shares_add_up_to_100():
    shares = model.noise_shares(amplifier())
    assert set(shares) == set(model.NOISE_BLOCKS)
    assert sum(shares.values()) == pytest.approx(100.0)


def test_resistor_noise_rises_with_temperature():
    amp = amplifier()
    hot = dataclasses.replace(amp, temp_c=85.0)
    assert model.noise_terms(hot)["rq"] / model.noise_terms(amp)["rq"] == pytest.approx(
        (85 + model.KELVIN) / (25 + model.KELVIN))


# Resistance estimates

def without_wiring_at(amp, node):
    return dataclasses.replace(amp, parasitics={pair: farads for pair, farads in amp.parasitics.items()
                                                if node not in pair})


def test_estimate_in_series_with_the_source_adds_r_over_rs():
    # In series with the source's own resistance it reaches the output as the
    # source does, so its F - 1 is R / Rs at T / T0
    amp = without_wiring_at(amplifier(), "rfin")
    moved = dataclasses.replace(amp, placement={"cc": ("rfin_x", "vg")},
                                estimates=(Estimate("rin", "rfin", "rfin_x", 5.0),))
    terms = model.noise_terms(moved)
    assert terms["rin"] == pytest.approx(5.0 / 50.0 * (25 + model.KELVIN) / model.T0, rel=1e-9)
    shares = model.noise_shares(moved)
    assert shares["estimates"] == pytest.approx(100 * terms["rin"] / sum(terms.values()))
    assert sum(shares.values()) == pytest.approx(100.0)


def test_vanishing_estimate_changes_nothing():
    amp = amplifier()
    moved = dataclasses.replace(amp, placement={"m1": ("d1", "vg_m1", "src", GROUND)},
                                estimates=(Estimate("rm1_vg", "vg", "vg_m1", 1e-6),))
    assert model.gain_db(moved) == pytest.approx(model.gain_db(amp), abs=1e-6)
    assert model.nf_db(moved) == pytest.approx(model.nf_db(amp), abs=1e-6)
    assert model.gain_budget(moved) == pytest.approx(model.gain_budget(amp), abs=1e-6)


def test_gate_estimate_raises_the_noise_figure():
    amp = amplifier()
    moved = dataclasses.replace(amp, placement={"m1": ("d1", "vg_m1", "src", GROUND)},
                                estimates=(Estimate("rm1_vg", "vg", "vg_m1", 10.0),))
    assert model.nf_db(moved) > model.nf_db(amp) + 0.05


def test_body_terminal_drives_the_drain():
    # gmb 5 mS from a body held at 1 V into 1 kohm gives -5 V
    gmb = 5e-3
    conductance = np.zeros((4, 4))
    conductance[0, 3], conductance[2, 3] = gmb, -gmb
    body = Transistor(conductance, np.zeros((4, 4)))
    assert body.terminals == 4
    net = Network(2 * math.pi * 1e9, nodes=("bulk", "drain"))
    net.resistor("bulk", GROUND, 1.0)
    net.resistor("drain", GROUND, 1e3)
    net.transistor("drain", GROUND, GROUND, body, "bulk")
    assert net.solve({"bulk": 1.0})["drain"] == pytest.approx(-5.0)


def test_body_off_ground_needs_a_body_terminal():
    amp = amplifier()
    with pytest.raises(ModelError, match="no body terminal"):
        dataclasses.replace(amp, placement={"m1": ("d1", "vg", "src", "vssa_m1")})
    with pytest.raises(ModelError, match="conductance and capacitance differ"):
        Transistor(np.zeros((4, 4)), np.zeros((3, 3)))


def test_estimates_read_back_unchanged():
    amp = amplifier()
    padded = np.zeros((4, 4))
    padded[:3, :3] = amp.m1.conductance
    padded[3, 3] = 1e-4
    capacitance = np.zeros((4, 4))
    capacitance[:3, :3] = amp.m1.capacitance
    moved = dataclasses.replace(
        amp, m1=Transistor(padded, capacitance, amp.m1.noise),
        placement={"m1": ("d1", "vg_m1", "src", "vssa_m1")},
        estimates=(Estimate("rm1_vg", "vg", "vg_m1", 8.5), Estimate("rm1_vssa", GROUND, "vssa_m1", 15.0)))
    text = model.format_parameters(moved)
    assert "node.m1 = d1 vg_m1 src vssa_m1" in text
    assert "r.rm1_vssa.gnd.vssa_m1 = 15.0" in text
    again = model.parse_parameters(text)
    assert again.placement == moved.placement
    assert again.estimates == moved.estimates
    assert model.figures(again) == pytest.approx(model.figures(moved))
    assert model.figures(moved)["share_estimates_pct"] > 0


def test_garbled_estimates_fail():
    text = PARAMETERS.read_text()
    with pytest.raises(ModelError, match="node.m9 names no device"):
        model.parse_parameters(text + "node.m9 = d1 vg src gnd\n")
    with pytest.raises(ModelError, match="does not name an estimate"):
        model.parse_parameters(text + "r.rm1_vg.vg = 8\n")
    with pytest.raises(ModelError, match="must be positive"):
        model.parse_parameters(text + "node.m1 = d1 vg_m1 src gnd\nr.rm1_vg.vg.vg_m1 = -8\n")
    with pytest.raises(ModelError, match="body terminal but lacks m1.g.gb"):
        model.parse_parameters(text + "m1.g.db = 1e-3\n")


# Parameters file

def test_parameters_read_back_unchanged():
    amp = amplifier()
    again = model.parse_parameters(model.format_parameters(amp))
    assert model.figures(again) == pytest.approx(model.figures(amp))


def test_missing_parameter_fails():
    text = "\n".join(line for line in PARAMETERS.read_text().splitlines() if not line.startswith("rq "))
    with pytest.raises(ModelError, match="missing rq"):
        model.parse_parameters(text)


def test_garbled_parameter_fails():
    text = PARAMETERS.read_text().replace("cex = ", "cex = 1.2.3e-13 # ", 1)
    with pytest.raises(ModelError, match="cex is not a number"):
        model.parse_parameters(text)


def test_parameter_given_twice_fails():
    with pytest.raises(ModelError, match="given twice"):
        model.parse_parameters(PARAMETERS.read_text() + "rq = 600\n")


def test_unknown_parameter_fails():
    with pytest.raises(ModelError, match="unknown rx"):
        model.parse_parameters(PARAMETERS.read_text() + "rx = 600\n")


def test_negative_resistance_fails():
    text = PARAMETERS.read_text().replace("rq = ", "rq = -", 1)
    with pytest.raises(ModelError, match="rq must be positive"):
        model.parse_parameters(text)


def test_wiring_between_unknown_nodes_fails():
    with pytest.raises(ModelError, match="does not name two model nodes"):
        model.parse_parameters(PARAMETERS.read_text() + "c.vg.nowhere = 1e-15\n")


def test_not_a_name_value_line_fails():
    with pytest.raises(ModelError, match="line 2: not name = value"):
        model.parse_parameters("freq = 2.44e9\nfreq 2.44e9\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.read_parameters(tmp_path / "none.txt")


def test_main_prints_figures(capsys):
    assert model.main([str(PARAMETERS)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"gain_db", "nf_db", "iip3_dbm"} <= set(printed)


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("freq = two\n")
    with pytest.raises(SystemExit) as stop:
        model.main([str(garbled)])
    assert stop.value.code == 1
    assert "freq is not a number" in capsys.readouterr().err


# Bench netlist reading

STAGE = """\
.subckt lna_stage rfin vg vcas tank src en vdda vssa
X0 vg rfin sky130_fd_pr__cap_mim_m3_1 l=28.5 w=28.5
X1 d1 vg src vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 src vg d1 vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 tank vcas d1 vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15
Cw0 d1 src 1.2e-13
Cw1 vg vdda 2f
.ends
"""

BIAS = """\
.subckt lna_bias iref vb vg vbs vcas en vdda vssa
X13 vg inner vssa sky130_fd_pr__res_high_po_0p35 l=20
X14 inner vb vssa sky130_fd_pr__res_high_po_0p35 l=20
X15 vbs bsd vssa sky130_fd_pr__res_high_po_0p35 l=20
.ends
"""


def body(text, cell):
    lines = [line for line in text.splitlines() if line.strip()]
    start = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {cell}"))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(".ends"))
    return lines[start + 1:end]


def test_transistor_fingers_either_way_round():
    found = model_bench.transistor_lines(body(STAGE, "lna_stage"), ("d1", "vg", "src"), "lna_stage", "m1")
    assert [line.split()[0] for line in found] == ["X1", "X2"]


def test_missing_transistor_fails():
    with pytest.raises(model_bench.BenchError, match="reads as M2"):
        model_bench.transistor_lines(body(STAGE, "lna_stage"), ("tank", "vbs", "d1"), "lna_stage", "m2")


STAGE_ESTIMATED = """\
.subckt lna_stage rfin vg vcas tank src en vdda vssa
X0 vg rfin sky130_fd_pr__cap_mim_m3_1 l=28.5 w=28.5
X1 d1_m1 vg_m1 src_m1 vssa_m1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 src_m1 vg_m1 d1_m1 vssa_m1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 tank vcas d1 vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 vg src sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X6 tank vdda sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X7 vcas vssa sky130_fd_pr__cap_mim_m3_1 l=22.5 w=22.5
X8 vdda tank vssa sky130_fd_pr__res_high_po_5p73 l=8
X9 vg damp sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
X10 vssa damp sky130_fd_pr__res_generic_po w=0.33 l=4
Rm1_vg vg vg_m1 8.24 tc1=0.000514
Rm1_src src src_m1 1.87 tc1=0.003161
Rm1_d1 d1 d1_m1 0.68 tc1=0.0002254
Rm1_vssa vssa vssa_m1 14.6 tc1=0.000525
.ends
"""


BUFFER = """\
.subckt lna_buffer tank out vbs vdda vssa
X0 vdda tank out vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 out vbs vssa vssa sky130_fd_pr__nfet_01v8 w=1.3 l=1
.ends
"""


def test_moved_fingers_found_on_their_nets():
    cell = model_bench.Cell("lna_stage", body(STAGE_ESTIMATED, "lna_stage"))
    found = model_bench.transistor_lines(cell.body, ("d1", "vg", "src"), "lna_stage", "m1", cell.bases)
    assert [line.split()[0] for line in found] == ["X1", "X2"]
    assert model_bench.transistor_nodes(found, ("d1", "vg", "src"), cell, "m1") == (
        "d1_m1", "vg_m1", "src_m1", "vssa_m1")
    assert [cell.model_node(node) for node in ("d1_m1", "d1", "vssa", "vdda")] == ["d1_m1", "d1", GROUND, GROUND]
    assert model_bench.base_line(found[1], cell.bases) == "X2 src vg d1 vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15"


def test_fingers_on_different_nodes_fail():
    text = STAGE_ESTIMATED.replace("X2 src_m1 vg_m1", "X2 src vg_m1")
    cell = model_bench.Cell("lna_stage", body(text, "lna_stage"))
    found = model_bench.transistor_lines(cell.body, ("d1", "vg", "src"), "lna_stage", "m1", cell.bases)
    with pytest.raises(model_bench.BenchError, match="source on 2 nodes"):
        model_bench.transistor_nodes(found, ("d1", "vg", "src"), cell, "m1")


def test_fixture_holds_a_moved_body_and_reads_each_estimate():
    cells = {name: model_bench.Cell(name, body(text, name) if text else [])
             for name, text in (("lna_stage", STAGE_ESTIMATED), ("lna_buffer", BUFFER),
                                ("lna_bias", BIAS), ("lna_fastcharge", ""))}
    ports = {"lna_stage": model_bench.subckt_ports(STAGE_ESTIMATED, "lna_stage"),
             "lna_buffer": model_bench.subckt_ports(BUFFER, "lna_buffer"),
             "lna_bias": model_bench.subckt_ports(BIAS, "lna_bias"), "lna_fastcharge": []}
    volts = {name: 0.5 for name in model_bench.operating_nets(cells)}
    fixture = model_bench.fixture_deck("header.spice", cells, ports, volts, 1.8)
    assert fixture.groups["m1"] == ("d1", "vg", "src", "vssa")
    assert fixture.groups["m2"] == ("tank", "vcas", "d1")
    assert "vm1_vssa m1_vssa 0 dc 0.5 ac 0" in fixture.deck
    assert fixture.placement["m1"] == ("d1_m1", "vg_m1", "src_m1", "vssa_m1")
    assert sorted(fixture.estimates) == ["erm1_d1", "erm1_src", "erm1_vg", "erm1_vssa"]
    assert "Rm1_vssa vssa vssa_m1 14.6 tc1=0.000525" in fixture.deck
    assert "print" in fixture.deck and "fixture_ac_3.txt" in fixture.deck


def test_bias_resistor_followed_through_its_inner_net():
    ports = model_bench.subckt_ports(BIAS, "lna_bias")
    found = model_bench.passive_lines(body(BIAS, "lna_bias"), "res", ("vg", "vb"), ports, "lna_bias", "rf")
    assert [line.split()[0] for line in found] == ["X13", "X14"]


def test_damping_capacitor_stays_out_of_the_dc_block():
    ports = model_bench.subckt_ports(STAGE_ESTIMATED, "lna_stage")
    stage = body(STAGE_ESTIMATED, "lna_stage")
    cc = model_bench.passive_lines(stage, "cap", ("vg", "rfin"), ports, "lna_stage", "cc")
    cd = model_bench.passive_lines(stage, "cap", ("vg", "damp"), ports, "lna_stage", "cd")
    assert [line.split()[0] for line in cc] == ["X0"]
    assert [line.split()[0] for line in cd] == ["X9"]


def test_resistor_that_never_reaches_its_far_end_fails():
    ports = model_bench.subckt_ports(BIAS, "lna_bias")
    with pytest.raises(model_bench.BenchError, match="between vg and vbs"):
        model_bench.passive_lines(body(BIAS, "lna_bias"), "res", ("vg", "vbs"), ports, "lna_bias", "rf")


def test_wiring_maps_nets_to_model_nodes():
    bodies = {"lna_stage": body(STAGE, "lna_stage"), "lna_buffer": [], "lna_bias": [], "lna_fastcharge": []}
    wiring = model_bench.wiring(bodies, ["Cr_out out vssa 10f"])
    assert wiring[("d1", "src")] == pytest.approx(1.2e-13)
    assert wiring[("gnd", "vg")] == pytest.approx(2e-15)
    assert wiring[("gnd", "out")] == pytest.approx(10e-15)


def test_garbled_wiring_capacitor_fails():
    bodies = {"lna_stage": ["Cw0 d1 src 1.2x"], "lna_buffer": [], "lna_bias": [], "lna_fastcharge": []}
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.wiring(bodies, [])


def test_transformer_read_from_the_committed_model():
    xfmr = model_bench.transformer(Path(__file__).parent.parent / "spice" / "lna_xfmr.spice")
    assert xfmr.lp == pytest.approx(5e-9)
    assert xfmr.k == pytest.approx(0.29)
    assert xfmr.mutual == pytest.approx(0.29 * math.sqrt(5e-9 * xfmr.ls))


def test_ngspice_prints_read_as_numbers(tmp_path):
    path = tmp_path / "prints.txt"
    path.write_text("vg = 7.104504e-01\ni(vm1_d) = -4.42501e-02,4.069948e-03\n")
    values = model_bench.read_prints(path)
    assert values["vg"] == pytest.approx(0.7104504)
    assert values["i(vm1_d)"] == pytest.approx(complex(-4.42501e-02, 4.069948e-03))


def test_garbled_print_fails(tmp_path):
    path = tmp_path / "prints.txt"
    path.write_text("vg = seven\n")
    with pytest.raises(model_bench.BenchError, match="vg is not a number"):
        model_bench.read_prints(path)


def test_polynomial_fit_recovers_taylor_coefficients(tmp_path):
    gate = np.arange(-0.06, 0.06 + 1e-9, 0.001) + 0.7
    current = 1e-3 + 40e-3 * (gate - 0.7) + 0.3 * (gate - 0.7) ** 2 + 1.0 * (gate - 0.7) ** 3
    lines = [" v-sweep  i(vm1_src)"] + [f" {v:.10e} {i:.10e}" for v, i in zip(gate, current)]
    (tmp_path / "fixture_sweep_m1.txt").write_text("\n".join(lines) + "\n")
    gm, gm2, gm3 = model_bench.nonlinearity(tmp_path, "m1", 0.7)
    assert (gm, gm2, gm3) == pytest.approx((40e-3, 0.3, 1.0), rel=1e-4)


def test_short_sweep_fails(tmp_path):
    (tmp_path / "fixture_sweep_m1.txt").write_text(" v-sweep  i(vm1_src)\n 0.7 1e-3\n 0.701 1.04e-3\n")
    with pytest.raises(model_bench.BenchError, match="expected 121"):
        model_bench.nonlinearity(tmp_path, "m1", 0.7)
