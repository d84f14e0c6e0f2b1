#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from measure import (VOUT_DRIFT_TOLERANCE, MeasureError, amplitude, crossings,
                     extreme_between, levelling, mean, pulse_counts, read_raw, report, require,
                     run_value, vout_drift, window_edges)

FREQ = 13.56e6
CYCLES = 20
TARGET = 0.9              # share of the levelled VOUT
SETTLED_BAND = 0.02       # final VOUT against the levelled VOUT
LIMIT_US = 20.0           # the specification's start-up time
RCOIL = 8.52              # coil resistance in benches/include/tank.sp, ohm
RELEASE_VCTL = 1.0        # V, least VCTL at which a CALRDY rise counts as the release
QUIET_US = 1.0            # the backward-charge summary starts here
DIP_BAND = 0.01           # VOUT after the dip against its level
DIP_RECOVERY_US = 10.0

EMF_TOLERANCE = 1e-4      # share of the amplitude

# Each raw file holds its run's length as tstop. The run from 0 V lasts 28 us, so a start that
# meets the 20 us limit has 8 us more before its final VOUT is judged against the reference.
VECTORS = ("time", "emf", "vac1", "vac2", "vout", "vctl", "g1a", "g1b", "tstop")
LEVELLED_VECTORS = (*VECTORS, "ictl", "vdd", "rl", "tjoin")
START_VECTORS = (*VECTORS, "ready", "calrdy", "gsa", "gsb", "isa", "isb")
PLATEAU_VECTORS = (*VECTORS, "ihold")
DIP_VECTORS = (*LEVELLED_VECTORS, "ready", "calrdy", "tdip", "tcut", "depth")
SIDES = (("a", "vac1"), ("b", "vac2"))
TABLE_COLUMNS = ("cycle", "start_us",
                 "gate_peak_a_v", "vac_min_a_v", "backward_a_pc",
                 "gate_peak_b_v", "vac_min_b_v", "backward_b_pc")


# RUN FILES

def read_run(folder, name, names=VECTORS):
    raw = Path(folder) / f"{name}.raw"
    vectors = read_raw(raw)
    try:
        require(vectors, names)
        tstop = run_value(vectors, "tstop")
    except MeasureError as error:
        raise MeasureError(f"{raw}: {error}") from None
    if vectors["time"][-1] < tstop * (1 - 1e-6):
        raise MeasureError(f"{raw}: ends at {vectors['time'][-1] * 1e6:.4g} us, "
                           f"before {tstop * 1e6:.4g} us")
    return vectors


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


def levelled_figures(vectors, cycles=CYCLES):
    t = vectors["time"]
    window = last_window(vectors, cycles)
    counts = pulse_counts(vectors, window)
    steady, problems = levelling(vectors, window, run_value(vectors, "vdd"))
    problems = [f"the levelled run's {problem}" for problem in problems]
    figures = {
        "levelled_vout_v": steady["vout_v"],
        "levelled_amp_v": steady["amp_v"],
        "levelled_amp_err_pct": steady["amp_err_pct"],
        "levelled_drift_pct": steady["vout_drift_pct"],
        "levelled_emf_v": emf_amplitude(vectors, window[0], window[-1]),
        "levelled_pulses_min": int(counts.min()),
        "levelled_pulses_max": int(counts.max()),
    }

    # Power balance
    # No steady state takes more than the coil can deliver into a matched load, E^2 / 8 R.
    rl = run_value(vectors, "rl")
    if not rl > 0:
        raise MeasureError(f"the load is {rl:.4g} ohm")
    load = mean(t, vectors["vout"] ** 2 / rl + vectors["vctl"] * vectors["ictl"],
                window[0], window[-1])
    figures["levelled_load_mw"] = 1e3 * float(load)
    figures["levelled_available_mw"] = 1e3 * figures["levelled_emf_v"] ** 2 / (8 * RCOIL)

    pulses = one_pulse_problem(counts, "the levelled run")
    if pulses:
        problems.append(pulses)
    join = run_value(vectors, "tjoin")
    if not join <= window[0]:
        problems.append(f"part of the output capacitor joins VOUT only at {1e6 * join:.4g} us, "
                        f"after the levelled window starts at {1e6 * window[0]:.4g} us")
    if not figures["levelled_load_mw"] <= figures["levelled_available_mw"]:
        problems.append(f"the levelled run delivers {figures['levelled_load_mw']:.4g} mW, more "
                        f"than the {figures['levelled_available_mw']:.4g} mW that its EMF can give")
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
        "final_amp_v": amplitude(vectors, window),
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
        figures["t90_margin_us"] = LIMIT_US - figures["t90_us"]
    notes = [f"no t90_us: {problem}" for problem in problems] + notes
    return figures, notes


