import pytest

from support import ROOT, post_figures, run_ngspice


def noise_bench_source_lines():
    """The lines of bench/noise.sp that set the source temperature, from its op to its alter."""
    lines = (ROOT / "bench" / "noise.sp").read_text().splitlines()
    start = lines.index("op")
    end = next(index for index, line in enumerate(lines) if line.startswith("alter @r.xbalun.rsource"))
    return "\n".join(lines[start:end + 1])


# The source alone must read NF = 0 dB at both ends of the corner range.
@pytest.mark.parametrize("circuit_temp", [-40, 27, 85])
def test_bench_source_is_at_290_kelvin(tmp_path, circuit_temp):
    run_ngspice("source_temperature.sp", tmp_path,
                {"CIRCUIT_TEMP": str(circuit_temp), "SOURCE_TEMPERATURE_LINES": noise_bench_source_lines()})
    found, _ = post_figures("noise", "--dir", tmp_path)
    assert found["nf_500m_db"] == pytest.approx(0.0, abs=0.01)


def test_instance_temperature_alone_reads_high(tmp_path):
    """The trap the bench works round: temp=16.85 on the resistor gives about 317 K of noise."""
    run_ngspice("source_temperature.sp", tmp_path,
                {"CIRCUIT_TEMP": "27", "SOURCE_TEMPERATURE_LINES": "alter @r.xbalun.rsource[temp] = 16.85"})
    found, _ = post_figures("noise", "--dir", tmp_path)
    assert found["nf_500m_db"] > 0.2
