#!/usr/bin/env python3
"""Sweep gm/ID, ID/W, fT, gm ro, drain noise and switch resistance of nfet_01v8 and pfet_01v8 at each corner."""
import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
BOLTZMANN = 1.380649e-23

CORNERS = {
    "tt": ("tt", 27, "nom", "nom", "typical", "typical"),
    "slow_hot": ("ss", 85, "high", "high", "high", "high"),
    "slow_cold": ("ss", -40, "high", "high", "high", "high"),
    "fast_cold": ("ff", -40, "low", "low", "low", "low"),
}
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS = [0.15, 0.3, 0.5, 1.0]
WIDTH = 10.0
VDS = 0.6
VGS_POINTS = [round(0.30 + 0.025 * i, 3) for i in range(61)]


def header(corner):
    process, temp, res, cap, res_lin, cap_lin = CORNERS[corner]
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet"):
        lines.append(f".include {PDK}/continuous/{name}.spice")
    lines.append(f".include {PDK}/corners/{process}.spice")
    lines.append(f".temp {temp}")
    return "\n".join(lines)


def deck(corner, device):
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    diffusion = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    body = [f"* gm/ID sweep {device} {corner}", header(corner),
            f"vg g 0 dc {sign * 0.6} ac 1",
            f"vd d 0 dc {sign * VDS}",
            "vm d dm 0"]
    for index, length in enumerate(LENGTHS):
        body.append(f"xm{index} dm{index} g 0 0 {model} w={WIDTH} l={length} nf=1 "
                    f"ad={diffusion:.3f} as={diffusion:.3f} pd={perimeter:.3f} ps={perimeter:.3f}")
        body.append(f"vm{index} d dm{index} 0")
        body.append(f"h{index} nout{index} 0 vm{index} 1e6")
    body.append(".control\nset num_threads=1")
    for vgs in VGS_POINTS:
        body.append(f"alter vg dc = {sign * vgs}\nop")
        for index in range(len(LENGTHS)):
            instance = f"@m.xm{index}.m{model}"
            body.append(f"echo point {index} {vgs} $&{instance}[id] $&{instance}[gm] "
                        f"$&{instance}[gds] $&{instance}[cgg]")
        # channel conductance at zero drain voltage, for switches
        body.append("alter vd dc = 0\nop")
        for index in range(len(LENGTHS)):
            body.append(f"echo triode {index} {vgs} $&@m.xm{index}.m{model}[gds]")
        body.append(f"alter vd dc = {sign * VDS}")
        for index in range(len(LENGTHS)):
            noise_name = f"onoise.m.xm{index}.m{model}"
            body.append(f"noise v(nout{index}) vg lin 1 40meg 40meg 1")
            body.append(f"echo noise {index} {vgs}")
            body.append(f"print {noise_name}.1overf {noise_name}.id")
            body.append("destroy all")
    body.append(".endc\n.end\n")
    return "\n".join(body)


def run(corner, device, folder):
    # same compatibility mode as the sign-off runs, which moves res_high_po and FET currents by a few percent
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    path = folder / f"{device}_{corner}.sp"
    path.write_text(deck(corner, device))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}:\n{result.stderr[-2000:]}")
    points, noise, triode = {}, {}, {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[0] == "point":
            points[(int(fields[1]), float(fields[2]))] = [abs(float(x)) for x in fields[3:]]
        elif len(fields) == 4 and fields[0] == "triode":
            triode[(int(fields[1]), float(fields[2]))] = abs(float(fields[3]))
        elif len(fields) == 3 and fields[0] == "noise":
            key = (int(fields[1]), float(fields[2]))
            noise[key] = []
        elif len(fields) == 3 and fields[0].startswith("onoise.") and fields[1] == "=":
            noise[key].append(float(fields[2]) / 1e6)
    complete = all(len(values) == 2 for values in noise.values())
    if (len(points) != len(LENGTHS) * len(VGS_POINTS) or len(noise) != len(points) or len(triode) != len(points)
            or not complete):
        raise RuntimeError(f"{path}: expected {len(LENGTHS) * len(VGS_POINTS)} points, "
                           f"read {len(points)} and {len(noise)} noise")
    temp_kelvin = CORNERS[corner][1] + 273.15
    rows = []
    for (index, vgs), (drain, gm, gds, cgg) in sorted(points.items()):
        flicker, thermal = noise[(index, vgs)]
        rows.append({
            "corner": corner, "device": device, "l_um": LENGTHS[index], "vgs": vgs,
            "id_per_w_ua_um": 1e6 * drain / WIDTH,
            "gm_id": gm / drain,
            "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
            "gm_ro": gm / gds,
            "gamma": thermal ** 2 / (4 * BOLTZMANN * temp_kelvin * gm),
            "flicker_40m_over_thermal": (flicker / thermal) ** 2,
            "cgg_ff_um": 1e15 * cgg / WIDTH,
            "ron_ohm_um": WIDTH / triode[(index, vgs)],
        })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    jobs = [(corner, device) for corner in CORNERS for device in DEVICES]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for result in pool.map(lambda job: run(job[0], job[1], folder), jobs):
            rows.extend(result)

    with open(folder / "gmid.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(f"wrote {len(rows)} points to {folder / 'gmid.csv'}")


if __name__ == "__main__":
    main()
