import re

import numpy as np
import pytest

from pigwide import measure
from pigwide.measure import MeasurementError
from support import post_figures, run_ngspice, run_post


def jittered_time(end, step, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * end / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


# Tones


def test_tone_phasors_on_uneven_steps():
    time = jittered_time(60e-9, 5e-12)
    signal = 0.1 + 0.3 * np.cos(2 * np.pi * 500e6 * time + 0.7) + 0.05 * np.cos(2 * np.pi * 1e9 * time)
    phasor, harmonic = measure.tone_phasors(time, signal, [500e6, 1e9], 20e-9)

    # The window starts at 40 ns, 20 whole periods after zero, so the phase is unchanged.
    assert abs(phasor) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-6)
    assert abs(harmonic) == pytest.approx(0.05, rel=1e-5)


def test_tone_window_must_hold_whole_periods_and_fit_the_run():
    time = np.linspace(0, 60e-9, 6001)
    signal = np.cos(2 * np.pi * 450e6 * time)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.tone_phasors(time, signal, [450e6], 15e-9)
    with pytest.raises(MeasurementError, match="does not fit"):
        measure.tone_phasors(time, signal, [450e6], 100e-9)


@pytest.mark.parametrize("linear, cubic", [(4.0, 16 / 3), (10.0, 1.0)])
def test_iip3_of_a_cubic_against_the_closed_form(linear, cubic):
    amplitude = 0.01
    time = jittered_time(300e-9, 5e-12)
    drive = amplitude * (np.cos(2 * np.pi * 450e6 * time) + np.cos(2 * np.pi * 460e6 * time))
    response = linear * drive - cubic * drive**3

    fundamental, im3 = measure.two_tone_levels(time, response, 450e6, 460e6, 200e-9)
    result = measure.iip3_dbm(measure.available_power_dbm(amplitude), fundamental, im3)

    # With compression of the fundamentals the extrapolated amplitude is
    # exactly sqrt(4 a1 / (3 a3) - 3 A^2), and near the closed form when A is small.
    closed_form = np.sqrt(4 * linear / (3 * cubic))
    assert result == pytest.approx(measure.available_power_dbm(np.sqrt(closed_form**2 - 3 * amplitude**2)), abs=0.002)
    assert result == pytest.approx(measure.available_power_dbm(closed_form), abs=0.01)


@pytest.mark.parametrize("im3_440, im3_470", [(0.02, 0.01), (0.01, 0.02)])
def test_two_tone_levels_take_the_worse_im3_product(im3_440, im3_470):
    time = jittered_time(300e-9, 5e-12)
    tones = {450e6: 1.0, 460e6: 0.5, 440e6: im3_440, 470e6: im3_470}
    signal = sum(amplitude * np.cos(2 * np.pi * frequency * time) for frequency, amplitude in tones.items())

    fundamental, im3 = measure.two_tone_levels(time, signal, 450e6, 460e6, 200e-9)
    assert fundamental == pytest.approx(10 * np.log10(0.5), abs=1e-4)
    assert im3 == pytest.approx(20 * np.log10(0.02), abs=1e-4)


def test_available_power_of_a_75_ohm_source():
    # 1 V open-circuit peak into a matched 75 ohm load: 0.5 V peak, 1/600 W.
    assert measure.available_power_dbm(1.0) == pytest.approx(10 * np.log10(1000 / 600))


def test_iip3_bench_on_simulated_cubic_runs(tmp_path):
    levels = {"low": 0.03, "high": 0.1}
    for run, amplitude in levels.items():
        run_ngspice("cubic_two_tone.sp", tmp_path, {"AMPLITUDE": str(amplitude), "RAW_NAME": f"iip3_{run}.raw"})
    low_dbm = measure.available_power_dbm(levels["low"])
    high_dbm = measure.available_power_dbm(levels["high"])
    found, _ = post_figures("iip3", "--dir", tmp_path, "--low-dbm", repr(low_dbm), "--high-dbm", repr(high_dbm))

    for name, amplitude in (("iip3_dbm", levels["low"]), ("iip3_high_dbm", levels["high"])):
        assert found[name] == pytest.approx(measure.available_power_dbm(np.sqrt(1 - 3 * amplitude**2)), abs=0.01)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_function_bench_on_a_known_tone(tmp_path):
    run_ngspice("function_tone.sp", tmp_path)
    found, _ = post_figures("function", "--dir", tmp_path)
    assert found["gain_db"] == pytest.approx(20 * np.log10(3), abs=1e-3)
    assert found["power_mw"] == pytest.approx(18.0, rel=1e-4)
    assert found["supply_ma"] == pytest.approx(10.0, rel=1e-4)


# Settling


@pytest.mark.parametrize("start", [0.0, 3e-6])
def test_settle_time_of_a_rising_exponential(start):
    tau = 2e-6
    time = np.linspace(0, 60e-6, 60001)
    current = np.where(time < start, 0.0, 5e-3 * (1 - np.exp(-(time - start) / tau)))

    settle, final = measure.settle_time(time, current, start, 60e-6)
    assert final == pytest.approx(5e-3, rel=1e-6)
    assert settle == pytest.approx(tau * np.log(20), rel=1e-3)


