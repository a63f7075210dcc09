import numpy as np
import pytest
from scipy.optimize import brentq

from pigwide import measure
from pigwide.measure import MeasurementError
from support import post_figures, run_ngspice, run_post

LEVEL_3DB = 10 ** 0.3


# Crossings on single poles


def test_low_pass_edge_is_found_above_the_reference():
    corner = 1e9
    freq = np.logspace(6, np.log10(20e9), 301)
    gain = measure.db20(1 / (1 + 1j * freq / corner))
    reference = measure.value_at_log_frequency(freq, gain, 500e6)

    edge = measure.first_crossing_above(freq, gain, 500e6, reference - 3)

    expected = corner * np.sqrt((1 + (500e6 / corner) ** 2) * LEVEL_3DB - 1)
    assert edge == pytest.approx(expected, rel=2e-3)


def test_high_pass_edge_is_found_below_the_reference():
    corner = 10e6
    freq = np.logspace(3, np.log10(20e9), 401)
    gain = measure.db20(1j * freq / corner / (1 + 1j * freq / corner))
    reference = measure.value_at_log_frequency(freq, gain, 500e6)

    edge = measure.last_crossing_below(freq, gain, 500e6, reference - 3)

    expected = corner / np.sqrt((1 + (corner / 500e6) ** 2) * LEVEL_3DB - 1)
    assert edge == pytest.approx(expected, rel=2e-3)


def test_crossings_take_the_edge_nearest_the_reference():
    freq = np.array([1e5, 1e6, 1e7, 1e8, 5e8, 1e9, 2e9, 4e9, 8e9])
    gain = np.array([-20.0, 0.0, -6.0, 0.0, 0.0, -1.0, -5.0, 0.0, -10.0])

    assert measure.first_crossing_above(freq, gain, 5e8, -3) == pytest.approx(np.sqrt(2) * 1e9)
    assert measure.last_crossing_below(freq, gain, 5e8, -3) == pytest.approx(10**7.5)


def test_crossing_outside_the_sweep_is_an_error():
    freq = np.logspace(6, 9, 31)
    gain = measure.db20(1 / (1 + 1j * freq / 5e9))
    with pytest.raises(MeasurementError, match="no crossing"):
        measure.first_crossing_above(freq, gain, 500e6, gain[0] - 3)
    with pytest.raises(MeasurementError, match="no crossing"):
        measure.last_crossing_below(freq, gain, 500e6, gain[0] - 3)


def test_reference_outside_the_sweep_is_an_error():
    freq = np.logspace(6, 8, 21)
    with pytest.raises(MeasurementError, match="outside"):
        measure.value_at_log_frequency(freq, np.zeros(freq.size), 500e6)


# Worst-case pickers


BAND_FREQ = np.logspace(6, 10, 41)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_band_pickers_find_the_worst_at_either_edge(sign):
    # log10(f) is exact under log-frequency interpolation, so the edges of
    # 40 MHz to 1 GHz read 7.602 and 9 even off the grid.
    values = sign * np.log10(BAND_FREQ)
    highest = measure.highest_in_band(BAND_FREQ, values, 40e6, 1e9)
    lowest = measure.lowest_in_band(BAND_FREQ, values, 40e6, 1e9)

    low_edge = (sign * np.log10(40e6), 40e6)
    high_edge = (sign * 9.0, 1e9)
    expected_highest, expected_lowest = (high_edge, low_edge) if sign > 0 else (low_edge, high_edge)
    assert highest == pytest.approx(expected_highest)
    assert lowest == pytest.approx(expected_lowest)


def test_band_pickers_find_an_inner_worst_and_ignore_points_outside():
    values = np.zeros(BAND_FREQ.size)
    values[BAND_FREQ == 1e8] = 2.0
    values[np.isclose(BAND_FREQ, 1e8 * 10**0.3)] = -1.5
    values[0] = 50.0
    values[-1] = -50.0

    assert measure.highest_in_band(BAND_FREQ, values, 40e6, 1e9) == pytest.approx((2.0, 1e8))
    assert measure.lowest_in_band(BAND_FREQ, values, 40e6, 1e9) == pytest.approx((-1.5, 1e8 * 10**0.3))


