"""The LNA model on an ideal half circuit, whose answers are the design document's formulas."""

import dataclasses
import json
import math

import pytest

from pigwide import model

KT = 4 * model.BOLTZMANN * model.T0
GAMMA = 1.5


def ideal(**changes):
    """Undivided gates, no capacitance, no body or channel conductance, a lossless balun at T0,
    gm5 = gm6, and gm2 sized for the boosted match."""
    gm_cs, rl2 = 0.12, 50.0
    a = gm_cs * rl2
    values = dict(
        temp_k=model.T0, balun_primary_h=1.0, balun_primary_ohm=0.0, balun_secondary_ohm=0.0,
        gm1=0.06, gm4=0.06, gm2=1 / (model.RS * (1 + a)), gmb2=0.0, gds2=0.0, gm3=1e3, gm5=0.02, gm6=0.02,
        cx=0.0, g_d1=0.0, c_d1=0.0, g_cgp=1 / (a * model.RS), c_cgp=0.0, g_csp=1 / rl2, c_csp=0.0,
        g_out=1 / 40.0, c_out=0.0, g_pin=0.0, c_pin=0.0, k1=1.0, k4=1.0, k2=1.0, k5=1.0,
        corner1_hz=1.0, corner4_hz=1.0, corner2_hz=1.0, corner5_hz=1.0, kappa1=0.0, kappa4=0.0,
        rl1=a * model.RS, rl2=rl2, rout=40.0, rmixer=1e30, rb1=1e30, rb4=1e30, rb2=1e30, rb5=1e30,
        id2=0.4e-3, id_cs=6e-3,
    )
    for number, gm in zip("123456", (0.06, None, 1e3, 0.06, 0.02, 0.02)):
        gm = values["gm2"] if gm is None else gm
        values[f"thermal{number}"] = KT * GAMMA * gm
        values[f"flicker{number}"] = 0.0
        values[f"slope{number}"] = 1.0
    values["thermal3"] = 0.0
    values.update(changes)
    return model.Parameters(**values)


MID = 500e6


def test_input_resistance_is_boosted():
    p = ideal()
    a = model.voltage_gain_a(p, MID)
    assert a.real == pytest.approx(6.0, rel=1e-6)
    assert model.input_resistance(p) == pytest.approx(model.RS, rel=1e-4)
    assert model.input_impedance(p, MID).real == pytest.approx(model.RS, rel=1e-3)


def test_gain_is_twice_a_gm_rout_at_balance():
    p = ideal()
    assert abs(model.gain(p, MID)) == pytest.approx(2 * 6.0 * 0.02 * 40.0, rel=1e-3)


def test_m2_term_vanishes_at_balance_and_grows_on_both_sides():
    p = ideal()
    terms = {ratio: model.noise_terms(model.with_rl1(p, ratio), MID)["M2"] for ratio in (0.7, 0.85, 1.0, 1.15, 1.3)}
    assert terms[1.0] < 1e-9
    assert terms[0.85] > 1e-4 and terms[1.15] > 1e-4
    assert terms[0.7] > terms[0.85] and terms[1.3] > terms[1.15]
    assert model.balance(model.with_rl1(p, 1.0)) == pytest.approx(1.0, rel=1e-6)
    assert model.cancellation_residual(p, MID) < 1e-6


def test_uncancelled_m2_term():
    """With M6 off nothing cancels, and M2 adds gamma gm2 Rs."""
    p = ideal(gm6=0.0)
    expected = GAMMA * p.gm2 * model.RS
    assert model.noise_terms(p, MID)["M2"] == pytest.approx(expected, rel=1e-3)


def test_terms_follow_the_budget_formulas():
    p = ideal()
    terms = model.noise_terms(p, MID)
    a = 6.0
    assert terms["M1"] + terms["M4"] == pytest.approx(GAMMA / (0.12 * model.RS), rel=1e-3)
    assert terms["RL1"] == pytest.approx(1 / a, rel=1e-3)
    assert terms["RL2"] == pytest.approx(1 / (a * 0.12 * model.RS), rel=1e-3)
    assert terms["M5"] + terms["M6"] == pytest.approx(2 * GAMMA / (0.02 * a**2 * model.RS), rel=1e-3)
    assert terms["Rout"] == pytest.approx(1 / (a**2 * 0.02**2 * 40.0 * model.RS), rel=1e-3)
    assert terms["balun"] == pytest.approx(0.0, abs=1e-9)


