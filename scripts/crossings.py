#!/usr/bin/env python3
"""Run the short benches once at each crossing in scripts/crossings.toml and tabulate signoff's verdicts."""
import argparse
import concurrent.futures
import hashlib
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["ac", "ac_low", "noise", "noise_low", "sparam", "kick", "kick_feed", "kick_feed100", "supply", "loops"]
COLUMNS = [
    ("gain", "gain (dB)"),
    ("f_high", "f_high (GHz)"),
    ("f_low", "f_low (MHz)"),
    ("peaking", "peaking (dB)"),
    ("nf", "NF max (dB)"),
    ("s11", "S11 max (dB)"),
    ("k", "K min"),
    ("ringing", "ring_mv (mV)"),
    ("ringing_feed", "ring_feed_mv (mV)"),
    ("ringing_feed100", "ring_feed100_mv (mV)"),
    ("supply_conductance", "supply conductance (mS)"),
    ("pm_m4", "M4 loop margin (deg)"),
    ("pm_shunt", "shunt loop margin (deg)"),
    ("nf_low", "low-gain NF max (dB)"),
    ("nf_pad", "NF max, 0.4 pF pad (dB)"),
    ("s11_pad", "S11 max, 0.4 pF pad (dB)"),
    ("nf_low_pad", "low-gain NF max, 0.4 pF pad (dB)"),
]

# signoff sim prints "row NAME, met: VALUE UNIT (at most LIMIT) at CORNER", with the row's at
# parameters after the corner ("at tt cpin=0.4p"); older versions said "met on the extracted:"
ROW_LINE = re.compile(
    r"^row (?P<name>\w+), (?P<status>met|missed)(?: on the (?P<netlist>\w+))?: (?P<value>\S+)"
    r"(?: (?P<unit>[^\s(]+))? \((?P<bound>at least|at most) (?P<limit>[^)]+)\) at (?P<where>\S+(?: \S+=\S+)*)"
    r"(?:; .*)?$"
)
UNMEASURED_LINE = re.compile(r"^row (?P<name>\w+), not measured: (?P<reason>.*)$")


