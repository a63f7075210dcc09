import re

import numpy as np
import pytest

from pigwide import measure
from support import figures, post_figures, run_ngspice, run_post


@pytest.mark.parametrize(
    "loss_db, units",
    [(6, ""), (10, ""), (6, "set sqrnoise")],
    ids=["6dB", "10dB", "6dB-sqrnoise"],
)
def test_matched_pad_has_its_loss_as_noise_figure(tmp_path, loss_db, units):
    run_ngspice("pad_noise.sp", tmp_path, {"LOSS_DB": str(loss_db), "NOISE_UNITS": units})
    found, stdout = post_figures("noise", "--dir", tmp_path)

    for name in ("nf_max_db", "nf_500m_db", "nf_40m_db", "nf_1g_db"):
        assert found[name] == pytest.approx(loss_db, abs=0.05), name

    # The source's share of the output noise is 1/F, and the four resistors hold all of it.
    source_share = 100 / 10 ** (loss_db / 10)
    for label in ("40 MHz", "1 GHz"):
        listed = re.search(rf"largest output noise at {label}: (.*)", stdout).group(1)
        shares = dict(re.findall(r"(\S+) ([\d.]+)%", listed))
        assert float(shares["rs"]) == pytest.approx(source_share, abs=0.1)
        assert f"all 4 devices add up to 100.0% of the output noise at {label}" in stdout


def test_missing_device_shares_fail_the_run(tmp_path):
    run_ngspice("pad_noise.sp", tmp_path, {"LOSS_DB": "6", "NOISE_UNITS": ""})
    (tmp_path / "noise_devices.raw").unlink()
    result = run_post("noise", "--dir", tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {}, result.stdout
    assert "noise_devices.raw" in result.stderr


def test_source_resistance_is_a_parameter(tmp_path):
    run_ngspice("pad_noise.sp", tmp_path, {"LOSS_DB": "6", "NOISE_UNITS": ""})
    found, _ = post_figures("noise", "--dir", tmp_path, "--source-ohms", "150")
    assert found["nf_500m_db"] == pytest.approx(6 - 10 * np.log10(2), abs=0.01)


def test_noise_factor_of_the_source_alone_is_one():
    density = 4 * measure.BOLTZMANN * 290 * 75
    assert measure.noise_factor(density) == pytest.approx(1.0)
    assert measure.noise_figure_db(2 * density, source_ohms=75) == pytest.approx(10 * np.log10(2))


def test_device_noise_groups_resistor_and_bsim4_generators():
    # Names as ngspice 45 writes them: resistors and level-1 MOS with '_',
    # BSIM4 (SKY130 fets) with '.', and a device whose name extends another's.
    one = np.ones(3)
    contributions = {
        "onoise_spectrum": 10 * one,
        "onoise_r.x1.rb": 1 * one,
        "onoise_r.x1.rb_thermal": 1 * one,
        "onoise_r.x1.rb_1overf": 0 * one,
        "onoise_r.x1.rb_2": 2 * one,
        "onoise_r.x1.rb_2_thermal": 2 * one,
        "onoise_r.x1.rb_2_1overf": 0 * one,
        "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8": 6 * one,
        "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id": 5 * one,
        "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.1overf": 1 * one,
        "onoise_rs": 1 * one,
        "onoise_rs_thermal": 1 * one,
    }
    devices = measure.device_noise(contributions)
    assert sorted(devices) == sorted(["r.x1.rb", "r.x1.rb_2", "m.x1.xm1.msky130_fd_pr__nfet_01v8", "rs"])

    shares = measure.noise_shares({name: power[0] for name, power in devices.items()}, 10.0)
    assert shares[0] == ("m.x1.xm1.msky130_fd_pr__nfet_01v8", pytest.approx(0.6))
    assert shares[1] == ("r.x1.rb_2", pytest.approx(0.2))
    assert sum(share for _, share in shares) == pytest.approx(1.0)
