import importlib.util
import os

import pytest

from support import ROOT

spec = importlib.util.spec_from_file_location("run_times", ROOT / "scripts" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def make_run(folder, name, start, end, kind="run"):
    run = folder / name
    run.mkdir(parents=True)
    (run / f"{kind}.log.cmd").write_text("ngspice -b run.sp\n")
    (run / f"{kind}.log").write_text("done\n")
    os.utime(run / f"{kind}.log.cmd", (start, start))
    os.utime(run / f"{kind}.log", (end, end))
    return run


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_longest_first_in_either_order(tmp_path, order):
    runs = [("spec/kick/tt", 1000, 1090), ("spec/startup/tt", 2000, 2600)]
    for index in order:
        name, start, end = runs[index]
        make_run(tmp_path, name, start, end)
    make_run(tmp_path, "spec/model/tt", 3000, 3030, kind="command")

    found = run_times.run_times(tmp_path)
    assert [round(seconds) for seconds, _ in found] == [600, 90, 30]
    assert found[0][1].parent == tmp_path / "spec/startup/tt"


def test_missing_log_fails(tmp_path):
    run = make_run(tmp_path, "spec/ac/tt", 0, 10)
    (run / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_times.run_times(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "spec/ac/tt", 100, 10)
    with pytest.raises(ValueError):
        run_times.run_times(tmp_path)


def test_no_runs_fails(tmp_path, capsys):
    assert run_times.main([str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err