def test_settle_time_of_a_falling_exponential():
    tau = 1e-6
    time = np.linspace(0, 30e-6, 30001)
    current = 2e-3 + 3e-3 * np.exp(-time / tau)

    settle, final = measure.settle_time(time, current, 0.0, 30e-6)
    assert final == pytest.approx(2e-3, rel=1e-6)
    assert settle == pytest.approx(tau * np.log(30), rel=1e-3)


def test_a_signal_that_never_settles_is_an_error():
    time = np.linspace(0, 10e-6, 10001)
    current = 1e-3 * (1 + 0.2 * np.sin(2 * np.pi * 1e6 * time))
    with pytest.raises(MeasurementError, match="does not settle"):
        measure.settle_time(time, current, 0.0, 10e-6)


@pytest.mark.parametrize(
    "events, settle_us, on_ma",
    [("0,40e-6,80e-6", 3 * np.log(20), 9.0), ("0,40e-6", 2 * np.log(20), 8.0)],
    ids=["worst-last", "worst-first"],
)
def test_startup_bench_on_known_exponentials(tmp_path, events, settle_us, on_ma):
    run_ngspice("startup_steps.sp", tmp_path)
    found, stdout = post_figures("startup", "--dir", tmp_path, "--events", events, "--off", "60e-6,80e-6")

    assert found["settle_us"] == pytest.approx(settle_us, rel=2e-3)
    assert found["on_ma"] == pytest.approx(on_ma, rel=1e-3)
    assert found["off_ua"] == pytest.approx(2.0, rel=1e-2)
    assert found["stress_max_v"] == pytest.approx(2.5, rel=1e-3)
    assert "largest device voltage in stress_gate_b" in stdout
    second = re.search(r"event at 40 us settles in ([\d.]+) us", stdout)
    assert float(second.group(1)) == pytest.approx(np.log(5), abs=2e-3)


# Ringing, supply admittance and common mode


def test_kick_bench_on_known_rings(tmp_path):
    run_ngspice("kick_ring.sp", tmp_path)
    found, _ = post_figures("kick", "--dir", tmp_path)

    # outn keeps 1 mV peak-to-peak, and outp has decayed by exp(-9) at 900 ns.
    assert found["ring_mv"] == pytest.approx(1.0, rel=2e-3)
    assert found == {"ring_mv": pytest.approx(1.0, rel=2e-3)}


def supply_conductance_ms(frequency):
    """The supply admittance of kick_ring.sp: 1 kohm, -2 mS, a series RC and a negative series RLC."""
    omega = 2 * np.pi * frequency
    omega_c = omega * 10e-12
    branch = 1e3 * omega_c**2 * 200 / (1 + (omega_c * 200) ** 2)
    reactance = omega * 6.366e-3 - 1 / (omega * 1.592e-9)
    dip = 1e3 * -1e3 / (1e3**2 + reactance**2)
    return 1.0 - 2.0 + branch + dip


def test_supply_bench_on_a_known_admittance(tmp_path):
    run_ngspice("kick_ring.sp", tmp_path)
    found, stdout = post_figures("supply", "--dir", tmp_path)

    # above 1 MHz the lowest is at 1 MHz, from 1 kHz it is the dip at 50 kHz
    assert found.pop("yre_min_ms") == pytest.approx(supply_conductance_ms(1e6), rel=1e-6)
    for label, frequency in (("1m", 1e6), ("5m", 5e6), ("25m", 25e6), ("100m", 100e6)):
        assert found.pop(f"yre_{label}_ms") == pytest.approx(supply_conductance_ms(frequency), rel=2e-3)
    grid = 10 ** (3 + np.arange(0, 6 * 20 + 1) / 20)
    assert found.pop("yre_min_1k_ms") == pytest.approx(min(supply_conductance_ms(grid)), rel=1e-5)
    assert supply_conductance_ms(50e3) == pytest.approx(-2.0, rel=1e-3)
    for label, frequency in (("10k", 10e3), ("50k", 50e3), ("200k", 200e3)):
        assert found.pop(f"yre_{label}_ms") == pytest.approx(supply_conductance_ms(frequency), rel=2e-3)
    assert found == {}
    assert "lowest supply conductance at 1 MHz" in stdout
    assert "lowest supply conductance from 1 kHz at 50.12 kHz" in stdout


def test_supply_bench_needs_the_band_from_1_khz(tmp_path):
    run_ngspice("kick_ring.sp", tmp_path, {"ac dec 20 1e3 10e9": "ac dec 20 1e5 10e9"})
    result = run_post("supply", "--dir", tmp_path)
    assert result.returncode != 0
    assert "band (Hz) start 1000 is outside the data" in result.stderr


def test_kick_feed_bench_on_its_own_run(tmp_path):
    run_ngspice("kick_ring.sp", tmp_path)
    found, _ = post_figures("kick_feed", "--dir", tmp_path)
    # the second run keeps 2 mV of amplitude on outn
    assert found == {"ring_feed_mv": pytest.approx(4.0, rel=2e-3)}


def test_mismatch_bench_on_known_conversion(tmp_path):
    run_ngspice("mismatch_cm.sp", tmp_path)
    found, _ = post_figures("mismatch", "--dir", tmp_path)
    assert found["acd_db"] == pytest.approx(-40.0, abs=1e-6)
    assert found["csp_cm_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert found["outp_cm_db"] == pytest.approx(20 * np.log10(0.02), abs=1e-6)
