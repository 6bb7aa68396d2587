import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

import cli
from veetra import measure
from veetra.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

TONE = 2.44e9
# 1 - exp(-t/tau) reaches 1 dB below final at t = tau * ln(1 / (1 - 10^(-1/20)))
SETTLE_TAUS = math.log(1 / (1 - 10 ** (-1 / 20)))


def run(*args):
    return subprocess.run([sys.executable, "-m", "veetra.measure", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def assert_cli_error(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("veetra.measure"), result.stderr
    assert "error:" in lines[0]
    assert message in lines[0]


def simulate(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def write_wrdata(path, scale_name, scale, vectors):
    """A file in the layout that wrdata writes with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ")


# Reader

def test_reader_on_ngspice_output(tmp_path):
    simulate("matched_load.cir", tmp_path)
    data = measure.read_wrdata(tmp_path / "matched_ac.txt")
    assert list(data) == ["frequency", "v(emf)", "v(rfin)", "v(out)"]
    assert data["frequency"][0] == 0.5e9 and data["frequency"][-1] == 6e9
    assert len(data["frequency"]) == 56
    assert np.iscomplexobj(data["v(out)"])
    assert np.allclose(data["v(out)"], 0.5)


def test_reader_keeps_real_vectors(tmp_path):
    path = tmp_path / "mixed.txt"
    write_wrdata(path, "frequency", [1e9, 2e9],
                 {"v(a)": [1 + 2j, 3 - 4j], "m": [5.0, 6.0], "v(b)": [7j, 8.0 + 0j]})
    data = measure.read_wrdata(path)
    assert np.array_equal(data["v(a)"], [1 + 2j, 3 - 4j])
    assert not np.iscomplexobj(data["m"]) and np.array_equal(data["m"], [5, 6])
    assert np.array_equal(data["v(b)"], [7j, 8])


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "no vector names"),
    ("garbled_columns.txt", "line 3 has 6 fields but the header names 7 columns"),
    ("garbled_field.txt", "line 3: '5.00000000e-' is not a number"),
    ("nan_field.txt", "line 3: nan in column v(rfin) is not a finite number"),
    ("no_singlescale.txt", "appears twice"),
])
def test_reader_rejects(case, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(").replace(")", r"\)")):
        measure.read_wrdata(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("garbled_columns.txt", "fields"),
    ("garbled_field.txt", "is not a number"),
])
def test_cli_rejects_bad_files(case, message):
    assert_cli_error(run("ac", str(CASES / case), "--rs", "50"), message)


def test_cli_rejects_wrong_kind_of_file(tmp_path):
    simulate("pad_noise.cir", tmp_path)
    assert_cli_error(run("wake", str(tmp_path / "pad_ac.txt"), "--tone", "2.44e9",
                         "--available", "0.01", "--threshold", "0.9", "--floor-db", "12"),
                     "scale is frequency, expected time")
    assert_cli_error(run("noise", "--ac", str(tmp_path / "pad_ac.txt"),
                         "--noise", str(tmp_path / "pad_ac.txt"), "--rs", "50"),
                     "no vector onoise_spectrum")


@pytest.mark.parametrize("args, message", [
    (["ac", "x.txt"], "--rs"),
    (["ac", "x.txt", "--rs", "-50"], "argument --rs"),
    (["ac", "x.txt", "--rs", "fifty"], "argument --rs"),
    (["stability", "--port1", "a.txt", "--z0", "50"], "--port2"),
    (["sparams"], "argument BENCH"),
])
def test_cli_rejects_bad_arguments(args, message):
    assert_cli_error(run(*args), message)


# Gain and input match

def test_matched_source_reads_0_db(tmp_path):
    simulate("matched_load.cir", tmp_path)
    values = cli.printed(run("ac", str(tmp_path / "matched_ac.txt"), "--rs", "50"))
    assert values["gain_db"] == pytest.approx(0, abs=1e-6)
    assert values["s11_db"] < -40
    assert values["rin_min_ohm"] == pytest.approx(50, rel=1e-6)


def test_gain_is_referred_to_half_the_emf():
    emf = np.array([0.2 * np.exp(0.7j)])
    assert measure.gain_db(emf / 2, emf)[0] == pytest.approx(0, abs=1e-12)
    assert measure.gain_db(emf, emf)[0] == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_db(emf * 1j / 20, emf)[0] == pytest.approx(-20, abs=1e-9)


@pytest.mark.parametrize("load, reflection", [(100, 1 / 3), (25, -1 / 3), (50j, 1j)])
def test_input_impedance_and_s11(load, reflection):
    emf = np.array([0.3 - 0.4j])
    v_in = emf * load / (load + 50)
    assert measure.input_impedance(v_in, emf, 50)[0] == pytest.approx(load, abs=1e-9)
    assert measure.s11(v_in, emf)[0] == pytest.approx(reflection, abs=1e-12)


def test_pad_gain_and_match(tmp_path):
    simulate("pad_noise.cir", tmp_path)
    values = cli.printed(run("ac", str(tmp_path / "pad_ac.txt"), "--rs", "50",
                         "--rin-band", "2.4e9", "2.48e9"))
    assert values["gain_db"] == pytest.approx(-3.0103, abs=1e-3)
    assert values["s11_db"] < -40
    assert values["rin_min_ohm"] == pytest.approx(50, rel=1e-5)


def test_ac_rejects_band_outside_sweep(tmp_path):
    simulate("pad_noise.cir", tmp_path)
    assert_cli_error(run("ac", str(tmp_path / "pad_ac.txt"), "--rs", "50"),
                     "is not covered by the sweep")
    assert_cli_error(run("ac", str(tmp_path / "pad_ac.txt"), "--rs", "50", "--freq", "2.5e9",
                         "--rin-band", "2.4e9", "2.48e9"), "outside the sweep")


# Worst over a band

FREQ = np.array([2.30e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 2.60e9])


@pytest.mark.parametrize("values, worst, at", [
    ([0.0, -20, -18, -15, -12, -9, 0.0], -9, 2.48e9),
    ([0.0, -9, -12, -15, -18, -20, 0.0], -9, 2.40e9),
    ([0.0, -20, -7, -15, -12, -9, 0.0], -7, 2.42e9),
])
def test_band_max_in_both_orders(values, worst, at):
    assert measure.band_max(FREQ, values, 2.40e9, 2.48e9) == (worst, at)


@pytest.mark.parametrize("values, least, at", [
    ([1.0, 5, 4, 3, 2, 1.5, 0.5], 1.5, 2.48e9),
    ([0.5, 1.5, 2, 3, 4, 5, 1.0], 1.5, 2.40e9),
])
def test_band_min_in_both_orders(values, least, at):
    assert measure.band_min(FREQ, values, 2.40e9, 2.48e9) == (least, at)


def test_band_without_points():
    with pytest.raises(MeasureError, match="no point"):
        measure.band_max(FREQ, np.zeros(7), 2.50e9, 2.55e9)
    with pytest.raises(MeasureError, match="not covered"):
        measure.band_max(FREQ, np.zeros(7), 2.40e9, 2.70e9)
    with pytest.raises(MeasureError, match="empty"):
        measure.band_max(FREQ, np.zeros(7), 2.48e9, 2.40e9)


# Noise figure

def test_noise_figure_analytic():
    rs = 50
    h = np.array([0.3 - 0.4j])
    source = 4 * BOLTZMANN * 290 * rs * abs(h[0]) ** 2
    assert measure.noise_figure_db(np.sqrt(source), h, rs)[0] == pytest.approx(3.0103, abs=1e-4)
    assert measure.noise_figure_db(np.sqrt(3 * source), h, rs)[0] == pytest.approx(6.0206, abs=1e-4)
    assert measure.noise_figure_db(np.array([0.0]), h, rs)[0] == 0


def test_noise_figure_of_3_db_pad(tmp_path):
    simulate("pad_noise.cir", tmp_path)
    values = cli.printed(run("noise", "--ac", str(tmp_path / "pad_ac.txt"),
                         "--noise", str(tmp_path / "pad_noise.txt"), "--rs", "50"))
    assert values["nf_db"] == pytest.approx(3.0103, abs=0.005)


def test_noise_cli_synthetic(tmp_path):
    freq = np.array([2.40e9, 2.44e9, 2.48e9])
    h = np.array([2.0, 4.0 - 3.0j, 6.0])
    source = 4 * BOLTZMANN * 290 * 50 * np.abs(h) ** 2
    write_wrdata(tmp_path / "ac.txt", "frequency", freq,
                 {"v(emf)": np.full(3, 2.0 + 0j), "v(out)": 2 * h})
    write_wrdata(tmp_path / "noise.txt", "frequency", freq,
                 {"onoise_spectrum": np.sqrt(3 * source)})
    values = cli.printed(run("noise", "--ac", str(tmp_path / "ac.txt"),
                         "--noise", str(tmp_path / "noise.txt"), "--rs", "50"))
    assert values["nf_db"] == pytest.approx(6.0206, abs=1e-3)


# Noise parameters

GRID = np.array([complex(r, x) for r, x in [
    (20, -20), (20, 40), (20, 90), (30, -60), (30, 10), (30, 60), (50, -30), (50, 0),
    (50, 45), (50, 100), (70, -50), (70, 20), (70, 70), (100, -60), (100, 30), (100, 100)]])


def two_port_factors(zs, fmin, rn, zopt):
    ys, yopt = 1 / np.asarray(zs), 1 / zopt
    return fmin + rn / ys.real * np.abs(ys - yopt) ** 2


@pytest.mark.parametrize("fmin, rn, zopt", [
    (1.8, 30.0, 35 + 40j),
    (2.5, 12.0, 60 - 25j),
])
def test_noise_parameters_known_answer(fmin, rn, zopt):
    fitted = measure.fit_noise_parameters(GRID, two_port_factors(GRID, fmin, rn, zopt))
    assert fitted.fmin == pytest.approx(fmin, rel=1e-9)
    assert fitted.rn == pytest.approx(rn, rel=1e-9)
    assert fitted.zopt.real == pytest.approx(zopt.real, rel=1e-9)
    assert fitted.zopt.imag == pytest.approx(zopt.imag, rel=1e-9)
    assert fitted.residual_db < 1e-9


def test_noise_parameters_any_order():
    factors = two_port_factors(GRID, 1.8, 30.0, 35 + 40j)
    order = np.arange(len(GRID))[::-1]
    fitted = measure.fit_noise_parameters(GRID[order], factors[order])
    assert fitted.zopt == pytest.approx(35 + 40j, rel=1e-9)


def test_noise_parameters_need_enough_points():
    factors = two_port_factors(GRID, 1.8, 30.0, 35 + 40j)
    with pytest.raises(MeasureError, match="7 source impedances; the noise parameters need at least 8"):
        measure.fit_noise_parameters(GRID[:7], factors[:7])


@pytest.mark.parametrize("zs", [
    np.array([20, 30, 40, 50, 60, 70, 85, 100], dtype=complex),
    np.full(10, 50 + 20j),
    # one source conductance for all
    1 / (0.02 + 1j * np.linspace(-0.02, 0.02, 9)),
])
def test_noise_parameters_reject_a_degenerate_set(zs):
    with pytest.raises(MeasureError, match="do not tell the four noise parameters apart"):
        measure.fit_noise_parameters(zs, two_port_factors(zs, 1.8, 30.0, 35 + 40j))


def test_noise_parameters_reject_a_poor_fit():
    factors = two_port_factors(GRID, 1.8, 30.0, 35 + 40j)
    factors[5] *= 10 ** (0.1 / 10)
    with pytest.raises(MeasureError, match="miss a point by"):
        measure.fit_noise_parameters(GRID, factors)


def test_noise_parameters_reject_unphysical_points():
    factors = two_port_factors(GRID, 1.8, 30.0, 35 + 40j)
    with pytest.raises(MeasureError, match="below 1"):
        measure.fit_noise_parameters(GRID, factors - 1)
    with pytest.raises(MeasureError, match="positive real part"):
        measure.fit_noise_parameters(-GRID, factors)
    with pytest.raises(MeasureError, match="one noise factor for each"):
        measure.fit_noise_parameters(GRID, factors[:-1])


DUT_INPUT = 45 - 30j
DUT_GAIN = 3 - 2j


def write_sources(path, factors, zs=GRID, series_loss=0.0):
    """The bench's source file for a two-port with input DUT_INPUT and gain DUT_GAIN.

    series_loss is a resistance in the reactance, which the bench must not have.
    """
    emf = np.full(len(zs), 1.0 + 0j)
    current = emf / (zs + series_loss + DUT_INPUT)
    onoise = np.sqrt((factors - 1) * 4 * BOLTZMANN * 290 * zs.real) * abs(DUT_GAIN)
    write_wrdata(path, "frequency", np.full(len(zs), TONE), {
        "rsource": zs.real, "emf": emf, "source": emf - zs.real * current,
        "rfin": emf - (zs + series_loss) * current, "out": DUT_GAIN * emf, "onoise": onoise})


def write_50_ohm_runs(folder, factor):
    freq = np.array([2.40e9, 2.44e9, 2.48e9])
    onoise = np.sqrt((factor - 1) * 4 * BOLTZMANN * 290 * 50) * abs(DUT_GAIN)
    write_wrdata(folder / "ac.txt", "frequency", freq,
                 {"v(emf)": np.full(3, 1.0 + 0j), "v(out)": np.full(3, DUT_GAIN)})
    write_wrdata(folder / "noise.txt", "frequency", freq, {"onoise_spectrum": np.full(3, onoise)})


def run_noise(folder, sources):
    return run("noise", "--ac", str(folder / "ac.txt"), "--noise", str(folder / "noise.txt"),
               "--rs", "50", "--sources", str(sources))


def test_noise_parameters_cli(tmp_path):
    fmin, rn, zopt = 2.5, 40.0, 36 + 47j
    write_50_ohm_runs(tmp_path, two_port_factors([50], fmin, rn, zopt)[0])
    write_sources(tmp_path / "sources.txt", two_port_factors(GRID, fmin, rn, zopt))
    values = cli.printed(run_noise(tmp_path, tmp_path / "sources.txt"))
    assert values["nf_min_db"] == pytest.approx(10 * math.log10(fmin), abs=1e-5)
    assert values["optimum_resistance_ohm"] == pytest.approx(36, abs=1e-3)
    assert values["optimum_reactance_ohm"] == pytest.approx(47, abs=1e-3)
    assert values["noise_resistance_ohm"] == pytest.approx(40, abs=1e-3)
    assert values["noise_fit_residual_db"] < 1e-5


def test_noise_parameters_must_agree_with_the_50_ohm_run(tmp_path):
    write_50_ohm_runs(tmp_path, 2.0)
    write_sources(tmp_path / "sources.txt", two_port_factors(GRID, 1.8, 30.0, 35 + 40j))
    assert_cli_error(run_noise(tmp_path, tmp_path / "sources.txt"),
                     "the noise parameters give")


def test_noise_parameters_need_a_lossless_reactance(tmp_path):
    factors = two_port_factors(GRID, 1.8, 30.0, 35 + 40j)
    write_50_ohm_runs(tmp_path, two_port_factors([50], 1.8, 30.0, 35 + 40j)[0])
    write_sources(tmp_path / "sources.txt", factors, series_loss=0.5)
    assert_cli_error(run_noise(tmp_path, tmp_path / "sources.txt"),
                     "the series reactance is not lossless")


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("noise_sources_truncated.txt", "line 7 has 7 fields but the header names 11 columns"),
    ("garbled_field.txt", "is not a number"),
])
def test_noise_parameters_reject_bad_files(tmp_path, case, message):
    write_50_ohm_runs(tmp_path, 2.0)
    assert_cli_error(run_noise(tmp_path, CASES / case), message)


def test_noise_parameters_need_every_vector(tmp_path):
    write_50_ohm_runs(tmp_path, 2.0)
    write_wrdata(tmp_path / "sources.txt", "frequency", np.full(8, TONE),
                 {"rsource": np.full(8, 50.0), "emf": np.ones(8, dtype=complex)})
    assert_cli_error(run_noise(tmp_path, tmp_path / "sources.txt"), "no vector source")
    write_sources(tmp_path / "sources.txt", two_port_factors(GRID, 1.8, 30.0, 35 + 40j))
    assert_cli_error(run("noise", "--ac", str(tmp_path / "ac.txt"), "--noise",
                         str(tmp_path / "noise.txt"), "--rs", "50", "--freq", "2.4e9",
                         "--sources", str(tmp_path / "sources.txt")),
                     "every source must be run at 2.4e+09 Hz")


# S-parameters and stability

def port_runs(s, emf1=0.7 * np.exp(0.3j), emf2=1.3 * np.exp(-1j)):
    """Node voltages of the two runs for a network s[f, i, j]."""
    first = (np.full(len(s), emf1), (1 + s[:, 0, 0]) * emf1 / 2, s[:, 1, 0] * emf1 / 2)
    second = (np.full(len(s), emf2), s[:, 0, 1] * emf2 / 2, (1 + s[:, 1, 1]) * emf2 / 2)
    return first, second


def test_two_port_places_every_term():
    s = np.array([[[0.3 + 0.1j, 0.05j], [3 - 1j, -0.2j]]])
    network = measure.two_port([2.44e9], *port_runs(s), z0=50)
    assert np.allclose(network.s, s, atol=1e-12)


def test_series_resistor():
    # 50 ohm in series between two 50 ohm ports
    s = np.array([[[1 / 3, 2 / 3], [2 / 3, 1 / 3]]], dtype=complex)
    network = measure.two_port([1e9], *port_runs(s), z0=50)
    assert network.s[0, 0, 0] == pytest.approx(1 / 3)
    assert network.s[0, 1, 0] == pytest.approx(2 / 3)
    assert measure.rollett_k(network)[0] == pytest.approx(1.0, abs=1e-9)
    assert measure.delta_magnitude(network)[0] == pytest.approx(1 / 3, abs=1e-9)


@pytest.mark.parametrize("losses, at", [([1.5, 2.0, 3.0], 1e9), ([3.0, 2.0, 1.5], 5e9)])
def test_attenuator_stability_in_both_orders(tmp_path, losses, at):
    # matched pad of power loss L: K = (L^2 + 1) / (2 L), |delta| = 1 / L
    freq = np.array([1e9, 3e9, 5e9])
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 1 / np.sqrt(losses)
    first, second = port_runs(s)
    for name, (emf, v1, v2) in (("port1.txt", first), ("port2.txt", second)):
        write_wrdata(tmp_path / name, "frequency", freq, {"v(emf)": emf, "v(p1)": v1, "v(p2)": v2})
    values = cli.printed(run("stability", "--port1", str(tmp_path / "port1.txt"),
                         "--port2", str(tmp_path / "port2.txt"), "--z0", "50",
                         "--band", "1e9", "5e9"))
    assert values["k_min"] == pytest.approx((1.5**2 + 1) / 3, abs=1e-5)
    assert values["k_min_ghz"] == pytest.approx(at / 1e9)
    assert values["delta_max"] == pytest.approx(1 / 1.5, abs=1e-5)
    assert values["delta_max_ghz"] == pytest.approx(at / 1e9)


def test_pad_stability_from_ngspice(tmp_path):
    simulate("pad_port1.cir", tmp_path)
    simulate("pad_port2.cir", tmp_path)
    values = cli.printed(run("stability", "--port1", str(tmp_path / "pad_port1.txt"),
                         "--port2", str(tmp_path / "pad_port2.txt"), "--z0", "50"))
    assert values["k_min"] == pytest.approx(1.25, abs=1e-5)
    assert values["delta_max"] == pytest.approx(0.5, abs=1e-5)


def test_stability_rejects_unequal_sweeps(tmp_path):
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 0.5
    first, second = port_runs(s)
    write_wrdata(tmp_path / "port1.txt", "frequency", [1e9, 2e9],
                 dict(zip(("v(emf)", "v(p1)", "v(p2)"), first)))
    write_wrdata(tmp_path / "port2.txt", "frequency", [1e9, 3e9],
                 dict(zip(("v(emf)", "v(p1)", "v(p2)"), second)))
    assert_cli_error(run("stability", "--port1", str(tmp_path / "port1.txt"),
                         "--port2", str(tmp_path / "port2.txt"), "--z0", "50",
                         "--band", "1e9", "2e9"), "different frequencies")


# Wake-up

def wake_record(tau=60e-9, wake_at=50e-9, enable_at=200e-9, end=1.2e-6, final=0.05,
                enable=True, wake=True, step=10e-12):
    """A tone whose amplitude rises as 1 - exp(-t/tau) after the en edge, on a jittered time step."""
    generator = np.random.default_rng(7)
    steps = step * (0.5 + generator.random(int(end / step * 1.1)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= end]
    time[-1] = end

    def edge(at):
        return 1.8 * np.clip((time - at) / 200e-12 + 0.5, 0, 1)

    amplitude = np.where(time > enable_at, final * (1 - np.exp(-(time - enable_at) / tau)), 0)
    out = 0.95 + amplitude * np.sin(2 * np.pi * TONE * time + 0.4)
    wake_wave = edge(wake_at) if wake else np.zeros_like(time)
    enable_wave = edge(enable_at) if enable else np.zeros_like(time)
    return time, wake_wave, enable_wave, out


WAKE = dict(tone=TONE, available=0.01, threshold=0.9, floor_db=12)


def test_envelope_of_steady_tone():
    time = np.linspace(0, 100e-9, 40001)
    ends, amplitude = measure.envelope(time, 0.4 + 0.02 * np.cos(2 * np.pi * TONE * time), TONE)
    assert ends[-1] == pytest.approx(100e-9)
    assert np.diff(ends) == pytest.approx(1 / TONE)
    assert amplitude == pytest.approx(0.02, rel=1e-3)


def test_rising_edge():
    time = np.array([0, 1, 2, 3, 4.0])
    assert measure.rising_edge(time, [0, 0, 1, 1, 0], 0.25) == pytest.approx(1.25)
    assert measure.rising_edge(time, [1, 1, 0, 0, 0], 0.5) is None


def test_settling_known_answer():
    result = measure.settling(*wake_record(), **WAKE)
    expected = (200e-9 - 50e-9 + SETTLE_TAUS * 60e-9) * 1e6
    assert result["wake_us"] == pytest.approx(expected, abs=1e-3)
    assert result["en_delay_us"] == pytest.approx(0.15, abs=1e-5)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.05 / 0.01), abs=0.05)


def test_settling_scales_with_tau():
    result = measure.settling(*wake_record(tau=30e-9, end=0.8e-6), **WAKE)
    expected = (200e-9 - 50e-9 + SETTLE_TAUS * 30e-9) * 1e6
    assert result["wake_us"] == pytest.approx(expected, abs=1e-3)


def test_wake_fails_without_en_edge():
    with pytest.raises(MeasureError, match="no rising edge of en"):
        measure.settling(*wake_record(enable=False), **WAKE)


def test_wake_fails_without_wake_edge():
    with pytest.raises(MeasureError, match="no rising edge of wake"):
        measure.settling(*wake_record(wake=False), **WAKE)


def test_wake_fails_when_last_window_is_not_flat():
    # the last 100 ns run from 3 to 4.7 time constants after en and rise by about 0.36 dB
    with pytest.raises(MeasureError, match="not flat"):
        measure.settling(*wake_record(end=480e-9), **WAKE)


def test_wake_fails_below_gain_floor():
    with pytest.raises(MeasureError, match="below the floor"):
        measure.settling(*wake_record(final=0.03), **WAKE)


def test_wake_fails_on_dead_output():
    time, wake, enable, out = wake_record()
    with pytest.raises(MeasureError, match="no tone"):
        measure.settling(time, wake, enable, np.full_like(time, 0.95), **WAKE)


def test_wake_fails_when_always_on():
    time, wake, enable, _ = wake_record()
    out = 0.95 + 0.05 * np.sin(2 * np.pi * TONE * time)
    with pytest.raises(MeasureError, match="no wake-up was seen"):
        measure.settling(time, wake, enable, out, **WAKE)


def test_wake_cli(tmp_path):
    time, wake, enable, out = wake_record(tau=20e-9, wake_at=20e-9, enable_at=70e-9, end=400e-9)
    write_wrdata(tmp_path / "wake.txt", "time", time, {"v(wake)": wake, "v(en)": enable, "v(out)": out})
    values = cli.printed(run("wake", str(tmp_path / "wake.txt"), "--tone", "2.44G",
                         "--available", "10m", "--threshold", "0.9", "--floor-db", "12"))
    assert list(values) == ["wake_us", "gain_db", "en_delay_us"]
    assert values["wake_us"] == pytest.approx(0.05 + SETTLE_TAUS * 0.02, abs=1e-3)
    assert values["en_delay_us"] == pytest.approx(0.05, abs=1e-5)
    assert values["gain_db"] == pytest.approx(13.98, abs=0.05)

    result = run("wake", str(tmp_path / "wake.txt"), "--tone", "2.44G", "--available", "10m",
                 "--threshold", "0.9", "--floor-db", "15")
    assert_cli_error(result, "below the floor of 15 dB")


# Noise budget and peak gain

def test_peak_gain_frequency(tmp_path):
    freq = np.linspace(0.5e9, 6e9, 551)
    emf = np.full(len(freq), 2.0 + 0j)
    out = 10 / (1 + 3j * (freq / 2.5e9 - 2.5e9 / freq))
    write_wrdata(tmp_path / "ac.txt", "frequency", freq,
                 {"v(emf)": emf, "v(rfin)": emf / 2, "v(out)": out})
    values = cli.printed(run("ac", str(tmp_path / "ac.txt"), "--rs", "50"))
    assert values["peak_gain_ghz"] == pytest.approx(2.5)
    assert values["gain_db"] < 20


NOISE_TERMS = {
    # device term: power at 2.44 GHz, in units of 1e-18 V^2/Hz
    "onoise.m.xdut.xcore.xstage.x0.msky130_fd_pr__nfet_01v8": 2.5,
    "onoise.m.xdut.xcore.xstage.x1.msky130_fd_pr__nfet_01v8": 1.5,
    "onoise.m.xdut.xcore.xstage.x2.msky130_fd_pr__nfet_01v8": 1.0,
    "onoise_r.xdut.xcore.xstage.x3.rbody": 1.5,
    "onoise_r.xdut.xcore.xstage.x3.rhead": 0.5,
    "onoise_r.xdut.xcore.xxfmr.rpri": 1.0,
    "onoise_r.xdut.xcore.xbias.x13.rbody": 0.5,
    "onoise.m.xdut.xcore.xbuffer.x0.msky130_fd_pr__nfet_01v8": 0.6,
    "onoise.m.xdut.xcore.xbuffer.x1.msky130_fd_pr__nfet_01v8": 0.4,
    "onoise.m.xdut.xcore.xstage.x4.msky130_fd_pr__nfet_01v8": 0.2,
    "onoise.m.xdut.xcore.xbias.xmf.msky130_fd_pr__nfet_01v8_lvt": 0.3,
}


def write_noise_devices(path, terms, total=None):
    """A summary as `wrdata all` writes it: the scale twice, then each term and its parts."""
    freq = np.array([2.43e9, 2.44e9, 2.45e9])
    vectors = {"inoise_spectrum": np.full(3, 1e-9)}
    for name, power in terms.items():
        amplitude = np.full(3, math.sqrt(power * 1e-18))
        vectors[name] = amplitude
        if name.startswith("onoise.m."):
            vectors[name + ".id"] = amplitude
        else:
            vectors[name + "_thermal"] = amplitude
    power = sum(terms.values()) if total is None else total
    vectors["onoise_spectrum"] = np.full(3, math.sqrt(power * 1e-18))
    write_wrdata(path, "frequency", freq, {"frequency": freq, **vectors})


def test_noise_shares_of_renumbered_devices(tmp_path):
    write_noise_devices(tmp_path / "devices.txt", NOISE_TERMS)
    shares = measure.noise_shares(tmp_path / "devices.txt", CASES / "noise_cells.spice", 2.44e9)
    assert shares == pytest.approx({
        "share_m1_pct": 40, "share_m2_pct": 10, "share_rq_pct": 20,
        "share_windings_pct": 10, "share_buffer_pct": 10, "share_rest_pct": 10,
        "share_estimates_pct": 0})


ESTIMATE_TERMS = {
    "onoise_r.xdut.xcore.xstage.rm1_vg": 1.0,
    "onoise_r.xdut.xcore.xstage.rm1_vssa": 0.5,
    "onoise_r.xdut.xcore.xbuffer.rm3_tank": 0.5,
}


def test_noise_shares_with_resistance_estimates(tmp_path):
    # The estimates come to 2 of 12, the buffer's one among them; M1 and M2
    # are found on their moved nets
    write_noise_devices(tmp_path / "devices.txt", {**NOISE_TERMS, **ESTIMATE_TERMS})
    shares = measure.noise_shares(tmp_path / "devices.txt", CASES / "noise_cells_estimated.spice", 2.44e9)
    assert shares == pytest.approx({
        "share_m1_pct": 400 / 12, "share_m2_pct": 100 / 12, "share_rq_pct": 200 / 12,
        "share_windings_pct": 100 / 12, "share_buffer_pct": 100 / 12,
        "share_rest_pct": 100 / 12, "share_estimates_pct": 200 / 12})
    assert sum(shares.values()) == pytest.approx(100)


def test_wire_resistor_is_no_estimate(tmp_path):
    write_noise_devices(tmp_path / "devices.txt", {**NOISE_TERMS, "onoise_r.xdut.xcore.xstage.rw9": 2.0})
    shares = measure.noise_shares(tmp_path / "devices.txt", CASES / "noise_cells_estimated.spice", 2.44e9)
    assert shares["share_estimates_pct"] == 0
    assert shares["share_rest_pct"] == pytest.approx(300 / 12)


def test_noise_shares_need_the_terms_to_add_up(tmp_path):
    write_noise_devices(tmp_path / "devices.txt", NOISE_TERMS, total=12)
    with pytest.raises(MeasureError, match="add up to 1e-17 V\\^2/Hz, not the output noise 1.2e-17"):
        measure.noise_shares(tmp_path / "devices.txt", CASES / "noise_cells.spice", 2.44e9)


def test_noise_shares_need_each_stage_device(tmp_path):
    text = (CASES / "noise_cells.spice").read_text().replace("X2 tank vcas d1", "X2 tank vcas d2")
    (tmp_path / "cells.spice").write_text(text)
    write_noise_devices(tmp_path / "devices.txt", NOISE_TERMS)
    with pytest.raises(MeasureError, match="lna_stage has no device that reads as M2"):
        measure.noise_shares(tmp_path / "devices.txt", tmp_path / "cells.spice", 2.44e9)
    (tmp_path / "cells.spice").write_text(text.replace(".subckt lna_stage", ".subckt lna_other"))
    with pytest.raises(MeasureError, match="0 definitions of lna_stage"):
        measure.noise_shares(tmp_path / "devices.txt", tmp_path / "cells.spice", 2.44e9)


def test_repeated_scale_must_equal_the_scale(tmp_path):
    freq = np.array([1.0, 2.0])
    write_wrdata(tmp_path / "devices.txt", "frequency", freq,
                 {"frequency": np.array([1.0, 2.5]), "onoise_spectrum": np.ones(2)})
    with pytest.raises(MeasureError, match="line 3: the second frequency column differs"):
        measure.read_wrdata(tmp_path / "devices.txt", scale_again=True)
    with pytest.raises(MeasureError, match="appears twice"):
        measure.read_wrdata(tmp_path / "devices.txt")


def test_noise_cli_shares_need_both_files(tmp_path):
    write_noise_devices(tmp_path / "devices.txt", NOISE_TERMS)
    assert_cli_error(run("noise", "--ac", "a.txt", "--noise", "n.txt", "--rs", "50",
                         "--devices", str(tmp_path / "devices.txt")),
                     "give --devices and --netlist together")
