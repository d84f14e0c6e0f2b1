#!/usr/bin/env python3
import argparse
import bisect
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import linalg

# BENCH TANK
FREQ = 13.56e6
COIL_H = 1e-6
COIL_OHM = 8.52
CTUNE_F = 137.8e-12 - 20e-12      # the bench's tuning capacitor, less its 20 pF estimate
RDC_OHM = 100e6
COUT_F = 10e-9
BOLTZMANN_OVER_Q = 8.617333e-5

# NUMERICS
STEPS = 1024                      # BDF2 steps a carrier period
RUN_IN = 6                        # periods before the first shooting
SHOOT_ITERATIONS = 30
EMF_ITERATIONS = 40
PERTURB = (1e-6, 1e-6, 1e-6, 1e-6)
SHOOT_TOL = (1e-8, 1e-7, 1e-7, 1e-7)
# An edge that moves by one integration step shifts the amplitude by about 1e-5 of itself, so
# the EMF search stops at 1e-4 rather than chasing that step.
EMF_TOL = 1e-4
STEP_TOL_V = 1e-10
STEP_TOL_A = 1e-11
EXP_LIMIT = 40.0
LONG_AGO = -1.0
NEVER = 1.0

WIDTHS = ("1x", "4x")
GRID_LOADS = (50, 100, 200, 500, 1000, 2000)
GRID_AMPLITUDES = (2.0, 2.5, 3.0, 3.3)
JITTER_NOTE = ("jitter loss is an estimate: the rms jitter comes from ngspice .noise at the "
               "comparator trip point, because ngspice has no periodic noise analysis")

TABLE_KEYS = ("ron_n1_ohm", "ron_n3_ohm", "ron_p_ohm", "qg_n1_c", "qg_n3_c", "ictl_a")
POSITIVE_TABLES = ("ron_n1_ohm", "ron_n3_ohm", "ron_p_ohm")
POSITIVE_KEYS = ("diode_n_is_a", "diode_n_n", "diode_p_is_a", "diode_p_n", "c_term_f")
WIDTH_KEYS = ("gate_edge_s", "v_res_on_v", "v_res_off_v", "jitter_rms_s")


class ParamError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


@dataclass
class Result:
    pce_pct: float
    vcr_pct: float
    vout_v: float
    emf_v: float
    p_load_w: float
    p_in_w: float
    losses_w: dict
    amplitude_v: float = 0.0
    width: str = "4x"
    rl_ohm: float = 0.0
    runs: dict = field(default_factory=dict)


# PARAMETER FILE

