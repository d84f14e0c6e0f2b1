#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_decks as decks
from measure import MeasureError, crossings, measure, read_number, read_raw, report

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
RL = 200.0
AMPLITUDE = 3.0
FRAIL = 0.4               # top of the loops' control range, as in the pce bench
FIGURE_V = 3.0            # gate drive at which the tables are printed as figures
BLOCKS = ("bias", "comparator", "driver", "pulse", "calibration")
COUNTS = {"bias": 1, "comparator": 2, "driver": 2, "pulse": 2, "calibration": 2}
ECHO_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)$")
LOG_ERROR = re.compile(r"\berror\b|simulation interrupted|timestep too small|aborted",
                       re.IGNORECASE)
# A block deck whose operating point fails may still run, from a transient start. Dynamic gmin
# stepping fails on its own at slow_cold in the jitter deck, and the next method then converges.
OP_TROUBLE = re.compile(r"singular matrix|source stepping failed|no convergence|iteration limit"
                        r"|non-increasing", re.IGNORECASE)


# SIMULATION

def check_log(text, source, strict=True):
    for line in text.splitlines():
        if LOG_ERROR.search(line) or (strict and OP_TROUBLE.search(line)):
            raise MeasureError(f"{source}: {line.strip()}")


RUNNING = set()


def simulate(folder, name, text, strict=True):
    """Runs one deck in folder and returns its log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=stream, stderr=subprocess.STDOUT)
        RUNNING.add(process)
        try:
            code = process.wait()
        finally:
            RUNNING.discard(process)
    if code != 0:
        raise MeasureError(f"ngspice exited with {code} on {name}.sp, see {log}")
    output = log.read_text(errors="replace")
    check_log(output, log, strict)
    return output


def parse_echo(text, names, source):
    """Values of the deck's 'name = number' lines; every name exactly once, finite."""
    found = {}
    for line in text.splitlines():
        match = ECHO_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise MeasureError(f"{source}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{source}: {name} reads {word!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    return found


def series(values, name, count):
    return [values[f"{name}_{k}"] for k in range(count)]


def positive(values, what):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise MeasureError(f"{what} is not positive and finite: {values.tolist()}")
    return values


# FITS

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON


def log_expm1(x):
    return x + math.log1p(-math.exp(-x))


def fit_diode(v1, i1, v2, i2, temp_c):
    """Is and n of I = Is (exp(V / (n Vt)) - 1) through two forward points."""
    if not (0 < v1 < v2 and 0 < i1 < i2):
        raise MeasureError(f"diode points ({v1:.4g} V, {i1:.4g} A) and ({v2:.4g} V, {i2:.4g} A) "
                           "do not rise together from zero")
    vt = thermal_voltage(temp_c)
    wanted = math.log(i2 / i1)
    if not wanted > math.log(v2 / v1):
        raise MeasureError(f"diode current rises by {i2 / i1:.3g} from {v1:.4g} to {v2:.4g} V, "
                           "no faster than a resistor, so no exponential fits")

    # The ratio of the two currents falls as n rises, towards v2 / v1
    def excess(n):
        return log_expm1(v2 / (n * vt)) - log_expm1(v1 / (n * vt)) - wanted

    low, high = 0.05, 1e4
    if excess(low) < 0 or excess(high) > 0:
        raise MeasureError("no emission coefficient between 0.05 and 1e4 fits the diode points")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    n = math.sqrt(low * high)
    return i1 / math.expm1(v1 / (n * vt)), n


def charge_table(time, vgate, current, levels):
    """Charge delivered by current until vgate first reaches each level."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    table = []
    for level in levels:
        reached = np.nonzero(vgate >= level)[0]
        if len(reached) == 0 or reached[0] == 0:
            raise MeasureError(f"the gate ramp never crosses {level:g} V")
        k = reached[0]
        share = (level - vgate[k - 1]) / (vgate[k] - vgate[k - 1])
        table.append(float(charge[k - 1] + share * (charge[k] - charge[k - 1])))
    return table


def edge_times(time, signal, high):
    """10 to 90% rise and 90 to 10% fall of the last whole pulse, in s."""
    low_level, high_level = 0.1 * high, 0.9 * high
    ups_low = crossings(time, signal - low_level, rising=True)
    ups_high = crossings(time, signal - high_level, rising=True)
    downs_high = crossings(time, signal - high_level, rising=False)
    downs_low = crossings(time, signal - low_level, rising=False)
    if len(downs_low) == 0 or len(ups_high) == 0:
        raise MeasureError("the gate makes no whole pulse between 10 and 90% of VCTL")
    fall_end = downs_low[-1]
    fall_start = downs_high[downs_high < fall_end]
    rise_end = ups_high[ups_high < fall_end]
    if len(fall_start) == 0 or len(rise_end) == 0:
        raise MeasureError("the gate's last fall has no rise before it")
    rise_start = ups_low[ups_low < rise_end[-1]]
    if len(rise_start) == 0:
        raise MeasureError("the gate's last rise starts before the run")
    return float(rise_end[-1] - rise_start[-1]), float(fall_end - fall_start[-1])


def standing_error(errors, steps):
    """Held error at which the filter's step a cycle is zero, from a straight-line fit."""
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if len(errors) < 2 or len(np.unique(errors)) < 2:
        raise MeasureError("at least two distinct held errors are needed")
    gain, offset = np.polyfit(errors, steps, 1)
    spread = np.max(np.abs(steps))
    if not abs(gain) * np.ptp(errors) > 0.1 * spread or spread == 0:
        raise MeasureError(f"the filter's step does not follow the held error ({steps.tolist()})")
    return float(-offset / gain), float(gain)


def node_slope(time, node, level):
    """Slope of node at its first crossing of level, from the two samples around it."""
    for rising in (False, True):
        below = node < level
        index = np.nonzero((~below[:-1] & below[1:]) if not rising else (below[:-1] & ~below[1:]))[0]
        if len(index):
            break
    else:
        raise MeasureError(f"the decision node never crosses {level:.4g} V")
    k = index[0]
    lo, hi = max(k - 2, 0), min(k + 3, len(time) - 1)
    slope = np.polyfit(time[lo:hi + 1], node[lo:hi + 1], 1)[0]
    return float(slope)


def jitter_rms(noise_v, slope):
    """Timing jitter of one decision: rms noise at the node over its slope."""
    if not (math.isfinite(noise_v) and noise_v > 0):
        raise MeasureError(f"the decision node's integrated noise is {noise_v!r} V, "
                           "not positive and finite")
    if not (math.isfinite(slope) and slope != 0):
        raise MeasureError(f"the decision node's slope is {slope!r} V/s")
    return noise_v / abs(slope)


def interpolate(levels, table, at):
    """Linear interpolation, extrapolated from the end segments."""
    levels = np.asarray(levels, dtype=float)
    table = np.asarray(table, dtype=float)
    k = int(np.clip(np.searchsorted(levels, at) - 1, 0, len(levels) - 2))
    return float(table[k] + (at - levels[k]) * (table[k + 1] - table[k]) / (levels[k + 1] - levels[k]))


def parallel(first, second):
    return [1 / (1 / a + 1 / b) for a, b in zip(first, second)]


# PARAMETERS

def switch_parameters(log, gate_v, vctl, temp_c):
    count = len(gate_v)
    names = [f"{kind}_{k}" for kind in ("id_n1", "id_n3", "id_p") for k in range(count)]
    names += [f"diode_{side}_v_{k}" for side in "np" for k in range(2)]
    names.append("c_term")
    values = parse_echo(log, names, "switch deck")
    params = {}
    for key, name in (("ron_n1_ohm", "id_n1"), ("ron_n3_ohm", "id_n3"), ("ron_p_ohm", "id_p")):
        current = positive(series(values, name, count), f"drain current {name}")
        params[key] = [decks.RON_VDS / value for value in current]
    for side in "np":
        v1, v2 = (values[f"diode_{side}_v_{k}"] for k in range(2))
        low, high = decks.DIODE_CURRENTS[side]
        saturation, emission = fit_diode(v1, low, v2, high, temp_c)
        params[f"diode_{side}_is_a"] = saturation
        params[f"diode_{side}_n"] = emission
        params[f"diode_{side}_v"] = [v1, v2]
    params["c_term_f"] = float(positive(values["c_term"], "terminal capacitance")[0])
    return params


def charge_parameters(vectors, gate_v):
    for name in ("time", "vgate", "iq1", "iq3"):
        if name not in vectors:
            raise MeasureError(f"charge deck: missing vector {name}")
    table = {}
    for key, name in (("qg_n1_c", "iq1"), ("qg_n3_c", "iq3")):
        table[key] = [float(q) for q in positive(
            charge_table(vectors["time"], vectors["vgate"], vectors[name], gate_v), f"gate charge {name}")]
    return table


def driver_parameters(vectors, vctl):
    for name in ("time", "g3a", "g1b"):
        if name not in vectors:
            raise MeasureError(f"driver deck: missing vector {name}")
    rise_4x, fall_4x = edge_times(vectors["time"], vectors["g3a"], vctl)
    rise_1x, fall_1x = edge_times(vectors["time"], vectors["g1b"], vctl)
    positive([rise_4x, fall_4x, rise_1x, fall_1x], "gate edge times")
    return {
        "gate_edge_s": {"1x": (rise_1x + fall_1x) / 2, "4x": (rise_4x + fall_4x) / 2},
        "gate_rise_s": {"1x": rise_1x, "4x": rise_4x},
        "gate_fall_s": {"1x": fall_1x, "4x": fall_4x},
    }


def control_parameters(side_log, bias_log, gate_v, qg_n1, qg_n3):
    count = len(gate_v)
    side_names = [f"{block}_{k}" for block in BLOCKS[1:] for k in range(count)]
    side_names += [f"gate_{level}_{k}" for level in ("high", "low") for k in range(count)]
    side = parse_echo(side_log, side_names, "control deck")
    bias = parse_echo(bias_log, [f"bias_{k}" for k in range(count)], "bias deck")
    for k, vctl in enumerate(gate_v):
        if not (side[f"gate_high_{k}"] > 0.9 * vctl and side[f"gate_low_{k}"] < 0.1 * vctl):
            raise MeasureError(f"control deck: the switch gate does not swing at VCTL {vctl:g} V "
                               f"({side[f'gate_low_{k}']:.3g} to {side[f'gate_high_{k}']:.3g} V)")

    per_side = {block: np.array(series(side, block, count)) for block in BLOCKS[1:]}
    per_side["bias"] = np.array(series(bias, "bias", count))
    # The driver's supply also delivers each turn-on's switch gate charge, once a cycle.
    per_side["driver"] = per_side["driver"] - decks.FREQ * (np.array(qg_n1) + np.array(qg_n3))
    blocks = {}
    for block in BLOCKS:
        blocks[block] = [float(value) for value in
                         COUNTS[block] * positive(per_side[block], f"{block} current")]
    total = [float(sum(blocks[block][k] for block in BLOCKS)) for k in range(count)]
    return {"ictl_a": total, "ictl_blocks_a": blocks}


def residual_parameters(log):
    count = len(decks.RESIDUAL_ERRORS)
    names = [f"{loop}_step_{k}" for loop in ("on", "off") for k in range(count)]
    values = parse_echo(log, names, "residual deck")
    on, on_gain = standing_error(decks.RESIDUAL_ERRORS, series(values, "on_step", count))
    off, off_gain = standing_error(decks.RESIDUAL_ERRORS, series(values, "off_step", count))
    return {"v_res_on_v": on, "v_res_off_v": off,
            "loop_gain_on_v_per_v": on_gain, "loop_gain_off_v_per_v": off_gain}


def jitter_parameters(log, vectors):
    values = parse_echo(log, ["trip_vac", "trip_nd", "noise_nd"], "jitter deck")
    for name in ("time", "vnd"):
        if name not in vectors:
            raise MeasureError(f"jitter deck: missing vector {name}")
    slope = node_slope(vectors["time"], vectors["vnd"], values["trip_nd"])
    return {"jitter_rms_s": jitter_rms(values["noise_nd"], slope),
            "jitter_noise_v": values["noise_nd"], "jitter_slope_v_per_s": slope,
            "jitter_trip_vac_v": values["trip_vac"]}


def sources(corner, vdd, vctl):
    side = f"VCTL at each gate_v, VAC a PWL of the tank swing at {vdd:g} V"
    return {
        "ron": "switch deck, operating point at each gate_v, 50 mV drain to source; "
               "ron_p for MP1 with source and n-well at gate_v and its gate at VSS",
        "qg": "charge deck, both segments' gates ramped from 0 to 3.6 V over 200 ns, "
              "drains and sources at VSS, charge read where the gate reaches each gate_v",
        "diode_n": "switch deck, operating points at {:g} and {:g} mA forward, gates at VSS, "
                   "Is and n fitted through both; the figure includes the channel's subthreshold "
                   "current".format(*(1e3 * i for i in decks.DIODE_CURRENTS["n"])),
        "diode_p": "switch deck, MP1's drain junction at {:g} and {:g} mA forward with its gate "
                   "on its drain, Is and n fitted through both, below the currents at which the "
                   "kit's junction turns resistive".format(*(1e3 * i for i in decks.DIODE_CURRENTS["p"])),
        "c_term_f": f"switch deck, AC at 13.56 MHz with the terminal at {vctl / 2:g} V: one "
                    "latrec_nsw with its gates at VSS, latrec_start with READY high, 30 fF of wire",
        "gate_edge_s": f"driver deck, latrec_drv on its own latrec_nsw at VCTL {vctl:g} V, "
                       "fed from a copy of the comparator's output buffer, mean of the "
                       "10 to 90% rise and fall of G3 (4X) and G1 (1X)",
        "ictl": f"control deck, one side's latrec_cmp, latrec_drv, latrec_pulse and latrec_cal "
                f"on their own switch, {side}, 4X, averaged over the last 2 of 6 cycles with the "
                "loops' filters started at 0.2 V; the driver less 13.56 MHz times the 4X gate "
                "charge; latrec_bias from a 2 us transient with VCTL ramped up over 1 us",
        "v_res": "residual deck, latrec_cal alone as in the calstep bench, VAC held at -50, 0 "
                 "and +50 mV at both samples for 8 cycles; the residual is the held error at "
                 "which the straight line fitted to the filter's steps a cycle crosses zero, "
                 "where each loop stands still, with its sign; the integrators are proportional, "
                 "so their step shrinks to zero there instead of dithering",
        "jitter_rms_s": "jitter deck, latrec_cmp with READY low and the other side on, trip "
                        "point from a DC sweep of VAC, .noise at the decision node integrated "
                        f"from {decks.NOISE_BAND[0]:g} to {decks.NOISE_BAND[1]:g} Hz, divided by "
                        f"the node's slope with VAC falling at {0.4 * (vdd / 3) ** 2:.3g} V/ns; "
                        "an estimate, since ngspice has no periodic noise analysis",
        "corner": f"{corner} at {vdd:g} V of amplitude, schematic blocks except latrec_cal, "
                  "which is the extracted layout",
    }


def finite_tree(value, path="params"):
    if isinstance(value, dict):
        for key, item in value.items():
            finite_tree(item, f"{path}.{key}")
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            finite_tree(item, f"{path}[{index}]")
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise MeasureError(f"{path} is {value}")


def extract(folder, header, netlist, corner, vdd, temp_c, pool):
    folder = Path(folder)
    gate_v = list(decks.GATE_V)
    vctl = 0.9 * vdd

    switch = pool.submit(simulate, folder, "switch", decks.switch_deck(header, netlist, vctl))
    charge = pool.submit(simulate, folder, "charge", decks.charge_deck(header, netlist, "charge.raw"))
    driver = pool.submit(simulate, folder, "driver", decks.driver_deck(header, netlist, vctl, "driver.raw"))
    side = pool.submit(simulate, folder, "side", decks.side_deck(header, netlist, vdd, gate_v))
    bias = pool.submit(simulate, folder, "bias", decks.bias_deck(header, netlist, gate_v))
    residual = pool.submit(simulate, folder, "residual", decks.residual_deck(header, netlist, vdd))
    jitter = pool.submit(simulate, folder, "jitter", decks.jitter_deck(header, netlist, vdd, "jitter.raw"))

    params = {"corner": corner, "temp_c": temp_c, "gate_v": gate_v}
    params.update(switch_parameters(switch.result(), gate_v, vctl, temp_c))
    charge.result()
    params.update(charge_parameters(read_raw(folder / "charge.raw"), gate_v))
    driver.result()
    params.update(driver_parameters(read_raw(folder / "driver.raw"), vctl))
    params.update(control_parameters(side.result(), bias.result(), gate_v,
                                     params["qg_n1_c"], params["qg_n3_c"]))
    params.update(residual_parameters(residual.result()))
    jitter_log = jitter.result()
    params.update(jitter_parameters(jitter_log, read_raw(folder / "jitter.raw")))
    params["sources"] = sources(corner, vdd, vctl)
    finite_tree(params)
    return params


def ron_figures(folder, header, netlist, vdd, temp_c):
    """On-resistances at FIGURE_V of gate drive from the switch deck alone, as the model reads them."""
    gate_v = list(decks.GATE_V)
    log = simulate(folder, "switch", decks.switch_deck(header, netlist, 0.9 * vdd))
    params = switch_parameters(log, gate_v, 0.9 * vdd, temp_c)
    finite_tree(params)
    at = FIGURE_V
    return {
        "ron_n4x_ohm": interpolate(gate_v, parallel(params["ron_n1_ohm"], params["ron_n3_ohm"]), at),
        "ron_n1x_ohm": interpolate(gate_v, params["ron_n1_ohm"], at),
        "ron_p_ohm": interpolate(gate_v, params["ron_p_ohm"], at),
    }


def parameter_figures(params):
    gate_v = params["gate_v"]
    ron_4x = parallel(params["ron_n1_ohm"], params["ron_n3_ohm"])
    qg_4x = [a + b for a, b in zip(params["qg_n1_c"], params["qg_n3_c"])]
    at = FIGURE_V
    return {
        "ron_n4x_ohm": interpolate(gate_v, ron_4x, at),
        "ron_n1x_ohm": interpolate(gate_v, params["ron_n1_ohm"], at),
        "ron_p_ohm": interpolate(gate_v, params["ron_p_ohm"], at),
        "qg_n1x_pc": 1e12 * interpolate(gate_v, params["qg_n1_c"], at),
        "qg_n4x_pc": 1e12 * interpolate(gate_v, qg_4x, at),
        "ictl_ma": 1e3 * interpolate(gate_v, params["ictl_a"], at),
        **{f"ictl_{block}_ua": 1e6 * interpolate(gate_v, params["ictl_blocks_a"][block], at)
           for block in BLOCKS},
        "diode_n_n": params["diode_n_n"],
        "diode_n_is_na": 1e9 * params["diode_n_is_a"],
        "diode_p_n": params["diode_p_n"],
        "diode_p_is_na": 1e9 * params["diode_p_is_a"],
        "c_term_pf": 1e12 * params["c_term_f"],
        "gate_edge_1x_ns": 1e9 * params["gate_edge_s"]["1x"],
        "gate_edge_4x_ns": 1e9 * params["gate_edge_s"]["4x"],
        "v_res_on_mv": 1e3 * params["v_res_on_v"],
        "v_res_off_mv": 1e3 * params["v_res_off_v"],
        "jitter_rms_ps": 1e12 * params["jitter_rms_s"],
    }


# WHOLE CIRCUIT AND MODEL

def transistor_figures(folder, header, netlist):
    folder = Path(folder)
    simulate(folder, "whole", decks.whole_deck(header, netlist, AMPLITUDE), strict=False)
    qg = read_number(folder / "qg.txt")
    figures, messages = measure(read_raw(folder / "run.raw"), RL, AMPLITUDE, decks.FREQ, 20, qg, FRAIL)
    for message in messages:
        print(f"model: whole circuit: {message}", file=sys.stderr)
    if "pce_pct" not in figures:
        raise MeasureError("the whole-circuit run gave no PCE")
    return figures


def model_figures(path):
    sys.path.insert(0, str(MODEL))
    try:
        from latrec_model import load_params, solve
    except ImportError as error:
        raise MeasureError(f"cannot import the model from {MODEL}: {error}") from None
    try:
        result = solve(load_params(path), RL, AMPLITUDE, width="4x")
    except ValueError as error:
        raise MeasureError(f"model: {error}") from None
    figures = {"model_pce_pct": float(result.pce_pct), "model_vcr_pct": float(result.vcr_pct),
               "model_vout_v": float(result.vout_v)}
    for name, value in result.losses_w.items():
        figures[f"model_loss_{name}_mw"] = 1e3 * float(value)
    finite_tree(figures, "model result")
    return figures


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
        description="Model parameters from block decks, and the model against the transistors.")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--params-only", action="store_true",
                      help="block decks only, no whole-circuit run and no model")
    mode.add_argument("--ron-only", action="store_true",
                      help="the switch deck alone: on-resistance of each NMOS segment and of MP")
    args = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        temp_c = float(environment("SIGNOFF_TEMP"))
        (folder / ".spiceinit").write_text(decks.SPICEINIT)

        # The comparison is made at the whole circuit's amplitude, so its decks are run there too;
        # the parameters alone are taken at the corner's own amplitude
        if not (args.params_only or args.ron_only):
            vdd = AMPLITUDE

        if args.ron_only:
            figures = ron_figures(folder, header, netlist, vdd, temp_c)
            print(f"model: decks took {cpu_seconds():.0f} s of CPU", file=sys.stderr)
            report("model", figures)
            return 0

        # Two ngspice runs at most: the whole circuit on one, the block decks in turn on the other
        blocks = ThreadPoolExecutor(max_workers=1)
        whole = ThreadPoolExecutor(max_workers=1)
        try:
            transistors = None
            if not args.params_only:
                transistors = whole.submit(transistor_figures, folder, header, netlist)
            params = extract(folder, header, netlist, corner, vdd, temp_c, blocks)
            path = folder / "params.json"
            path.write_text(json.dumps(params, indent=2) + "\n")
            figures = parameter_figures(params)

            if not args.params_only:
                figures.update(model_figures(path))
                circuit = transistors.result()
                for name in ("pce_pct", "vcr_pct", "ictl_ma", "reverse_pct"):
                    if name in circuit:
                        figures[f"transistor_{name}"] = circuit[name]
                figures["pce_gap_pts"] = abs(figures["model_pce_pct"] - circuit["pce_pct"])
        finally:
            # A failure stops the queued decks and the runs still going, so the error is not held back
            blocks.shutdown(wait=False, cancel_futures=True)
            whole.shutdown(wait=False, cancel_futures=True)
            for process in list(RUNNING):
                process.terminate()
        print(f"model: decks took {cpu_seconds():.0f} s of CPU", file=sys.stderr)
    except MeasureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    report("model", figures)
    return 0


if __name__ == "__main__":
    # CI scheduling, no figure changes: the decks run at nice 19 and yield the cores to the
    # whole-circuit check's longest runs (benches/include/yield.sh)
    try:
        os.nice(19)
    except OSError as error:
        print(f"model: priority unchanged ({error})", file=sys.stderr)
    sys.exit(main())