def test_band_pickers_refuse_nan_and_a_band_off_the_data():
    values = np.zeros(BAND_FREQ.size)
    values[20] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.highest_in_band(BAND_FREQ, values, 40e6, 1e9)
    with pytest.raises(MeasurementError, match="outside"):
        measure.lowest_in_band(BAND_FREQ, np.zeros(BAND_FREQ.size), 40e6, 20e9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_magnitude_takes_the_worst_signal_first_or_last(order):
    signals = {"stress_a": np.array([0.2, -0.4, 0.1]), "stress_b": np.array([1.0, -3.0, 2.5]), "stress_c": np.zeros(3)}
    ordered = dict(list(signals.items())[::order])
    assert measure.largest_magnitude(ordered) == ("stress_b", 3.0, 1)


# The ac bench on a band-pass of known poles


def band_pass_gain_db(freq):
    high_pass = 1j * freq / 10e6 / (1 + 1j * freq / 10e6)
    low_pass = 1 / (1 + 1j * freq / 2e9)
    return measure.db20(2 * high_pass * low_pass)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_ac_bench_on_a_known_band_pass(tmp_path, filetype):
    run_ngspice("ac_filter.sp", tmp_path, {"FILETYPE": filetype})
    found, _ = post_figures("ac", "--dir", tmp_path)

    gain_db = band_pass_gain_db(500e6)
    level = gain_db - 3
    f_high = brentq(lambda f: band_pass_gain_db(f) - level, 500e6, 20e9)
    f_low = brentq(lambda f: band_pass_gain_db(f) - level, 1e3, 500e6)
    peak = band_pass_gain_db(np.logspace(7, 10, 30001)).max()

    assert found["gain_db"] == pytest.approx(gain_db, abs=1e-3)
    assert found["f_high_ghz"] == pytest.approx(f_high / 1e9, rel=1e-3)
    assert found["f_low_mhz"] == pytest.approx(f_low / 1e6, rel=1e-3)
    assert found["peaking_db"] == pytest.approx(peak - gain_db, abs=2e-3)
    for suffix in ("", "_40m"):
        assert found[f"a_cs{suffix}"] == pytest.approx(3.0, rel=1e-6)
        assert found[f"ratio_m1{suffix}"] == pytest.approx(0.8, rel=1e-6)
        assert found[f"ratio_m4{suffix}"] == pytest.approx(0.9, rel=1e-6)


# The gain-step bench on a known pair of band-passes


def step_case(folder, full_level="0", low_level="1.8", **replace):
    return run_ngspice("ac_low_step.sp", folder, {"FULL_LEVEL": full_level, "LOW_LEVEL": low_level, **replace})


def stand_in_gain_db(freq, stage_gain, corner_high):
    high_pass = 1j * freq / 10e6 / (1 + 1j * freq / 10e6)
    return measure.db20(stage_gain * high_pass / (1 + 1j * freq / corner_high))


def test_gain_step_bench_on_a_known_pair(tmp_path):
    step_case(tmp_path)
    found, _ = post_figures("ac_low", "--dir", tmp_path)

    band = np.logspace(np.log10(40e6), 9, 2001)
    step = stand_in_gain_db(band, 2, 2e9) - stand_in_gain_db(band, 1, 1e9)
    step_500m = stand_in_gain_db(500e6, 2, 2e9) - stand_in_gain_db(500e6, 1, 1e9)
    low_db = stand_in_gain_db(500e6, 1, 1e9)
    f_high = brentq(lambda f: stand_in_gain_db(f, 1, 1e9) - (low_db - 3), 500e6, 20e9)
    f_low = brentq(lambda f: stand_in_gain_db(f, 1, 1e9) - (low_db - 3), 1e3, 500e6)

    assert found["step_db"] == pytest.approx(step_500m, abs=1e-3)
    assert found["step_db"] == pytest.approx(6.02 + 0.71, abs=0.05)
    assert found["step_flatness_db"] == pytest.approx(np.max(np.abs(step - step_500m)), abs=2e-3)
    assert found["gain_low_db"] == pytest.approx(low_db, abs=1e-3)
    assert found["f_high_low_ghz"] == pytest.approx(f_high / 1e9, rel=1e-3)
    assert found["f_low_low_mhz"] == pytest.approx(f_low / 1e6, rel=1e-3)
    peak = stand_in_gain_db(np.logspace(7, 10, 30001), 1, 1e9).max()
    assert found["peaking_low_db"] == pytest.approx(peak - low_db, abs=2e-3)
    assert "gain_db" not in found


def test_gain_step_with_its_runs_labelled_the_wrong_way_round_is_negative(tmp_path):
    step_case(tmp_path, full_level="1.8", low_level="0")
    found, _ = post_figures("ac_low", "--dir", tmp_path)
    assert found["step_db"] == pytest.approx(-(6.02 + 0.71), abs=0.05)


@pytest.mark.parametrize(
    "change, phrase",
    [({"low_level": "0"}, "both runs at gain_low"), ({"set appendwrite": ""}, "exactly two runs")],
    ids=["same-level", "one-run"],
)
def test_gain_step_needs_two_labelled_runs(tmp_path, change, phrase):
    step_case(tmp_path, **change)
    result = run_post("ac_low", "--dir", tmp_path)
    assert result.returncode != 0
    assert phrase in result.stderr
