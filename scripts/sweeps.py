#!/usr/bin/env python3
"""Run the IIP3 and P1dB sweeps at every corner and tone, and write doc/linearity.rst."""
import argparse
import concurrent.futures
import json
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import source_state  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lna.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]

# IM3 must grow 3 dB for each dB of input, within this
SLOPE_TOLERANCE = 0.3

FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (?P<netlist>[^;]+);")


class Sweep:
    def __init__(self, bench, tones, schematic):
        self.bench = bench
        self.tones = tones
        self.schematic = schematic

    def command(self, corner, out):
        command = [
            "signoff", "sim", CONFIG, self.bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--at", "tone_mhz=" + ",".join(f"{tone:g}" for tone in self.tones), "--out", str(out),
        ]
        return command + (["--schematic"] if self.schematic else [])


def megahertz_list(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of frequencies in MHz: {text}")
    if not values:
        raise argparse.ArgumentTypeError("empty list of frequencies")
    return values


def run(sweep, corner, out):
    folder = out / sweep.bench / corner
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = sweep.command(corner, folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start

    # signoff empties its --out folder first, so the log sits beside it
    log = folder.parent / f"{corner}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode, result.stdout, log, seconds


def parse(sweep, corner, returncode, stdout, log):
    """Figures or a failure reason for each tone, and the netlist that signoff names."""
    results = {}
    netlist = None
    for line in stdout.splitlines():
        line = line.strip()
        match = NETLIST_LINE.match(line)
        if match:
            netlist = match["netlist"]
            continue
        for tone in sweep.tones:
            prefix = f"{sweep.bench} {corner} tone_mhz={tone:.1f}: "
            if not line.startswith(prefix):
                continue
            body = line[len(prefix):]
            pairs = [FIGURE.match(item.strip()) for item in body.split(",")]
            if all(pairs):
                results[tone] = {pair[1]: float(pair[2]) for pair in pairs}
            else:
                results[tone] = body

    shown = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log
    for tone in sweep.tones:
        if tone not in results:
            results[tone] = f"signoff sim printed no result for this tone (exit {returncode}), see {shown}"
    return results, netlist


def needs(figures, names):
    """The named figures, or the reason that some are missing."""
    if isinstance(figures, str):
        return None, figures
    missing = [name for name in names if name not in figures]
    if missing:
        return None, f"the post printed no {', '.join(missing)}"
    return [figures[name] for name in names], None


def iip3_row(corner, tone, figures):
    values, reason = needs(figures, ["iip3_dbm", "iip3_high_dbm", "im3_slope"])
    if reason:
        return [corner, f"{tone:g}", "failed", "", "", f"failed: {reason}"]
    iip3, iip3_high, slope = values
    if abs(slope - 3) <= SLOPE_TOLERANCE:
        check = "ok"
    else:
        check = f"slope off, IIP3 not trusted (outside 3 +/- {SLOPE_TOLERANCE:g})"
    return [corner, f"{tone:g}", f"{iip3:.2f}", f"{iip3_high:.2f}", f"{slope:.3f}", check]


def p1db_row(corner, tone, figures):
    values, reason = needs(figures, ["p1db_dbm", "gain_db"])
    if reason:
        return [corner, f"{tone:g}", "failed", "", f"failed: {reason}"]
    p1db, gain = values
    return [corner, f"{tone:g}", f"{p1db:.2f}", f"{gain:.2f}", "ok"]


def list_table(header, rows):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return text


def netlist_words(netlists, schematic):
    """What signoff said it simulated, as a sentence for the text."""
    said = sorted({netlist for netlist in netlists if netlist})
    if not said:
        return "The netlist is not known, as no run got that far."
    if len(said) > 1:
        quoted = "; ".join(f'"{phrase}"' for phrase in said)
        return f"The netlist differs between corners (signoff said {quoted})."
    if schematic:
        return (
            "The LNA is simulated on the schematic (--schematic), "
            "because the extracted layout takes about ten times as long."
        )
    extracted = "The LNA is simulated on the extracted layout (capacitance only)"
    if said[0].startswith("Schematic of "):
        return f"{extracted}, with {said[0].removeprefix('Schematic of ')} as schematic."
    return f"{extracted}."


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100).splitlines() + [""]


def document(record, sweeps, results, netlists, corners):
    iip3, p1db = sweeps["sweep_iip3"], sweeps["sweep_p1db"]
    iip3_rows = [iip3_row(corner, tone, results[iip3.bench, corner][tone]) for corner in corners for tone in iip3.tones]
    p1db_rows = [p1db_row(corner, tone, results[p1db.bench, corner][tone]) for corner in corners for tone in p1db.tones]
    failed = sum(row[-1].startswith("failed") for row in iip3_rows + p1db_rows)
    # an asterisk would start emphasis
    state = record["state"].replace("*", "\\*")

    # a fragment that the datasheet includes under its own section, so its headings are one level down
    text = [
        ".. Generated by make sweeps (scripts/sweeps.py); edit the script, not this file.",
        "",
    ]
    text += paragraph(
        "These tables give IIP3 and input 1 dB compression of the LNA at each corner and tone, for the datasheet.",
        "They are not judged by the sign-off, which holds IIP3 at tt with tones at 450 and 460 MHz.",
        "Every level is the available power from the 75 ohm source through the balun, and the output is the",
        "differential voltage into the mixer load.",
    )
    text += paragraph(
        f"The tables were made by ``{record['command']}`` on {state}, in {record['seconds'] / 60:.1f} minutes",
        f"with {record['jobs']} simulations at a time. {failed} of {len(iip3_rows) + len(p1db_rows)} points failed.",
    )
    text += ["IIP3", "~~~~", ""]
    text += paragraph(
        "The testbench (``bench/sweep_iip3.sp``) drives two tones at f and f + 10 MHz, at -35 and -25 dBm per tone,",
        "and reads the fundamentals and the larger IM3 product over the last 10 MHz beat of each run after 300 ns",
        "of settling. IIP3 is taken from the -35 dBm run. The IM3 slope between the two runs must be 3 within",
        f"{SLOPE_TOLERANCE:g}, or the IIP3 of that point is not trusted.",
        netlist_words(netlists[iip3.bench], iip3.schematic),
    )
    text += list_table(
        ["Corner", "f (MHz)", "IIP3 (dBm)", "IIP3 from -25 dBm (dBm)", "IM3 slope (dB/dB)", "Check"], iip3_rows
    )
    text += ["", "1 dB compression", "~~~~~~~~~~~~~~~~", ""]
    text += paragraph(
        "The testbench (``bench/sweep_p1db.sp``) drives one tone at f, at -30 dBm and from -18 to -4 dBm in 2 dB",
        "steps, each run from a reset with 1 us of settling and a 20 ns window. The gain at -30 dBm is the",
        "small-signal gain, given from the pins. Input P1dB is the level at which the gain from the source has",
        "first fallen 1 dB below it, interpolated linearly in dB between levels. A point whose gain has not",
        "fallen 1 dB at -4 dBm is written as failed.",
        netlist_words(netlists[p1db.bench], p1db.schematic),
    )
    text += list_table(["Corner", "f (MHz)", "Input P1dB (dBm)", "Gain (dB)", "Check"], p1db_rows)
    return "\n".join(text) + "\n", failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sweeps", help="folder for the runs")
    parser.add_argument("--table", default="doc/linearity.rst")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, one core each")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--iip3-mhz", type=megahertz_list, default=[100, 450, 900])
    parser.add_argument("--p1db-mhz", type=megahertz_list, default=[100, 500, 1000])
    parser.add_argument("--extracted-p1db", action="store_true", help="run P1dB on the extracted layout too")
    parser.add_argument("--from-logs", action="store_true", help="write the table again from the last run's logs")
    options = parser.parse_args()

    corners = [corner for corner in options.corners.split(",") if corner]
    unknown = set(corners) - set(CORNERS)
    if unknown:
        raise SystemExit(f"sweeps: no corner named {', '.join(sorted(unknown))}")
    for tone in options.iip3_mhz:
        if tone % 10:
            raise SystemExit(f"sweeps: IIP3 tone {tone:g} MHz is not a multiple of 10 MHz")
    for tone in options.p1db_mhz:
        if tone % 50:
            raise SystemExit(f"sweeps: P1dB tone {tone:g} MHz is not a multiple of 50 MHz")

    sweeps = {
        "sweep_iip3": Sweep("sweep_iip3", options.iip3_mhz, schematic=False),
        "sweep_p1db": Sweep("sweep_p1db", options.p1db_mhz, schematic=not options.extracted_p1db),
    }
    out = ROOT / options.out
    # the extracted runs are the longest, so they start first
    jobs = sorted(
        ((sweep, corner) for sweep in sweeps.values() for corner in corners), key=lambda job: job[0].schematic
    )

    if options.from_logs:
        record_path = out / "run.json"
        if not record_path.is_file():
            raise SystemExit(f"sweeps: {record_path} not found, so there is no run to write the table from")
        record = json.loads(record_path.read_text())
        if "jobs" not in record:
            raise SystemExit(f"sweeps: {record_path} does not say how many simulations ran at a time")
        outputs = {}
        for sweep, corner in jobs:
            log = out / sweep.bench / f"{corner}.log"
            stdout = log.read_text() if log.is_file() else ""
            outputs[sweep.bench, corner] = ("unknown, rewritten from the log", stdout, log)
    else:
        # the sources as the runs find them, before any of them starts
        state = source_state()
        start = time.monotonic()
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            runs = {(sweep.bench, corner): pool.submit(run, sweep, corner, out) for sweep, corner in jobs}
        outputs = {}
        for sweep, corner in jobs:
            returncode, stdout, log, seconds = runs[sweep.bench, corner].result()
            outputs[sweep.bench, corner] = (returncode, stdout, log)
            print(f"{sweep.bench} at {corner}: {seconds / 60:.1f} min, exit {returncode}", flush=True)
        record = {
            "command": " ".join(["python3", "scripts/sweeps.py"] + sys.argv[1:]),
            "state": state,
            "seconds": time.monotonic() - start,
            "jobs": options.jobs,
        }
        (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")

    results, netlists = {}, {bench: [] for bench in sweeps}
    for sweep, corner in jobs:
        results[sweep.bench, corner], netlist = parse(sweep, corner, *outputs[sweep.bench, corner])
        netlists[sweep.bench].append(netlist)

    text, failed = document(record, sweeps, results, netlists, corners)
    table = ROOT / options.table
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(text)

    print(text)
    print(f"{failed} failed points; table in {options.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
