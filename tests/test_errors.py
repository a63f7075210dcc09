import pytest

from support import figures, post_figures, run_ngspice, run_post

BENCH_ARGUMENTS = {
    "ac": [],
    "ac_low": [],
    "noise": [],
    "sparam": [],
    "iip3": ["--low-dbm", "-30", "--high-dbm", "-20"],
    "function": [],
    "startup": ["--events", "0,1e-6", "--off", "2e-6,3e-6"],
    "kick": [],
    "kick_feed": [],
    "supply": [],
    "mismatch": [],
    "loops": [],
}
RAW_NAMES = {
    "ac": "ac.raw",
    "ac_low": "ac_low.raw",
    "noise": "noise.raw",
    "sparam": "sp.raw",
    "iip3": "iip3_low.raw",
    "function": "function.raw",
    "startup": "startup.raw",
    "kick": "kick.raw",
    "kick_feed": "kick_feed.raw",
    "supply": "supply.raw",
    "mismatch": "mismatch.raw",
    "loops": "loops_m4.raw",
}


def assert_fails_cleanly(result, *phrases):
    assert result.returncode != 0
    assert figures(result.stdout) == {}, result.stdout
    for phrase in phrases:
        assert phrase in result.stderr, result.stderr


def ac_run(folder, **replace):
    return run_ngspice("ac_filter.sp", folder, {"FILETYPE": "binary", **replace})


@pytest.mark.parametrize("bench", sorted(BENCH_ARGUMENTS))
def test_missing_raw_file(tmp_path, bench):
    result = run_post(bench, "--dir", tmp_path, *BENCH_ARGUMENTS[bench])
    assert_fails_cleanly(result, RAW_NAMES[bench], "not found")


def test_no_folder_given():
    assert_fails_cleanly(run_post("ac"), "--dir or SIGNOFF_DIR")


def test_folder_from_signoff_dir(tmp_path):
    ac_run(tmp_path)
    found, _ = post_figures("ac", signoff_dir=tmp_path)
    assert "gain_db" in found


@pytest.mark.parametrize(
    "content",
    [b"", b"this is a log file, not a raw file\n", b"Title: * nokit\nPlotname: AC Analysis\n"],
    ids=["empty", "text", "header-only"],
)
def test_text_in_place_of_a_raw_file(tmp_path, content):
    (tmp_path / "ac.raw").write_bytes(content)
    assert_fails_cleanly(run_post("ac", "--dir", tmp_path), "ac.raw")


@pytest.mark.parametrize("keep", [0.98, 0.5])
def test_truncated_raw_file(tmp_path, keep):
    ac_run(tmp_path)
    raw = tmp_path / "ac.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: int(len(data) * keep)])
    assert_fails_cleanly(run_post("ac", "--dir", tmp_path), "ac.raw", "not a readable raw file")


def test_missing_vector(tmp_path):
    ac_run(tmp_path, **{" v(g4p)": ""})
    assert_fails_cleanly(run_post("ac", "--dir", tmp_path), "g4p")


def test_crossing_beyond_the_sweep(tmp_path):
    # The low-pass corner moves to 200 GHz, so the gain never falls 3 dB up to 20 GHz.
    ac_run(tmp_path, **{"2*pi_value*2e9*1p": "2*pi_value*200e9*1p"})
    assert_fails_cleanly(run_post("ac", "--dir", tmp_path), "no crossing")


def test_band_beyond_the_sweep(tmp_path):
    run_ngspice("mismatch_cm.sp", tmp_path, {"ac dec 10 1e6 10e9": "ac dec 10 1e6 400e6"})
    assert_fails_cleanly(run_post("mismatch", "--dir", tmp_path), "outside the data")


def test_nan_in_a_vector(tmp_path):
    run_ngspice("mismatch_cm.sp", tmp_path)
    raw = tmp_path / "mismatch.raw"
    lines = raw.read_text().splitlines()
    # Each point starts with its index, then frequency, vcm, outp, outn and csp.
    starts = [index for index, line in enumerate(lines) if line.startswith(" ") and "\t" in line]
    assert len(starts) > 10
    for start in starts:
        lines[start + 2] = "\tnan,nan"
    raw.write_text("\n".join(lines) + "\n")
    assert_fails_cleanly(run_post("mismatch", "--dir", tmp_path), "not finite")


def test_startup_events_outside_the_run(tmp_path):
    run_ngspice("startup_steps.sp", tmp_path)
    result = run_post("startup", "--dir", tmp_path, "--events", "0,200e-6", "--off", "60e-6,80e-6")
    assert_fails_cleanly(result, "--events")


@pytest.mark.parametrize(
    "arguments",
    [["iip3", "--low-dbm", "-30"], ["startup", "--events", "0"], ["startup", "--events", "0", "--off", "1e-6"]],
    ids=["iip3-no-high", "startup-no-off", "startup-short-off"],
)
def test_missing_options(tmp_path, arguments):
    result = run_post(*arguments[:1], "--dir", tmp_path, *arguments[1:])
    assert result.returncode != 0
    assert figures(result.stdout) == {}
