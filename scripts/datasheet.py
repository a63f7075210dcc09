#!/usr/bin/env python3
"""Write doc/datasheet_rows.rst and doc/datasheet_pad.rst, the datasheet's tables, from the last `make signoff`."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["lna", "lna_top", "lna_core", "lna_bias"]
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
# benches whose figures come from the model rather than from a simulation of the circuit
MODEL_BENCHES = {"model"}


def load_tables(path):
    table = tomllib.loads(path.read_text())
    includes = table.get("include", [])
    tables = [table]
    for include in [includes] if isinstance(includes, str) else includes:
        tables += load_tables(ROOT / include)
    return tables


def rows_of(config):
    """The rows of a configuration, the specification's (included) first."""
    rows = []
    for table in reversed(load_tables(ROOT / "signoff" / f"{config}.toml")):
        rows += table.get("spec", [])
    return rows


def all_drawn(config):
    """Whether every cell that a configuration lists has a layout, so that its runs are extracted."""
    table = load_tables(ROOT / "signoff" / f"{config}.toml")[0]
    library = table.get("library", {})
    layouts = {cell["name"]: cell.get("layout") for cell in table.get("cell", [])}
    return all(layouts.get(cell, library.get("layout")) for cell in library.get("cells", []))


def values_of(config, runs):
    path = runs / config / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"datasheet: no {path}; run make signoff first")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append(line)
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"{row['min']:g}{unit} min"
    return f"{row['max']:g}{unit} max"


def source(row, lines, drawn):
    if row["figure"].split(".")[0] in MODEL_BENCHES:
        return "model"
    netlists = {line["netlist"] for line in lines}
    # signoff says "configured" where the configuration chose the netlists, all drawn here
    if netlists <= {"layout", "configured"} and ("configured" not in netlists or drawn):
        return "extracted"
    return ", ".join(sorted(netlists))


def number(value):
    return f"{float(value):.4g}"


def worst(row, lines):
    values = [(float(line["value"]), line["where"]) for line in lines]
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    # a range: the value nearest to either end
    low, high = row["min"], row["max"]
    return min(values, key=lambda pair: min(pair[0] - low, high - pair[0]))


def status(row, value):
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    text = "met" if met else "missed"
    return text + (", stretch row" if row.get("stretch") else "")


def printed(folder, name):
    """A figure that a bench printed in one run, from its log."""
    for log in ("post.log", "run.log"):
        path = folder / log
        if path.exists():
            match = re.search(rf"^{name} = (\S+)$", path.read_text(), re.M)
            if match:
                return float(match.group(1))
    raise SystemExit(f"datasheet: no {name} in {folder}")


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + line[0])
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


# the rows at bare pins and the same rows with the pad, for the datasheet's Pad table
PAD_PAIRS = [("nf", "nf_pad"), ("s11", "s11_pad"), ("k", "k_pad"),
             ("nf_low", "nf_low_pad"), ("s11_low", "s11_low_pad"), ("k_low", "k_low_pad")]


def pad_table(rows, values):
    """Each pair's worst figure over the corners and its figure at tt, bare and with the pad."""
    named = {row["name"]: row for row in rows}
    lines = []
    for bare, pad in PAD_PAIRS:
        cells = [named[bare].get("about", bare), limit_text(named[bare])]
        at_tt = []
        for name in (bare, pad):
            found = [line for line in values.get(name, []) if line["where"].split()[0] in CORNERS]
            if not found:
                raise SystemExit(f"datasheet: no figure of row {name} in the last make signoff")
            value, where = worst(named[name], found)
            cells.append(f"{number(value)} ({where.split()[0]}, {status(named[name], value)})")
            tt = [float(line["value"]) for line in found if line["where"].split()[0] == "tt"]
            if len(tt) != 1:
                raise SystemExit(f"datasheet: row {name} has {len(tt)} figures at tt")
            at_tt.append(number(tt[0]))
        lines.append(cells + at_tt)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    parser.add_argument("--pad-out", default="doc/datasheet_pad.rst")
    arguments = parser.parse_args()
    runs = ROOT / arguments.runs

    lines = []
    for config in CONFIGS:
        values = values_of(config, runs)
        drawn = all_drawn(config)
        for row in rows_of(config):
            found = [line for line in values.get(row["name"], []) if line["where"].split("/")[0] in CORNERS
                     or line["where"].startswith(tuple(CORNERS))]
            if not found:
                lines.append([row["name"], row.get("about", ""), limit_text(row), "", "not measured", "", "", ""])
                continue
            value, where = worst(row, found)
            numbers = [float(line["value"]) for line in found]
            samples = f", {row['samples']} samples" if "samples" in row else ""
            lines.append([
                row["name"] + (f" ({config})" if config != "lna" else ""),
                row.get("about", ""),
                limit_text(row),
                source(row, found, drawn),
                f"{number(value)} ({status(row, value)})",
                where + samples,
                number(min(numbers)),
                number(max(numbers)),
            ])

    power = []
    for corner in CORNERS:
        folder = runs / "lna" / "spec" / "function" / corner
        power.append([corner, number(printed(folder, "power_mw"))])

    text = [".. Generated by scripts/datasheet.py (make datasheet) from the last make signoff. Do not edit.", ""]
    text += table(["Row", "Description", "Limit", "Figure from", "Worst", "Where", "Least", "Greatest"], lines)
    text += ["Supply power with en high, from the function bench's transient at each corner:", ""]
    text += table(["Corner", "Power (mW)"], power)
    (ROOT / arguments.out).write_text("\n".join(text))

    pad = [".. Generated by scripts/datasheet.py (make datasheet) from the last make signoff. Do not edit.", ""]
    pad += table(["Figure", "Limit", "Bare pins, worst", "0.4 pF a pin, worst", "Bare pins, tt", "0.4 pF a pin, tt"],
                 pad_table(rows_of("lna"), values_of("lna", runs)))
    (ROOT / arguments.pad_out).write_text("\n".join(pad))
    return 0


if __name__ == "__main__":
    sys.exit(main())
