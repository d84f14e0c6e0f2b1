#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

from measure import (AMPLITUDE_TOLERANCE, MeasureError, amplitude, crossings, mean,
                     pulse_counts, report, read_raw, window_edges)

FREQ = 13.56e6
CYCLES = 20
TARGET = 0.9              # share of the levelled VOUT
SETTLED_BAND = 0.02       # final VOUT against the levelled VOUT
LEVELLED_US = 9.6         # end of the levelled run in benches/startup.sp
VECTORS = ("time", "emf", "vac1", "vac2", "vout", "vctl", "g1a", "g1b")

# The run from 0 V lasts 24 us. A start that meets the 20 us limit then has 4 us more
# before its final VOUT is judged against the levelled run.
START_US = 24.0
EMF_TOLERANCE = 1e-4      # share of the amplitude


# RUN FILES

def read_run(folder, name, tstop_us):
    raw = Path(folder) / f"{name}.raw"
    vectors = read_raw(raw)
    check_vectors(vectors, tstop_us * 1e-6, raw)
    return vectors


def check_vectors(vectors, tstop, source):
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise MeasureError(f"{source}: missing vector(s): {', '.join(missing)}")
    time = vectors["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{source}: time is too short or not monotonic")
    if not all(np.all(np.isfinite(vectors[name])) for name in VECTORS):
        raise MeasureError(f"{source}: NaN or infinite values")
    if time[-1] < tstop * (1 - 1e-6):
        raise MeasureError(f"{source}: ends at {time[-1] * 1e6:.4g} us, before {tstop * 1e6:.4g} us")


# MEASUREMENTS

def emf_amplitude(vectors, start, stop):
    """Least-squares amplitude of emf as A sin(2 pi FREQ t) from start to stop."""
    # The amplitude is taken from the EMF itself rather than from the fixture's loop nodes,
    # and the fit must be exact, so a fixture whose EMF is not a fixed sinusoid is caught.
    t = vectors["time"]
    inside = (t >= start) & (t <= stop)
    carrier = np.sin(2 * np.pi * FREQ * t[inside])
    emf = vectors["emf"][inside]
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few points to fit the EMF amplitude")
    fitted = float(np.dot(emf, carrier) / np.dot(carrier, carrier))
    error = float(np.max(np.abs(emf - fitted * carrier)))
    if not error <= EMF_TOLERANCE * abs(fitted):
        raise MeasureError(
            f"the EMF from {1e6 * start:.4g} to {1e6 * stop:.4g} us is not a fixed sinusoid "
            f"({1e3 * error:.3g} mV off an amplitude of {fitted:.4g} V)")
    return fitted


def check_emf(vectors, expected):
    fitted = emf_amplitude(vectors, vectors["time"][0], vectors["time"][-1])
    if not abs(fitted - expected) <= EMF_TOLERANCE * abs(expected):
        raise MeasureError(f"the run from 0 V has an EMF of {fitted:.6g} V, "
                           f"{expected:.6g} V was set")


def last_window(vectors, cycles=CYCLES):
    edges = crossings(vectors["time"], vectors["emf"], rising=True)
    return window_edges(edges, cycles)


