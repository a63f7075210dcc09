"""Helpers shared by the tests: ngspice runs from tests/cases and calls of the post command."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The machine is shared, so numpy and the post command get one thread each.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_ngspice(case, folder, replace=None):
    """Copy tests/cases/CASE into folder with the given text replaced, and run it there."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = (CASES / case).read_text()
    for old, new in (replace or {}).items():
        assert old in text, f"{old} not in {case}"
        text = text.replace(old, new)
    assert "set num_threads=1" in text
    deck = Path(folder) / case
    deck.write_text(text)
    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return Path(folder)


def run_post(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "pigwide.post", *[str(argument) for argument in arguments]],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
        stdin=subprocess.DEVNULL,
    )


def figures(stdout):
    """Figures printed as 'name = number', failing on a name printed twice."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            assert match.group(1) not in found, f"{match.group(1)} printed twice"
            found[match.group(1)] = float(match.group(2))
    return found


def post_figures(*arguments, signoff_dir=None):
    result = run_post(*arguments, signoff_dir=signoff_dir)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout), result.stdout
