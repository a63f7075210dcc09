"""The crossings script reads signoff's row verdicts, with and without a row's at parameters."""
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = {
    "s11": {"name": "s11"},
    "s11_pad": {"name": "s11_pad", "at": {"cpin": "0.4p"}},
}


def test_bare_and_pad_rows_are_told_apart():
    stdout = "\n".join([
        "row s11, met: -11.1281 dB (at most -8) at sf_1v62_hot",
        "row s11, met: -9.5 dB (at most -8) at sf_1v62_hot cpin=0.4p",
        "row s11_pad, missed: -7.9 dB (at most -8) at sf_1v62_hot cpin=0.4p",
        "row s11_pad, met: -11.1 dB (at most -8) at sf_1v62_hot",
    ])
    found, unmeasured = crossings.verdicts(stdout, "sf_1v62_hot", ROWS)
    assert found == {"s11": ("met", -11.1281, "dB"), "s11_pad": ("missed", -7.9, "dB")}
    assert unmeasured == {}


def test_another_corner_and_a_summary_tail():
    stdout = "row s11, met: -9.6 dB (at most -8) at tt; 2 values from -9.6 to -9.0\n"
    assert crossings.verdicts(stdout, "tt", ROWS)[0] == {"s11": ("met", -9.6, "dB")}
    assert crossings.verdicts(stdout, "slow_hot", ROWS)[0] == {}


def test_a_missing_row_is_an_error_not_a_pass(tmp_path):
    rows = {"s11": {"name": "s11"}}
    cells, misses, errors = crossings.judge_crossing(rows, 0, "", "tt", tmp_path / "tt.log")
    assert errors == ["s11 not printed"]


def test_a_row_over_several_values_is_refused():
    with pytest.raises(SystemExit):
        crossings.row_place({"name": "x", "at": {"cpin": ["0", "0.4p"]}}, "tt")