# SUPPLY READY

def logic_edges(vectors, name, rising):
    """Crossings of a control-level signal through half of VCTL."""
    return crossings(vectors["time"], vectors[name] - vectors["vctl"] / 2, rising)


def release_time(vectors):
    """First rise of CALRDY, which releases the drivers, with VCTL above RELEASE_VCTL, or None."""
    # At the first hundreds of millivolts of VCTL the detectors' outputs sit near half of it,
    # so a crossing there is no release.
    rises = logic_edges(vectors, "calrdy", rising=True)
    rises = rises[np.interp(rises, vectors["time"], vectors["vctl"]) >= RELEASE_VCTL]
    return float(rises[0]) if len(rises) else None


def falls_after(vectors, name, start):
    falls = logic_edges(vectors, name, rising=False)
    return int(np.count_nonzero(falls > start))


def release_figures(vectors):
    release = release_time(vectors)
    if release is None:
        return {}, [f"no release_falls: CALRDY never rises with VCTL above {RELEASE_VCTL:g} V"]
    ready = falls_after(vectors, "ready", release)
    calrdy = falls_after(vectors, "calrdy", release)
    figures = {
        "release_us": 1e6 * release,
        "release_falls": ready + calrdy,
        "ready_falls": ready,
        "calrdy_falls": calrdy,
    }
    return figures, []


# START SWITCHES

def cycle_starts(vectors):
    """Rising zero crossings of the EMF, and the run's start where a whole cycle precedes them."""
    # The deck's EMF rises through zero at 0 s, and ngspice stores its first point a few ps later.
    t = vectors["time"]
    edges = crossings(t, vectors["emf"], rising=True)
    period = 1 / FREQ
    if len(edges) and edges[0] - period >= t[0] - 1e-3 * period:
        edges = np.concatenate(([max(edges[0] - period, t[0])], edges))
    if len(edges) < 2:
        raise MeasureError(f"emf has {len(edges)} rising zero crossing(s), no whole cycle")
    return edges


def backward_charge(t, current, terminal, edges):
    """Charge of an NMOS from terminal to VSS while terminal is above VSS, per interval."""
    # The model gives the channel current as a magnitude. The terminal's zero crossings are
    # added as points, so the charge splits exactly where the current changes direction.
    current = np.abs(current)
    change = (terminal[:-1] > 0) != (terminal[1:] > 0)
    index = np.nonzero(change)[0]
    y0, y1 = terminal[index], terminal[index + 1]
    zeros = t[index] + (t[index + 1] - t[index]) * (-y0) / (y1 - y0)
    time = np.insert(t, index + 1, zeros)
    current = np.insert(current, index + 1, np.interp(zeros, t, current))
    terminal = np.insert(terminal, index + 1, 0.0)

    backward = (terminal[:-1] + terminal[1:]) > 0
    steps = np.diff(time) * (current[:-1] + current[1:]) / 2 * backward
    cumulative = np.concatenate(([0.0], np.cumsum(steps)))
    return np.diff(np.interp(edges, time, cumulative))


