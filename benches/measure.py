#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

LOOPS = ("fona", "foffa", "fonb", "foffb")
DEVICES = {"na": "idna", "nb": "idnb", "pa": "idpa", "pb": "idpb"}
PAIR_NAMES = {"n": "NMOS", "p": "PMOS"}
REQUIRED = (
    "time", "emf", "vac1", "vac2", "iac1", "iac2", "vout", "ictl",
    "g1a", "g3a", "g1b", "g3b", *DEVICES.values(), *LOOPS,
)
SETTLE_REQUIRED = ("time", "emf", "vac1", "vac2", "iac1", "iac2", "vout", *LOOPS)
MIN_MOVE = 0.02          # V, smallest loop move counted
SETTLE_BAND = 2.0        # PCE points
SETTLE_SPAN = 4          # cycles in the running average
RAIL_FRACTION = 0.95
DRIFT_FRACTION = 0.05
DRIFT_FLOOR = 0.01       # V
AMPLITUDE_TOLERANCE = 1.0    # % of the target
VOUT_DRIFT_TOLERANCE = 0.5   # % of VOUT over the window
DRIFT_CYCLES = 2             # cycles averaged at each end of the window


class MeasureError(Exception):
    pass


# RAW FILE

def read_raw(path):
    # First plot only, as {name: array}
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error.strerror}") from None

    header = {}
    names = []
    position = 0
    in_variables = False
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before 'Binary:' or 'Values:'")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise MeasureError(f"{path}: bad variable line {line!r}")
            names.append(fields[1])
            continue
        in_variables = False

        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
        elif key in ("binary", "values"):
            data_format = key
            break
        elif key:
            header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data, a transient plot is expected")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: missing or bad 'No. Variables' or 'No. Points'") from None
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")

    if data_format == "binary":
        needed = 8 * count * points
        if len(blob) - position < needed:
            raise MeasureError(
                f"{path}: truncated, {len(blob) - position} data bytes for "
                f"{points} points of {count} variables ({needed} bytes)")
        table = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
    else:
        tokens = blob[position:].decode("latin-1").split()
        step = count + 1
        if len(tokens) < step * points:
            raise MeasureError(
                f"{path}: truncated, {len(tokens) // step} of {points} points in 'Values:'")
        try:
            table = np.array(tokens[:step * points], dtype=float).reshape(points, step)[:, 1:]
        except ValueError as error:
            raise MeasureError(f"{path}: bad number in 'Values:' ({error})") from None
    table = np.asarray(table, dtype=float).reshape(points, count)

    vectors = {}
    for index, name in enumerate(names):
        vectors[plain_name(name)] = table[:, index].copy()
    return vectors


def plain_name(name):
    # ngspice writes let vectors as v(name) or i(name), depending on their type
    name = name.lower()
    if len(name) > 3 and name[1] == "(" and name[-1] == ")" and name[0] in "vi":
        return name[2:-1]
    return name


def run_value(vectors, name):
    """Value of a deck parameter written as a constant vector."""
    if name not in vectors:
        raise MeasureError(f"missing vector: {name}")
    values = vectors[name]
    if len(values) == 0 or not np.all(values == values[0]) or not np.isfinite(values[0]):
        raise MeasureError(f"{name} is not a finite constant over the run")
    return float(values[0])


