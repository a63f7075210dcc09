#!/usr/bin/env python3
"""Plot gain, NF, differential S11 and the supply conductance, and gain and NF in both gain modes,
from the runs of `make plots` into doc/."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pigwide import measure  # noqa: E402
from pigwide.post import gain_step_runs  # noqa: E402
from pigwide.rawfile import RawFileError, read_plot  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
RAW_NAMES = {"ac": "ac.raw", "noise": "noise.raw", "sparam": "sp.raw", "supply": "supply.raw",
             "ac_low": "ac_low.raw", "noise_low": "noise_low.raw"}
NF_LIMIT_DB = 4.5
NF_LOW_TARGET_DB = 5.0
S11_LIMIT_DB = -8


def raw_path(runs, corner, bench):
    return Path(runs) / corner / "spec" / bench / corner / RAW_NAMES[bench]


def gain_curve(path):
    return pin_gain(read_plot(path, ["frequency", "inp", "inn", "outp", "outn"]))


def noise_curve(path):
    plot = read_plot(path, ["frequency", "inoise_spectrum"])
    freq = plot.scale()
    noise_figure = measure.noise_figure_db(plot.power_density("inoise_spectrum"))
    band = (freq >= 10e6) & (freq <= 2e9)
    return freq[band], noise_figure[band]


def pin_gain(plot):
    freq = plot.scale()
    gain = measure.db20((plot.vector("outp") - plot.vector("outn")) / (plot.vector("inp") - plot.vector("inn")))
    band = (freq >= 1e6) & (freq <= 10e9)
    return freq[band], gain[band]


def step_curves(path):
    """Gain in full and in low gain, from the ac_low bench."""
    full, low = gain_step_runs(path)
    return pin_gain(full), pin_gain(low)


def step_noise_curves(path):
    """NF in full and in low gain, from the noise_low bench's two runs."""
    return noise_curve(path.with_name("noise_full.raw")), noise_curve(path)


def s11_curve(path):
    names = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    plot = read_plot(path, ["frequency"] + names)
    freq = plot.scale()
    sdd, _ = measure.differential_two_port(freq, measure.s_matrix(plot.vector, 4))
    return freq, measure.db20(sdd[:, 0, 0])


def supply_curve(path):
    plot = read_plot(path, ["frequency", "ysupply"])
    freq = plot.scale()
    band = (freq >= 1e3) & (freq <= 5e9)
    return freq[band], 1e3 * plot.vector("ysupply").real[band]


def netlist_words(runs, corners):
    """The netlist of the runs, from the line of each run's log that names the cells left as schematics."""
    said = set()
    for corner in corners:
        log = Path(runs) / f"{corner}.log"
        lines = log.read_text().splitlines() if log.is_file() else []
        found = [line.split(";")[0] for line in lines if line.startswith("Not a sign-off. ")]
        said.add(found[-1].removeprefix("Not a sign-off. ") if found else "not reported")
    if len(said) > 1:
        return "netlists differ between corners"
    only = said.pop()
    if only == "not reported":
        return "netlist not reported"
    if only.startswith("Schematic of "):
        return f"layout extracted, {only.removeprefix('Schematic of ')} as schematic"
    return "layout extracted"


def band_axis(axis, ylabel):
    axis.set_ylabel(ylabel)
    axis.axvspan(40e6, 1e9, color="green", alpha=0.08)
    axis.grid(True, which="both", alpha=0.3)


def plot_gain_nf(curves, netlist, out):
    figure, (gain_axis, noise_axis) = plt.subplots(2, 1, figsize=(6.5, 6), sharex=True)
    for corner, ((freq, gain), (noise_freq, noise_figure)) in curves.items():
        gain_axis.semilogx(freq, gain, label=corner)
        noise_axis.semilogx(noise_freq, noise_figure, label=corner)
    finish_gain_nf(figure, gain_axis, noise_axis, f"Gain and NF at every corner, {netlist} (ac and noise benches)", out)


