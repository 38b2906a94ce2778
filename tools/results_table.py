#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import csv
import pathlib
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def corner_of(where):
    """Locked corner name at the start of a 'where' field such as 'ss_cold sample 3'."""
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " "):
            return corner
    return None


def load(path):
    figures = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = corner_of(record["where"])
            if corner is None:
                raise SystemExit(f"results_table: {path}: unknown corner in '{record['where']}'")
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"results_table: {path}: value '{record['value']}' of {record['row']}") from None
            figures.setdefault((record["row"], record["unit"]), {}).setdefault(corner, []).append(value)
    return figures


def cell(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    if len(values) == 1 or abs(high - low) < 1e-12:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def source_of(row):
    """What a row's figure is simulated on."""
    if row == "model_agreement":
        return "model against extracted core"
    if row.startswith("model_"):
        return "model"
    if row.startswith("logic_"):
        return "model and control.sv in Icarus"
    if row.startswith("flow_"):
        return "routed logic"
    return "extracted core"


def table(figures):
    lines = ["| Row | Unit | Source | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for (row, unit), by_corner in figures.items():
        lines.append(f"| {row} | {unit} | {source_of(row)} | "
                     + " | ".join(cell(by_corner.get(c, [])) for c in CORNERS) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Markdown table of a run's figures, rows by corners")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    args = parser.parse_args(argv)
    if not pathlib.Path(args.values).exists():
        print(f"results_table: no file {args.values}", file=sys.stderr)
        return 1
    print(table(load(args.values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
