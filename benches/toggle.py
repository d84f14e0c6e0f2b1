#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from measure import (MeasureError, crossings, cycle_edges, cycle_efficiency, pulse_counts,
                     read_raw, report, require)

REQUIRED = ("time", "emf", "vac1", "vac2", "iac1", "iac2", "vout",
            "g1a", "g3a", "g1b", "g3b", "width")
BAND = 2.0          # PCE points
SPAN = 4            # cycles in the running average
REFERENCE = 10      # cycles averaged before the next change


def width_changes(vectors):
    t = vectors["time"]
    falls = crossings(t, vectors["width"] - 0.5, rising=False)
    rises = crossings(t, vectors["width"] - 0.5, rising=True)
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise MeasureError("one change to 1X and then one back to 4X expected")
    return float(falls[0]), float(rises[0])


def gate_skew(vectors, start, stop):
    """Largest time between G1 and G3 crossing VOUT/2 on the same edge, 4X only, s."""
    t = vectors["time"]
    half = vectors["vout"] / 2
    worst = 0.0
    for first, third in (("g1a", "g3a"), ("g1b", "g3b")):
        for rising in (True, False):
            one = crossings(t, vectors[first] - half, rising)
            three = crossings(t, vectors[third] - half, rising)
            one = one[(one > start) & (one < stop)]
            if not len(one) or not len(three):
                raise MeasureError(f"no {first} or {third} edges in 4X")
            nearest = three[np.clip(np.searchsorted(three, one), 0, len(three) - 1)]
            earlier = three[np.clip(np.searchsorted(three, one) - 1, 0, len(three) - 1)]
            gap = np.minimum(np.abs(nearest - one), np.abs(earlier - one))
            worst = max(worst, float(np.max(gap)))
    return worst


def recovery_cycles(per_cycle, change_index, end_index):
    """Cycles from a change to the first SPAN-cycle average of PCE that stays within BAND."""
    # The level is the mean of the last REFERENCE cycles before the next change or the end.
    level = np.mean(per_cycle[end_index - REFERENCE:end_index])
    running = np.convolve(per_cycle, np.ones(SPAN) / SPAN, mode="valid")
    stretch = running[change_index:end_index - SPAN + 1]
    outside = np.nonzero(~(np.abs(stretch - level) <= BAND))[0]
    return 0 if not len(outside) else int(outside[-1] + 1)


def toggle_figures(vectors, rl):
    require(vectors, REQUIRED)
    down, up = width_changes(vectors)
    edges = cycle_edges(vectors)
    per_cycle = cycle_efficiency(vectors, edges, rl)
    down_index = int(np.searchsorted(edges, down))
    up_index = int(np.searchsorted(edges, up))
    last = len(per_cycle)
    if up_index - down_index < REFERENCE + SPAN or last - up_index < REFERENCE + SPAN:
        raise MeasureError("too few cycles after a change")

    after_down = pulse_counts(vectors, edges[down_index - 1:up_index])
    after_up = pulse_counts(vectors, edges[up_index - 1:])
    counts = np.concatenate((after_down, after_up))
    return {
        "skew_ns": 1e9 * gate_skew(vectors, edges[up_index + SPAN], edges[-1]),
        "pulses_min": int(counts.min()),
        "pulses_max": int(counts.max()),
        "pce_4x_pct": float(np.mean(per_cycle[down_index - REFERENCE:down_index])),
        "pce_1x_pct": float(np.mean(per_cycle[up_index - REFERENCE:up_index])),
        "recovery_1x_cycles": recovery_cycles(per_cycle, down_index, up_index),
        "recovery_4x_cycles": recovery_cycles(per_cycle, up_index, last),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the SEL4X toggle run.")
    parser.add_argument("raw", help="toggle.raw")
    parser.add_argument("--rl", type=float, required=True, help="load resistance, ohm")
    args = parser.parse_args(argv)
    try:
        figures = toggle_figures(read_raw(args.raw), args.rl)
    except MeasureError as error:
        print(f"toggle: error: {error}", file=sys.stderr)
        return 1
    report("toggle", figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
