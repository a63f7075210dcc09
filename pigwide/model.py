"""Gain, noise factor and cancellation residual of the LNA, written as the design's equations.

We solve the differential half circuit (half p, with csn = -csp and cgn = -cgp) for the pin,
cgp, csp and outp. Each noise source is a current into one of those nodes, and its noise factor
term is its share of the differential output noise against the 75 ohm source's own.
"""

import json
import math
from dataclasses import MISSING, dataclass, fields, replace
from pathlib import Path

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 75.0
RS = SOURCE_OHMS / 2


class ModelError(Exception):
    """The operating-point file is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Parameters:
    """One corner's block parameters, all of half p, in S, ohm, F, Hz, K and A^2/Hz."""

    temp_k: float
    # balun: primary and secondary half inductance, coupling taken as whole, winding resistances
    balun_primary_h: float
    balun_primary_ohm: float
    balun_secondary_ohm: float
    # transconductances and the CG device's body and channel conductances
    gm1: float
    gm4: float
    gm2: float
    gmb2: float
    gds2: float
    gm3: float
    gm5: float
    gm6: float
    # CX, from each CG drain to the opposite CS output
    cx: float
    # M1's drain node under the cascode M3: conductance and capacitance
    g_d1: float
    c_d1: float
    # node admittances as conductance and capacitance (cgp and csp without CX, outp, and the pin
    # beside M2)
    g_cgp: float
    c_cgp: float
    g_csp: float
    c_csp: float
    g_out: float
    c_out: float
    g_pin: float
    c_pin: float
    # coupling dividers at mid band (C1, C4, C2, C5 against their gate loads) and their corners
    k1: float
    k4: float
    k2: float
    k5: float
    corner1_hz: float
    corner4_hz: float
    corner2_hz: float
    corner5_hz: float
    # M1 and M4 gates follow csp through their gate-drain capacitance by these ratios
    kappa1: float
    kappa4: float
    # resistors of half p (RL2 and Rout to their decoupled centres)
    rl1: float
    rl2: float
    rout: float
    rmixer: float
    rb1: float
    rb4: float
    rb2: float
    rb5: float
    # drain noise current density of each device: thermal, and flicker at 40 MHz with its slope
    thermal1: float
    thermal2: float
    thermal3: float
    thermal4: float
    thermal5: float
    thermal6: float
    flicker1: float
    flicker2: float
    flicker3: float
    flicker4: float
    flicker5: float
    flicker6: float
    slope1: float
    slope2: float
    slope3: float
    slope4: float
    slope5: float
    slope6: float
    # currents, for the unboosted comparison
    id2: float
    id_cs: float
    # the SoC's pad and ESD on the pin, to vss (the fixture's cpin), beside the LNA's own c_pin
    c_pad: float = 0.0


def load_parameters(path):
    """Parameters from an operating-point file written by the model bench."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no operating-point file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not an operating-point file ({error})") from None
    if not isinstance(table, dict):
        raise ModelError(f"{path}: not an operating-point file (no table)")
    # a field with a default (the pad) may be left out, as files before it were written
    names = [field.name for field in fields(Parameters) if field.name in table or field.default is MISSING]
    missing = [name for name in names if name not in table]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    values = {}
    for name in names:
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not a finite number ({value!r})")
        values[name] = float(value)
    return Parameters(**values)


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps({field.name: getattr(parameters, field.name) for field in fields(parameters)},
                                     indent=1) + "\n")


def omega(frequency):
    return 2j * math.pi * frequency


# Source, dividers and nodes


def balun_thevenin(p, frequency):
    """Open-circuit voltage per volt of source, and the source impedance of one half."""
    shunt = omega(frequency) * p.balun_primary_h
    primary = SOURCE_OHMS + p.balun_primary_ohm
    ratio = shunt / (primary + shunt)
    impedance = (primary * shunt / (primary + shunt)) / 2 + p.balun_secondary_ohm
    return ratio, impedance


def divider(k, corner, frequency):
    """A coupling capacitor into a gate held by its bias resistor: k at mid band, high-pass below."""
    x = 1j * frequency / corner
    return k * x / (1 + x)


def gate_impedance(resistance, corner, frequency):
    """The gate node seen by its bias resistor: RB against the gate's whole capacitance."""
    return resistance / (1 + 1j * frequency / corner)


def cascode_fraction(p, frequency):
    """Share of M1's drain current that M3 passes on to csp."""
    return p.gm3 / (p.gm3 + p.g_d1 + omega(frequency) * p.c_d1)


