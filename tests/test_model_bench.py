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


def half(h, names, segments=None):
    """One half of a core as an extraction names it: inner nets by position. segments, the
    sources of the switched M5 and M6 segments, adds the segments and their switches."""
    g1, g4, d1, cs, cg, g2, g5, other_cs = names
    split = ""
    if segments:
        s5, s6 = segments
        split = f"""X{h}15 out{h} {g5} {s5} vss {NMOS}
X{h}16 {s5} gain_low_b vss vss {NMOS}
X{h}17 out{h} {other_cs} {s6} vdd {PMOS}
X{h}18 {s6} gain_low vdd vdd {PMOS}
"""
    return split + f"""X{h}1 {g1} in{h} {MIM}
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
INVERTER = f"Xinv1 gain_low_b gain_low vss vss {NMOS}\nXinv2 gain_low_b gain_low vdd vdd {PMOS}\n"


def netlist(p=P_NETS, n=N_NETS, drop=None, split=True):
    body = half("p", p, split and ("net_8", "net_9")) + half("n", n, split and ("net_18", "net_19"))
    if split:
        body += INVERTER
    if drop:
        body = "\n".join(line for line in body.splitlines() if not line.startswith(drop)) + "\n"
    return f"* lna, extracted\n.subckt lna inp inn outp outn en gain_low vdd vss\n{body}.ends lna\n"


def test_trace_finds_every_core_net_from_the_pins():
    core = Core(netlist())
    assert core.path == "xlna"
    expected = {"xcs_g1p": "net_1", "xcs_g4p": "net_2", "xcs_d1p": "net_3", "csp": "net_4", "cgp": "net_5",
                "xcg_g2p": "net_6", "xout_g5p": "net_7", "csn": "net_14", "cgn": "net_15", "xcs_g1n": "net_11",
                "cmcs": "centre_cs", "cmout": "centre_out", "xout_s5p": "net_8", "xout_s6p": "net_9",
                "xout_s5n": "net_18", "xout_s6n": "net_19"}
    for name, net in expected.items():
        assert core.net(name) == net
    assert core.probe("csp") == "v(xlna.net_4)"
    assert core.probe("outp") == "v(outp)"


def test_devices_and_loads_by_role():
    core = Core(netlist())
    assert [element.name for element in core.devices("m1")] == ["xp3", "xp4"]
    assert [element.name for element in core.loads("rl2")] == ["xp11"]


def test_switched_segments_belong_to_their_role():
    core = Core(netlist())
    assert sorted(element.name for element in core.devices("m5")) == ["xp15", "xp8"]
    assert sorted(element.name for element in core.devices("m6", "n")) == ["xn17", "xn9"]
    assert [element.name for element in core.switches("m5")] == ["xp16"]
    assert [element.name for element in core.switches("m6", "n")] == ["xn18"]
    assert core.switches("m1") == []


def test_an_unsplit_output_stage_has_no_switches():
    core = Core(netlist(split=False))
    assert [element.name for element in core.devices("m5")] == ["xp8"]
    assert core.segment_source("m5") is None
    assert core.switches("m6", "n") == []


def test_a_segment_without_its_switch_fails():
    with pytest.raises(BenchError, match="no switch to vdd, n"):
        Core(netlist(drop="Xn18 "))


def test_a_schematic_traces_as_its_extraction():
    body = half("p", P_NETS, ("net_8", "net_9")) + half("n", N_NETS, ("net_18", "net_19")) + INVERTER
    text = (f".subckt core inp inn outp outn gain_low vdd vss\n{body}.ends core\n"
            ".subckt lna inp inn outp outn en gain_low vdd vss\n"
            "xcore inp inn outp outn gain_low vdd vss core\n.ends lna\n")
    core = Core(text)
    assert core.net("csp") == "xcore.net_4"
    assert core.probe("xcs_g1n") == "v(xlna.xcore.net_11)"
    assert sorted(element.name for element in core.devices("m5")) == ["xcore.xp15", "xcore.xp8"]
    assert model_bench.device_path(core, core.devices("m1")[0]) == "@m.xlna.xcore.xp3.msky130_fd_pr__nfet_01v8"


def op_values(core, gds_switch):
    """Printed op values of every finger: gm 10 mS, gmbs 1 mS and gds 0.5 mS, the switches gds_switch."""
    values = {}
    for role in model_bench.ROLES:
        for half in "pn":
            for element, switch in [(element, False) for element in core.devices(role, half)] + [
                    (element, True) for element in core.switches(role, half)]:
                got = dict.fromkeys(model_bench.DEVICE_VALUES, 0.1)
                got.update(gm=10e-3, gmbs=1e-3, gds=gds_switch if switch else 0.5e-3)
                device = model_bench.device_path(core, element).lower()
                values.update({f"{device}[{name}]": value for name, value in got.items()})
    return values


def test_the_switch_degenerates_only_its_segment():
    core = Core(netlist())
    # 11.5 mS of segment against 4 ohm: 1/(1 + 0.046)
    values = op_values(core, 0.25)
    source, factor = model_bench.degeneration(core, values, "m5", "p")
    assert source == "net_8"
    assert factor == pytest.approx(1 / 1.046)
    roles = model_bench.operating_point(core, values)
    assert roles["m5"]["gm"] == pytest.approx(10e-3 * (1 + 1 / 1.046))
    assert roles["m5"]["id"] == pytest.approx(0.2)
    assert roles["m1"]["gm"] == pytest.approx(20e-3)


def test_a_switch_that_does_not_conduct_fails():
    core = Core(netlist())
    with pytest.raises(BenchError, match="does not conduct"):
        model_bench.degeneration(core, op_values(core, 0.0), "m6", "n")


def low_gain_values(core, segment_id):
    """op_values with the switched segments' drain current set to segment_id."""
    values = op_values(core, 1e-12)
    for role in ("m5", "m6"):
        for half in "pn":
            source = core.segment_source(role, half)
            for element in core.devices(role, half):
                if source in (element.nets[0], element.nets[2]):
                    values[f"{model_bench.device_path(core, element).lower()}[id]"] = segment_id
    return values


