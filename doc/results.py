#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build/signoff/latrec/spec/values.csv"
README = ROOT / "README.md"
CONFIGS = (ROOT / "signoff/latrec.limits.toml", ROOT / "signoff/latrec.toml")
CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"


def rows():
    found = []
    for path in CONFIGS:
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


# Which netlist each bench simulates. Every bench that holds latrec_cal takes it from its
# extracted layout, and the other blocks from their schematics.
BENCH_SOURCES = {
    "pce": "extracted loop", "vcr": "extracted loop", "onforce": "extracted loop",
    "startup": "extracted loop", "switch": "schematic",
    "model": "model against transistors, extracted loop",
    "droop": "extracted layout", "calstep": "extracted layout",
    "path": "schematic", "ready": "schematic",
}


def source(row):
    bench = row["figure"].split(".")[0]
    if bench not in BENCH_SOURCES:
        raise SystemExit(f"results: row {row['name']} reads bench {bench}, whose netlist is not known here")
    return BENCH_SOURCES[bench]


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as stream:
            for record in csv.DictReader(stream):
                corner = record["where"].split()[0]
                values.setdefault(record["row"], {}).setdefault(corner, []).append(
                    (float(record["value"]), record["netlist"]))
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"results: cannot read {path}: {error}")
    return values


def worst(row, points):
    figures = [value for value, _ in points]
    return min(figures) if "min" in row else max(figures)


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def row_cells(row, values):
    """Worst figure at each corner, and the row's status."""
    measured = values.get(row["name"], {})
    cells, verdicts = [], []
    # a mismatch row runs at the typical corner alone
    corners = row.get("corners", ("tt",) if row.get("samples") else CORNERS)
    for corner in CORNERS:
        points = measured.get(corner)
        if points:
            figure = worst(row, points)
            cells.append(f"{figure:.5g}")
            verdicts.append(holds(row, figure))
        elif corner in corners:
            cells.append("not measured")
            verdicts.append(False)
        else:
            cells.append("-")
    status = "met" if verdicts and all(verdicts) else "not met"
    if row.get("stretch"):
        status += " (stretch)"
    return cells, status


def table(values, run):
    lines = [
        f"Figures from {run}. Each cell is the worst figure at that corner, over its points "
        "and mismatch samples; a dash means the row does not run there.",
        "",
        "| Row | Limit | tt | slow_cold | fast_hot | Status | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows():
        cells, status = row_cells(row, values)
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells)
                     + f" | {status} | {source(row)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Writes the README's table of results from the figures of the last whole sign-off run.")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--run", required=True, help="words naming the run that made the figures")
    args = parser.parse_args(argv)

    text = README.read_text()
    if BEGIN not in text or END not in text:
        print(f"results: {README.name} has no {BEGIN} ... {END} block", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    block = table(read_values(args.values), args.run)
    README.write_text(f"{head}{BEGIN}\n<!-- made by doc/results.py; do not edit by hand -->\n"
                      f"{block}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