def require(vectors, names=REQUIRED):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError("missing vector(s): " + ", ".join(missing))
    time = vectors["time"]
    if len(time) < 2:
        raise MeasureError("raw file holds fewer than 2 points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not all(np.all(np.isfinite(vectors[name])) for name in names):
        raise MeasureError("raw file holds NaN or infinite values")


# SIGNAL HELPERS

def crossings(t, y, rising=True):
    below = y < 0
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    y0, y1 = y[index], y[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-y0) / (y1 - y0)


def integral(t, y, start, stop):
    """Trapezoid integral of y from start to stop (arrays allowed), ends interpolated."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))

    def up_to(x):
        x = np.asarray(x, dtype=float)
        index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
        value = np.interp(x, t, y)
        return cumulative[index] + (x - t[index]) * (y[index] + value) / 2

    return up_to(stop) - up_to(start)


def mean(t, y, start, stop):
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    return integral(t, y, start, stop) / (stop - start)


def positive_part(t, y):
    """max(0, y) with its zero crossings added as points, so the trapezoid rule stays exact."""
    change = (y[:-1] < 0) != (y[1:] < 0)
    index = np.nonzero(change)[0]
    y0, y1 = y[index], y[index + 1]
    zeros = t[index] + (t[index + 1] - t[index]) * (-y0) / (y1 - y0)
    return np.insert(t, index + 1, zeros), np.maximum(np.insert(y, index + 1, 0.0), 0.0)


def extreme_between(t, y, start, stop, pick=np.max):
    inside = (t > start) & (t < stop)
    ends = np.interp([start, stop], t, y)
    return pick(np.concatenate((y[inside], ends)))


# CYCLES

def cycle_edges(vectors):
    edges = crossings(vectors["time"], vectors["emf"], rising=True)
    if len(edges) < 2:
        raise MeasureError(f"emf has {len(edges)} rising zero crossing(s), no whole cycle")
    return edges


def window_edges(edges, cycles):
    if len(edges) < cycles + 1:
        raise MeasureError(
            f"emf has {len(edges)} rising zero crossings, {cycles + 1} needed for {cycles} cycles")
    return edges[-(cycles + 1):]


# FIGURES

def power_in(vectors):
    return vectors["vac1"] * vectors["iac1"] + vectors["vac2"] * vectors["iac2"]


def power_out(vectors, rl):
    return vectors["vout"] ** 2 / rl


def efficiency(vectors, window, rl):
    t = vectors["time"]
    energy_in = integral(t, power_in(vectors), window[0], window[-1])
    if energy_in <= 0:
        raise MeasureError("input energy over the window is not positive")
    energy_out = integral(t, power_out(vectors, rl), window[0], window[-1])
    return 100 * energy_out / energy_in


def amplitude(vectors, window):
    """Mean peak of |VAC1 - VAC2| over the half cycles whose middle lies in the window."""
    # Both half cycles count, as in the fixture's amplitude loop, so unequal turn-on
    # dips of the two sides do not read as a high amplitude.
    t = vectors["time"]
    difference = vectors["vac1"] - vectors["vac2"]
    zeros = np.sort(np.concatenate((crossings(t, difference, rising=True),
                                    crossings(t, difference, rising=False))))
    middles = (zeros[:-1] + zeros[1:]) / 2
    inside = np.nonzero((middles >= window[0]) & (middles < window[-1]))[0]
    if len(inside) < 2:
        raise MeasureError("fewer than 2 whole half cycles of VAC1 - VAC2 in the window")
    peaks = [extreme_between(t, np.abs(difference), zeros[index], zeros[index + 1])
             for index in inside]
    return float(np.mean(peaks))


def vout_drift(vectors, window):
    """Change of VOUT from the first to the last cycles of the window, % of its mean."""
    t = vectors["time"]
    first = mean(t, vectors["vout"], window[0], window[DRIFT_CYCLES])
    last = mean(t, vectors["vout"], window[-1 - DRIFT_CYCLES], window[-1])
    average = mean(t, vectors["vout"], window[0], window[-1])
    if not average > 0:
        raise MeasureError(f"mean VOUT over the window is {average:.4g} V")
    return float(100 * (last - first) / average)


def conversion(vectors, window, vdd):
    t = vectors["time"]
    amp = amplitude(vectors, window)
    vout = mean(t, vectors["vout"], window[0], window[-1])
    return {
        "vcr_pct": 100 * vout / amp,
        "vout_v": vout,
        "amp_v": amp,
        "amp_err_pct": 100 * (amp - vdd) / vdd,
    }


def levelling(vectors, window, vdd):
    """Amplitude, VOUT and drift over the window, and what keeps the run from counting as steady."""
    figures = conversion(vectors, window, vdd)
    figures["vout_drift_pct"] = vout_drift(vectors, window)
    problems = []
    if not abs(figures["amp_err_pct"]) <= AMPLITUDE_TOLERANCE:
        problems.append(f"amplitude {figures['amp_err_pct']:+.3g}% off its target, "
                        f"{AMPLITUDE_TOLERANCE:g}% allowed")
    if not abs(figures["vout_drift_pct"]) <= VOUT_DRIFT_TOLERANCE:
        problems.append(f"VOUT drifts {figures['vout_drift_pct']:+.3g}% over the window, "
                        f"{VOUT_DRIFT_TOLERANCE:g}% allowed")
    return figures, problems


def reverse_charge(vectors, window):
    """Backward over forward channel charge of the PMOS pair and of the NMOS pair, the larger.

    Every delivered coulomb passes one PMOS and one NMOS in series, so each side of the bridge
    is taken over its own forward charge and the four channels are never pooled.
    """
    t = vectors["time"]
    figures = {}
    pairs = {}
    for label, name in DEVICES.items():
        forward = integral(*positive_part(t, vectors[name]), window[0], window[-1])
        backward = integral(*positive_part(t, -vectors[name]), window[0], window[-1])
        pair_forward, pair_backward = pairs.get(label[0], (0.0, 0.0))
        pairs[label[0]] = (pair_forward + forward, pair_backward + backward)
        if forward > 0:
            figures[f"reverse_{label}_pct"] = 100 * backward / forward
    for kind, (forward, backward) in pairs.items():
        if forward <= 0:
            raise MeasureError(f"no forward charge in either {PAIR_NAMES[kind]} over the window")
        figures[f"reverse_{kind}_pct"] = 100 * backward / forward
    return {"reverse_pct": max(figures["reverse_n_pct"], figures["reverse_p_pct"]), **figures}


def control_current(vectors, window, freq, qg):
    t = vectors["time"]
    ictl = mean(t, vectors["ictl"], window[0], window[-1])
    return 1e3 * (ictl - 2 * freq * qg)


def cycle_efficiency(vectors, edges, rl):
    t = vectors["time"]
    energy_out = integral(t, power_out(vectors, rl), edges[:-1], edges[1:])
    energy_in = integral(t, power_in(vectors), edges[:-1], edges[1:])
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(energy_in > 0, 100 * energy_out / energy_in, np.nan)


def settle_time(vectors, edges, rl, final_pce):
    per_cycle = cycle_efficiency(vectors, edges, rl)
    if len(per_cycle) < SETTLE_SPAN:
        raise MeasureError(f"fewer than {SETTLE_SPAN} cycles in the run")
    average = np.convolve(per_cycle, np.ones(SETTLE_SPAN) / SETTLE_SPAN, mode="valid")
    ends = edges[SETTLE_SPAN:]

    # A cycle without input energy counts as unsettled
    outside = ~(np.abs(average - final_pce) <= SETTLE_BAND)
    if not np.any(outside):
        return 0.0
    return 1e6 * ends[np.nonzero(outside)[0][-1]]


def loop_overshoot(vectors, edges, window):
    """Largest excursion of each filter past its final value, % of its move from 0 V."""
    t = vectors["time"]
    overshoots = {}
    for name in LOOPS:
        per_cycle = mean(t, vectors[name], edges[:-1], edges[1:])
        final = mean(t, vectors[name], window[0], window[-1])
        direction = 1.0 if final >= 0 else -1.0
        excursion = max(0.0, float(np.max(direction * (per_cycle - final))))
        overshoots[name] = 100 * excursion / max(abs(final), MIN_MOVE)
    return overshoots


def turn_on_dip(vectors, window):
    """Lowest terminal voltage from the other gate's fall to this gate's rise, in V."""
    t = vectors["time"]
    half = vectors["vout"] / 2
    lowest = []
    for this, other, terminal in (("g1a", "g1b", "vac1"), ("g1b", "g1a", "vac2")):
        rises = crossings(t, vectors[this] - half, rising=True)
        falls = crossings(t, vectors[other] - half, rising=False)
        for rise in rises[(rises >= window[0]) & (rises < window[-1])]:
            before = falls[falls < rise]
            if len(before):
                lowest.append(extreme_between(t, vectors[terminal], before[-1], rise, np.min))
    if not lowest:
        return None
    return float(np.min(lowest))


def pulse_counts(vectors, window):
    t = vectors["time"]
    counts = []
    for gate in ("g1a", "g1b"):
        rises = crossings(t, vectors[gate] - vectors["vout"] / 2, rising=True)
        counts.append(np.diff(np.searchsorted(rises, window, side="left")))
    return np.concatenate(counts)


def loop_state(vectors, window, frail):
    """Rail and drift problems of each loop's filter over the window."""
    t = vectors["time"]
    problems = []
    for name in LOOPS:
        in_window = mean(t, vectors[name], window[:-1], window[1:])
        final = mean(t, vectors[name], window[0], window[-1])
        if final > RAIL_FRACTION * frail or final < (1 - RAIL_FRACTION) * frail:
            problems.append(f"{name} ends at {final:.4g} V, within 5% of a rail of 0 to {frail:g} V")
        drift = abs(np.mean(in_window[-4:]) - np.mean(in_window[:4]))
        if drift > max(DRIFT_FRACTION * abs(final), DRIFT_FLOOR):
            problems.append(f"{name} drifts {1e3 * drift:.3g} mV over the window")
    return problems


def measure(vectors, rl, vdd, freq=13.56e6, cycles=20, qg=None, frail=1.0):
    """Steady-state figures of a levelled run, withheld when the bench did not level."""
    if cycles < 4:
        raise MeasureError("at least 4 window cycles are needed")
    require(vectors)
    edges = cycle_edges(vectors)
    window = window_edges(edges, cycles)
    messages = []

    levelled, level_problems = levelling(vectors, window, vdd)
    if qg is not None:
        levelled["qg_pc"] = 1e12 * qg
    if level_problems:
        messages.extend(f"no steady-state figures: {problem}" for problem in level_problems)
        return {key: value for key, value in levelled.items()
                if key not in ("vcr_pct", "vout_v")}, messages

    figures = {"pce_pct": efficiency(vectors, window, rl), **levelled}

    reverse = reverse_charge(vectors, window)
    figures.update(reverse)
    for label in DEVICES:
        if f"reverse_{label}_pct" not in reverse:
            messages.append(f"no reverse_{label}_pct: {DEVICES[label]} conducts no forward charge")

    if qg is None:
        messages.append("no ictl_ma: --qg not given")
    else:
        figures["ictl_ma"] = control_current(vectors, window, freq, qg)

    problems = loop_state(vectors, window, frail)
    messages.extend(f"loops_ok = 0: {problem}" for problem in problems)
    figures["loops_ok"] = 0 if problems else 1

    dip = turn_on_dip(vectors, window)
    if dip is None:
        messages.append("no vac_on_min_mv: no gate turn-on after the other side's turn-off in the window")
    else:
        figures["vac_on_min_mv"] = 1e3 * dip

    counts = pulse_counts(vectors, window)
    figures["pulses_per_cycle_min"] = int(counts.min())
    figures["pulses_per_cycle_max"] = int(counts.max())
    figures["pulses_per_cycle"] = int(counts.max())
    return figures, messages


def settling(vectors, rl, cycles=20, frail=1.0):
    """Settling figures of a run from 0 V holds at a fixed EMF."""
    if cycles < 4:
        raise MeasureError("at least 4 window cycles are needed")
    require(vectors, SETTLE_REQUIRED)
    edges = cycle_edges(vectors)
    window = window_edges(edges, cycles)
    settle_us = settle_time(vectors, edges, rl, efficiency(vectors, window, rl))
    figures = {}
    messages = []

    # The final values are those of the window, so both figures stand only where the loops hold
    # still there and the PCE has settled before it starts.
    overshoots = loop_overshoot(vectors, edges, window)
    problems = loop_state(vectors, window, frail)
    if problems:
        messages.extend(f"no settle_us or overshoot_pct: {problem}" for problem in problems)
        messages.append(f"settle_us would be {settle_us:.4g}")
        messages.extend(f"overshoot_{name}_pct would be {value:.4g}"
                        for name, value in overshoots.items())
        return figures, messages
    if settle_us > 1e6 * window[0]:
        messages.append(f"no settle_us: PCE settles at {settle_us:.4g} us, inside the final window "
                        f"from {1e6 * window[0]:.4g} us; the run is too short")
    else:
        figures["settle_us"] = settle_us
    figures["overshoot_pct"] = max(overshoots.values())
    figures.update({f"overshoot_{name}_pct": value for name, value in overshoots.items()})
    return figures, messages


# COMMAND LINE

def read_number(path):
    try:
        text = Path(path).read_text().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        (value,) = text
        value = float(value)
    except ValueError:
        raise MeasureError(f"{path}: one number expected, read {' '.join(text)[:60]!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {value} is not a finite number")
    return value


def read_settle_note(path):
    """Raw file named in the deck's note, beside the note, or None where the deck made no run."""
    path = Path(path)
    try:
        words = path.read_text().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if words == ["none"]:
        return None
    if len(words) != 1 or not words[0].endswith(".raw"):
        raise MeasureError(f"{path}: a raw file name or 'none' expected, read {' '.join(words)[:60]!r}")
    return path.parent / words[0]


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def report(label, figures, messages=()):
    """Messages to stderr, figures as 'name = number' lines; a value that is not finite is left out."""
    for message in messages:
        print(f"{label}: {message}", file=sys.stderr)
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {format_value(value)}")
        else:
            print(f"{label}: no {name}: value is {value}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Whole-rectifier figures from an ngspice raw file.")
    parser.add_argument("raw", help="ngspice raw file (binary or ASCII) holding rl and vdd as constant vectors")
    parser.add_argument("--freq", type=float, default=13.56e6, help="carrier, Hz")
    parser.add_argument("--cycles", type=int, default=20, help="window length in EMF cycles")
    charge = parser.add_mutually_exclusive_group()
    charge.add_argument("--qg", type=float, help="gate charge of one side's enabled segments, C")
    charge.add_argument("--qg-file", help="file holding that gate charge as one number, C")
    parser.add_argument("--frail", type=float, default=1.0, help="top of the loops' control range, V")
    parser.add_argument("--settle", help="file naming the raw file of the settling run, or 'none'")
    args = parser.parse_args(argv)

    try:
        qg = args.qg if args.qg_file is None else read_number(args.qg_file)
        vectors = read_raw(args.raw)
        rl = run_value(vectors, "rl")
        figures, messages = measure(vectors, rl, run_value(vectors, "vdd"), args.freq,
                                    args.cycles, qg, args.frail)
        if args.settle is not None:
            settle_raw = read_settle_note(args.settle)
            if settle_raw is None:
                messages.append("no settle_us or overshoot_pct: the deck made no settling run here")
            else:
                settle_vectors = read_raw(settle_raw)
                if run_value(settle_vectors, "rl") != rl:
                    raise MeasureError("the settling run's rl differs from the levelled run's")
                more, notes = settling(settle_vectors, rl, args.cycles, args.frail)
                figures.update(more)
                messages.extend(notes)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    report("measure", figures, messages)
    return 0


if __name__ == "__main__":
    sys.exit(main())
