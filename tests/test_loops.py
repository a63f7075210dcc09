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


# The loops bench on two RC loops of known gain


def loop_m4(f):
    s = 2j * np.pi * f
    load = parallel(100e3, 1 / (s * 100e-12))
    return 31.6e-3 * parallel(1e3, 1 / (s * 1.59e-9)) * load / (1e3 + load)


def loop_m5(f):
    s = 2j * np.pi * f
    return 10e-3 * parallel(1e3, 1 / (s * 200e-12)) / (1 + s * 1e3 * 100e-12)


def test_loops_bench_on_known_rc_loops(tmp_path):
    run_ngspice("loops_rc.sp", tmp_path)
    found, _ = post_figures("loops", "--dir", tmp_path)

    for name, loop in (("m4", loop_m4), ("m5", loop_m5)):
        unity, margin = margin_of(loop)
        assert found[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.05)
        assert found[f"unity_{name}_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
        assert found[f"dc_gain_{name}_db"] == pytest.approx(measure.db20(loop(1.0)), abs=0.01)
    assert found["pm_m4_deg"] != pytest.approx(found["pm_m5_deg"], abs=1)


@pytest.mark.parametrize(
    "replace, message",
    [
        ({".param gm4=31.6m": ".param gm4=0.5m"}, "never falls through unity"),
        ({"g5 a5 0 vb5 0": "g5 0 a5 vb5 0"}, "not negative feedback"),
    ],
    ids=["m4-below-unity", "m5-positive-feedback"],
)
def test_loops_bench_fails_on_a_loop_without_a_margin(tmp_path, replace, message):
    run_ngspice("loops_rc.sp", tmp_path, replace)
    result = run_post("loops", "--dir", tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert message in result.stderr


@pytest.mark.parametrize("damage", ["missing", "text", "truncated"])
def test_loops_bench_fails_on_a_bad_second_raw_file(tmp_path, damage):
    run_ngspice("loops_rc.sp", tmp_path)
    raw = tmp_path / "loops_m5.raw"
    if damage == "missing":
        raw.unlink()
    elif damage == "text":
        raw.write_text("not a raw file\n")
    else:
        raw.write_bytes(raw.read_bytes()[:-1000])

    result = run_post("loops", "--dir", tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "loops_m5.raw" in result.stderr
