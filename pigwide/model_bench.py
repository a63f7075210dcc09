"""Model bench: block parameters from the signed-off netlist, and the model's NF against .noise."""

import math
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import model
from .rawfile import RawFileError, read_plot

ROOT = Path(__file__).resolve().parents[1]
MID_BAND = 500e6
LOW = 1e6
FLICKER_AT = 40e6
NOISE_LOW, NOISE_HIGH = 20e6, 2e9
TIMEOUT = 600
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"

# Devices of half p, found by the nets at their terminals, since extraction renames devices
ROLES = {
    "m1": (NMOS, "xcs_g1p", ("xcs_d1p", "vss")),
    "m3": (NMOS, None, ("csp", "xcs_d1p")),
    "m4": (PMOS, "xcs_g4p", ("csp", "vdd")),
    "m2": (NMOS, "xcg_g2p", ("cgp", "inp")),
    "m5": (NMOS, "xout_g5p", ("outp", "vss")),
    "m6": (PMOS, "csn", ("outp", "vdd")),
}
# The gain step splits M5 and M6: a switched segment has its source on a switch to the rail
SEGMENTS = {"m5": ("xout_s5p", "vss"), "m6": ("xout_s6p", "vdd")}
LOADS = {"rl1": ("cgp", "vdd"), "rl2": ("csp", "cmcs"), "rout": ("outp", "cmout")}
# CX, and the coupling capacitors C1 and C4 whose ratio to the gate sets the Miller feedback
CAPACITORS = {"cx": ("cgp", "csn"), "c1": ("xcs_g1p", "inp"), "c4": ("xcs_g4p", "inp")}
GATES = {"rb1": "xcs_g1p", "rb4": "xcs_g4p", "rb2": "xcg_g2p", "rb5": "xout_g5p"}
NODES = ["cgp", "csp", "xcs_g1p", "xcs_g4p", "xcg_g2p", "xout_g5p", "xcs_d1p"]
PINS = ["inp", "outp"]
DEVICE_VALUES = ["gm", "gds", "gmbs", "id", "vgs", "vds", "vbs", "cgg", "cgd", "cgso", "cgdo"]


class BenchError(Exception):
    """A simulation of the model bench failed or gave no usable result."""


def other_half(net):
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]]


