"""The model bench's netlist tracing, its noise fit and its failures, on inputs with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pigwide import model_bench
from pigwide.model_bench import BenchError, Core

ROOT = Path(__file__).resolve().parents[1]
NMOS = "sky130_fd_pr__nfet_01v8 w=10 l=0.5"
PMOS = "sky130_fd_pr__pfet_01v8 w=10 l=0.18"
MIM = "sky130_fd_pr__cap_mim_m3_1 w=25 l=25"
RES = "sky130_fd_pr__res_high_po_5p73 l=2"


def half(h, names):
    """One half of a core as an extraction names it: inner nets by position."""
    g1, g4, d1, cs, cg, g2, g5, other_cs = names
    return f"""X{h}1 {g1} in{h} {MIM}
X{h}2 {g4} in{h} {MIM}
X{h}3 {d1} {g1} vss vss {NMOS}
X{h}4 vss {g1} {d1} vss {NMOS}
X{h}5 {cs} casc {d1} vss {NMOS}
X{h}6 {cs} {g4} vdd vdd {PMOS}
X{h}7 {cg} {g2} in{h} vss {NMOS}
X{h}8 out{h} {g5} vss vss {NMOS}
X{h}9 out{h} {other_cs} vdd vdd {PMOS}
X{h}10 vdd {cg} vss {RES}
X{h}11 {cs} centre_cs vss {RES}
X{h}12 out{h} centre_out vss {RES}
X{h}13 {g2} {cs} {MIM}
X{h}14 vss vss vss vss {NMOS}
"""


P_NETS = ["net_1", "net_2", "net_3", "net_4", "net_5", "net_6", "net_7", "net_14"]
N_NETS = ["net_11", "net_12", "net_13", "net_14", "net_15", "net_16", "net_17", "net_4"]


def netlist(p=P_NETS, n=N_NETS, drop=None):
    body = half("p", p) + half("n", n)
    if drop:
        body = "\n".join(line for line in body.splitlines() if not line.startswith(drop)) + "\n"
    return f"* lna, extracted\n.subckt lna inp inn outp outn en vdd vss\n{body}.ends lna\n"


def test_trace_finds_every_core_net_from_the_pins():
    core = Core(netlist())
    assert core.path == "xlna"
    expected = {"xcs_g1p": "net_1", "xcs_g4p": "net_2", "xcs_d1p": "net_3", "csp": "net_4", "cgp": "net_5",
                "xcg_g2p": "net_6", "xout_g5p": "net_7", "csn": "net_14", "cgn": "net_15", "xcs_g1n": "net_11",
                "cmcs": "centre_cs", "cmout": "centre_out"}
    for name, net in expected.items():
        assert core.net(name) == net
    assert core.probe("csp") == "v(xlna.net_4)"
    assert core.probe("outp") == "v(outp)"


def test_devices_and_loads_by_role():
    core = Core(netlist())
    assert [element.name for element in core.devices("m1")] == ["xp3", "xp4"]
    assert [element.name for element in core.devices("m6", "n")] == ["xn9"]
    assert [element.name for element in core.loads("rl2")] == ["xp11"]


def test_a_missing_device_fails():
    with pytest.raises(BenchError, match="M2's gate, p"):
        Core(netlist(drop="Xp7 "))


def test_a_netlist_without_the_lna_fails():
    with pytest.raises(BenchError, match="neither lna nor lna_core"):
        Core(".subckt other a b\nR1 a b 1k\n.ends other\n")


def test_drain_noise_fit_recovers_thermal_and_flicker():
    frequency = np.geomspace(20e6, 2e9, 41)
    thermal, flicker, slope = 1.2e-21, 3.5e-21, 0.84
    density = thermal + flicker * (40e6 / frequency) ** slope
    fitted = model_bench.drain_noise_fit(frequency, density)
    assert fitted[0] == pytest.approx(thermal, rel=1e-3)
    assert fitted[1] == pytest.approx(flicker, rel=1e-3)
    assert fitted[2] == pytest.approx(slope, abs=0.006)


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("40meg", 40e6), ("1.5k", 1500.0), ("-3e-2", -0.03)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_a_garbled_number_fails():
    with pytest.raises(BenchError, match="not a number"):
        model_bench.spice_number("2 u")


def test_the_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "pigwide.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "nf_error_db" not in result.stdout
    assert "runs under signoff" in result.stderr
