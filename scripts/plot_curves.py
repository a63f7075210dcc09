#!/usr/bin/env python3
"""Plot gain and NF at tt from the ac and noise runs of `make plots` into doc/curves_tt.png."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pigwide import measure  # noqa: E402
from pigwide.rawfile import read_plot  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ac", default="build/signoff/lna.sim.ac/spec/ac/tt/ac.raw")
    parser.add_argument("--noise", default="build/signoff/lna.sim.noise/spec/noise/tt/noise.raw")
    parser.add_argument("--out", default="doc/curves_tt.png")
    arguments = parser.parse_args()

    ac = read_plot(arguments.ac, ["frequency", "inp", "inn", "outp", "outn"])
    freq = ac.scale()
    gain = measure.db20((ac.vector("outp") - ac.vector("outn")) / (ac.vector("inp") - ac.vector("inn")))

    noise = read_plot(arguments.noise, ["frequency", "inoise_spectrum"])
    noise_freq = noise.scale()
    noise_figure = measure.noise_figure_db(noise.power_density("inoise_spectrum"))

    figure, (gain_axis, noise_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    band = (freq >= 1e6) & (freq <= 10e9)
    gain_axis.semilogx(freq[band], gain[band])
    gain_axis.set_ylabel("differential gain (dB)")
    gain_axis.set_ylim(0, 25)
    gain_axis.grid(True, which="both", alpha=0.3)

    noise_band = (noise_freq >= 10e6) & (noise_freq <= 2e9)
    noise_axis.semilogx(noise_freq[noise_band], noise_figure[noise_band])
    noise_axis.axhline(4.5, color="red", linestyle="--", linewidth=1)
    noise_axis.axvspan(40e6, 1e9, color="green", alpha=0.08)
    noise_axis.set_ylabel("NF (dB)")
    noise_axis.set_ylim(0, 8)
    noise_axis.set_xlabel("frequency (Hz)")
    noise_axis.grid(True, which="both", alpha=0.3)

    figure.suptitle("pigwide at tt, core extracted (ac and noise benches)")
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=80)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
