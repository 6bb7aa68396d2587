"""Plots of the last signoff run for the datasheet, as small PNGs in doc/plots."""

import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from veetra import measure
from veetra.datasheet import BAND, CONFIG, PLOT_FOLDER, PLOTS, RUN, DatasheetError, load_config, shown
from veetra.measure import FINAL_WINDOW, MeasureError
from veetra.units import Parser

WINDOW = (1.5e9, 3.5e9)
TONE = 2.44e9
RS = 50.0
FLOOR_DB = -40.0

SIZE_INCHES = (6.4, 4.0)
DPI = 100

COLOURS = {"tt": "black", "ss_hot": "tab:blue", "ss_cold": "tab:cyan",
           "ff_hot": "tab:red", "ff_cold": "tab:orange"}


class PlotError(Exception):
    pass


# Curves

def ac_curves(paths):
    """Gain and S11 in dB over WINDOW, by corner, from ac.txt files."""
    curves = {}
    for corner, path in paths.items():
        data = measure.read_wrdata(path)
        freq = measure.scale_of(data, path, "frequency")
        emf = measure.vector(data, path, "v(emf)", complex_values=True)
        rfin = measure.vector(data, path, "v(rfin)", complex_values=True)
        out = measure.vector(data, path, "v(out)", complex_values=True)
        if not measure.covers(freq, *WINDOW):
            raise PlotError(f"{shown(path)}: the sweep {freq[0]:g} to {freq[-1]:g} Hz does not "
                            f"cover {WINDOW[0]:g} to {WINDOW[1]:g} Hz")
        inside = (freq >= WINDOW[0]) & (freq <= WINDOW[1])
        curves[corner] = (freq[inside],
                          measure.gain_db(out[inside], emf[inside]),
                          measure.db20(measure.s11(rfin[inside], emf[inside])))
    return curves


def noise_curves(paths, narrow=False):
    """Noise figure against frequency, by corner, from (noise_ac.txt, noise.txt) pairs.

    The sweep must cover the band, unless narrow lets a shorter one through.
    """
    curves = {}
    for corner, (ac_path, noise_path) in paths.items():
        ac = measure.read_wrdata(ac_path)
        freq = measure.scale_of(ac, ac_path, "frequency")
        emf = measure.vector(ac, ac_path, "v(emf)", complex_values=True)
        out = measure.vector(ac, ac_path, "v(out)", complex_values=True)
        noise = measure.read_wrdata(noise_path)
        noise_freq = measure.scale_of(noise, noise_path, "frequency")
        onoise = measure.vector(noise, noise_path, "onoise_spectrum", complex_values=False)
        if len(freq) != len(noise_freq) or not np.allclose(freq, noise_freq, rtol=1e-9, atol=0):
            raise PlotError(f"{shown(ac_path)} and {shown(noise_path)} hold different frequencies")
        if len(freq) < 2:
            raise PlotError(f"{shown(noise_path)}: one frequency is no curve")
        if not narrow and not measure.covers(freq, *BAND):
            raise PlotError(f"{shown(noise_path)}: the sweep {freq[0]:g} to {freq[-1]:g} Hz does "
                            f"not cover {BAND[0]:g} to {BAND[1]:g} Hz")
        h = out / measure.nonzero(emf, "source EMF")
        curves[corner] = (freq, measure.noise_figure_db(onoise, h, RS))
    return curves


def wake_curves(paths, thresholds):
    """Output envelope against its mean over the final window and en, by corner, in time from the wake edge."""
    curves = {}
    for corner, path in paths.items():
        data = measure.read_wrdata(path)
        time = measure.scale_of(data, path, "time")
        wake, enable, out = (measure.vector(data, path, name, complex_values=False)
                             for name in ("v(wake)", "v(en)", "v(out)"))
        edge = measure.rising_edge(time, wake, thresholds[corner])
        if edge is None:
            raise PlotError(f"{shown(path)}: no rising edge of wake through {thresholds[corner]:g} V")
        ends, amplitude = measure.envelope(time, out, TONE)
        last = amplitude[ends > ends[-1] - FINAL_WINDOW]
        final = float(np.mean(last)) if len(last) else 0.0
        if final <= 0:
            raise PlotError(f"{shown(path)}: no tone at the output in the final {FINAL_WINDOW:g} s")
        with np.errstate(divide="ignore"):
            relative = np.maximum(20 * np.log10(amplitude / final), FLOOR_DB)
        curves[corner] = ((ends - edge) * 1e6, relative, (time - edge) * 1e6, enable)
    return curves


# Figures

