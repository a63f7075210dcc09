#!/usr/bin/env python3
"""Wall time of each simulation run that signoff left under a folder, longest first."""
import argparse
import sys
from pathlib import Path


def run_times(folder):
    """(seconds, run folder) for every run: from its command file to the last write of its log."""
    runs = []
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise FileNotFoundError(f"{command} has no log beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{log} is older than its command file")
        runs.append((seconds, log))
    if not runs:
        raise FileNotFoundError(f"no runs under {folder}")
    return sorted(runs, key=lambda run: run[0], reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff's output folder, such as build/signoff")
    parser.add_argument("--longest", type=int, default=5, help="how many of the longest runs to list")
    options = parser.parse_args(argv)

    try:
        runs = run_times(options.folder)
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1

    total = sum(seconds for seconds, _ in runs)
    print(f"{len(runs)} runs, {total / 60:.1f} minutes of run time in all")
    for seconds, log in runs[: options.longest]:
        print(f"{seconds / 60:6.1f} min  {log.parent.relative_to(options.folder)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