def start_switch_cycles(vectors):
    """Each cycle's gate peak, terminal minimum and backward charge of both start switches."""
    t = vectors["time"]
    edges = cycle_starts(vectors)
    table = {
        "cycle": np.arange(len(edges) - 1),
        "start_us": 1e6 * edges[:-1],
    }
    for side, terminal in SIDES:
        table[f"gate_peak_{side}_v"] = np.array([
            extreme_between(t, vectors[f"gs{side}"], start, stop, np.max)
            for start, stop in zip(edges[:-1], edges[1:])])
        table[f"vac_min_{side}_v"] = np.array([
            extreme_between(t, vectors[terminal], start, stop, np.min)
            for start, stop in zip(edges[:-1], edges[1:])])
        table[f"backward_{side}_pc"] = 1e12 * backward_charge(
            t, vectors[f"is{side}"], vectors[terminal], edges)
    return table


def start_switch_summary(table, quiet_us=QUIET_US):
    late = table["start_us"] >= quiet_us
    if not np.any(late):
        raise MeasureError(f"no whole cycle starts after {quiet_us:g} us")
    backward = np.maximum(table["backward_a_pc"], table["backward_b_pc"])
    worst = np.nonzero(late)[0][np.argmax(backward[late])]
    return {
        "start_backward_max_pc": float(backward[worst]),
        "start_backward_max_us": float(table["start_us"][worst]),
        "start_gate_peak_last_v": float(max(table["gate_peak_a_v"][-1],
                                            table["gate_peak_b_v"][-1])),
        "start_vac_min_last_v": float(min(table["vac_min_a_v"][-1],
                                          table["vac_min_b_v"][-1])),
    }


def write_cycle_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for row in zip(*(table[name] for name in TABLE_COLUMNS)):
            writer.writerow([int(row[0]), *(f"{value:.6g}" for value in row[1:])])


# PLATEAU WITH THE DRIVERS HELD OFF

def plateau_figures(vectors, cycles=CYCLES):
    t = vectors["time"]
    window = last_window(vectors, cycles)
    counts = pulse_counts(vectors, window)
    figures = {
        "plateau_drift_pct": vout_drift(vectors, window),
        "plateau_amp_v": amplitude(vectors, window),
        "plateau_pulses_max": int(counts.max()),
        "plateau_hold_ua": 1e6 * float(mean(t, vectors["ihold"], window[0], window[-1])),
        "plateau_hold_peak_ua": 1e6 * float(np.max(np.abs(vectors["ihold"]))),
    }
    vout = float(mean(t, vectors["vout"], window[0], window[-1]))
    notes = []
    if counts.max() > 0:
        notes.append(f"no plateau_vout_v: the drivers still pulse with CALRDY held "
                     f"({counts.max()} pulses a side in one cycle of the window)")
    elif not abs(figures["plateau_drift_pct"]) <= VOUT_DRIFT_TOLERANCE:
        notes.append(f"no plateau_vout_v: VOUT drifts {figures['plateau_drift_pct']:+.3g}% over "
                     f"the window, {VOUT_DRIFT_TOLERANCE:g}% allowed, and ends at {vout:.4g} V")
    else:
        figures["plateau_vout_v"] = vout
    return figures, notes


# AMPLITUDE DIP