def test_low_gain_leaves_out_the_switched_segments():
    core = Core(netlist())
    roles = model_bench.operating_point(core, low_gain_values(core, 1e-6), "low")
    assert roles["m5"]["gm"] == pytest.approx(10e-3)
    assert roles["m6"]["id"] == pytest.approx(0.1)
    assert sum(roles["m5"]["sizes"].values()) == 1
    assert roles["m1"]["gm"] == pytest.approx(20e-3)


def test_low_gain_with_a_segment_still_on_fails():
    core = Core(netlist())
    with pytest.raises(BenchError, match="still carries"):
        model_bench.operating_point(core, low_gain_values(core, 0.05), "low")


def test_the_low_gain_deck_drives_gain_low_high():
    core = Core(netlist())
    name, lines = model_bench.lna_deck(core, "header.spice", "netlist.spice", "low")
    assert name == "model_lna_low.sp"
    assert "vgain gain 0 dc {vdd}" in lines
    assert any(line.startswith("write low_ac_mid.raw") for line in lines)
    _, lines = model_bench.lna_deck(core, "header.spice", "netlist.spice")
    assert "vgain gain 0 dc 0" in lines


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


@pytest.mark.parametrize("text, value", [(None, 0.0), ("0", 0.0), ("0.4p", 0.4e-12), ("4e-13", 4e-13)])
def test_the_pad_comes_from_cpin(monkeypatch, text, value):
    if text is None:
        monkeypatch.delenv("SIGNOFF_CPIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CPIN", text)
    assert model_bench.pad_capacitance() == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.4 pF", "-0.4p", "large"])
def test_a_garbled_or_negative_pad_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CPIN", text)
    with pytest.raises(BenchError, match="cpin"):
        model_bench.pad_capacitance()


def test_the_pad_sits_outside_the_pin_ammeters():
    core = Core(netlist())
    _, lines = model_bench.lna_deck(core, "header.spice", "netlist.spice", "full", 0.4e-12)
    assert "cpadp inp 0 4e-13" in lines and "cpadn inn 0 4e-13" in lines
    assert "vpinp inp pinp 0" in lines
