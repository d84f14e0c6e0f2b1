#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from results import CORNERS, limit, read_values, row_cells, rows, source  # noqa: E402
from sweep import table as sweep_table  # noqa: E402

DATASHEET = ROOT / "doc/datasheet.md"
VALUES = ROOT / "build/signoff/latrec/spec/values.csv"
GRIDS = ROOT / "build/model"
SWEEP = ROOT / "build/sweep/sweep.json"
STAMP = "<!-- made by doc/datasheet.py; do not edit by hand -->"

class DatasheetError(Exception):
    pass


def rows_table(values, run):
    lines = [
        f"Figures from {run}. Each cell is the worst figure at that corner over its points and "
        "mismatch samples, and a dash means that the row does not run there. \"Extracted loop\" "
        "means that latrec_cal comes from its extracted layout on both sides and every other "
        "block from its schematic.",
        "",
        "| Row | Condition | Limit | tt | slow_cold | fast_hot | Status | Source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows():
        cells, status = row_cells(row, values)
        about = row.get("about", "").replace("|", "/")
        lines.append(f"| {row['name']} | {about} | {limit(row)} | " + " | ".join(cells)
                     + f" | {status} | {source(row)} |")
    return "\n".join(lines)


def read_grid(path):
    try:
        grid = json.loads(path.read_text())
        points = grid["points"]
        for point in points:
            for key in ("rl_ohm", "amplitude_v", "width", "pce_pct", "vcr_pct"):
                point[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the model grid {path}: {error}")
    return grid


def grid_table(grid):
    amplitudes = sorted({point["amplitude_v"] for point in grid["points"]})
    keys = sorted({(point["rl_ohm"], point["width"]) for point in grid["points"]})
    found = {(p["rl_ohm"], p["width"], p["amplitude_v"]): p for p in grid["points"]}
    header = " | ".join(f"{a:g} V" for a in amplitudes)
    lines = [f"| Load | Width | {header} |", "|---|---|" + "---|" * len(amplitudes)]
    for rl, width in keys:
        cells = []
        for amplitude in amplitudes:
            point = found.get((rl, width, amplitude))
            cells.append("-" if point is None else f"{point['pce_pct']:.1f} / {point['vcr_pct']:.1f}")
        lines.append(f"| {rl:g} ohm | {width.upper()} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def model_block(values, model_run):
    parts = [f"The grids below are from {model_run}.", ""]
    for corner in CORNERS:
        path = GRIDS / f"grid_{corner}.json"
        if not path.exists():
            parts.append(f"No model grid at {corner}: `make model` has not been run there.")
            continue
        grid = read_grid(path)
        parts.append(f"PCE / VCR in % from the model at {corner}, with its parameters from the "
                     f"params bench's block decks at {corner} (`make model`):")
        parts.append("")
        parts.append(grid_table(grid))
        parts.append("")
    parts.append("A dash marks a point where the model found no steady state that repeats every "
                 "carrier period.")
    parts.append("")
    gap = values.get("model", {}).get("tt")
    if gap:
        parts.append(f"The model bench puts the model {gap[0][0]:.2f} points from the transistors "
                     "at tt, 3.0 V, 200 ohm, 4X (row model).")
    else:
        parts.append("Row model has no figure in this run.")
    return "\n".join(parts)


def sweep_block(sweep_run, cpu):
    try:
        points = json.loads(SWEEP.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read the sweep {SWEEP}: {error}; run `make sweep` first")
    text, notes = sweep_table(points)
    levelled = sum("pce_pct" in point["figures"] for point in points)
    parts = [f"Points from {sweep_run} ({cpu}). {levelled} of {len(points)} points levelled; "
             "a dash means that the point printed no such figure. The model's figures are "
             "those of `make model` at the same corner, and the gap is the model's figure less "
             "the transistors'.", "", text]
    if notes:
        parts += ["", "Points without steady-state figures, with what their measurement printed:",
                  "", *notes]
    return "\n".join(parts)


def fill(text, name, block):
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    if begin not in text or end not in text:
        raise DatasheetError(f"{DATASHEET.name} has no {begin} ... {end} block")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{STAMP}\n{block}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fills the datasheet's tables from the last whole sign-off run and the model grids.")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--run", required=True, help="words naming the run that made the figures")
    parser.add_argument("--rows-only", action="store_true",
                        help="refill only the rows table, leaving the model and sweep blocks of their own runs")
    parser.add_argument("--model-run", help="words naming the `make model` run of the grids")
    parser.add_argument("--sweep-run", help="words naming the `make sweep` run")
    parser.add_argument("--sweep-cpu", help="words giving the sweep's CPU time")
    args = parser.parse_args(argv)
    if not args.rows_only and not (args.model_run and args.sweep_run and args.sweep_cpu):
        parser.error("--model-run, --sweep-run and --sweep-cpu are needed unless --rows-only is given")
    try:
        values = read_values(args.values)
        text = DATASHEET.read_text()
        text = fill(text, "rows", rows_table(values, args.run))
        if not args.rows_only:
            text = fill(text, "model", model_block(values, args.model_run))
            text = fill(text, "sweep", sweep_block(args.sweep_run, args.sweep_cpu))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
