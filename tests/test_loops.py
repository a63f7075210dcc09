import numpy as np
import pytest
from scipy.optimize import brentq

from pigwide import measure
from pigwide.measure import MeasurementError
from support import figures, post_figures, run_ngspice, run_post


def parallel(first, second):
    return first * second / (first + second)


def margin_of(loop):
    unity = brentq(lambda f: abs(loop(f)) - 1, 1e2, 1e10)
    return unity, 180 + np.degrees(np.angle(loop(unity)))


# Phase margin on synthetic loops


def test_two_pole_loop_margin():
    def loop(f):
        return 100 / ((1 + 1j * f / 10e3) * (1 + 1j * f / 2e6))

    freq = np.logspace(0, 10, 401)
    unity, margin = measure.phase_margin(freq, loop(freq))

    expected_unity, expected_margin = margin_of(loop)
    assert 30 < expected_margin < 70
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def piecewise_loop(gain_points, phase_points):
    # Breakpoints on the grid keep linear interpolation exact.
    position = np.linspace(0, 6, 121)
    gain = np.interp(position, *zip(*gain_points))
    phase = np.interp(position, *zip(*phase_points))
    return 10**position, 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


# |T| falls through unity at 10^(4/3), rises at 10^2.5 and falls again at 10^(10/3) Hz.
UNITY = [10 ** (4 / 3), 10**2.5, 10 ** (10 / 3)]
GAIN_POINTS = [(0, 20), (2, -10), (3, 10), (4, -20), (6, -60)]


@pytest.mark.parametrize(
    "phase_points, margins",
    [
        ([(0, 0), (6, -360)], [100.0, 30.0, -20.0]),
        ([(0, 0), (2, -225), (3, -15), (4, -240), (6, -240)], [30.0, 60.0, 90.0]),
    ],
    ids=["worst-last", "worst-first"],
)
def test_margin_takes_the_worst_of_several_crossings(phase_points, margins):
    freq, loop = piecewise_loop(GAIN_POINTS, phase_points)
    crossings = measure.unity_crossings(freq, loop)

    assert [unity for unity, _ in crossings] == pytest.approx(UNITY, rel=1e-9)
    assert [margin for _, margin in crossings] == pytest.approx(margins, abs=1e-9)
    worst = int(np.argmin(margins))
    assert measure.phase_margin(freq, loop) == pytest.approx((UNITY[worst], margins[worst]), rel=1e-9)


@pytest.mark.parametrize(
    "loop, message",
    [
        (lambda f: 0.5 / (1 + 1j * f / 1e3), "never falls through unity"),
        (lambda f: 10 * np.ones(f.size), "end of the sweep"),
        (lambda f: -100 / (1 + 1j * f / 1e3), "not negative feedback"),
    ],
    ids=["below-unity", "never-falls", "positive-feedback"],
)
def test_loops_without_a_margin_are_errors(loop, message):
    freq = np.logspace(0, 10, 401)
    with pytest.raises(MeasurementError, match=message):
        measure.phase_margin(freq, loop(freq))


# AC-coupled loops


def band_loop(f):
    return 300 * (1j * f / 1e3) / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6) * (1 + 1j * f / 5e6))


def band_margins(loop, peak):
    found = []
    for low, high in ((1e0, peak), (peak, 1e10)):
        unity = brentq(lambda f: abs(loop(f)) - 1, low, high)
        found.append((unity, 180 - abs(np.degrees(np.angle(loop(unity))))))
    return found


def test_band_loop_margins_at_both_crossings():
    freq = np.logspace(0, 10, 801)
    crossings = measure.band_crossings(freq, band_loop(freq))

    expected = band_margins(band_loop, 3e4)
    assert len(crossings) == 2
    for (unity, margin), (expected_unity, expected_margin) in zip(crossings, expected):
        assert unity == pytest.approx(expected_unity, rel=2e-3)
        assert margin == pytest.approx(expected_margin, abs=0.2)
    # a lead of almost 90 degrees below, a lag of more than 90 degrees above
    assert crossings[0][1] > 90 > crossings[1][1] > 0


@pytest.mark.parametrize(
    "loop, message",
    [
        (lambda f: 0.5 * band_loop(f) / 600, "never reaches unity"),
        (lambda f: 300 / (1 + 1j * f / 1e6), "start of the sweep"),
        (lambda f: 300 * (1j * f / 1e3) / (1 + 1j * f / 1e3), "end of the sweep"),
        (lambda f: -band_loop(f), "not negative feedback"),
    ],
    ids=["below-unity", "no-lower-crossing", "no-upper-crossing", "positive-feedback"],
)
def test_band_loops_without_a_margin_are_errors(loop, message):
    freq = np.logspace(0, 10, 401)
    with pytest.raises(MeasurementError, match=message):
        measure.band_crossings(freq, loop(freq))


