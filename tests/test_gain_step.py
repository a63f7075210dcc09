import numpy as np
import pytest

from pigwide import measure
from pigwide.measure import MeasurementError
from support import post_figures, run_ngspice, run_post

# Gain change


def gain_change_runs(folder, full=4.0, low=2.0):
    run_ngspice("gain_change_tone.sp", folder, {"GAIN_BEFORE": str(full), "GAIN_AFTER": str(low), "RAW_NAME": "gain_change_up.raw"})
    run_ngspice("gain_change_tone.sp", folder, {"GAIN_BEFORE": str(low), "GAIN_AFTER": str(full), "RAW_NAME": "gain_change_down.raw"})


def test_gain_change_reads_the_step_the_settling_and_the_common_mode(tmp_path):
    gain_change_runs(tmp_path)
    found, stdout = post_figures("gain_change", "--dir", tmp_path)

    # 1 us is five time constants, and the same residue weighs more against the low gain.
    residue = (4.0 - 2.0) * np.exp(-1010e-9 / 200e-9)
    assert found["settle_error_db"] == pytest.approx(measure.db20((2.0 + residue) / 2.0), rel=0.02)
    assert found["step_db"] == pytest.approx(measure.db20(2.0), abs=1e-3)
    assert found["cm_excursion_mv"] == pytest.approx(30, rel=0.01)
    assert found["power_full_mw"] == pytest.approx(18.0, rel=1e-3)
    assert found["power_low_mw"] == pytest.approx(18.0, rel=1e-3)
    assert "to low gain" in stdout and "to full gain" in stdout


def test_gain_change_with_the_runs_swapped_gives_a_negative_step(tmp_path):
    gain_change_runs(tmp_path, full=2.0, low=4.0)
    found, _ = post_figures("gain_change", "--dir", tmp_path)
    assert found["step_db"] == pytest.approx(-measure.db20(2.0), abs=1e-3)


def test_gain_change_read_too_early_catches_a_slow_tail(tmp_path):
    gain_change_runs(tmp_path)
    found, _ = post_figures("gain_change", "--dir", tmp_path, "--after-ns", "200")
    assert found["settle_error_db"] > 2


def test_gain_change_needs_both_runs(tmp_path):
    gain_change_runs(tmp_path)
    (tmp_path / "gain_change_down.raw").unlink()
    result = run_post("gain_change", "--dir", tmp_path)
    assert result.returncode == 1
    assert "gain_change_down.raw" in result.stderr


def test_gain_change_window_past_the_run_fails(tmp_path):
    gain_change_runs(tmp_path)
    result = run_post("gain_change", "--dir", tmp_path, "--after-ns", "2000")
    assert result.returncode == 1
    assert "past the run" in result.stderr


def test_tone_phasors_in_a_window_inside_the_run():
    time = np.linspace(0, 200e-9, 40001)
    amplitude = np.where(time < 100e-9, 0.2, 0.5)
    signal = amplitude * np.cos(2 * np.pi * 500e6 * time)
    before = measure.tone_phasors(time, signal, [500e6], 20e-9, 100e-9)[0]
    after = measure.tone_phasors(time, signal, [500e6], 20e-9)[0]
    assert abs(before) == pytest.approx(0.2, rel=1e-4)
    assert abs(after) == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_excursion_ignores_the_tone_and_keeps_the_sign_of_neither(sign):
    time = np.linspace(0, 100e-9, 20001)
    bump = sign * 0.04 * ((time > 50e-9) & (time < 60e-9))
    signal = 0.9 + 0.3 * np.sin(2 * np.pi * 500e6 * time) + bump
    assert measure.largest_excursion(time, signal, 2e-9, 0.9, 10e-9, 100e-9) == pytest.approx(0.04, rel=1e-3)


def test_largest_excursion_needs_a_whole_period():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="shorter than one"):
        measure.largest_excursion(time, np.zeros_like(time), 2e-9, 0.0, 0, 1e-9)


# Noise and S-parameters in both modes


@pytest.mark.parametrize("full_db, low_db", [(3, 6), (6, 3)])
def test_noise_low_reads_the_low_gain_run(tmp_path, full_db, low_db):
    for mode, loss in (("full", full_db), ("low", low_db)):
        run_ngspice("pad_noise.sp", tmp_path, {"LOSS_DB": str(loss), "NOISE_UNITS": "", "write noise.raw": f"write noise_{mode}.raw"})
    found, _ = post_figures("noise_low", "--dir", tmp_path)
    assert found["nf_low_max_db"] == pytest.approx(low_db, abs=0.05)
    assert found["nf_full_max_db"] == pytest.approx(full_db, abs=0.05)
    assert found["nf_rise_500m_db"] == pytest.approx(low_db - full_db, abs=0.05)


def test_noise_low_needs_the_low_gain_run(tmp_path):
    run_ngspice("pad_noise.sp", tmp_path, {"LOSS_DB": "3", "NOISE_UNITS": "", "write noise.raw": "write noise_full.raw"})
    result = run_post("noise_low", "--dir", tmp_path)
    assert result.returncode == 1
    assert "noise_low.raw" in result.stderr


@pytest.mark.parametrize("full_ms, low_ms", [(1, 0.5), (0.5, 1)])
def test_sparam_low_step_from_two_transconductors(tmp_path, full_ms, low_ms):
    for mode, gm in (("full", full_ms), ("low", low_ms)):
        run_ngspice("sp_amplifier.sp", tmp_path, {"inp inn 1m": f"inp inn {gm}m", "write sp.raw": f"write sp_{mode}.raw"})
    found, _ = post_figures("sparam_low", "--dir", tmp_path)
    assert found["s21_step_db"] == pytest.approx(measure.db20(full_ms / low_ms), abs=1e-3)
    assert found["s11_low_max_db"] == pytest.approx(20 * np.log10(1 / 3), abs=0.01)
    assert found["k_low_min"] > 1


# Power-down in low gain


def test_off_current_from_the_second_half_of_the_run(tmp_path):
    run_ngspice("off_current.sp", tmp_path)
    found, _ = post_figures("off_low", "--dir", tmp_path)
    assert found["off_ua"] == pytest.approx(2.0, rel=1e-6)


def test_off_current_needs_its_raw_file(tmp_path):
    result = run_post("off_low", "--dir", tmp_path)
    assert result.returncode == 1