def first_reach(t, y, level):
    """First time y reaches level, interpolated, or None."""
    above = np.nonzero(y >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(t[0])
    t0, t1, y0, y1 = t[index - 1], t[index], y[index - 1], y[index]
    return float(t0 + (t1 - t0) * (level - y0) / (y1 - y0))


def first_pulse(vectors):
    """Time of the first rising gate edge, either side, after the last cycle without one."""
    # While VOUT is below about 0.3 V the drivers cannot hold the gates, and VAC couples
    # them through VOUT/2 every cycle. Those edges are skipped because they end in a stretch
    # of quiet cycles before the supply-ready detector releases the drivers.
    t = vectors["time"]
    rises = [crossings(t, vectors[gate] - vectors["vout"] / 2, rising=True)
             for gate in ("g1a", "g1b")]
    rises = np.sort(np.concatenate(rises))
    edges = crossings(t, vectors["emf"], rising=True)
    quiet = np.nonzero(np.diff(np.searchsorted(rises, edges)) == 0)[0]
    start = edges[quiet[-1] + 1] if len(quiet) else t[0]
    later = rises[rises >= start]
    if len(later) == 0:
        return None
    return float(later[0])


def one_pulse_problem(counts, run):
    if counts.min() == 1 and counts.max() == 1:
        return None
    return (f"{run} shows {counts.min()} to {counts.max()} gate pulses a side a cycle "
            f"over its last {len(counts) // 2} cycles, exactly 1 expected")


def settled_problems(counts, ratio, band=SETTLED_BAND):
    problems = []
    pulses = one_pulse_problem(counts, "the run from 0 V")
    if pulses:
        problems.append(pulses)
    if not abs(ratio - 1) <= band:
        problems.append(f"the run from 0 V ends at {100 * ratio:.4g}% of the levelled VOUT, "
                        f"not within {100 * band:g}%")
    return problems


def levelled_figures(vectors, vdd, cycles=CYCLES):
    window = last_window(vectors, cycles)
    counts = pulse_counts(vectors, window)
    figures = {
        "levelled_vout_v": float(mean(vectors["time"], vectors["vout"], window[0], window[-1])),
        "levelled_amp_v": amplitude(vectors, window),
        "levelled_emf_v": emf_amplitude(vectors, window[0], window[-1]),
        "levelled_pulses_min": int(counts.min()),
        "levelled_pulses_max": int(counts.max()),
    }
    if not figures["levelled_vout_v"] > 0:
        raise MeasureError(f"the levelled VOUT is {figures['levelled_vout_v']:.4g} V")
    figures["levelled_amp_err_pct"] = 100 * (figures["levelled_amp_v"] - vdd) / vdd
    problems = []
    pulses = one_pulse_problem(counts, "the levelled run")
    if pulses:
        problems.append(pulses)
    if not abs(figures["levelled_amp_err_pct"]) <= AMPLITUDE_TOLERANCE:
        problems.append(f"the levelled run's amplitude is {figures['levelled_amp_err_pct']:+.3g}% "
                        f"off its target, {AMPLITUDE_TOLERANCE:g}% allowed")
    return figures, problems


def startup_figures(vectors, levelled_vout, levelled_problems=(), cycles=CYCLES):
    t = vectors["time"]
    window = last_window(vectors, cycles)
    counts = pulse_counts(vectors, window)
    ratio = float(mean(t, vectors["vout"], window[0], window[-1]) / levelled_vout)
    figures = {
        "pulses_per_cycle_min": int(counts.min()),
        "pulses_per_cycle_max": int(counts.max()),
        "final_vout_ratio": ratio,
    }
    notes = []

    pulse = first_pulse(vectors)
    if pulse is None:
        notes.append("no vctl_first_pulse_v: no gate pulse after the last cycle without one")
    else:
        figures["vctl_first_pulse_v"] = float(np.interp(pulse, t, vectors["vctl"]))

    problems = [*levelled_problems, *settled_problems(counts, ratio)]
    reach = first_reach(t, vectors["vout"], TARGET * levelled_vout)
    if reach is None:
        problems.append(f"VOUT never reaches {100 * TARGET:g}% of the levelled VOUT")
    elif problems:
        notes.append(f"VOUT first reaches {100 * TARGET:g}% of the levelled VOUT "
                     f"at {1e6 * reach:.4g} us")
    else:
        figures["t90_us"] = 1e6 * reach
    notes = [f"no t90_us: {problem}" for problem in problems] + notes
    return figures, notes


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Start-up from 0 V against a levelled run, at 1 kohm and 1X, "
                    "from the raw files that benches/startup.sp writes.")
    parser.add_argument("folder", help="run folder holding levelled.raw and start.raw")
    parser.add_argument("--vdd", type=float, required=True, help="amplitude that the levelled run holds, V")
    parser.add_argument("--levelled-us", type=float, default=LEVELLED_US)
    parser.add_argument("--start-us", type=float, default=START_US)
    args = parser.parse_args(argv)

    try:
        levelled = read_run(args.folder, "levelled", args.levelled_us)
        figures, levelled_problems = levelled_figures(levelled, args.vdd)
        start = read_run(args.folder, "start", args.start_us)
        check_emf(start, figures["levelled_emf_v"])
        start_figures, notes = startup_figures(start, figures["levelled_vout_v"],
                                               levelled_problems)
    except MeasureError as error:
        print(f"startup: error: {error}", file=sys.stderr)
        return 1

    figures.update(start_figures)
    report("startup", figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