def test_balun_loss_is_its_resistance_over_the_source():
    p = ideal(balun_primary_ohm=3.0, balun_secondary_ohm=0.75)
    assert model.noise_terms(p, MID)["balun"] == pytest.approx((3.0 + 1.5) / 75.0, rel=1e-3)


def test_unboosted_match_needs_gm2_of_one_over_rs():
    p = ideal()
    plain = model.unboosted(p)
    assert plain.gm2 == pytest.approx(1 / model.RS)
    assert plain.k2 == 0.0
    assert model.input_impedance(plain, MID).real == pytest.approx(model.RS, rel=1e-3)

    # the boosted M2 without its boost matches at 1 + A times Rs
    unmatched = dataclasses.replace(p, k2=0.0)
    assert model.input_impedance(unmatched, MID).real == pytest.approx(model.RS * 7.0, rel=1e-3)


def test_unboosted_lna_spends_its_current_on_the_match():
    p = ideal()
    plain = model.unboosted(p)
    assert plain.id2 + plain.id_cs == pytest.approx(p.id2 + p.id_cs)
    assert plain.gm1 < p.gm1
    assert model.noise_figure_db(plain, MID) > model.noise_figure_db(p, MID)


def test_flicker_raises_the_low_end():
    p = ideal(flicker1=KT * GAMMA * 0.06)
    assert model.noise_terms(p, 40e6)["M1"] == pytest.approx(2 * model.noise_terms(ideal(), 40e6)["M1"], rel=1e-3)
    assert model.noise_terms(p, 400e6)["M1"] == pytest.approx(1.1 * model.noise_terms(ideal(), 400e6)["M1"], rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no operating-point file"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"gm1": 0.05, "gm2"')
    with pytest.raises(model.ModelError, match="not an operating-point file"):
        model.load_parameters(path)


def test_incomplete_or_wrong_values_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.save_parameters(ideal(), path)
    assert model.load_parameters(path) == ideal()

    table = json.loads(path.read_text())
    del table["gm5"]
    path.write_text(json.dumps(table))
    with pytest.raises(model.ModelError, match="missing gm5"):
        model.load_parameters(path)

    table["gm5"] = "fast"
    path.write_text(json.dumps(table))
    with pytest.raises(model.ModelError, match="gm5 is not a finite number"):
        model.load_parameters(path)

    table["gm5"] = math.nan
    path.write_text(json.dumps(table))
    with pytest.raises(model.ModelError, match="gm5"):
        model.load_parameters(path)


def test_the_pad_loads_the_pin_as_the_lna_own_capacitance_does():
    pad = ideal(c_pad=0.4e-12)
    own = ideal(c_pin=0.4e-12)
    for frequency in (40e6, MID, 1e9):
        assert model.input_impedance(pad, frequency) == pytest.approx(model.input_impedance(own, frequency), rel=1e-12)
        assert model.noise_figure_db(pad, frequency) == pytest.approx(model.noise_figure_db(own, frequency), rel=1e-12)
    # the pad lowers the input impedance's magnitude and raises NF at the band's top
    assert abs(model.input_impedance(pad, 1e9)) < abs(model.input_impedance(ideal(), 1e9))
    assert model.noise_figure_db(pad, 1e9) > model.noise_figure_db(ideal(), 1e9)


def test_a_file_without_the_pad_reads_as_bare_pins(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.save_parameters(ideal(c_pad=0.4e-12), path)
    assert model.load_parameters(path).c_pad == pytest.approx(0.4e-12)
    table = json.loads(path.read_text())
    del table["c_pad"]
    path.write_text(json.dumps(table))
    assert model.load_parameters(path).c_pad == 0.0