def dip_figures(vectors, cycles=CYCLES):
    """Reference checks before the dip, and VOUT's return after the EMF is restored."""
    t = vectors["time"]
    start = run_value(vectors, "tdip")
    restore = start + run_value(vectors, "tcut")
    depth = run_value(vectors, "depth")
    if not t[0] < start < restore < t[-1]:
        raise MeasureError(f"the dip from {1e6 * start:.4g} to {1e6 * restore:.4g} us "
                           f"is not inside the run")
    if not t[-1] >= restore + 1e-6 * DIP_RECOVERY_US + cycles / FREQ:
        raise MeasureError(f"the run ends {1e6 * (t[-1] - restore):.4g} us after the restore, "
                           f"{DIP_RECOVERY_US:g} us and {cycles} cycles needed")

    before = t <= start
    reference = {name: values[before] for name, values in vectors.items()}
    figures, problems = levelled_figures(reference, cycles)
    level = figures["levelled_vout_v"]

    # EMF during and after the cut
    # The fixture's 1 ns transitions are left out of the fits.
    settle = 20e-9
    cut = emf_amplitude(vectors, start + settle, restore - settle)
    after = emf_amplitude(vectors, restore + settle, t[-1])
    emf = figures["levelled_emf_v"]
    if not abs(cut / emf - (1 - depth)) <= 1e-3 or not abs(after / emf - 1) <= 1e-3:
        raise MeasureError(f"the EMF is {cut:.4g} V in the dip and {after:.4g} V after it, "
                           f"{(1 - depth) * emf:.4g} and {emf:.4g} V were set")

    edges = crossings(t, vectors["emf"], rising=True)
    edges = edges[edges >= restore]
    per_cycle = mean(t, vectors["vout"], edges[:-1], edges[1:]) / level
    outside = np.nonzero(~(np.abs(per_cycle - 1) <= DIP_BAND))[0]
    recovery = 1e6 * (edges[outside[-1] + 1] - restore) if len(outside) else 0.0

    ready = falls_after(vectors, "ready", start)
    calrdy = falls_after(vectors, "calrdy", start)
    figures.update({
        "dip_vout_min_v": float(np.min(vectors["vout"][t >= start])),
        "dip_recovery_us": recovery,
        "dip_falls": ready + calrdy,
        "dip_ready_falls": ready,
        "dip_calrdy_falls": calrdy,
    })
    notes = [f"no dip_back: the reference before the dip is not steady: {problem}"
             for problem in problems]
    if not problems:
        figures["dip_back"] = int(recovery <= DIP_RECOVERY_US)
    return figures, notes


# COMMAND LINE

def reference_and_run(folder, name, names):
    """The reference's figures and problems, and the second run, checked for its EMF."""
    levelled = read_run(folder, "levelled", LEVELLED_VECTORS)
    figures, problems = levelled_figures(levelled)
    second = read_run(folder, name, names)
    check_emf(second, figures["levelled_emf_v"])
    return figures, problems, second


def run_startup(args):
    figures, levelled_problems, start = reference_and_run(args.folder, "start", START_VECTORS)
    more, notes = startup_figures(start, figures["levelled_vout_v"], levelled_problems)
    figures.update(more)

    release, release_notes = release_figures(start)
    figures.update(release)
    notes.extend(release_notes)

    table = start_switch_cycles(start)
    write_cycle_table(Path(args.folder) / "start_switch_cycles.csv", table)
    figures.update(start_switch_summary(table))
    return figures, notes


def run_plateau(args):
    figures, problems, plateau = reference_and_run(args.folder, "plateau", PLATEAU_VECTORS)
    more, notes = plateau_figures(plateau)
    figures.update(more)
    notes = [f"the reference is not steady: {problem}" for problem in problems] + notes
    return figures, notes


def run_dip(args):
    return dip_figures(read_run(args.folder, "dip", DIP_VECTORS))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Start-up from 0 V against a steady reference at 1 kohm and 1X, the "
                    "plateau with the drivers held off, or an amplitude dip, from the raw "
                    "files that benches/include/startup.sp writes.")
    parser.add_argument("folder", help="run folder holding the deck's raw files")
    parser.add_argument("--mode", choices=("startup", "plateau", "dip"), default="startup")
    args = parser.parse_args(argv)

    modes = {"startup": run_startup, "plateau": run_plateau, "dip": run_dip}
    try:
        figures, notes = modes[args.mode](args)
    except MeasureError as error:
        print(f"{args.mode}: error: {error}", file=sys.stderr)
        return 1

    report(args.mode, figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
