#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import (AMPLITUDE_TOLERANCE, MeasureError, amplitude, crossings, mean,
                     pulse_counts, report, read_raw, window_edges)

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "include" / "tank.sp"
TOP = ROOT / "cells" / "latrec.spice"

RL = 1000.0
FREQ = 13.56e6
CYCLES = 20
TARGET = 0.9              # share of the levelled VOUT
SETTLED_BAND = 0.02       # final VOUT against the levelled VOUT
LEVEL_US = 2.0
FREEZE_US = 8.0
WINDOW_US = 1.6           # 20 carrier cycles after the freeze, with margin
EMF_TOLERANCE = 1e-4      # share of the amplitude
VECTORS = ("time", "emf", "vac1", "vac2", "vout", "vctl", "g1a", "g1b")

# The run from 0 V lasts 30 us. A start that meets the 20 us limit then has 10 us more,
# about two time constants of the passive charge at slow_cold, before its final VOUT is judged.
START_US = 30.0
LOG_ERROR = re.compile(r"\berror\b|simulation interrupted|timestep too small|aborted",
                       re.IGNORECASE)


# DECKS

LEVELLED_START = """\
.ic v(vout) = {vdd * (0.9 + 10 / rl)} v(vctl) = {vdd * (0.9 + 10 / rl)} v(cbulk) = {vdd * (0.9 + 10 / rl)} v(ea) = {emf0} v(hold) = {vdd}
+ v(xdut.xcal1.fon) = 0 v(xdut.xcal1.foff) = 0 v(xdut.xcal2.fon) = 0 v(xdut.xcal2.foff) = 0
+ v(xdut.xcal1.hona) = 0 v(xdut.xcal1.hons) = 0 v(xdut.xcal1.hoffa) = 0 v(xdut.xcal1.hoffs) = 0
+ v(xdut.xcal2.hona) = 0 v(xdut.xcal2.hons) = 0 v(xdut.xcal2.hoffa) = 0 v(xdut.xcal2.hoffs) = 0
"""

# Every node but the EMF amplitude starts at 0 V, because uic sets nodes without an .ic to zero.
ZERO_START = """\
.ic v(ea) = {emf0}
"""


def deck(title, header, netlist, emf0, tlevel_us, tfreeze_us, tstop_us, start, raw):
    return f"""\
* LATREC start-up bench: {title}

.include {header}
.include {netlist}

.param rl = {RL:g}
.param sel = 0
.param cin = 20p
.param emf0 = {emf0}
.param tlevel = {tlevel_us:g}u
.param tfreeze = {tfreeze_us:g}u
.param tstop = {tstop_us:g}u

.include {FIXTURE}
.include {TOP}

xdut vac1 vac2 vout vctl 0 ibias sel4x latrec

{start}
.save v(e1) v(t2) v(vac1) v(vac2) v(vout) v(vctl) v(xdut.g1a) v(xdut.g1b)

.tran 0.5n {{tstop}} uic

.control
run
let emf = v(e1) - v(t2)
let g1a = v(xdut.g1a)
let g1b = v(xdut.g1b)
write {raw} emf vac1 vac2 vout vctl g1a g1b
.endc
.end
"""


# SIMULATION

def simulate(folder, name, text, tstop_us):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)

    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {name}.sp, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if LOG_ERROR.search(line):
            raise MeasureError(f"{log}: {line.strip()}")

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

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasureError(f"{name} is not set; run the bench through signoff")
    return value


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Start-up from 0 V against a levelled run, at 1 kohm and 1X.")
    parser.add_argument("--freeze-us", type=float, default=FREEZE_US,
                        help="end of the levelled run's amplitude loop, us (shorten only while developing)")
    parser.add_argument("--start-us", type=float, default=START_US,
                        help="length of the run from 0 V, us (shorten only while developing)")
    args = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")

        # LEVELLED RUN
        levelled_stop = args.freeze_us + WINDOW_US
        text = deck("levelled run, 1 kohm, 1X", header, netlist, "{vdd * (0.154 + 160 / rl) - 0.132}",
                    LEVEL_US, args.freeze_us, levelled_stop, LEVELLED_START, "levelled.raw")
        levelled = simulate(folder, "levelled", text, levelled_stop)
        print(f"startup: levelled run took {cpu_seconds():.0f} s of CPU", file=sys.stderr)
        figures, levelled_problems = levelled_figures(levelled, float(environment("SIGNOFF_VDD")))

        # RUN FROM 0 V
        emf0 = f"{figures['levelled_emf_v']:.9g}"
        text = deck("from 0 V, 1 kohm, 1X", header, netlist, emf0, 0, 0, args.start_us,
                    ZERO_START, "start.raw")
        start = simulate(folder, "start", text, args.start_us)
        check_emf(start, float(emf0))
        print(f"startup: both runs took {cpu_seconds():.0f} s of CPU", file=sys.stderr)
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
