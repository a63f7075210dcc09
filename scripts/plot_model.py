#!/usr/bin/env python3
"""Model plots for the datasheet: NF against the RL1-to-A Rs balance beside simulated points, and
the boosted LNA against the unboosted one of the same current."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pigwide import model  # noqa: E402
from pigwide.model_bench import Core  # noqa: E402
from pigwide.rawfile import read_plot  # noqa: E402

# RL1 unit lengths for the simulated points, 3.0 um being the design's
RL1_LENGTHS = [1.8, 2.4, 3.0, 3.6, 4.2, 4.8]
FREQUENCIES = np.geomspace(40e6, 1e9, 60)


def with_rl1_length(netlist, length):
    """The signed-off netlist with every RL1 unit at another length."""
    core = Core(netlist)
    names = {element.name for element in core.loads("rl1")}
    names |= {element.name for element in core.elements
              if "res_high_po" in element.model and set(element.nets[:2]) == {core.net("cgn"), "vdd"}}
    lines = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == core.leaf
        if inside and words and words[0].lower() in names:
            line = re.sub(r"\bl=\S+", f"l={length}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate_point(run, length, folder):
    """The model bench on the netlist with RL1 changed: its simulated NF and the model's balance."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(with_rl1_length((run / "cells.spice").read_text(), length))
    temperature = re.search(r"^\.temp\s+(\S+)", (run / "header.spice").read_text(), re.M)
    if not temperature:
        raise RuntimeError(f"{run / 'header.spice'} sets no temperature")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(run / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_TEMP=temperature.group(1))
    result = subprocess.run([sys.executable, "-m", "pigwide.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=900)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"model bench with RL1 at l = {length} failed, see {folder / 'command.log'}")
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return float(values["balance"]), float(values["nf_simulated_db"])


def nf_band(path):
    plot = read_plot(path, ["frequency", "inoise_spectrum"])
    density = plot.power_density("inoise_spectrum")
    return plot.scale(), 10 * np.log10(density / (4 * model.BOLTZMANN * model.T0 * model.SOURCE_OHMS))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-run", default="build/plots/model/spec/model/tt",
                        help="a model bench run at tt (signoff sim ... model --corner tt)")
    parser.add_argument("--noise", default="build/plots/tt/spec/noise/tt/noise.raw",
                        help="the noise bench's raw file at tt")
    parser.add_argument("--work", default="build/plots/balance")
    parser.add_argument("--balance-out", default="doc/model_balance.png")
    parser.add_argument("--boost-out", default="doc/model_boost.png")
    arguments = parser.parse_args()

    run = ROOT / arguments.model_run
    p = model.load_parameters(run / "model_parameters_full.json")
    work = ROOT / arguments.work
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        points = list(pool.map(lambda length: simulate_point(run, length, work / f"l{length:g}"), RL1_LENGTHS))

    ratios = np.linspace(0.6, 1.4, 81)
    figure, axis = plt.subplots(figsize=(6, 4))
    for frequency, style in ((40e6, "--"), (500e6, "-")):
        axis.plot(ratios, [model.noise_figure_db(model.with_rl1(p, r), frequency) for r in ratios], style,
                  label=f"model, {frequency / 1e6:g} MHz")
    axis.plot([balance for balance, _ in points], [nf for _, nf in points], "o",
              label="simulated, 500 MHz (model bench)")
    axis.axvline(model.balance(p), color="grey", linewidth=0.8)
    axis.set_xlabel("RL1 / (A Rs)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("NF against the cancellation balance, tt, extracted netlist", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / arguments.balance_out, dpi=110)

    plain = model.unboosted(p)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.semilogx(FREQUENCIES, [model.noise_figure_db(p, f) for f in FREQUENCIES], label="gate-boosted, model")
    axis.semilogx(FREQUENCIES, [model.noise_figure_db(plain, f) for f in FREQUENCIES], "--",
                  label=f"unboosted, same current, model (gm2 = 1/Rs, {plain.id2 * 1e3:.1f} mA a side)")
    freq, nf = nf_band(ROOT / arguments.noise)
    band = (freq >= 40e6) & (freq <= 1e9)
    axis.semilogx(freq[band], nf[band], ":", color="black", label="gate-boosted, simulated (noise bench)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Gate boosting against the usual CG/CS LNA, tt, extracted netlist", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / arguments.boost_out, dpi=110)

    for (balance, nf), length in zip(points, RL1_LENGTHS):
        print(f"RL1 l = {length:g} um: balance {balance:.3f}, simulated NF {nf:.3f} dB, "
              f"model {model.noise_figure_db(model.with_rl1(p, balance), 500e6):.3f} dB")
    print(f"unboosted at 500 MHz: {model.noise_figure_db(plain, 500e6):.2f} dB, "
          f"boosted {model.noise_figure_db(p, 500e6):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