def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    figure.suptitle(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def band_and_limit(axes, limit, label):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.88", zorder=0, label="2.40 to 2.48 GHz")
    axes.hlines(limit, BAND[0] / 1e9, BAND[1] / 1e9, colors="darkred", linestyles="--",
                linewidth=2, label=label)


def frequency_figure(curves, title, ylabel, limit, label):
    figure, axes = new_figure(title)
    band_and_limit(axes, limit, label)
    for corner, (freq, values) in curves.items():
        axes.plot(freq / 1e9, values, color=COLOURS.get(corner), linewidth=1.2, label=corner)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(ylabel)
    low = min([freq[0] for freq, _ in curves.values()] + [BAND[0]])
    high = max([freq[-1] for freq, _ in curves.values()] + [BAND[1]])
    axes.set_xlim(low / 1e9, high / 1e9)
    figure.legend(fontsize=8, loc="outside lower center", ncols=5)
    return figure


def gain_figure(curves, limit):
    corners = ", ".join(curves)
    return frequency_figure({corner: (freq, gain) for corner, (freq, gain, _) in curves.items()},
                            f"Gain from the available voltage at {corners}, extracted cells",
                            "gain (dB)", limit, f"limit, at least {limit:g} dB")


def s11_figure(curves, limit):
    corners = ", ".join(curves)
    return frequency_figure({corner: (freq, s11) for corner, (freq, _, s11) in curves.items()},
                            f"S11 at {corners}, extracted cells",
                            "S11 (dB)", limit, f"limit, at most {limit:g} dB")


def nf_figure(curves, limit):
    corners = ", ".join(curves)
    title = f"Noise figure at {corners}, extracted cells"
    low = max(freq[0] for freq, _ in curves.values())
    high = min(freq[-1] for freq, _ in curves.values())
    if not measure.covers(np.array([low, high]), *BAND):
        title += f", swept {low / 1e9:.2f} to {high / 1e9:.2f} GHz only"
    return frequency_figure(curves, title, "noise figure (dB)", limit,
                            f"limit, at most {limit:g} dB")


def wake_figure(curves, limit):
    corners = ", ".join(curves)
    figure, axes = new_figure(f"Wake-up at {corners}, extracted cells, sequencer co-simulated")
    enable_axes = axes.twinx()
    for corner, (ends, relative, time, enable) in curves.items():
        colour = COLOURS.get(corner)
        axes.plot(ends, relative, color=colour, linewidth=1.2, label=f"{corner}, out envelope")
        enable_axes.plot(time, enable, color=colour, linewidth=0.8, linestyle=":",
                         label=f"{corner}, en")
    axes.axhspan(-1, 1, color="0.9", zorder=0, label=f"within 1 dB of the last {FINAL_WINDOW * 1e9:g} ns")
    axes.axvline(limit, color="darkred", linestyle="--", linewidth=1.5,
                 label=f"limit, {limit:g} us")
    axes.set_xlabel("time from the wake edge (us)")
    axes.set_ylabel(f"output envelope against its last {FINAL_WINDOW * 1e9:g} ns (dB)")
    axes.set_ylim(FLOOR_DB, 5)
    enable_axes.set_ylabel("en (V)")
    enable_axes.set_ylim(-0.1, 2.5)
    handles, labels = axes.get_legend_handles_labels()
    more, more_labels = enable_axes.get_legend_handles_labels()
    axes.legend(handles + more, labels + more_labels, fontsize=7, loc="lower right")
    return figure


# Output

def render(figures):
    """PNG bytes of each figure; nothing is written until every figure is drawn."""
    images = {}
    try:
        for name, figure in figures.items():
            buffer = io.BytesIO()
            figure.savefig(buffer, format="png", dpi=DPI)
            images[name] = buffer.getvalue()
    finally:
        for figure in figures.values():
            plt.close(figure)
    return images


def save(images, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        temporary = folder / f".{name}.tmp"
        temporary.write_bytes(data)
        temporary.replace(folder / name)


def run_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"{shown(path)}: no such file")
    return path


def draw(run=RUN, config_path=CONFIG, folder=PLOT_FOLDER, narrow=False):
    config = load_config(config_path)
    limits = {}
    for name, side in (("gain", "minimum"), ("s11", "maximum"), ("nf", "maximum"),
                       ("wake", "maximum")):
        limits[name] = getattr(config.row(name), side)
        if limits[name] is None:
            raise PlotError(f"{shown(config_path)}: row {name} has no {side}")
    corners = {corner["name"]: corner for corner in config.corners}
    plotted = {name: plot_corners for name, plot_corners, _ in PLOTS}
    for plot_corners in plotted.values():
        for corner in plot_corners:
            if corner not in corners:
                raise PlotError(f"{shown(config_path)}: no corner {corner}")

    ac_corners = dict.fromkeys(plotted["gain.png"] + plotted["s11.png"])
    ac = ac_curves({corner: run_file(run, "ac", corner, "ac.txt") for corner in ac_corners})
    noise = noise_curves({corner: (run_file(run, "noise", corner, "noise_ac.txt"),
                                   run_file(run, "noise", corner, "noise.txt"))
                          for corner in plotted["nf.png"]}, narrow)
    thresholds = {}
    for corner in plotted["wake.png"]:
        vddd = corners[corner].get("params", {}).get("vddd")
        if vddd is None:
            raise PlotError(f"{shown(config_path)}: corner {corner} sets no vddd")
        thresholds[corner] = vddd / 2
    wake = wake_curves({corner: run_file(run, "wake", corner, "wake.txt")
                        for corner in plotted["wake.png"]}, thresholds)

    images = render({
        "gain.png": gain_figure({corner: ac[corner] for corner in plotted["gain.png"]},
                                limits["gain"]),
        "s11.png": s11_figure({corner: ac[corner] for corner in plotted["s11.png"]}, limits["s11"]),
        "nf.png": nf_figure(noise, limits["nf"]),
        "wake.png": wake_figure(wake, limits["wake"]),
    })
    save(images, folder)
    return [Path(folder) / name for name in images]


def main(argv=None):
    parser = Parser(prog="veetra.plots", description="Draw the datasheet's plots from the last signoff run.")
    parser.add_argument("--run", type=Path, default=RUN, help="the run's folder (build/signoff/lna)")
    parser.add_argument("--config", type=Path, default=CONFIG, help="its configuration")
    parser.add_argument("--out", type=Path, default=PLOT_FOLDER, help="folder of the PNGs")
    parser.add_argument("--narrow-noise", action="store_true",
                        help="draw a noise sweep that does not cover 2.40 to 2.48 GHz, and say so in its title")
    args = parser.parse_args(argv)
    try:
        written = draw(args.run, args.config, args.out, args.narrow_noise)
    except (PlotError, MeasureError, DatasheetError, OSError) as error:
        parser.exit(1, f"veetra.plots: error: {error}\n")
    for path in written:
        sys.stdout.write(f"{shown(path)}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
