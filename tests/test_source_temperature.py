import re

import pytest

from support import ROOT, post_figures, run_ngspice


def fixture_source_temperature():
    text = (ROOT / "bench" / "fixture.inc").read_text()
    line = next(line for line in text.splitlines() if line.lower().startswith("rsource"))
    return re.search(r"\btemp=\S+", line).group(0)


# ngspice 45 adds 27 C to a resistor's instance temp in its noise, so the setting is
# checked here at both ends of the corner range: the source alone must read NF = 0 dB.
@pytest.mark.parametrize("circuit_temp", [-40, 27, 85])
def test_bench_source_is_at_290_kelvin(tmp_path, circuit_temp):
    run_ngspice("source_temperature.sp", tmp_path,
                {"CIRCUIT_TEMP": str(circuit_temp), "SOURCE_TEMP": fixture_source_temperature()})
    found, _ = post_figures("noise", "--dir", tmp_path)
    assert found["nf_500m_db"] == pytest.approx(0.0, abs=0.01)