# Netlist


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist: name -> (ports, element lines)."""
    blocks, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            blocks[current] = ([word.lower() for word in words[2:]], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            blocks[current][1].append(line)
    return blocks


class Element:
    def __init__(self, line):
        words = line.split()
        plain = [word.lower() for word in words[1:] if "=" not in word]
        self.name = words[0].lower()
        self.line = line
        self.nets = plain[:-1]
        self.model = plain[-1]
        self.parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)


def flattened(blocks, name, prefix="", nets=None):
    """The X lines of a subcircuit with every instance of another subcircuit in the netlist
    expanded, named by their path (xcore.xcs.xm1p) as ngspice names them, so that a schematic
    traces as its extraction does."""
    ports, lines = blocks[name]
    nets = nets or {port: port for port in ports}
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        element = Element(line)
        outer = [nets.get(net, prefix + net) for net in element.nets]
        if element.model in blocks:
            inner = blocks[element.model][0]
            if len(inner) != len(outer):
                raise BenchError(f"{element.name}: {len(outer)} nets for the {len(inner)} ports of {element.model}")
            found += flattened(blocks, element.model, f"{prefix}{element.name}.", dict(zip(inner, outer)))
        else:
            found.append(" ".join([prefix + element.name] + outer + [element.model]
                                  + [word for word in words[1:] if "=" in word]))
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


class Core:
    """The leaf that holds the core's devices, and the paths that reach them from the bench."""

    def __init__(self, netlist_text):
        blocks = subcircuits(netlist_text)
        if "lna" in blocks:
            self.leaf, self.path = "lna", "xlna"
        elif "lna_core" in blocks:
            self.leaf, self.path = "lna_core", "xlna.xcore"
        else:
            raise BenchError("the netlist holds neither lna nor lna_core")
        self.ports = set(blocks[self.leaf][0])
        self.elements = [Element(line) for line in flattened(blocks, self.leaf)]
        self.names = self.trace()

    def net(self, name):
        """The leaf's net for a core net of the schematic."""
        if name not in self.names:
            raise BenchError(f"no net {name} in {self.leaf}")
        return self.names[name]

    def trace(self):
        """Core nets found from the pins through the devices and capacitors between them, since an
        extracted netlist may name inner nets by their position."""
        mos = [e for e in self.elements if e.model in (NMOS, PMOS) and len(e.nets) == 4 and e.nets[0] != e.nets[2]]
        mim = [e for e in self.elements if "cap_mim" in e.model]
        resistors = [e for e in self.elements if "res_high_po" in e.model]

        def one(found, what):
            found = set(found)
            if len(found) != 1:
                raise BenchError(f"{self.leaf}: {len(found)} nets for {what}")
            return found.pop()

        def channel_other(devices, net):
            return [e.nets[2] if e.nets[0] == net else e.nets[0] for e in devices if net in (e.nets[0], e.nets[2])]

        names = {net: net for net in ("inp", "inn", "outp", "outn", "vdd", "vss")}
        for half in "pn":
            pin, out = f"in{half}", f"out{half}"
            coupled = {e.nets[0] if e.nets[1] == pin else e.nets[1] for e in mim if pin in e.nets[:2]}
            g1 = one([net for net in coupled for e in mos if e.model == NMOS and e.nets[1] == net], f"M1's gate, {half}")
            g4 = one([net for net in coupled for e in mos if e.model == PMOS and e.nets[1] == net], f"M4's gate, {half}")
            m2 = [e for e in mos if e.model == NMOS and pin in (e.nets[0], e.nets[2])]
            g2 = one([e.nets[1] for e in m2], f"M2's gate, {half}")
            cg = one(channel_other(m2, pin), f"M2's drain, {half}")
            d1 = one(channel_other([e for e in mos if e.nets[1] == g1], "vss"), f"M1's drain, {half}")
            cs = one(channel_other([e for e in mos if e.nets[1] == g4], "vdd"), f"M4's drain, {half}")
            g5 = one([e.nets[1] for e in mos if e.model == NMOS and {e.nets[0], e.nets[2]} == {out, "vss"}],
                     f"M5's gate, {half}")
            names.update({f"cg{half}": cg, f"cs{half}": cs, f"xcs_g1{half}": g1, f"xcs_g4{half}": g4,
                          f"xcg_g2{half}": g2, f"xout_g5{half}": g5, f"xcs_d1{half}": d1})
            names[f"cmcs_{half}"] = one([e.nets[1] if e.nets[0] == cs else e.nets[0] for e in resistors
                                         if cs in e.nets[:2] and "vdd" not in e.nets[:2]], f"RL2's centre, {half}")
            names[f"cmout_{half}"] = one([e.nets[1] if e.nets[0] == out else e.nets[0] for e in resistors
                                          if out in e.nets[:2]], f"Rout's centre, {half}")
        for centre in ("cmcs", "cmout"):
            names[centre] = one([names.pop(f"{centre}_p"), names.pop(f"{centre}_n")], centre)

        # switched segments: the device's other channel end is not the rail but a switch to it
        for half, other in (("p", "n"), ("n", "p")):
            out = f"out{half}"
            for number, kind, gate, rail in (("5", NMOS, names[f"xout_g5{half}"], "vss"),
                                             ("6", PMOS, names[f"cs{other}"], "vdd")):
                sources = set(channel_other([e for e in mos if e.model == kind and e.nets[1] == gate], out)) - {rail}
                if len(sources) > 1:
                    raise BenchError(f"{self.leaf}: {len(sources)} source nets for M{number}'s switched segment, {half}")
                for source in sources:
                    if not any(e.model == kind and {e.nets[0], e.nets[2]} == {source, rail} for e in mos):
                        raise BenchError(f"{self.leaf}: M{number}'s segment on {source} has no switch to {rail}, {half}")
                    names[f"xout_s{number}{half}"] = source
        return names

    def probe(self, name):
        if name in ("inp", "inn", "outp", "outn"):
            return f"v({name})"
        return f"v({self.path}.{self.net(name)})"

    def half_net(self, net, half):
        if half == "n" and net[-1] in "pn":
            net = other_half(net)
        return net

    def segment_source(self, role, half="p"):
        """The switch node under the switched segment of M5 or M6, or None for an unsplit device."""
        if role not in SEGMENTS:
            return None
        return self.names.get(self.half_net(SEGMENTS[role][0], half))

    def devices(self, role, half="p"):
        """Every finger of a role in one half, the switched segment's too."""
        kind, gate, channel = ROLES[role]
        gate = self.net(self.half_net(gate, half)) if gate else None
        channel = [self.net(self.half_net(net, half)) for net in channel]
        channels = [set(channel)]
        source = self.segment_source(role, half)
        if source:
            channels.append({channel[0], source})
        found = [element for element in self.elements
                 if element.model == kind and len(element.nets) == 4 and element.nets[0] != element.nets[2]
                 and (gate is None or element.nets[1] == gate) and {element.nets[0], element.nets[2]} in channels]
        if not found:
            raise BenchError(f"no device of {role} in {self.leaf}")
        return found

    def switches(self, role, half="p"):
        """The switch fingers under a role's switched segment, none for an unsplit device."""
        source = self.segment_source(role, half)
        if not source:
            return []
        kind = ROLES[role][0]
        rail = SEGMENTS[role][1]
        return [element for element in self.elements
                if element.model == kind and len(element.nets) == 4 and {element.nets[0], element.nets[2]} == {source, rail}]

    def loads(self, name):
        ends = {self.net(net) for net in LOADS[name]}
        found = [element for element in self.elements
                 if "res_high_po" in element.model and set(element.nets[:2]) == ends]
        if not found:
            raise BenchError(f"no resistor {name} between {' and '.join(sorted(ends))} in {self.leaf}")
        return found

    def capacitors(self, name):
        ends = {self.net(net) for net in CAPACITORS[name]}
        found = [element for element in self.elements if "cap_mim" in element.model and set(element.nets[:2]) == ends]
        if not found:
            raise BenchError(f"no capacitor between {' and '.join(sorted(ends))} in {self.leaf}")
        return found

    def gate_chain(self, name):
        """The segments of a gate bias resistor, in series from the gate to the first net that
        is not a joint between two segments."""
        resistors = [element for element in self.elements if "res_high_po" in element.model]
        touching = {}
        for element in resistors:
            for net in element.nets[:2]:
                touching.setdefault(net, []).append(element)
        others = set()
        for element in self.elements:
            if "res_high_po" not in element.model:
                others.update(element.nets)
        net, chain = self.net(GATES[name]), []
        while True:
            step = [element for element in touching.get(net, []) if element not in chain]
            if len(step) != 1:
                raise BenchError(f"{name}: {len(step)} resistor segments leave {net}")
            chain.append(step[0])
            a, b = step[0].nets[:2]
            net = b if a == net else a
            if len(touching.get(net, [])) != 2 or net in others or net in self.ports:
                return chain


