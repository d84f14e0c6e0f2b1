#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/sweep"
OUT = RUNS / "sweep.json"
GRIDS = ROOT / "build/model"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
POINT = re.compile(r"^(?P<corner>[a-z_]+?)_rl_(?P<rl>[0-9.]+)_sel_(?P<sel>[0-9.]+)_vdd_(?P<vdd>[0-9.]+)$")
SHOWN = ("pce_pct", "vcr_pct", "reverse_pct", "ictl_ma", "amp_err_pct", "vout_drift_pct")


class SweepError(Exception):
    pass


def read_point(folder):
    """One point's conditions, the figures that its post printed and the post's messages."""
    match = POINT.match(folder.name)
    if not match:
        raise SweepError(f"{folder}: not a sweep point folder")
    point = {
        "corner": match["corner"],
        "rl_ohm": float(match["rl"]),
        "width": "4x" if float(match["sel"]) > 0.5 else "1x",
        "amplitude_v": float(match["vdd"]),
        "figures": {},
        "messages": [],
    }
    log = folder / "post.log"
    if not log.exists():
        point["messages"].append("no post.log: the simulation did not finish")
        return point
    for line in log.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            point["figures"][found[1]] = float(found[2])
        elif line.strip():
            point["messages"].append(line.strip().removeprefix("measure: "))
    return point


def model_point(point):
    path = GRIDS / f"grid_{point['corner']}.json"
    if not path.exists():
        return None
    for candidate in json.loads(path.read_text())["points"]:
        if (candidate["rl_ohm"] == point["rl_ohm"] and candidate["width"] == point["width"]
                and abs(candidate["amplitude_v"] - point["amplitude_v"]) < 1e-6):
            return candidate
    return None


def collect(runs):
    folders = sorted(runs.glob("*/spec/sweep/*"))
    if not folders:
        raise SweepError(f"no sweep points under {runs}: run `make sweep` first")
    points = []
    for folder in folders:
        point = read_point(folder)
        model = model_point(point)
        if model is not None:
            point["model_pce_pct"] = model["pce_pct"]
            point["model_vcr_pct"] = model["vcr_pct"]
        points.append(point)
    points.sort(key=lambda p: (p["corner"] != "tt", p["corner"], p["width"] == "1x",
                               p["rl_ohm"], p["amplitude_v"]))
    return points


def cell(figures, name, digits=2):
    return f"{figures[name]:.{digits}f}" if name in figures else "-"


def table(points):
    lines = ["| Corner | Load | Width | Amplitude (V) | PCE (%) | VCR (%) | Reverse (%) | "
             "Control (mA) | Pulses a side a cycle | Loops | Amplitude error (%) | VOUT drift (%) | "
             "Model PCE / VCR (%) | Gap PCE / VCR (points) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for point in points:
        figures = point["figures"]
        model = gap = "-"
        if "model_pce_pct" in point:
            model = f"{point['model_pce_pct']:.1f} / {point['model_vcr_pct']:.1f}"
            if "pce_pct" in figures:
                gap = (f"{point['model_pce_pct'] - figures['pce_pct']:+.1f} / "
                       f"{point['model_vcr_pct'] - figures['vcr_pct']:+.1f}")
        pulses = "-"
        if "pulses_per_cycle_min" in figures:
            low, high = int(figures["pulses_per_cycle_min"]), int(figures["pulses_per_cycle_max"])
            pulses = f"{low}" if low == high else f"{low} to {high}"
        loops = {1.0: "off rails, no drift", 0.0: "on a rail or drifting"}.get(figures.get("loops_ok"), "-")
        lines.append(f"| {point['corner']} | {point['rl_ohm']:g} ohm | {point['width'].upper()} | "
                     f"{point['amplitude_v']:.1f} | {cell(figures, 'pce_pct')} | "
                     f"{cell(figures, 'vcr_pct')} | {cell(figures, 'reverse_pct')} | "
                     f"{cell(figures, 'ictl_ma', 3)} | {pulses} | {loops} | {cell(figures, 'amp_err_pct')} | "
                     f"{cell(figures, 'vout_drift_pct', 3)} | {model} | {gap} |")
        if "pce_pct" not in figures:
            reasons = "; ".join(point["messages"]) or "no figures"
            notes.append(f"- {point['corner']}, {point['rl_ohm']:g} ohm, {point['width'].upper()}, "
                         f"{point['amplitude_v']:.1f} V: {reasons}.")
    return "\n".join(lines), notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Collects the levelled points of `make sweep` into one file and prints their table.")
    parser.add_argument("--runs", default=str(RUNS), help="folder holding the sweep's signoff runs")
    parser.add_argument("--json", default=str(OUT), help="file to write the points to")
    args = parser.parse_args(argv)
    try:
        points = collect(Path(args.runs))
    except (SweepError, OSError, ValueError, KeyError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    Path(args.json).write_text(json.dumps(points, indent=1))
    text, notes = table(points)
    print(text)
    if notes:
        print()
        print("Points without steady-state figures:")
        print("\n".join(notes))
    levelled = sum("pce_pct" in point["figures"] for point in points)
    print()
    print(f"{levelled} of {len(points)} points levelled")
    return 0


if __name__ == "__main__":
    sys.exit(main())