def z_cgp(p, frequency):
    return 1 / (p.g_cgp + omega(frequency) * p.c_cgp)


def z_csp(p, frequency):
    return 1 / (p.g_csp + omega(frequency) * p.c_csp)


def z_out(p, frequency):
    return 1 / (p.g_out + omega(frequency) * p.c_out)


# The design's equations


def voltage_gain_a(p, frequency):
    """A = (gm1 + gm4) RL2, with the coupling dividers, the cascode and the Miller feedback counted
    (CX left out, since it carries little current in band)."""
    k1 = divider(p.k1, p.corner1_hz, frequency)
    k4 = divider(p.k4, p.corner4_hz, frequency)
    cascode = cascode_fraction(p, frequency)
    miller = p.gm1 * p.kappa1 * cascode + p.gm4 * p.kappa4
    return (p.gm1 * k1 * cascode + p.gm4 * k4) / (1 / z_csp(p, frequency) + miller)


def input_resistance(p):
    """Rin = 1/(gm2 (1 + A)), at mid band."""
    return 1 / (p.gm2 * (1 + abs(voltage_gain_a(p, 500e6))))


def half_circuit(p, frequency, source=0.0, cg=0.0, cs=0.0, cg_load=0.0, output=0.0):
    """Pin, cgp, csp and outp of half p for a Thevenin source voltage and currents injected at
    M2's channel (drain to source), csp, cgp and outp.

    Kirchhoff's current law at the pin, cgp and csp, with M2's drain current
    id2 = gm2 (k2 csp - pin) - gmb2 pin + gds2 (cgp - pin) + cg, and CX carrying
    yx (cgp + csp) out of both nodes since csn = -csp and cgn = -cgp:
        (pin - source)/Zs + Ypin pin - id2 = 0, with Ypin the LNA's own and the pad's
        Ycgp cgp + yx (cgp + csp) + id2 = cg_load
        Ycsp csp + yx (csp + cgp) + (gm1 k1 a3 + gm4 k4) pin + (gm1 kappa1 a3 + gm4 kappa4) csp = cs
    """
    _, zs = balun_thevenin(p, frequency)
    s = omega(frequency)
    k1 = divider(p.k1, p.corner1_hz, frequency)
    k2 = divider(p.k2, p.corner2_hz, frequency)
    k4 = divider(p.k4, p.corner4_hz, frequency)
    k5 = divider(p.k5, p.corner5_hz, frequency)
    cascode = cascode_fraction(p, frequency)
    gm_cs = p.gm1 * k1 * cascode + p.gm4 * k4
    miller = p.gm1 * p.kappa1 * cascode + p.gm4 * p.kappa4
    yx = s * p.cx
    y_pin = 1 / zs + p.g_pin + s * (p.c_pin + p.c_pad)

    # id2 = d_pin pin + d_cgp cgp + d_csp csp + cg
    d_pin, d_cgp, d_csp = -(p.gm2 + p.gmb2 + p.gds2), p.gds2, p.gm2 * k2
    matrix = [
        [y_pin - d_pin, -d_cgp, -d_csp],
        [d_pin, 1 / z_cgp(p, frequency) + yx + d_cgp, yx + d_csp],
        [gm_cs, yx, 1 / z_csp(p, frequency) + yx + miller],
    ]
    pin, cgp, csp = _solve(matrix, [source / zs + cg, cg_load - cg, cs])
    outp = z_out(p, frequency) * (output + p.gm6 * csp - p.gm5 * k5 * cgp)
    return pin, cgp, csp, outp


def _solve(matrix, right):
    """Cramer's rule for three complex unknowns."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    whole = det(matrix)
    if whole == 0:
        raise ModelError("the half circuit is singular")
    answers = []
    for column in range(3):
        replaced = [row[:column] + [value] + row[column + 1:] for row, value in zip(matrix, right)]
        answers.append(det(replaced) / whole)
    return answers


def gain(p, frequency):
    """Differential gain from the pins, outp/pin of the half circuit."""
    pin, _, _, outp = half_circuit(p, frequency, source=1.0)
    return outp / pin


def cancellation_residual(p, frequency):
    """M2's channel noise at outp against the part of it that comes through cgp alone, so 0 where
    the CS path cancels it exactly and 1 with no cancellation."""
    _, cgp, _, outp = half_circuit(p, frequency, cg=1.0)
    through_cgp = -z_out(p, frequency) * p.gm5 * divider(p.k5, p.corner5_hz, frequency) * cgp
    return abs(outp / through_cgp)


def balance(p):
    """RL1/(A Rs), 1 where the noise of M2 cancels (with gm5 = gm6 and undivided gates)."""
    return p.rl1 / (abs(voltage_gain_a(p, 500e6)) * RS)


def input_impedance(p, frequency):
    """Impedance at the pin of half p, from the source's current into it."""
    _, zs = balun_thevenin(p, frequency)
    pin, _, _, _ = half_circuit(p, frequency, source=1.0)
    return pin / ((1.0 - pin) / zs)