def lna_subckt():
    """spice/lna.spice's lna, for a netlist whose leaves are the blocks it joins."""
    text = (ROOT / "spice" / "lna.spice").read_text()
    match = re.search(r"^\.subckt lna .*?^\.ends lna", text, re.M | re.S)
    if not match:
        raise BenchError("spice/lna.spice holds no lna subcircuit")
    return match.group(0)


# Simulation


def run(deck, folder, timeout):
    path = folder / deck[0]
    path.write_text("\n".join(deck[1]) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} ran past {timeout} s") from None
    (folder / (path.stem + ".log")).write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|could not find|singular|timestep too small", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{path.name} failed: {errors[0] if errors else f'exit {result.returncode}'}")
    return result.stdout


def printed(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def device_path(core, element):
    return f"@m.{core.path}.{element.name}.m{element.model}"


def pad_capacitance():
    """The pad and ESD capacitance on each pin, from the fixture's cpin when a row sets it."""
    text = os.environ.get("SIGNOFF_CPIN", "0")
    try:
        value = spice_number(text)
    except (BenchError, ValueError) as error:
        raise BenchError(f"cpin {text!r} is not a capacitance") from error
    if value < 0:
        raise BenchError(f"cpin {text!r} is negative")
    return value


def lna_deck(core, header, netlist, mode="full", pad=0.0):
    """The LNA in the benches' fixture, in full gain or with gain_low high, writing its raw files
    under the mode's prefix. The pad sits on the balun's side of the pin ammeters, so the pin
    current is the LNA's own."""
    devices = [element for role in ROLES for half in "pn" for element in core.devices(role, half) + core.switches(role, half)]
    nodes = [core.probe(name) for name in PINS + NODES] + [core.probe(other_half(name)) for name in PINS + NODES]
    saved = " ".join(nodes) + " i(vpinp) i(vpinn)"
    lines = ["pigwide model: the LNA in the benches' fixture", f".include {header}", f".include {netlist}",
             (ROOT / "bench" / "loads.inc").read_text()]
    if core.leaf != "lna":
        lines.append(lna_subckt())
    lines += [
        "lfeed supply feed 1n",
        "rfeed feed vdd_lna 0.2",
        "renable enable en 1k",
        "rgain gain gain_low 1k",
        "xlna pinp pinn outp outn en gain_low vdd_lna 0 lna",
        "vpinp inp pinp 0",
        "vpinn inn pinn 0",
        f"cpadp inp 0 {pad:g}",
        f"cpadn inn 0 {pad:g}",
        "vsupply supply 0 dc {vdd}",
        "venable enable 0 dc {vdd}",
        "vgain gain 0 dc {vdd}" if mode == "low" else "vgain gain 0 dc 0",
        "vsource source 0 dc 0 ac 1",
        "vcm ctap 0 dc 0",
        "xbalun source ctap inp inn balun",
        "xloadp outp mixer_load",
        "xloadn outn mixer_load",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
    ]
    for element in devices:
        lines.append("print " + " ".join(f"{device_path(core, element)}[{value}]" for value in DEVICE_VALUES))
    lines += ["let source_offset = 16.85 - @r.xbalun.rsource[temp]",
              "alter @r.xbalun.rsource[dtemp] = source_offset"]
    for name, frequency in (("low", LOW), ("mid", MID_BAND)):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"write {mode}_ac_{name}.raw {saved}"]
    lines += [
        f"noise v(outp,outn) vsource lin 1 {MID_BAND:g} {MID_BAND:g} 1",
        f"write {mode}_noise_mid.raw inoise_spectrum",
        ".endc",
        ".end",
    ]
    return f"model_lna_{mode}.sp", lines


