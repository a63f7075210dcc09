import numpy as np
import pytest

from pigwide.rawfile import RawFileError, read_plot
from support import run_ngspice


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_vectors_are_found_by_any_case_with_or_without_v(tmp_path, filetype):
    run_ngspice("ac_filter.sp", tmp_path, {"FILETYPE": filetype})
    plot = read_plot(tmp_path / "ac.raw", ["frequency", "inp", "OUTP", "v(csp)"])

    outp = plot.vector("outp")
    assert np.iscomplexobj(outp)
    for name in ("OUTP", "v(outp)", "V(OutP)"):
        assert np.array_equal(plot.vector(name), outp)
    assert plot.scale()[0] == pytest.approx(1e3)
    assert plot.vector("inn")[0] == pytest.approx(-0.5)
    assert "outp" in plot.names()


def test_a_vector_that_is_not_there(tmp_path):
    run_ngspice("ac_filter.sp", tmp_path, {"FILETYPE": "binary"})
    with pytest.raises(RawFileError, match="nokit"):
        read_plot(tmp_path / "ac.raw", ["frequency", "nokit"])
    plot = read_plot(tmp_path / "ac.raw", ["frequency"])
    with pytest.raises(RawFileError, match="nokit"):
        plot.vector("v(nokit)")