def load_tables(path):
    """The configuration and every file that it includes, own file first."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    table = tomllib.loads(path.read_text())
    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    tables = [table]
    for include in includes:
        tables += load_tables(include)
    return tables


def crossing_rows(tables):
    """Rows that hold at every corner and whose figure comes from one of the short benches."""
    rows = {}
    for table in tables:
        for spec in table.get("spec", []):
            bench = spec["figure"].split(".")[0]
            if bench in BENCHES and "samples" not in spec and "corners" not in spec:
                rows[spec["name"]] = spec
    missing = [name for name, _ in COLUMNS if name not in rows]
    if missing:
        raise SystemExit(f"crossings: no row for column {', '.join(missing)} in the configuration")
    return rows


def describe(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives = f"res {passives}, cap {corner['cap']}"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res/cap {passives}"


def run_crossing(config, corner, out):
    command = [
        "signoff", "sim", str(config), *BENCHES,
        "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out / corner),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)

    # signoff empties its --out folder first, so the log sits beside it
    log = out / f"{corner}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode, result.stdout, log


def row_place(spec, corner):
    """Where signoff prints a row's verdict: the corner, then the row's at parameters."""
    at = spec.get("at", {})
    for name, value in at.items():
        if isinstance(value, list):
            raise SystemExit(f"crossings: row {spec['name']} sets {name} to several values")
    return " ".join([corner] + [f"{name}={value}" for name, value in at.items()])


def verdicts(stdout, corner, rows):
    found, unmeasured = {}, {}
    for line in stdout.splitlines():
        match = ROW_LINE.match(line.strip())
        if match and match["name"] in rows and match["where"] == row_place(rows[match["name"]], corner):
            found[match["name"]] = (match["status"], float(match["value"]), match["unit"] or "")
            continue
        match = UNMEASURED_LINE.match(line.strip())
        if match:
            unmeasured[match["name"]] = match["reason"]
    return found, unmeasured


def judge_crossing(rows, returncode, stdout, corner, log):
    """Cells of one table row, the misses, and the errors that keep it from counting."""
    found, unmeasured = verdicts(stdout, corner, rows)
    errors = []
    # signoff sim exits with 1 when a row is missed, which the table shows
    explained = returncode == 1 and any(verdict[0] == "missed" for verdict in found.values())
    if returncode != 0 and not explained:
        shown = log.relative_to(ROOT) if log.is_relative_to(ROOT) else log
        errors.append(f"signoff sim exited with {returncode}, see {shown}")
    for name in rows:
        if name in unmeasured:
            errors.append(f"{name} not measured")
        elif name not in found:
            errors.append(f"{name} not printed")

    cells = []
    for name, _ in COLUMNS:
        if name not in found:
            cells.append("no figure")
            continue
        status, value, _ = found[name]
        cells.append(f"**{value:.4g}**" if status == "missed" else f"{value:.4g}")

    misses = []
    for name, spec in rows.items():
        if name in found and found[name][0] == "missed":
            _, value, unit = found[name]
            stretch = " (stretch)" if spec.get("stretch") else ""
            misses.append(f"{name} {value:.4g} {unit}".rstrip() + stretch)
    return cells, misses, errors


def source_state():
    digest = hashlib.sha256()
    for path in sorted((ROOT / "spice").glob("*.spice")):
        digest.update(path.read_bytes())
    schematic = f"spice/*.spice digest {digest.hexdigest()[:12]}"
    try:
        commit = subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True
        ).stdout.strip()
        changed = subprocess.run(
            ["git", "status", "--porcelain", "spice", "bench", "signoff", "pigwide"],
            cwd=ROOT, capture_output=True, text=True, check=True,
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"the working tree ({schematic})"
    return f"commit {commit}" + (" with local changes" if changed else "") + f" ({schematic})"


def table_text(command, state, lines):
    header = ["crossing", "corner"] + [title for _, title in COLUMNS] + ["misses"]
    text = [
        ".. Generated by make crossings (scripts/crossings.py); edit the script, not this file.",
        "",
        "Crossings",
        "=========",
        "",
        f"Made by ``{command}`` on {state}, with the whole LNA extracted from ``make layout``.",
        f"Each crossing ran the {', '.join(BENCHES[:-1])} and {BENCHES[-1]} benches once without mismatch samples,",
        "and the rows that carry the pad again with it.",
        "Each figure is signoff's value for the row named in its column, and a missed one is in bold.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="scripts/crossings.toml")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--table", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=3, help="crossings run at once, one core each")
    parser.add_argument("--only", help="these crossings, with commas between them")
    options = parser.parse_args()

    tables = load_tables(options.config)
    corners = {corner["name"]: corner for corner in tables[0].get("corner", [])}
    if options.only:
        unknown = set(options.only.split(",")) - set(corners)
        if unknown:
            raise SystemExit(f"crossings: no crossing named {', '.join(sorted(unknown))} in {options.config}")
        corners = {name: corner for name, corner in corners.items() if name in options.only.split(",")}
    if not corners:
        raise SystemExit(f"crossings: {options.config} names no crossing of its own")
    rows = crossing_rows(tables)

    # the sources as the runs find them, before any of them starts
    state = source_state()
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        runs = {name: pool.submit(run_crossing, options.config, name, out) for name in corners}

    lines, failed, missed = [], [], []
    for name, corner in corners.items():
        returncode, stdout, log = runs[name].result()
        cells, misses, errors = judge_crossing(rows, returncode, stdout, name, log)
        if errors:
            failed.append(name)
        if misses:
            missed.append(name)
        notes = misses + [f"error: {error}" for error in errors]
        lines.append([name, describe(corner)] + cells + [", ".join(notes) if notes else "none"])

    command = " ".join(["python3", "scripts/crossings.py"] + sys.argv[1:])
    text = table_text(command, state, lines)
    table = ROOT / options.table
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(text)

    print(text)
    print(f"{len(corners)} crossings, {len(missed)} with misses, {len(failed)} not measured; table in {options.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