def printed_values(core, values, element):
    device = device_path(core, element).lower()
    try:
        return {value: values[f"{device}[{value}]"] for value in DEVICE_VALUES}
    except KeyError as missing:
        raise BenchError(f"the op printed no {missing} for {element.name}") from None


def degeneration(core, values, role, half):
    """The factor by which the switch under a switched segment lowers the segment's gm, gmbs and
    gds: 1/(1 + (gm + gmbs + gds) Ron), with the segment's and the switch's fingers summed."""
    source = core.segment_source(role, half)
    if not source:
        return None, 1.0
    segment = [element for element in core.devices(role, half) if source in (element.nets[0], element.nets[2])]
    switches = core.switches(role, half)
    conductance = sum(abs(printed_values(core, values, element)["gds"]) for element in switches)
    if conductance <= 0:
        raise BenchError(f"the switch under {role}'s segment, {half}, does not conduct in full gain")
    load = sum(abs(got[value]) for got in (printed_values(core, values, element) for element in segment)
               for value in ("gm", "gmbs", "gds"))
    return source, 1 / (1 + load / conductance)


def cut(core, values, role, half, share=0.01):
    """Check that a switched segment carries under share of its role's current with gain_low high."""
    source = core.segment_source(role, half)
    if not source:
        return
    total = switched = 0.0
    for element in core.devices(role, half):
        current = abs(printed_values(core, values, element)["id"])
        total += current
        if source in (element.nets[0], element.nets[2]):
            switched += current
    if switched > share * total:
        raise BenchError(f"{role}'s switched segment, {half}, still carries {switched * 1e3:.3g} mA with gain_low high")


