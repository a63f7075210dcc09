import numpy as np
import pytest

from pigwide import measure
from pigwide.rawfile import read_plot
from support import post_figures, run_ngspice


def s_parameters(folder, ports):
    names = ["frequency"] + [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]
    plot = read_plot(folder / "sp.raw", names)
    return plot.scale(), measure.s_matrix(plot.vector, ports)


def test_resistors_to_ground_on_single_ports(tmp_path):
    run_ngspice("sp_single.sp", tmp_path)
    freq, s = s_parameters(tmp_path, 4)
    flat = np.ones(freq.size)
    assert s[:, 0, 0] == pytest.approx((100 - 37.5) / (100 + 37.5) * flat, abs=1e-9)
    assert s[:, 2, 2] == pytest.approx((50 - 2000) / (50 + 2000) * flat, abs=1e-9)
    assert s[:, 1, 1] == pytest.approx(flat, abs=1e-9)
    assert s[:, 3, 3] == pytest.approx(flat, abs=1e-9)


def test_resistors_across_each_port_pair(tmp_path):
    # 150 ohm across the input pair and 1 kohm across the output pair,
    # against 75 and 4000 ohm differential.
    run_ngspice("sp_resistors.sp", tmp_path)
    freq, s = s_parameters(tmp_path, 4)
    sdd, z0 = measure.differential_two_port(freq, s)
    flat = np.ones(freq.size)
    assert z0[0] == pytest.approx([75.0, 4000.0])
    assert sdd[:, 0, 0] == pytest.approx((150 - 75) / (150 + 75) * flat, abs=1e-9)
    assert sdd[:, 1, 1] == pytest.approx((1000 - 4000) / (1000 + 4000) * flat, abs=1e-9)
    assert np.abs(sdd[:, 1, 0]) == pytest.approx(0 * flat, abs=1e-12)


def test_transconductor_gain_points_from_input_to_output(tmp_path):
    run_ngspice("sp_amplifier.sp", tmp_path)
    found, _ = post_figures("sparam", "--dir", tmp_path)

    # A matched-output 1 mS stage: Sdd21 = gm sqrt(75 * 4000) (1 + Sdd11), with Sdd11 = 1/3.
    assert found["s21_500m_db"] == pytest.approx(20 * np.log10(1e-3 * np.sqrt(75 * 4000) * 4 / 3), abs=0.01)
    assert found["s11_max_db"] == pytest.approx(20 * np.log10(1 / 3), abs=0.01)
    assert found["k_min"] > 1
    assert found["mu_min"] > 1
    assert found["b1_min"] > 0

    freq, s = s_parameters(tmp_path, 4)
    sdd, _ = measure.differential_two_port(freq, s)
    assert sdd[0, 1, 0].real > 0
    assert abs(sdd[0, 0, 1]) < 1e-3 * abs(sdd[0, 1, 0])


def test_rollett_k_of_a_differential_pad_through_mixed_mode(tmp_path):
    # K does not depend on the reference impedances, so a 6 dB pad matched
    # to 75 ohm keeps K = (4 + 1/4) / 2 although its output port is 4000 ohm.
    run_ngspice("sp_pad.sp", tmp_path)
    found, _ = post_figures("sparam", "--dir", tmp_path)
    assert found["k_min"] == pytest.approx(2.125, rel=1e-6)


@pytest.mark.parametrize(
    "s11, s22, s21, s12, k, mu, b1",
    [
        (0, 0, 0.5, 0.5, 2.125, 4.0, 0.9375),
        (0.5, 0.5, 2, 0.5, 0.53125, 0.4, 0.4375),
        (0.2j, -0.3, 10, 0.5, 2.58736, 0.96 / (np.hypot(0.288, 1) + 5), -24.0536),
    ],
    ids=["pad", "unstable", "large-delta"],
)
def test_stability_factors_of_hand_computed_two_ports(s11, s22, s21, s12, k, mu, b1):
    s = np.array([[[s11, s12], [s21, s22]]] * 2, dtype=complex)
    assert measure.rollett_k(s) == pytest.approx([k, k], rel=1e-6)
    assert measure.mu_factor(s) == pytest.approx([mu, mu], rel=1e-6)
    assert measure.b1_factor(s) == pytest.approx([b1, b1], rel=1e-6)
