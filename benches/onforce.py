#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from measure import (MeasureError, amplitude, crossings, cycle_edges, pulse_counts, read_raw,
                     report, require, turn_on_dip, window_edges)

LEVELS = (0, 25, 50, 100)   # percent of the on current's range
FULL_SCALE = 0.4            # V on the on filter at 0%, where ION is least
CYCLES = 10
HOLD_DELAY = 1e-9           # s after PON falls
FORCE_TOLERANCE = 2e-3      # V
LEAST_FORCE_CURRENT = 1e-9  # A
SIDES = {
    "a": ("g1a", "honaa", "honsa", "fona", "ifona"),
    "b": ("g1b", "honab", "honsb", "fonb", "ifonb"),
}
REQUIRED = ("time", "emf", "vac1", "vac2", "vout",
            *(name for side in SIDES.values() for name in side))


# HELD ON-ERROR

def held_readings(vectors, window, gate, sampled, reference, delay=HOLD_DELAY):
    """Hold pair difference read `delay` after each rise of the gate through VOUT/2 in the window, in V."""
    # PON ends where the gate passes the switch's threshold, before VOUT/2. Where the guard
    # sets the turn-on, PON is a runt that never reaches VOUT/2, so the gate times the reading.
    t = vectors["time"]
    rises = crossings(t, vectors[gate] - vectors["vout"] / 2, rising=True)
    rises = rises[(rises >= window[0]) & (rises < window[-1]) & (rises + delay <= t[-1])]
    if not len(rises):
        raise MeasureError(f"{gate} never rises through VOUT/2 in the window")
    return np.interp(rises + delay, t, vectors[sampled] - vectors[reference])


def held_on_error(vectors, window, delay=HOLD_DELAY):
    # The pair is read once the sampling switches are open, so their charge injection is
    # included, and every reading of both sides in the window is averaged.
    readings = [held_readings(vectors, window, gate, sampled, reference, delay)
                for gate, sampled, reference, _, _ in SIDES.values()]
    return float(np.mean(np.concatenate(readings)))


def sign_change(late_error, early_error):
    return int(late_error < 0 < early_error)


# FORCED CONTROL

def check_forcing(vectors, window, target):
    # A source on a misspelled node would still read its own value, so its current
    # shows that it reaches the filter.
    t = vectors["time"]
    inside = (t >= window[0]) & (t <= window[-1])
    for _, _, _, control, current in SIDES.values():
        level = vectors[control][inside]
        if np.max(np.abs(level - target)) > FORCE_TOLERANCE:
            raise MeasureError(f"{control} strays from {target:g} V "
                               f"(from {np.min(level):.4g} to {np.max(level):.4g} V)")
        if np.max(np.abs(vectors[current][inside])) < LEAST_FORCE_CURRENT:
            raise MeasureError(f"{current} carries no current, so the source is not on the filter")


# ONE LEVEL

def filter_level(percent):
    """On filter voltage for a share of the on current's range: 0 V gives the preset, the most."""
    return FULL_SCALE * (100 - percent) / 100


def level_figures(vectors, percent, cycles=CYCLES):
    require(vectors, REQUIRED)
    window = window_edges(cycle_edges(vectors), cycles)
    check_forcing(vectors, window, filter_level(percent))

    figures = {f"eon_mv_{percent}": 1e3 * held_on_error(vectors, window)}

    # The EMF is frozen early, so the amplitude is reported rather than levelled. A late
    # turn-on's dive below VSS adds to the peak of |VAC1 - VAC2|.
    figures[f"amp_v_{percent}"] = amplitude(vectors, window)

    counts = pulse_counts(vectors, window)
    figures[f"pulses_max_{percent}"] = int(counts.max())
    figures[f"pulses_min_{percent}"] = int(counts.min())

    messages = []
    dip = turn_on_dip(vectors, window)
    if dip is None:
        messages.append(f"no vac_on_min_mv_{percent}: no turn-on after the other side's turn-off")
    else:
        figures[f"vac_on_min_mv_{percent}"] = 1e3 * dip
    return figures, messages


def measure_folder(folder, levels=LEVELS, cycles=CYCLES):
    figures = {}
    messages = []
    for percent in levels:
        path = Path(folder) / f"onforce_{percent}.raw"
        try:
            level, notes = level_figures(read_raw(path), percent, cycles)
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        figures.update(level)
        messages.extend(notes)

    figures["eon_sign_change"] = sign_change(figures[f"eon_mv_{levels[0]}"],
                                             figures[f"eon_mv_{levels[-1]}"])
    return figures, messages


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Held on-error, gate pulses and turn-on dip with the on control forced.")
    parser.add_argument("folder", help="run folder holding onforce_<percent>.raw")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="window length in EMF cycles")
    args = parser.parse_args(argv)

    try:
        figures, messages = measure_folder(args.folder, cycles=args.cycles)
    except MeasureError as error:
        print(f"onforce: error: {error}", file=sys.stderr)
        return 1

    report("onforce", figures, messages)
    return 0


if __name__ == "__main__":
    sys.exit(main())
