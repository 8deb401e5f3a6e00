"""Markdown table of every specification row from a finished signoff run, for doc/datasheet.md.

Usage: python3 tools/datasheet_table.py VALUES_CSV RUN_NAME
VALUES_CSV is the values.csv that signoff leaves in its spec folder, RUN_NAME names the run in the
table (for example "CI, 2026-12-25").
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]

# where each bench's figures come from
SOURCES = {
    "model": "model",
    "logic": "RTL",
    "flow": "routed logic",
    "trim": "extracted leaves and RTL",
    "ptat_startup": "ptat schematic, extracted leaves",
    "ptat_mismatch": "ptat schematic",
}
TRANSISTORS = "extracted leaves"
# benches with no corners, whose figure signoff files under tt
NO_CORNERS = {"logic", "flow"}


def rows():
    limits = tomllib.loads((ROOT / "signoff/converter.limits.toml").read_text())
    project = tomllib.loads((ROOT / "signoff/converter.toml").read_text())
    return limits["spec"] + project.get("spec", [])


def values(path):
    table = defaultdict(dict)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            table[record["row"]].setdefault(record["where"], []).append(float(record["value"]))
    return table


def number(value):
    if value is None:
        return ""
    if value != 0 and (abs(value) < 0.01 or abs(value) >= 1e5):
        return f"{value:.2g}"
    return f"{value:.4g}"


def spread(values):
    """One value as it is, several (a figure printed once for each temperature) as their range."""
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    measured = values(sys.argv[1])
    run = sys.argv[2]
    print("| Row | Limit | Unit | Min | Typical (tt) | Max | Source | Bench, run |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        bench = row["figure"].split(".")[0]
        found = measured.get(row["name"], {})
        if "samples" in row and "statistic" in row:
            statistic = next(iter(found.values()), [None])[0]
            cells = ["", number(statistic), ""]
        elif "samples" in row:
            # every sample must hold, so the range over the samples is what counts
            every = [value for where in found.values() for value in where]
            cells = [number(min(every)) if every else "not measured",
                     f"{len(found)} samples at tt" if every else "",
                     number(max(every)) if every else ""]
        else:
            present = [found[corner] for corner in CORNERS if corner in found]
            every = [value for values in present for value in values]
            if len(present) == 1 and "tt" in found:
                # a row stated at the typical corner, or a bench that runs once with no corners
                once = " (one run)" if bench in NO_CORNERS else " (tt only)"
                cells = ["", spread(found["tt"]) + once, ""]
            else:
                cells = [number(min(every)) if every else "not measured",
                         spread(found["tt"]) if "tt" in found else "",
                         number(max(every)) if every else ""]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        print(f"| {name} | {limit(row)} | {row.get('unit', '')} | {' | '.join(cells)} | "
              f"{SOURCES.get(bench, TRANSISTORS)} | {bench}, {run} |")


if __name__ == "__main__":
    main()