# The loops bench on three RC loops of known gain


def loop_m4(f):
    s = 2j * np.pi * f
    load = parallel(100e3, 1 / (s * 100e-12))
    return 31.6e-3 * parallel(1e3, 1 / (s * 1.59e-9)) * load / (1e3 + load)


def loop_m5(f, first_ohms=1e3):
    s = 2j * np.pi * f
    return 10e-3 * parallel(first_ohms, 1 / (s * 200e-12)) / (1 + s * 1e3 * 100e-12)


def loop_shunt(f):
    s = 2j * np.pi * f
    high_pass = 1e3 / (1e3 + 1 / (s * 1.59e-9))
    return 31.6e-3 * parallel(1e3, 1 / (s * 159e-12)) * high_pass / (1 + s * 1e3 * 7.96e-12)


def test_loops_bench_on_known_rc_loops(tmp_path):
    run_ngspice("loops_rc.sp", tmp_path)
    found, stdout = post_figures("loops", "--dir", tmp_path)

    for name, loop in (("m4", loop_m4), ("m5", loop_m5)):
        unity, margin = margin_of(loop)
        assert found[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.05)
        assert found[f"unity_{name}_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
        assert found[f"dc_gain_{name}_db"] == pytest.approx(measure.db20(loop(1.0)), abs=0.01)
    assert found["pm_m4_deg"] != pytest.approx(found["pm_m5_deg"], abs=1)

    (low, low_margin), (high, high_margin) = band_margins(loop_shunt, 3e5)
    assert found["pm_shunt_deg"] == pytest.approx(min(low_margin, high_margin), abs=0.05)
    assert found["unity_shunt_mhz"] == pytest.approx(high / 1e6, rel=1e-3)
    assert found["peak_gain_shunt_db"] == pytest.approx(np.max(measure.db20(loop_shunt(np.logspace(0, 10, 401)))), abs=0.01)
    assert "shunt loop crosses unity 2 times" in stdout


def test_loops_bench_reads_the_second_mode_from_its_own_files(tmp_path):
    run_ngspice("loops_rc.sp", tmp_path)
    found, stdout = post_figures("loops", "--dir", tmp_path)

    unity, margin = margin_of(lambda f: loop_m5(f, 500))
    assert found["pm_m5_low_deg"] == pytest.approx(margin, abs=0.05)
    assert found["unity_m5_low_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert found["dc_gain_m5_low_db"] == pytest.approx(found["dc_gain_m5_db"] - measure.db20(2), abs=0.01)
    for name in ("pm_m4", "unity_m4", "pm_shunt", "unity_shunt"):
        units = "deg" if name.startswith("pm") else "mhz"
        assert found[f"{name}_low_{units}"] == pytest.approx(found[f"{name}_{units}"], rel=1e-6)
    assert "shunt loop in low gain crosses unity 2 times" in stdout


@pytest.mark.parametrize(
    "replace, message",
    [
        ({".param gm4=31.6m": ".param gm4=0.5m"}, "never falls through unity"),
        ({"g5 a5 0 vb5 0": "g5 0 a5 vb5 0"}, "not negative feedback"),
        ({"gs as 0 vbs 0": "gs 0 as vbs 0"}, "not negative feedback"),
    ],
    ids=["m4-below-unity", "m5-positive-feedback", "shunt-positive-feedback"],
)
def test_loops_bench_fails_on_a_loop_without_a_margin(tmp_path, replace, message):
    run_ngspice("loops_rc.sp", tmp_path, replace)
    result = run_post("loops", "--dir", tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert message in result.stderr


@pytest.mark.parametrize("name", ["loops_m5.raw", "loops_shunt.raw", "loops_low_m4.raw", "loops_low_shunt.raw"])
@pytest.mark.parametrize("damage", ["missing", "text", "truncated"])
def test_loops_bench_fails_on_a_bad_later_raw_file(tmp_path, damage, name):
    run_ngspice("loops_rc.sp", tmp_path)
    raw = tmp_path / name
    if damage == "missing":
        raw.unlink()
    elif damage == "text":
        raw.write_text("not a raw file\n")
    else:
        raw.write_bytes(raw.read_bytes()[:-1000])

    result = run_post("loops", "--dir", tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert name in result.stderr