def _number(path, key, value, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{path}: key '{key}' must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamError(f"{path}: key '{key}' is not finite")
    if positive and value <= 0:
        raise ParamError(f"{path}: key '{key}' must be positive, got {value}")
    if nonnegative and value < 0:
        raise ParamError(f"{path}: key '{key}' must not be negative, got {value}")
    return value


def _list(path, key, value, length, positive=False, nonnegative=False):
    if not isinstance(value, list):
        raise ParamError(f"{path}: key '{key}' must be a list")
    if len(value) != length:
        raise ParamError(f"{path}: key '{key}' has {len(value)} values, gate_v has {length}")
    return [_number(path, f"{key}[{index}]", item, positive, nonnegative)
            for index, item in enumerate(value)]


def _per_width(path, key, value, **limits):
    # A figure given once stands for both widths.
    if isinstance(value, dict):
        missing = [width for width in WIDTHS if width not in value]
        if missing:
            raise ParamError(f"{path}: key '{key}' has no entry for {missing[0]}")
        return {width: _number(path, f"{key}.{width}", value[width], **limits) for width in WIDTHS}
    number = _number(path, key, value, **limits)
    return {width: number for width in WIDTHS}


def load_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamError(f"cannot read parameter file {path}: {error.strerror}") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(raw, dict):
        raise ParamError(f"{path}: top level must be an object")

    required = ("corner", "temp_c", "gate_v", *TABLE_KEYS, *POSITIVE_KEYS, *WIDTH_KEYS)
    for key in required:
        if key not in raw:
            raise ParamError(f"{path}: missing key '{key}'")

    params = {"corner": str(raw["corner"]), "file": str(path)}
    params["temp_c"] = _number(path, "temp_c", raw["temp_c"])

    gate_v = raw["gate_v"]
    if not isinstance(gate_v, list) or len(gate_v) < 2:
        raise ParamError(f"{path}: key 'gate_v' must be a list of at least two points")
    gate_v = _list(path, "gate_v", gate_v, len(gate_v), positive=True)
    if any(b <= a for a, b in zip(gate_v, gate_v[1:])):
        raise ParamError(f"{path}: key 'gate_v' must be strictly ascending")
    params["gate_v"] = gate_v

    for key in TABLE_KEYS:
        params[key] = _list(path, key, raw[key], len(gate_v),
                            positive=key in POSITIVE_TABLES, nonnegative=True)
    if "ictl_blocks_a" in raw:
        blocks = raw["ictl_blocks_a"]
        if not isinstance(blocks, dict):
            raise ParamError(f"{path}: key 'ictl_blocks_a' must be an object")
        params["ictl_blocks_a"] = {
            name: _list(path, f"ictl_blocks_a.{name}", values, len(gate_v))
            for name, values in blocks.items()}

    for key in POSITIVE_KEYS:
        params[key] = _number(path, key, raw[key], positive=True)
    params["gate_edge_s"] = _per_width(path, "gate_edge_s", raw["gate_edge_s"], positive=True)
    params["v_res_on_v"] = _per_width(path, "v_res_on_v", raw["v_res_on_v"])
    params["v_res_off_v"] = _per_width(path, "v_res_off_v", raw["v_res_off_v"])
    params["jitter_rms_s"] = _per_width(path, "jitter_rms_s", raw["jitter_rms_s"], nonnegative=True)
    params["sources"] = raw.get("sources", {})

    _pmos_threshold(params)
    return params


def _pmos_threshold(params):
    # The first two points of 1/R against gate drive, extended to zero conductance
    x0, x1 = params["gate_v"][:2]
    g0, g1 = (1 / r for r in params["ron_p_ohm"][:2])
    if g1 <= g0:
        raise ParamError(f"{params['file']}: key 'ron_p_ohm' must fall with gate drive, "
                         "so that 1/R gives a threshold")
    threshold = x0 - g0 * (x1 - x0) / (g1 - g0)
    if threshold >= x0:
        raise ParamError(f"{params['file']}: key 'ron_p_ohm' gives no threshold below gate_v[0]")
    return threshold


# TABLES

class _Table:
    """Piecewise linear in x, extended linearly at both ends, never below zero."""

    def __init__(self, x, y):
        self.x = [float(v) for v in x]
        self.y = [float(v) for v in y]
        self.slope = [(y1 - y0) / (x1 - x0) for x0, x1, y0, y1
                      in zip(self.x, self.x[1:], self.y, self.y[1:])]
        self.inner = self.x[1:-1]

    def point(self, v):
        index = bisect.bisect_right(self.inner, v)
        slope = self.slope[index]
        value = self.y[index] + slope * (v - self.x[index])
        if value < 0:
            return 0.0, 0.0
        return value, slope

    def value(self, v):
        return self.point(v)[0]


def _limited_exp(u):
    # Linear above EXP_LIMIT, so that a Newton overshoot cannot overflow
    if u > EXP_LIMIT:
        e = math.exp(EXP_LIMIT)
        return e * (1 + u - EXP_LIMIT), e
    e = math.exp(u)
    return e, e


# RECTIFIER AND TANK

class _Rectifier:
    def __init__(self, params, rl_ohm, width):
        gate_v = params["gate_v"]
        self.width = width
        self.rl = rl_ohm
        self.c_term = params["c_term_f"]
        self.period = 1 / FREQ
        self.h = self.period / STEPS
        self.omega = 2 * math.pi * FREQ
        self.edge = params["gate_edge_s"][width]

        g_n = [1 / r for r in params["ron_n1_ohm"]]
        q_g = list(params["qg_n1_c"])
        if width == "4x":
            g_n = [g + 1 / r for g, r in zip(g_n, params["ron_n3_ohm"])]
            q_g = [q + q3 for q, q3 in zip(q_g, params["qg_n3_c"])]
        self.g_n = _Table(gate_v, g_n)
        self.q_g = _Table(gate_v, q_g)
        self.i_ctl = _Table(gate_v, params["ictl_a"])

        self.v_tp = _pmos_threshold(params)
        self.g_p = _Table([self.v_tp, *gate_v], [0.0, *(1 / r for r in params["ron_p_ohm"])])

        thermal = BOLTZMANN_OVER_Q * (params["temp_c"] + 273.15)
        self.is_n = params["diode_n_is_a"]
        self.nvt_n = params["diode_n_n"] * thermal
        self.is_p = params["diode_p_is_a"]
        self.nvt_p = params["diode_p_n"] * thermal
        self.c_self = CTUNE_F + self.c_term

    # DEVICES

    def _pmos(self, a, b, gate):
        # Square law between the terminals a and b, scaled to the measured 1/R at small VDS
        vsg = (a if a > b else b) - gate
        vov = vsg - self.v_tp
        if vov <= 0:
            return 0.0, 0.0, 0.0, 0.0
        g, slope = self.g_p.point(vsg)
        vds = a - b
        ratio = min(abs(vds) / vov, 1.0)             # saturated at 1
        shape = ratio - 0.5 * ratio * ratio
        f = g * vov * shape
        f_x = g * (1 - ratio)
        f_v = slope * vov * shape + 0.5 * g * ratio * ratio
        if vds >= 0:
            return f, f_x + f_v, -f_x, -f_v
        return -f, f_x, -f_x - f_v, f_v

    def _step(self, x, history, gh, t, emf, gate):
        """One BDF2 (or backward Euler) step solved by Newton; returns state and currents."""
        i_l, v1, v2, vo = x
        h0, h1, h2, h3 = history
        s1, s2 = gate
        source = emf * math.sin(self.omega * t)
        c_self, c_tune = self.c_self / gh, CTUNE_F / gh
        c_coil, c_out = COIL_H / gh, COUT_F / gh
        g_load = 1 / self.rl
        is_n, nvt_n, is_p, nvt_p = self.is_n, self.nvt_n, self.is_p, self.nvt_p
        for _ in range(12):
            g_n = self.g_n.value(vo)
            i_gate = 2 * FREQ * self.q_g.value(vo)
            i_c = self.i_ctl.value(vo)

            # NMOS channels and body diodes, as current out of each terminal
            g1, g2 = s1 * g_n, s2 * g_n
            e1, de1 = _limited_exp(-v1 / nvt_n)
            e2, de2 = _limited_exp(-v2 / nvt_n)
            dn1, dn2 = is_n * (1 - e1), is_n * (1 - e2)
            ddn1, ddn2 = is_n / nvt_n * de1, is_n / nvt_n * de2

            # PMOS channels, MP1 gated by VAC2 and MP2 by VAC1, and drain to n-well diodes
            p1, p1a, p1b, p1g = self._pmos(v1, vo, v2)
            p2, p2a, p2b, p2g = self._pmos(v2, vo, v1)
            f1, df1 = _limited_exp((v1 - vo) / nvt_p)
            f2, df2 = _limited_exp((v2 - vo) / nvt_p)
            dp1, dp2 = is_p * (f1 - 1), is_p * (f2 - 1)
            ddp1, ddp2 = is_p / nvt_p * df1, is_p / nvt_p * df2

            out1 = g1 * v1 + dn1 + p1 + dp1
            out2 = g2 * v2 + dn2 + p2 + dp2

            # Residual of M (x - history) / gh = F(x)
            r0 = c_coil * (i_l - h0) - (source - COIL_OHM * i_l - (v1 - v2))
            r1 = c_self * (v1 - h1) - c_tune * (v2 - h2) - (i_l - out1 - v1 / RDC_OHM)
            r2 = c_self * (v2 - h2) - c_tune * (v1 - h1) - (-i_l - out2 - v2 / RDC_OHM)
            r3 = c_out * (vo - h3) - (p1 + p2 + dp1 + dp2 - vo * g_load - i_c - i_gate)

            # Jacobian M / gh - dF/dx, table slopes in VOUT left out; the coil row is
            # eliminated first, leaving three equations in the node voltages
            a00 = c_coil + COIL_OHM
            a11 = c_self + g1 + ddn1 + p1a + ddp1 + 1 / RDC_OHM + 1 / a00
            a12 = -c_tune + p1g - 1 / a00
            a13 = p1b - ddp1
            a21 = -c_tune + p2g - 1 / a00
            a22 = c_self + g2 + ddn2 + p2a + ddp2 + 1 / RDC_OHM + 1 / a00
            a23 = p2b - ddp2
            a31 = -(p1a + ddp1 + p2g)
            a32 = -(p2a + ddp2 + p1g)
            a33 = c_out - (p1b + p2b - ddp1 - ddp2) + g_load
            b1 = -r1 - r0 / a00
            b2 = -r2 + r0 / a00
            b3 = -r3

            m1 = a22 * a33 - a23 * a32
            m2 = a21 * a33 - a23 * a31
            m3 = a21 * a32 - a22 * a31
            det = a11 * m1 - a12 * m2 + a13 * m3
            d1 = (b1 * m1 - a12 * (b2 * a33 - a23 * b3) + a13 * (b2 * a32 - a22 * b3)) / det
            d2 = (a11 * (b2 * a33 - a23 * b3) - b1 * m2 + a13 * (a21 * b3 - b2 * a31)) / det
            d3 = (a11 * (a22 * b3 - b2 * a32) - a12 * (a21 * b3 - b2 * a31) + b1 * m3) / det
            d0 = (-r0 - d1 + d2) / a00

            i_l += d0
            v1 += d1
            v2 += d2
            vo += d3
            if (abs(d0) < STEP_TOL_A and abs(d1) < STEP_TOL_V and abs(d2) < STEP_TOL_V
                    and abs(d3) < STEP_TOL_V):
                powers = (
                    g1 * v1 * v1 + g2 * v2 * v2,
                    p1 * (v1 - vo) + p2 * (v2 - vo),
                    dn1 * v1 + dn2 * v2 + dp1 * (v1 - vo) + dp2 * (v2 - vo),
                    vo * i_gate,
                    vo * i_c,
                    vo * vo * g_load,
                    out1 * v1 + out2 * v2,
                )
                return (i_l, v1, v2, vo), powers
        raise ModelError("time step did not converge")

    def _gate(self, t, t_on, t_off):
        # Conductance share of each NMOS, ramping over the gate edge
        edge = self.edge
        return tuple(min(max((t - on) / edge, 0.0), 1.0) - min(max((t - off) / edge, 0.0), 1.0)
                     for on, off in zip(t_on, t_off))

    # ONE STRETCH OF THE CARRIER

    def run(self, x0, switches, drive, steps, record=False):
        """Integrates from x0; times in switches are relative to the start."""
        emf, phase, v_on, v_off, shift = drive
        mode, t_on, t_off = (list(a) for a in switches)
        h = self.h
        x_old = x = tuple(x0)
        saved = []
        trace = []
        events = []
        offset = phase / self.omega
        n = 0
        while n < steps:
            saved.append((x_old, x, tuple(mode), tuple(t_on), tuple(t_off)))
            t = (n + 1) * h
            if n == 0:
                history, gh, guess = x, h, x
            else:
                history = tuple((4 * a - b) / 3 for a, b in zip(x, x_old))
                guess = tuple(2 * a - b for a, b in zip(x, x_old))
                gh = 2 * h / 3
            x_new, powers = self._step(guess, history, gh, t + offset, emf,
                                       self._gate(t, t_on, t_off))

            # Switch events, placed within the step by linear interpolation
            changed = False
            rewind = None
            half = 0.5 * x_new[3]
            for side in (0, 1):
                old, new = x[1 + side], x_new[1 + side]
                if mode[side] == 0 and new > half:
                    mode[side] = 1
                if mode[side] == 1 and old > v_on >= new:
                    t_on[side] = n * h + h * (old - v_on) / (old - new) + shift
                    t_off[side] = NEVER
                    mode[side] = 2
                    changed = True
                elif (mode[side] == 2 and n * h >= t_on[side] + self.edge
                      and old < v_off <= new):
                    # The channel is half closed at the crossing, so its gate falls from
                    # half an edge earlier and the last steps are taken again
                    crossing = n * h + h * (old - v_off) / (old - new) + shift
                    start = max(crossing - 0.5 * self.edge, t_on[side] + self.edge)
                    if start < n * h:
                        rewind = (side, start)
                    t_off[side] = start
                    mode[side] = 0
                    changed = True
            if rewind is not None:
                side, start = rewind
                back = max(int(start // h), 0)
                x_old, x, kept_mode, kept_on, kept_off = saved[back]
                mode, t_on, t_off = list(kept_mode), list(kept_on), list(kept_off)
                mode[side], t_off[side] = 0, start
                del saved[back:], trace[back:]
                events = [moment for moment in events if moment < back * h] + [start]
                n = back
                continue
            if changed:
                events.append(n * h)
                x_new, powers = self._step(x_new, history, gh, t + offset, emf,
                                           self._gate(t, t_on, t_off))

            x_old, x = x, x_new
            if record:
                trace.append(powers + x[1:])
            n += 1
        span = steps * h
        switches = (tuple(mode), tuple(a - span for a in t_on), tuple(a - span for a in t_off))
        return np.array(x), switches, np.array(trace) if record else None, events

    # PERIODIC STEADY STATE

    def steady(self, state, emf, v_on, v_off, shift):
        """Shooting with Newton on the state at the start of one carrier period."""
        x0, switches, phase, chord = state
        last = None
        for _ in range(SHOOT_ITERATIONS):
            drive = (emf, phase, v_on, v_off, shift)
            end, end_switches, trace, events = self.run(x0, switches, drive, STEPS, record=True)
            residual = end - x0
            if end_switches[0] != switches[0] or self._too_close(events):
                # An edge is at the start of the period, so start elsewhere
                x0, switches, phase = self._rephase(x0, switches, phase, drive, events)
                chord = last = None
                continue
            if np.all(np.abs(residual) < SHOOT_TOL):
                return (x0, switches, phase, chord), trace
            size = np.abs(residual / SHOOT_TOL).max()
            if chord is None or (last is not None and size > 0.3 * last):
                chord = self._monodromy(x0, switches, drive, end)
            last = size
            step = linalg.lu_solve(chord, -residual)
            largest = np.abs(step[1:]).max()
            if largest > 0.3:
                step *= 0.3 / largest
            x0 = x0 + step
        raise ModelError(f"no periodic steady state at EMF {emf:.4f} V")

    def _monodromy(self, x0, switches, drive, end):
        # Finite differences of the period map, factored for the chord iterations
        columns = []
        for index, delta in enumerate(PERTURB):
            moved = x0.copy()
            moved[index] += delta
            columns.append((self.run(moved, switches, drive, STEPS)[0] - end) / delta)
        return linalg.lu_factor(np.array(columns).T - np.eye(4))

    def _too_close(self, events):
        margin = 2 * self.edge + 4 * self.h
        return any(t < margin or t > self.period - margin for t in events)

    def _rephase(self, x0, switches, phase, drive, events):
        # Start the period in the middle of the longest stretch without a switch edge
        times = sorted(events)
        if not times:
            shift_steps = STEPS // 4
        else:
            gaps = [(b - a, a) for a, b in zip(times, times[1:] + [times[0] + self.period])]
            gap, start = max(gaps)
            shift_steps = int(round(((start + gap / 2) % self.period) / self.h)) or STEPS // 4
        end, end_switches, _, _ = self.run(x0, switches, drive, shift_steps)
        return end, end_switches, phase + self.omega * shift_steps * self.h

    def start(self, emf, amplitude, v_on, v_off, shift):
        x0 = np.array([0.0, 0.0, 0.0, 0.95 * amplitude])
        switches = ((1, 1), (LONG_AGO, LONG_AGO), (LONG_AGO, LONG_AGO))
        drive = (emf, 0.0, v_on, v_off, shift)
        end, switches, _, _ = self.run(x0, switches, drive, RUN_IN * STEPS)
        end, switches, _, events = self.run(end, switches, drive, STEPS)
        x0, switches, phase = self._rephase(end, switches, 0.0, drive, events)
        return x0, switches, phase, None


def _peak(samples):
    # Largest sample refined by a parabola through its neighbours
    index = int(np.argmax(samples))
    left, mid, right = samples[index - 1], samples[index], samples[(index + 1) % len(samples)]
    curvature = left - 2 * mid + right
    if curvature >= 0:
        return mid
    return mid - 0.125 * (right - left) ** 2 / curvature


@dataclass
class _Run:
    emf: float
    amplitude: float
    vout: float
    powers: dict


POWER_NAMES = ("conduction_n", "conduction_p", "diode", "gate", "control", "load", "input")


def _level(rectifier, amplitude, emf, start, slope, v_on, v_off, shift):
    """Secant search on the EMF for the requested peak of VAC1 - VAC2."""
    state = start
    if slope is None:
        slope = amplitude / emf        # first guess: amplitude in proportion to the EMF
    previous = None
    for _ in range(EMF_ITERATIONS):
        if not emf > 0:
            raise ModelError(f"EMF search left the positive range ({emf:.4f} V)")
        if state is None:
            state = rectifier.start(emf, amplitude, v_on, v_off, shift)
        state, trace = rectifier.steady(state, emf, v_on, v_off, shift)
        diff = trace[:, 7] - trace[:, 8]
        measured = 0.5 * (_peak(diff) + _peak(-diff))
        error = measured - amplitude
        if abs(error) < EMF_TOL * amplitude:
            powers = dict(zip(POWER_NAMES, trace[:, :7].mean(axis=0)))
            return _Run(emf, measured, trace[:, 9].mean(), powers), state, slope
        if previous is not None and emf != previous[0]:
            slope = (measured - previous[1]) / (emf - previous[0])
        if not slope > 0:
            raise ModelError(f"amplitude does not rise with the EMF near {emf:.4f} V")
        previous = (emf, measured)
        emf -= error / slope
    raise ModelError(f"EMF search did not reach {amplitude} V within {EMF_ITERATIONS} steps")


# MODEL

def solve(params, rl_ohm, amplitude_v, width="4x"):
    if width not in WIDTHS:
        raise ModelError(f"width must be 1x or 4x, not {width!r}")
    if not (rl_ohm > 0 and amplitude_v > 0):
        raise ModelError("load and amplitude must be positive")
    rectifier = _Rectifier(params, float(rl_ohm), width)
    v_on = params["v_res_on_v"][width]
    v_off = params["v_res_off_v"][width]
    sigma = params["jitter_rms_s"][width]
    emf_guess = amplitude_v * (0.19 + 144 / rl_ohm)

    # Calibrated edges first, then the same edges with no residual, then each edge
    # moved by one sigma either way: the mean of the two is a two-point Gaussian
    # quadrature of the loss over the jitter. The sigma is an estimate from ngspice
    # .noise at the comparator's trip point, because ngspice has no periodic noise analysis.
    runs = {}
    runs["calibrated"], state, slope = _level(rectifier, amplitude_v, emf_guess, None, None,
                                              v_on, v_off, 0.0)
    emf = runs["calibrated"].emf
    if v_on or v_off:
        runs["no_residual"], _, _ = _level(rectifier, amplitude_v, emf, state, slope,
                                           0.0, 0.0, 0.0)
    else:
        runs["no_residual"] = runs["calibrated"]
    if sigma > 0:
        runs["late"], _, _ = _level(rectifier, amplitude_v, emf, state, slope,
                                    v_on, v_off, sigma)
        runs["early"], _, _ = _level(rectifier, amplitude_v, emf, state, slope,
                                     v_on, v_off, -sigma)
        chosen = [runs["late"], runs["early"]]
    else:
        chosen = [runs["calibrated"]]

    # The physical losses are those of the reported runs and add up to P_in - P_load.
    # Timing and jitter are the fall of PCE against their reference run, as a loss at
    # the reported load power, and overlap the physical ones. A plain difference of
    # losses would mislead, because a residual also moves VOUT at the same amplitude
    # (an early turn-off dips VAC below VSS, which adds to the peak).
    def mean(name, chosen_runs):
        return float(np.mean([run.powers[name] for run in chosen_runs]))

    def inverse_pce(chosen_runs):
        return mean("input", chosen_runs) / mean("load", chosen_runs)

    p_load = mean("load", chosen)
    p_in = mean("input", chosen)
    vout = float(np.mean([run.vout for run in chosen]))
    losses = {name: mean(name, chosen) for name in POWER_NAMES[:5]}
    losses["timing"] = p_load * (inverse_pce([runs["calibrated"]])
                                 - inverse_pce([runs["no_residual"]]))
    losses["jitter"] = p_load * (inverse_pce(chosen) - inverse_pce([runs["calibrated"]]))

    return Result(
        pce_pct=100 * p_load / p_in,
        vcr_pct=100 * vout / amplitude_v,
        vout_v=vout,
        emf_v=float(np.mean([run.emf for run in chosen])),
        p_load_w=p_load,
        p_in_w=p_in,
        losses_w=losses,
        amplitude_v=amplitude_v,
        width=width,
        rl_ohm=float(rl_ohm),
        runs={name: run.powers for name, run in runs.items()},
    )


# COMMAND LINE

def _grid_points():
    for rl in GRID_LOADS:
        widths = ["4x"] if rl <= 500 else ["1x"]
        if rl in (200, 1000):
            widths = ["4x", "1x"]
        for width in widths:
            for amplitude in GRID_AMPLITUDES:
                yield rl, width, amplitude


def _print_point(result):
    print(f"model_pce_pct = {result.pce_pct:.3f}")
    print(f"model_vcr_pct = {result.vcr_pct:.3f}")
    print(f"model_vout_v = {result.vout_v:.4f}")
    print(f"model_emf_v = {result.emf_v:.4f}")
    print(f"model_p_load_mw = {1e3 * result.p_load_w:.4f}")
    print(f"model_p_in_mw = {1e3 * result.p_in_w:.4f}")
    for name, value in result.losses_w.items():
        print(f"model_loss_{name}_mw = {1e3 * value:.4f}")
    print(f"# {JITTER_NOTE}")


def _print_grid(params, json_path=None):
    print(f"PCE and VCR from the behavioural model, corner {params['corner']}, "
          f"{params['temp_c']:g} C, parameters from {Path(params['file']).name}.")
    print()
    print("| Load (ohm) | Width | Amplitude (V) | PCE (%) | VCR (%) | VOUT (V) |")
    print("|---|---|---|---|---|---|")
    failed = 0
    points = []
    for rl, width, amplitude in _grid_points():
        try:
            result = solve(params, rl, amplitude, width)
            cells = f"{result.pce_pct:.2f} | {result.vcr_pct:.2f} | {result.vout_v:.3f}"
            points.append({"rl_ohm": rl, "width": width, "amplitude_v": amplitude,
                           "pce_pct": result.pce_pct, "vcr_pct": result.vcr_pct,
                           "vout_v": result.vout_v})
        except ModelError as error:
            failed += 1
            print(f"{rl} ohm, {width}, {amplitude} V: {error}", file=sys.stderr)
            cells = "no solution | - | -"
        print(f"| {rl} | {width.upper()} | {amplitude:.1f} | {cells} |", flush=True)
    print()
    print(f"The {JITTER_NOTE}.")
    if json_path:
        Path(json_path).parent.mkdir(parents=True, exist_ok=True)
        Path(json_path).write_text(json.dumps(
            {"corner": params["corner"], "params": str(params["file"]), "points": points}, indent=1))
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural model of LATREC: PCE and VCR")
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--rl", type=float, default=200.0, help="load in ohm")
    parser.add_argument("--amp", type=float, default=3.0, help="peak of VAC1 - VAC2 in V")
    parser.add_argument("--width", choices=WIDTHS, default="4x")
    parser.add_argument("--grid", action="store_true", help="datasheet table over load and amplitude")
    parser.add_argument("--json", help="with --grid, also write the grid's points to this file")
    args = parser.parse_args(argv)

    try:
        params = load_params(args.params)
        if args.grid:
            return 1 if _print_grid(params, args.json) else 0
        began = time.process_time()
        result = solve(params, args.rl, args.amp, args.width)
        _print_point(result)
        print(f"# {time.process_time() - began:.1f} s of CPU", file=sys.stderr)
    except (ParamError, ModelError) as error:
        print(f"latrec_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