def finish_gain_nf(figure, gain_axis, noise_axis, title, out, legend_title=None, nf_lines=((NF_LIMIT_DB, "--"),)):
    gain_axis.set_ylim(0, 25)
    band_axis(gain_axis, "differential gain (dB)")
    gain_axis.legend(fontsize=8, ncol=3, loc="lower center", title=legend_title, title_fontsize=8)
    for level, style in nf_lines:
        noise_axis.axhline(level, color="red", linestyle=style, linewidth=1)
    noise_axis.set_ylim(0, 8)
    noise_axis.set_xlabel("frequency (Hz)")
    band_axis(noise_axis, "NF (dB)")
    figure.suptitle(title)
    save(figure, out)


def plot_gain_step(curves, netlist, out):
    figure, (gain_axis, noise_axis) = plt.subplots(2, 1, figsize=(6.5, 6), sharex=True)
    for corner, (gains, noise_figures) in curves.items():
        line = None
        for (freq, values), (noise_freq, noise_values), style in zip(gains, noise_figures, ("-", "--")):
            color = line.get_color() if line else None
            line = gain_axis.semilogx(freq, values, style, color=color, label=corner if style == "-" else None)[0]
            noise_axis.semilogx(noise_freq, noise_values, style, color=line.get_color())
    finish_gain_nf(figure, gain_axis, noise_axis,
                   f"Both gain modes at every corner, {netlist}\n(ac_low and noise_low benches)", out,
                   "solid full gain, dashed gain_low high", ((NF_LIMIT_DB, "--"), (NF_LOW_TARGET_DB, ":")))


def plot_s11(curves, netlist, out):
    figure, axis = plt.subplots(figsize=(6.5, 3.8))
    for corner, (freq, s11) in curves.items():
        axis.semilogx(freq, s11, label=corner)
    axis.axhline(S11_LIMIT_DB, color="red", linestyle="--", linewidth=1)
    axis.set_ylim(-40, 0)
    axis.set_xlabel("frequency (Hz)")
    band_axis(axis, "differential S11 (dB)")
    axis.legend(fontsize=8, ncol=3, loc="upper left")
    figure.suptitle(f"Differential S11 at every corner, {netlist} (sparam bench)")
    save(figure, out)


def plot_supply(curves, netlist, out):
    figure, axis = plt.subplots(figsize=(6.5, 3.8))
    for corner, (freq, conductance) in curves.items():
        axis.semilogx(freq, conductance, label=corner)
    axis.axhline(0, color="red", linestyle="--", linewidth=1)
    axis.set_yscale("symlog", linthresh=10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("real part of the supply admittance (mS)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, ncol=3, loc="upper left")
    figure.suptitle(f"Supply conductance at every corner, {netlist} (supply bench)")
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    plt.close(figure)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/plots", help="folder with one signoff sim run per corner")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()
    corners = [corner for corner in arguments.corners.split(",") if corner]

    # every curve is read first, so that a missing run draws nothing
    readers = {"ac": gain_curve, "noise": noise_curve, "sparam": s11_curve, "supply": supply_curve,
               "ac_low": step_curves, "noise_low": step_noise_curves}
    curves, missing = {}, []
    for corner in corners:
        for bench, reader in readers.items():
            try:
                curves[corner, bench] = reader(raw_path(arguments.runs, corner, bench))
            except (RawFileError, measure.MeasurementError, OSError) as error:
                missing.append(f"{bench} at {corner}: {error}")
    if missing:
        print("plot_curves: no plot drawn, as some runs can't be read:\n  " + "\n  ".join(missing), file=sys.stderr)
        return 1

    netlist = netlist_words(arguments.runs, corners)
    doc = Path(arguments.doc)
    gain_noise = {corner: (curves[corner, "ac"], curves[corner, "noise"]) for corner in corners}
    plot_gain_nf(gain_noise, netlist, doc / "gain_nf_corners.png")
    plot_s11({corner: curves[corner, "sparam"] for corner in corners}, netlist, doc / "s11_corners.png")
    plot_supply({corner: curves[corner, "supply"] for corner in corners}, netlist, doc / "supply_corners.png")
    steps = {corner: (curves[corner, "ac_low"], curves[corner, "noise_low"]) for corner in corners}
    plot_gain_step(steps, netlist, doc / "gain_step_corners.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
