#!/usr/bin/env python3
"""Print the README's results table from a sign-off run's values.csv and the configuration's rows."""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt_027C_1v80", "ss_000C_1v71", "ff_070C_1v89"]


def rows(config):
    found = []
    data = tomllib.loads(config.read_text())
    if "include" in data:
        found += rows(config.parent.parent / data["include"])
    return found + data.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts)


def inside(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def shown(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def read_values(values_csv):
    """{(row, corner): [figures]} and the netlist kinds of a run's values.csv."""
    figures = defaultdict(list)
    netlists = set()
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            try:
                figures[record["row"], record["where"].split("/")[0].split(",")[0].split()[0]].append(float(record["value"]))
            except ValueError:
                raise SystemExit(f"{values_csv}: unreadable value {record['value']!r} in row {record['row']}")
            netlists.add(record["netlist"])
    return figures, netlists


def main(config, values_csv, run_name):
    figures, netlists = read_values(values_csv)
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Status |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows(Path(config)):
        cells, status = [], "met"
        # a mismatch row runs at the typical corner alone
        corners = row.get("corners", CORNERS[:1] if "samples" in row else CORNERS)
        for corner in CORNERS:
            values = figures.get((row["name"], corner), [])
            if corner not in corners:
                cells.append("not required")
                continue
            if not values:
                cells.append("no figure")
                status = "no figure"
                continue
            cells.append(shown(values))
            if status == "met" and not all(inside(row, value) for value in values):
                status = "missed"
        if row.get("stretch"):
            status = f"stretch, {status}"
        print(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {status} |")
    print()
    # signoff labels a netlist by how the deck got it; the drawn core is extracted in both
    kinds = {"schematic": "gm_core extracted from its layout with its capacitance, the other blocks from their schematics",
             "configured": "gm_core alone, extracted from its layout with its capacitance"}
    unknown = sorted(netlists - set(kinds))
    if unknown:
        raise SystemExit(f"{values_csv}: netlist kinds {unknown} have no description")
    print(f"Figures from {run_name}, every figure on the extracted core: " +
          "; ".join(f"{kinds[kind]} ({kind} in values.csv)" for kind in sorted(netlists)) + ".")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: results_table.py CONFIG VALUES_CSV RUN_NAME")
    main(*sys.argv[1:])
