import numpy as np
import pytest

from pigwide import measure
from pigwide.measure import MeasurementError
from support import figures, post_figures, run_ngspice, run_post

# the cubic of the SPICE cases, y = a1 x - a3 x^3
LINEAR = 4.0
CUBIC = 16 / 3


def source_volts(level_dbm):
    """Open-circuit peak amplitude of a 75 ohm source of this available power, as the decks set it."""
    return np.sqrt(8 * 75 * 1e-3 * 10 ** (level_dbm / 10))


def p1db_closed_form(linear, cubic):
    return measure.available_power_dbm(np.sqrt(0.145 * linear / cubic))


def assert_fails_cleanly(result, *phrases):
    assert result.returncode != 0
    assert figures(result.stdout) == {}, result.stdout
    for phrase in phrases:
        assert phrase in result.stderr, result.stderr


# Compression point


def cubic_gains(levels_dbm, linear, cubic):
    time = np.linspace(0, 20e-9, 4001)
    gains = []
    for level in levels_dbm:
        drive = source_volts(level) * np.cos(2 * np.pi * 500e6 * time)
        fundamental = abs(measure.tone_phasors(time, linear * drive - cubic * drive**3, [500e6], 20e-9)[0])
        gains.append(measure.db20(fundamental) - level)
    return gains


@pytest.mark.parametrize("linear, cubic", [(LINEAR, CUBIC), (10.0, 1.0)])
def test_compression_point_of_a_cubic_against_the_closed_form(linear, cubic):
    levels = np.arange(-40, 6, 0.5)
    result = measure.compression_point(levels, cubic_gains(levels, linear, cubic))
    assert result == pytest.approx(p1db_closed_form(linear, cubic), abs=0.05)


@pytest.mark.parametrize(
    "order", [[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0], [3, 0, 5, 1, 4, 2]], ids=["rising", "falling", "shuffled"]
)
def test_compression_point_takes_the_first_fall_below_the_lowest_level(order):
    # The gain expands by 0.5 dB, falls through -1 dB between -12 and -8 dBm,
    # recovers to -0.7 dB and falls again between -4 and 0 dBm.
    levels = np.array([-20, -16, -12, -8, -4, 0.0])
    gains = np.array([10, 10.5, 9.5, 8.6, 9.3, 7.0])
    result = measure.compression_point(levels[order], gains[order])
    assert result == pytest.approx(-12 + 4 * 0.5 / 0.9, abs=1e-9)


@pytest.mark.parametrize(
    "levels, gains, phrase",
    [
        ([-20, -10, 0], [10, 9.8, 9.5], "no crossing of -1"),
        ([-20, -10], [10, 8], "three input levels"),
        ([-20, -10, -10], [10, 9.8, 8], "same input level"),
        ([-20, -10, 0], [10, np.nan, 8], "not finite"),
        ([-20, -10, 0], [10, 9], "differ in shape"),
    ],
    ids=["no-crossing", "two-levels", "repeated-level", "nan", "lengths"],
)
def test_compression_point_errors(levels, gains, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        measure.compression_point(levels, gains)


# P1dB bench

P1DB_LEVELS = "-30 -12 -11 -10 -9 -8 -7 -6 -5 -4"


@pytest.mark.parametrize("levels", [P1DB_LEVELS, " ".join(reversed(P1DB_LEVELS.split()))], ids=["rising", "falling"])
def test_p1db_bench_on_a_simulated_cubic(tmp_path, levels):
    run_ngspice("cubic_p1db.sp", tmp_path, {"LEVELS": levels})
    found, stdout = post_figures("sweep_p1db", "--dir", tmp_path)

    assert found["p1db_dbm"] == pytest.approx(p1db_closed_form(LINEAR, CUBIC), abs=0.05)
    assert found["gain_db"] == pytest.approx(20 * np.log10(LINEAR), abs=0.01)
    assert found["tone_mhz"] == pytest.approx(500)
    assert "at -4 dBm" in stdout and "at -30 dBm" in stdout


def test_p1db_bench_that_never_compresses(tmp_path):
    run_ngspice("cubic_p1db.sp", tmp_path, {"LEVELS": "-30 -25 -20"})
    assert_fails_cleanly(run_post("sweep_p1db", "--dir", tmp_path), "no crossing")


def test_p1db_bench_without_its_levels(tmp_path):
    run_ngspice("cubic_p1db.sp", tmp_path, {"LEVELS": P1DB_LEVELS, " v(outn) source_dbm tone_hz": " v(outn) tone_hz"})
    assert_fails_cleanly(run_post("sweep_p1db", "--dir", tmp_path), "sweep_p1db.raw", "no source_dbm")


def test_p1db_bench_on_a_truncated_file(tmp_path):
    run_ngspice("cubic_p1db.sp", tmp_path, {"LEVELS": P1DB_LEVELS})
    raw = tmp_path / "sweep_p1db.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: int(len(data) * 0.55)])
    assert_fails_cleanly(run_post("sweep_p1db", "--dir", tmp_path), "sweep_p1db.raw")


# IIP3 bench at stepped tones


@pytest.mark.parametrize("levels", ["-20 -10", "-10 -20"], ids=["low-first", "high-first"])
def test_iip3_sweep_on_simulated_cubic_runs(tmp_path, levels):
    run_ngspice("cubic_two_tone_levels.sp", tmp_path, {"LEVELS": levels})
    found, _ = post_figures("sweep_iip3", "--dir", tmp_path)

    # The tones are 100 and 110 MHz, so the post must read them from the file.
    assert found["tone_mhz"] == pytest.approx(100)
    for name, level in (("iip3_dbm", -20), ("iip3_high_dbm", -10)):
        amplitude = source_volts(level)
        assert found[name] == pytest.approx(measure.available_power_dbm(np.sqrt(1 - 3 * amplitude**2)), abs=0.01)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize(
    "levels, phrase", [("-20", "exactly two runs"), ("-20 -10 -5", "exactly two runs"), ("-20 -20", "same input level")]
)
def test_iip3_sweep_needs_two_levels(tmp_path, levels, phrase):
    run_ngspice("cubic_two_tone_levels.sp", tmp_path, {"LEVELS": levels})
    assert_fails_cleanly(run_post("sweep_iip3", "--dir", tmp_path), phrase)


# Missing and garbled files


@pytest.mark.parametrize("bench", ["sweep_iip3", "sweep_p1db"])
def test_sweep_without_a_raw_file(tmp_path, bench):
    assert_fails_cleanly(run_post(bench, "--dir", tmp_path), f"{bench}.raw", "not found")


@pytest.mark.parametrize("bench", ["sweep_iip3", "sweep_p1db"])
def test_sweep_with_text_in_place_of_a_raw_file(tmp_path, bench):
    (tmp_path / f"{bench}.raw").write_text("this is a log file, not a raw file\n")
    assert_fails_cleanly(run_post(bench, "--dir", tmp_path), f"{bench}.raw", "not a readable raw file")