def operating_point(core, values, mode="full"):
    """Per role, summed over the fingers of both halves and halved: gm, gds, gmbs and id (a switched
    segment's small-signal values degenerated by its switch), and the bias of one finger on the
    rail taken in the forward direction. With gain_low high the switched segments are left out,
    after a check that their switches have cut them."""
    roles = {}
    for role, (kind, _, _) in ROLES.items():
        sums = dict.fromkeys(("gm", "gds", "gmbs", "id", "cgg", "cgd", "cgso", "cgdo"), 0.0)
        fingers = []
        for half in "pn":
            if mode == "low":
                source, factor = core.segment_source(role, half), 0.0
                cut(core, values, role, half)
            else:
                source, factor = degeneration(core, values, role, half)
            for element in core.devices(role, half):
                got = printed_values(core, values, element)
                switched = source in (element.nets[0], element.nets[2])
                if switched and mode == "low":
                    continue
                for value in sums:
                    scale = factor if switched and value in ("gm", "gmbs", "gds") else 1.0
                    sums[value] += abs(got[value]) * scale / 2
                if half == "p":
                    fingers.append((switched, element))
        # ngspice prints a PMOS's voltages negated, and a finger drawn the other way round reversed
        bias = next((element for switched, element in fingers if not switched), fingers[0][1])
        fingers = [element for _, element in fingers]
        vgs, vds, vbs = (values[f"{device_path(core, bias).lower()}[{value}]"] for value in ("vgs", "vds", "vbs"))
        if vds < 0:
            vgs, vds, vbs = vgs - vds, -vds, vbs - vds
        sign = 1 if kind == NMOS else -1
        vgs, vds, vbs = sign * vgs, sign * vds, sign * vbs
        sizes = Counter(tuple(element.parameters.get(key, "1") for key in ("w", "l", "nf")) for element in fingers)
        roles[role] = dict(sums, vgs=vgs, vds=vds, vbs=vbs, kind=kind, sizes=sizes)
    return roles


def replica_deck(core, header, roles, mode="full"):
    """One replica a role at its own bias, its drain current read as a voltage, and the loads and
    gate resistors of half p each between a 1 V source and ground."""
    lines = ["pigwide model: device and resistor replicas", f".include {header}"]
    for role, op in roles.items():
        lines += [f"vg_{role} g_{role} 0 dc {op['vgs']:.6g} ac 1",
                  f"vd_{role} d_{role} 0 dc {op['vds']:.6g}",
                  f"vb_{role} b_{role} 0 dc {op['vbs']:.6g}",
                  f"vi_{role} d_{role} dd_{role} 0",
                  f"h_{role} out_{role} 0 vi_{role} 1"]
        # fingers as drawn, one instance each, since the kit bins by total width
        for index, ((w, l, nf), count) in enumerate(sorted(op["sizes"].items())):
            for copy in range(count):
                lines.append(f"x{role}_{index}_{copy} dd_{role} g_{role} 0 b_{role} {op['kind']} w={w} l={l} nf={nf}")

    def copy(element, near, far):
        return f"{element.name.replace('.', '_')}_{near} {near} {far} 0 {element.model} " + " ".join(
            f"{key}={value}" for key, value in element.parameters.items())

    for name in LOADS:
        lines += [copy(element, f"r_{name}", "0") for element in core.loads(name)]
        lines.append(f"vr_{name} r_{name} 0 dc 1")
    for name in GATES:
        chain = core.gate_chain(name)
        joints = [f"r_{name}"] + [f"r_{name}_{index}" for index in range(1, len(chain))] + ["0"]
        lines += [copy(element, joints[index], joints[index + 1]) for index, element in enumerate(chain)]
        lines.append(f"vr_{name} r_{name} 0 dc 1")

    for name in CAPACITORS:
        for element in core.capacitors(name):
            lines.append(f"{element.name.replace('.', '_')}_{name} c_{name} 0 {element.model} "
                         + " ".join(f"{key}={value}" for key, value in element.parameters.items()))
        lines.append(f"vc_{name} c_{name} 0 dc 0 ac 1")

    lines += [".control", "set num_threads=1", "set filetype=ascii", "op"]
    lines += [f"print i(vr_{name})" for name in list(LOADS) + list(GATES)]
    for number, role in enumerate(roles):
        lines += [f"noise v(out_{role}) vg_{role} dec 20 {NOISE_LOW:g} {NOISE_HIGH:g} 1",
                  f"setplot noise{2 * number + 1}",
                  f"write {mode}_noise_{role}.raw onoise_spectrum"]
    lines.append(f"ac lin 1 {MID_BAND:g} {MID_BAND:g}")
    for name in CAPACITORS:
        lines += [f"let {name}_admittance = imag(i(vc_{name}))", f"print {name}_admittance"]
    lines += [".endc", ".end"]
    return f"model_replicas_{mode}.sp", lines