def drain_noise(thermal, flicker, slope, frequency):
    return thermal + flicker * (40e6 / frequency) ** slope


def noise_terms(p, frequency):
    """F - 1 for each noise source, by the names of the design document."""
    kt = 4 * BOLTZMANN * p.temp_k
    ratio, _ = balun_thevenin(p, frequency)
    _, _, _, signal = half_circuit(p, frequency, source=1.0)
    reference = abs(signal * ratio) ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHMS

    def term(density, **node):
        _, _, _, out = half_circuit(p, frequency, **node)
        # both halves, each seen in the differential output as its own half circuit
        return 2 * abs(out) ** 2 * density / reference

    cascode = cascode_fraction(p, frequency)
    gate1 = abs(p.gm1 * cascode * gate_impedance(p.rb1, p.corner1_hz, frequency)) ** 2 * kt / p.rb1
    gate4 = abs(p.gm4 * gate_impedance(p.rb4, p.corner4_hz, frequency)) ** 2 * kt / p.rb4
    gate2 = abs(p.gm2 * gate_impedance(p.rb2, p.corner2_hz, frequency)) ** 2 * kt / p.rb2
    gate5 = abs(p.gm5 * gate_impedance(p.rb5, p.corner5_hz, frequency)) ** 2 * kt / p.rb5

    def device(number):
        return drain_noise(getattr(p, f"thermal{number}"), getattr(p, f"flicker{number}"),
                           getattr(p, f"slope{number}"), frequency)

    return {
        "balun": (p.balun_primary_ohm + 2 * p.balun_secondary_ohm / abs(ratio) ** 2) / SOURCE_OHMS * p.temp_k / T0,
        "M2": term(device(2), cg=1.0),
        "M1": term(abs(cascode) ** 2 * device(1), cs=1.0),
        "M4": term(device(4), cs=1.0),
        "M3": term(abs(1 - cascode) ** 2 * device(3), cs=1.0),
        "RL1": term(kt / p.rl1, cg_load=1.0),
        "RL2": term(kt / p.rl2, cs=1.0),
        "M5": term(device(5), output=1.0),
        "M6": term(device(6), output=1.0),
        "Rout": term(kt / p.rout, output=1.0),
        "mixer load": term(kt / p.rmixer, output=1.0),
        "gate resistors": term(gate1 + gate4, cs=1.0) + term(gate2, cg=1.0) + term(gate5, output=1.0),
    }


def noise_factor(p, frequency):
    return 1 + sum(noise_terms(p, frequency).values())


def noise_figure_db(p, frequency):
    return 10 * math.log10(noise_factor(p, frequency))


# Variants


def with_rl1(p, ratio):
    """The same LNA with RL1 set to ratio times A Rs, so ratio 1 cancels M2's noise."""
    rl1 = ratio * abs(voltage_gain_a(p, 500e6)) * RS
    return replace(p, rl1=rl1, g_cgp=p.g_cgp - 1 / p.rl1 + 1 / rl1)


def unboosted(p):
    """The usual CG/CS LNA of the same supply current: no C2, M2 sized for gm2 = 1/Rs at its
    own gm/ID, the CS pair given what is left, and RL1 = A Rs for cancellation."""
    gm2 = 1 / RS
    scale2 = gm2 / p.gm2
    id2 = p.id2 * scale2
    scale_cs = (p.id_cs - (id2 - p.id2)) / p.id_cs
    if scale_cs <= 0:
        raise ModelError("the unboosted CG pair would take all of the CS current")
    base = replace(
        p, k2=0.0, gm2=gm2, gmb2=p.gmb2 * scale2, gds2=p.gds2 * scale2, id2=id2,
        thermal2=p.thermal2 * scale2, flicker2=p.flicker2 * scale2,
        gm1=p.gm1 * scale_cs, gm4=p.gm4 * scale_cs, id_cs=p.id_cs * scale_cs,
        thermal1=p.thermal1 * scale_cs, thermal4=p.thermal4 * scale_cs,
        flicker1=p.flicker1 * scale_cs, flicker4=p.flicker4 * scale_cs,
    )
    return with_rl1(base, 1.0)
