#!/usr/bin/env python3
import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_raw  # noqa: E402

FOLDER = ROOT / "build/signoff/latrec/spec/pce/tt_vdd_3.0"
OUT = ROOT / "doc/plots"
STAMP = "made by doc/plots.py from the pce bench"


def settling(vectors, path, corner):
    t = 1e6 * vectors["time"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(t, vectors["vout"], lw=0.6, color="tab:blue")
    top.set_ylabel("VOUT (V)")
    for name, label in (("fona", "on, side 1"), ("fonb", "on, side 2"),
                        ("foffa", "off, side 1"), ("foffb", "off, side 2")):
        bottom.plot(t, vectors[name], lw=0.8, label=label)
    bottom.set_ylabel("loop filter (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, ncol=2)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_title(f"Settling from 0 V holds at the levelling EMF, 3.0 V, 200 ohm, 4X, {corner}", fontsize=9)
    figure.text(0.99, 0.005, STAMP, ha="right", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def switching(vectors, path, corner):
    t = vectors["time"]
    keep = t >= t[-1] - 2 / 13.56e6
    t = 1e9 * (t[keep] - t[keep][0])
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    top.plot(t, vectors["vac1"][keep], label="VAC1")
    top.plot(t, vectors["vac2"][keep], label="VAC2")
    top.plot(t, vectors["vout"][keep], label="VOUT")
    top.set_ylabel("V")
    middle.plot(t, vectors["g1a"][keep], label="G1, side 1")
    middle.plot(t, vectors["g1b"][keep], label="G1, side 2")
    middle.set_ylabel("gate (V)")
    for name, label in (("idna", "MN side 1"), ("idnb", "MN side 2"),
                        ("idpa", "MP1"), ("idpb", "MP2")):
        bottom.plot(t, 1e3 * vectors[name][keep], lw=0.8, label=label)
    bottom.set_ylabel("channel current (mA)")
    bottom.set_xlabel("time in the last two cycles (ns)")
    for axis in (top, middle, bottom):
        axis.legend(fontsize=7, ncol=4)
        axis.grid(alpha=0.3)
    top.set_title(f"Calibrated switching, 3.0 V, 200 ohm, 4X, {corner}", fontsize=9)
    figure.text(0.99, 0.005, STAMP, ha="right", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def model_curves(grids, values, sweep, path):
    colours = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6))
    for corner, grid in grids.items():
        for amplitude, style, width in ((3.0, "-", 1.4), (2.0, ":", 0.9), (3.3, "--", 0.9)):
            if corner != "tt" and amplitude != 3.0:
                continue
            # 4X up to 500 ohm and 1X from 1 kohm, as the datasheet's operating conditions
            points = sorted((p for p in grid["points"] if abs(p["amplitude_v"] - amplitude) < 1e-6
                             and (p["width"] == "4x") == (p["rl_ohm"] <= 500)),
                            key=lambda p: p["rl_ohm"])
            if not points:
                continue
            loads = [p["rl_ohm"] for p in points]
            label = f"model {corner}, {amplitude:g} V"
            left.plot(loads, [p["pce_pct"] for p in points], style, lw=width,
                      color=colours[corner], label=label)
            right.plot(loads, [p["vcr_pct"] for p in points], style, lw=width,
                       color=colours[corner], label=label)
    for row, axis, load in (("pce", left, 200), ("vcr", right, 1000)):
        for corner, figures in values.get(row, {}).items():
            axis.plot([load] * len(figures), figures, "o", ms=5, mfc="none",
                      color=colours.get(corner, "black"), label=f"transistors {corner}, 3 V")
    # Sweep points at the amplitudes that the curves show, filled where they levelled
    markers = {2.0: "v", 3.0: "s", 3.3: "^"}
    for point in sweep:
        marker = markers.get(point["amplitude_v"])
        if marker is None or "pce_pct" not in point["figures"]:
            continue
        if (point["width"] == "4x") != (point["rl_ohm"] <= 500):
            continue
        colour = colours.get(point["corner"], "black")
        left.plot(point["rl_ohm"], point["figures"]["pce_pct"], marker, ms=4, color=colour)
        right.plot(point["rl_ohm"], point["figures"]["vcr_pct"], marker, ms=4, color=colour)
    for amplitude, marker in markers.items():
        left.plot([], [], marker, ms=4, color="gray", label=f"sweep, {amplitude:g} V")
    left.set_ylabel("PCE (%)")
    right.set_ylabel("VCR (%)")
    for axis in (left, right):
        axis.set_xscale("log")
        axis.set_xlabel("load (ohm)")
        axis.grid(alpha=0.3, which="both")
    left.legend(fontsize=6)
    left.set_title("PCE, 4X to 500 ohm and 1X above", fontsize=9)
    right.set_title("VCR", fontsize=9)
    figure.text(0.99, 0.005, "made by doc/plots.py from the model grids, the sign-off figures and make sweep",
                ha="right", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def read_figures(path):
    figures = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if "sample" in record["where"]:
                continue
            corner = record["where"].split()[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draws the datasheet plots in doc/plots/ from the pce bench's run folder at tt.")
    parser.add_argument("--folder", default=str(FOLDER),
                        help="run folder holding run.raw (levelled) and settle.raw (settling)")
    parser.add_argument("--corner", default="tt", help="corner named in the titles and file names")
    parser.add_argument("--model", action="store_true",
                        help="draw only the model curves, from build/model/grid_CORNER.json, values.csv "
                             "and build/sweep/sweep.json")
    parser.add_argument("--values", default=str(ROOT / "build/signoff/latrec/spec/values.csv"),
                        help="signoff's values.csv, for the transistor points of the model curves")
    args = parser.parse_args(argv)
    if args.model:
        try:
            grids = {corner: json.loads((ROOT / f"build/model/grid_{corner}.json").read_text())
                     for corner in ("tt", "slow_cold", "fast_hot")}
            values = read_figures(args.values)
            sweep = json.loads((ROOT / "build/sweep/sweep.json").read_text())
        except (OSError, ValueError, KeyError) as error:
            print(f"plots: {error}; run 'make model', 'make check' and 'make sweep' first", file=sys.stderr)
            return 1
        OUT.mkdir(parents=True, exist_ok=True)
        model_curves(grids, values, sweep, OUT / "model_curves.png")
        return 0
    try:
        levelled = read_raw(Path(args.folder) / "run.raw")
        settle = read_raw(Path(args.folder) / "settle.raw")
    except MeasureError as error:
        print(f"plots: {error}; run 'make check' first", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    settling(settle, OUT / f"settling_{args.corner}.png", args.corner)
    switching(levelled, OUT / f"switching_{args.corner}.png", args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