# Parameters


def fixture_values():
    """The balun and the mixer's resistor as bench/loads.inc gives them."""
    text = (ROOT / "bench" / "loads.inc").read_text()
    patterns = {
        "q": r"balun_q=(\S+)", "q_frequency": r"balun_q_freq=(\S+)",
        "primary": r"^lprimary\s+\S+\s+\S+\s+(\S+)", "secondary": r"^lsecondary_p\s+\S+\s+\S+\s+(\S+)",
        "mixer": r"^\s*rload\s+\S+\s+\S+\s+(\S+)",
    }
    values = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise BenchError(f"bench/loads.inc: no {name} value")
        values[name] = spice_number(match.group(1))
    per_henry = 2 * math.pi * values["q_frequency"] / values["q"]
    return {"balun_primary_h": values["primary"], "balun_primary_ohm": per_henry * values["primary"],
            "balun_secondary_ohm": per_henry * values["secondary"], "rmixer": values["mixer"]}


def drain_noise_fit(frequency, density):
    """thermal + flicker (40 MHz/f)^slope by least squares over the slope."""
    best = None
    for slope in np.arange(0.5, 1.51, 0.01):
        basis = np.column_stack([np.ones_like(frequency), (FLICKER_AT / frequency) ** slope])
        coefficients, *_ = np.linalg.lstsq(basis / density[:, None], np.ones_like(density), rcond=None)
        error = np.sum((basis @ coefficients / density - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, coefficients, slope)
    _, (thermal, flicker), slope = best
    if thermal <= 0:
        raise BenchError("a replica's drain noise has no thermal floor")
    return thermal, max(flicker, 0.0), slope


def dm(plot, core, name):
    """Differential-mode part of a node of half p."""
    return (plot.vector(core.probe(name)[2:-1]) - plot.vector(core.probe(other_half(name))[2:-1]))[0] / 2


def extract(core, roles, resistances, capacitances, noise, ac_mid, ac_low, temp_k):
    op = roles
    gm1, gm4, gm2, gm5, gm6 = (op[role]["gm"] for role in ("m1", "m4", "m2", "m5", "m6"))
    gds3 = op["m3"]["gds"]
    gm3 = op["m3"]["gm"] + op["m3"]["gmbs"] + gds3
    gmb2, gds2 = op["m2"]["gmbs"], op["m2"]["gds"]
    s = 2j * math.pi * MID_BAND

    def node(plot, name):
        return dm(plot, core, name)

    vin, cgp, csp, outp = (node(ac_mid, name) for name in ("inp", "cgp", "csp", "outp"))
    g1, g4, g2, g5, d1 = (node(ac_mid, name) for name in ("xcs_g1p", "xcs_g4p", "xcg_g2p", "xout_g5p", "xcs_d1p"))
    pin_current = (ac_mid.vector("i(vpinp)") - ac_mid.vector("i(vpinn)"))[0] / 2

    ratios = {"1": (g1 / vin, "inp", "xcs_g1p"), "4": (g4 / vin, "inp", "xcs_g4p"),
              "2": (g2 / csp, "csp", "xcg_g2p"), "5": (g5 / cgp, "cgp", "xout_g5p")}
    dividers = {}
    for key, (mid, driver, gate) in ratios.items():
        low = node(ac_low, gate) / node(ac_low, driver)
        x = abs(1 / (1 / (low / abs(mid)) - 1))
        dividers[f"k{key}"] = abs(mid)
        dividers[f"corner{key}_hz"] = LOW / x

    # Each CS gate also follows csp through its gate-drain capacitance, by kappa = Cgd/Cgate,
    # with the gate's whole capacitance the coupling capacitor's and the device's own
    kappa = {}
    for key, role in (("1", "m1"), ("4", "m4")):
        gate_capacitance = capacitances[f"c{key}"] + op[role]["cgg"] + op[role]["cgso"] + op[role]["cgdo"]
        kappa[key] = (op[role]["cgd"] + op[role]["cgdo"]) / gate_capacitance
        dividers[f"k{key}"] = abs((ratios[key][0] * vin - kappa[key] * csp) / vin)
        dividers[f"kappa{key}"] = kappa[key]

    k = {key: model.divider(dividers[f"k{key}"], dividers[f"corner{key}_hz"], MID_BAND) for key in "1425"}
    # M1's drain node: what M3 takes from it, less M1's own current, is its load (gds1 and C)
    drain3 = -gm3 * d1 + gds3 * csp
    d1_admittance = (drain3 - gm1 * g1) / d1
    cascode = gm3 / (gm3 + d1_admittance)
    # CX from each CG drain to the opposite CS output carries yx (cgp + csp) in differential mode
    cross = s * capacitances["cx"] * (cgp + csp)
    feedback = (gm1 * kappa["1"] * cascode + gm4 * kappa["4"]) * csp
    csp_admittance = -((gm1 * k["1"] * cascode + gm4 * k["4"]) * vin + feedback + cross) / csp
    drain2 = gm2 * (g2 - vin) - gmb2 * vin + gds2 * (cgp - vin)
    cgp_admittance = -(drain2 + cross) / cgp
    pin_admittance = (pin_current + drain2) / vin
    out_admittance = (gm6 * csp - gm5 * k["5"] * cgp) / outp

    values = dict(fixture_values(), temp_k=temp_k, gm1=gm1, gm4=gm4, gm2=gm2, gmb2=gmb2, gds2=gds2, gm3=gm3,
                  gm5=gm5, gm6=gm6, cx=capacitances["cx"], id2=op["m2"]["id"], id_cs=op["m4"]["id"], **dividers, **resistances)
    for name, admittance in (("d1", d1_admittance), ("cgp", cgp_admittance), ("csp", csp_admittance),
                             ("out", out_admittance), ("pin", pin_admittance)):
        values[f"g_{name}"] = admittance.real
        values[f"c_{name}"] = admittance.imag / s.imag
    for role, (thermal, flicker, slope) in noise.items():
        number = role[1]
        values[f"thermal{number}"] = thermal
        values[f"flicker{number}"] = flicker
        values[f"slope{number}"] = slope
    return model.Parameters(**values)


def simulate(core, header, netlist, folder, temp_k, mode, pad=0.0):
    """Block parameters of one gain mode, with the simulated NF and gain at mid band."""
    name, deck = lna_deck(core, header, netlist, mode, pad)
    values = printed(run((name, deck), folder, TIMEOUT))
    roles = operating_point(core, values, mode)
    name, deck = replica_deck(core, header, roles, mode)
    replica_values = printed(run((name, deck), folder, TIMEOUT))

    resistances = {}
    for resistor in list(LOADS) + list(GATES):
        current = replica_values.get(f"i(vr_{resistor})")
        if not current:
            raise BenchError(f"the replica run printed no current for {resistor}")
        resistances[resistor] = 1 / abs(current)
    noise = {}
    for role in ROLES:
        plot = read_plot(folder / f"{mode}_noise_{role}.raw", ["frequency", "onoise_spectrum"])
        noise[role] = drain_noise_fit(plot.scale(), plot.power_density("onoise_spectrum"))

    wanted = ["frequency"] + [core.probe(name)[2:-1] for name in PINS + NODES] + ["i(vpinp)", "i(vpinn)"]
    ac_low = read_plot(folder / f"{mode}_ac_low.raw", wanted)
    ac_mid = read_plot(folder / f"{mode}_ac_mid.raw", wanted)
    capacitances = {}
    for name in CAPACITORS:
        admittance = replica_values.get(f"{name}_admittance")
        if not admittance:
            raise BenchError(f"the replica run printed no admittance for {name}")
        capacitances[name] = abs(admittance) / (2 * math.pi * MID_BAND)
    parameters = replace(extract(core, roles, resistances, capacitances, noise, ac_mid, ac_low, temp_k), c_pad=pad)
    model.save_parameters(parameters, folder / f"model_parameters_{mode}.json")

    simulated = read_plot(folder / f"{mode}_noise_mid.raw", ["frequency", "inoise_spectrum"])
    nf_simulated = 10 * math.log10(simulated.power_density("inoise_spectrum")[0]
                                   / (4 * model.BOLTZMANN * model.T0 * model.SOURCE_OHMS))
    gain_simulated = 20 * math.log10(abs(dm(ac_mid, core, "outp") / dm(ac_mid, core, "inp")))
    return parameters, nf_simulated, gain_simulated


def report_noise(parameters, nf_simulated, prefix, label):
    """The model's noise terms and NF in one gain mode, against .noise at mid band."""
    nf_model = model.noise_figure_db(parameters, MID_BAND)
    for name, term in model.noise_terms(parameters, MID_BAND).items():
        print(f"{label} {name}: {term:.4f}")
    print(f"{prefix}_error_db = {abs(nf_model - nf_simulated):.4f}")
    print(f"{prefix}_model_db = {nf_model:.4f}")
    print(f"{prefix}_simulated_db = {nf_simulated:.4f}")
    print(f"{prefix}_model_40m_db = {model.noise_figure_db(parameters, 40e6):.4f}")
    print(f"{prefix}_model_1g_db = {model.noise_figure_db(parameters, 1e9):.4f}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        print(f"Error: the model bench runs under signoff ({error})", file=sys.stderr)
        return 1
    try:
        pad = pad_capacitance()
        core = Core(Path(netlist).read_text())
        p, nf_simulated, gain_simulated = simulate(core, header, netlist, folder, temp_k, "full", pad)
        low, nf_low_simulated, gain_low_simulated = simulate(core, header, netlist, folder, temp_k, "low", pad)
    except (BenchError, RawFileError, model.ModelError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    report_noise(p, nf_simulated, "nf", "term")
    print(f"gain_model_db = {20 * math.log10(abs(model.gain(p, MID_BAND))):.4f}")
    print(f"gain_simulated_db = {gain_simulated:.4f}")
    print(f"a_model = {abs(model.voltage_gain_a(p, MID_BAND)):.4f}")
    print(f"rin_model_ohm = {model.input_resistance(p):.4f}")
    print(f"m2_residual = {model.cancellation_residual(p, MID_BAND):.4f}")
    print(f"balance = {model.balance(p):.4f}")
    for ratio in (0.8, 1.25):
        print(f"m2_term_at_{ratio:g} = {model.noise_terms(model.with_rl1(p, ratio), MID_BAND)['M2']:.4f}")

    # gain_low high: the remaining segments' gm and output resistance, the same front end
    report_noise(low, nf_low_simulated, "nf_low", "low-gain term")
    print(f"step_model_db = {20 * math.log10(abs(model.gain(p, MID_BAND) / model.gain(low, MID_BAND))):.4f}")
    print(f"step_simulated_db = {gain_simulated - gain_low_simulated:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
