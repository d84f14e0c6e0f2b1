#!/usr/bin/env python3
import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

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
EMF_TOL = 1e-6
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
        self.x = np.asarray(x, float)
        self.y = np.asarray(y, float)
        self.slope = np.diff(self.y) / np.diff(self.x)
        low = self.y[0] - self.slope[0] * (self.x[0] + 100)
        high = self.y[-1] + self.slope[-1] * (100 - self.x[-1])
        self.x_wide = np.concatenate([[-100.0], self.x, [100.0]])
        self.y_wide = np.concatenate([[low], self.y, [high]])

    def value(self, v):
        return np.maximum(np.interp(v, self.x_wide, self.y_wide), 0.0)

    def __call__(self, v):
        index = np.clip(np.searchsorted(self.x, v) - 1, 0, len(self.x) - 2)
        slope = self.slope[index]
        value = self.y[index] + slope * (v - self.x[index])
        negative = value < 0
        return np.where(negative, 0.0, value), np.where(negative, 0.0, slope)


def _limited_exp(u):
    # Linear above EXP_LIMIT, so that a Newton overshoot cannot overflow
    clipped = np.minimum(u, EXP_LIMIT)
    e = np.exp(clipped)
    return e * (1 + u - clipped), e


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

        # Rows: coil, terminal 1, terminal 2, output
        c_self = CTUNE_F + self.c_term
        self.mass = np.array([
            [COIL_H, 0, 0, 0],
            [0, c_self, -CTUNE_F, 0],
            [0, -CTUNE_F, c_self, 0],
            [0, 0, 0, COUT_F],
        ])

    # DEVICES

    def _pmos(self, a, b, gate):
        # Square law between the terminals a and b, scaled to the measured 1/R at small VDS
        vsg = np.maximum(a, b) - gate
        g, slope = self.g_p(vsg)
        vov = np.maximum(vsg - self.v_tp, 1e-9)
        vds = a - b
        x = np.abs(vds)
        sign = np.sign(vds)
        ratio = np.minimum(x / vov, 1.0)             # saturated at 1
        shape = ratio - 0.5 * ratio * ratio
        f = g * vov * shape
        f_x = g * (1 - ratio)
        f_v = slope * vov * shape + 0.5 * g * ratio * ratio
        a_high = a > b
        return sign * f, f_x + sign * f_v * a_high, -f_x + sign * f_v * ~a_high, -sign * f_v

    def _rhs(self, t, x, emf, gate):
        i_l, vo = x[:, 0], x[:, 3]
        v = x[:, 1:3]
        g_n = self.g_n.value(vo)
        i_gate = 2 * FREQ * self.q_g.value(vo)
        i_c = self.i_ctl.value(vo)
        vo2 = vo[:, None]

        # NMOS channels and body diodes, as current out of each terminal
        g_ch = gate * g_n[:, None]
        n_ch = g_ch * v
        e_n, de_n = _limited_exp(-v / self.nvt_n)
        d_n = self.is_n * (1 - e_n)
        dd_n = self.is_n / self.nvt_n * de_n

        # PMOS channels, MP1 gated by VAC2 and MP2 by VAC1, and drain to n-well diodes
        p, p_a, p_b, p_g = self._pmos(v, vo2, v[:, ::-1])
        e_p, de_p = _limited_exp((v - vo2) / self.nvt_p)
        d_p = self.is_p * (e_p - 1)
        dd_p = self.is_p / self.nvt_p * de_p

        out = n_ch + d_n + p + d_p
        to_vout = p + d_p

        f = np.empty_like(x)
        f[:, 0] = emf * np.sin(self.omega * t) - COIL_OHM * i_l - (v[:, 0] - v[:, 1])
        f[:, 1] = i_l - out[:, 0] - v[:, 0] / RDC_OHM
        f[:, 2] = -i_l - out[:, 1] - v[:, 1] / RDC_OHM
        f[:, 3] = to_vout.sum(axis=1) - vo / self.rl - i_c - i_gate

        # Table slopes in VOUT are left out, as they barely move the Newton steps
        self_term = g_ch + dd_n + p_a + dd_p
        jac = np.zeros(x.shape + (4,))
        jac[:, 0, :3] = (-COIL_OHM, -1, 1)
        jac[:, 1, 0] = 1
        jac[:, 2, 0] = -1
        jac[:, 1, 1] = -self_term[:, 0] - 1 / RDC_OHM
        jac[:, 2, 2] = -self_term[:, 1] - 1 / RDC_OHM
        jac[:, 1, 2] = -p_g[:, 0]
        jac[:, 2, 1] = -p_g[:, 1]
        jac[:, 1:3, 3] = dd_p - p_b
        jac[:, 3, 1:3] = p_a + dd_p + p_g[:, ::-1]
        jac[:, 3, 3] = (p_b - dd_p).sum(axis=1) - 1 / self.rl
        return f, jac, (n_ch, p, d_n, d_p, out, i_gate, i_c)

    def _powers(self, x, currents):
        # Conduction, diode, gate, control, load and input power of trajectory 0
        n_ch, p, d_n, d_p, out, i_gate, i_c = (c[0] for c in currents)
        v, vo = x[0, 1:3], x[0, 3]
        return np.array([
            (n_ch * v).sum(),
            (p * (v - vo)).sum(),
            (d_n * v + d_p * (v - vo)).sum(),
            vo * i_gate,
            vo * i_c,
            vo * vo / self.rl,
            (out * v).sum(),
        ])

    def _gate(self, t, t_on, t_off):
        # Conductance share of each NMOS, ramping over the gate edge
        rise = np.minimum(np.maximum((t - t_on) / self.edge, 0.0), 1.0)
        fall = np.minimum(np.maximum((t - t_off) / self.edge, 0.0), 1.0)
        return rise - fall

    def _step(self, x, history, gh, t, emf, gate):
        # BDF2 (or backward Euler on the first step) solved by Newton, rows scaled by 1/gh
        mass = self.mass / gh
        for _ in range(12):
            f, jac, currents = self._rhs(t, x, emf, gate)
            residual = (x - history) @ mass.T - f
            dx = np.linalg.solve(mass - jac, -residual[..., None])[..., 0]
            x = x + dx
            if (np.abs(dx[:, 0]).max() < STEP_TOL_A
                    and np.abs(dx[:, 1:]).max() < STEP_TOL_V):
                return x, currents
        raise ModelError("time step did not converge")

    # ONE STRETCH OF THE CARRIER

    def run(self, x0, switches, drive, steps, record=False):
        """Integrates a batch from x0; times in switches are relative to the start."""
        emf, phase, v_on, v_off, shift = drive
        mode, t_on, t_off = (a.copy() for a in switches)
        h = self.h
        x_old = x0.copy()
        x = x0.copy()
        trace = [] if record else None
        events = []
        for n in range(steps):
            t = (n + 1) * h
            if n == 0:
                history, gh, guess = x, h, x
            else:
                history, gh, guess = (4 * x - x_old) / 3, 2 * h / 3, 2 * x - x_old
            local = t + phase / self.omega
            x_new, currents = self._step(guess, history, gh, local, emf,
                                         self._gate(t, t_on, t_off))

            # Switch events, placed within the step by linear interpolation
            v_old, v_new = x[:, 1:3], x_new[:, 1:3]
            half = 0.5 * x_new[:, 3:4]
            mode[(mode == 0) & (v_new > half)] = 1
            on = (mode == 1) & (v_old > v_on) & (v_new <= v_on)
            off = ((mode == 2) & (n * h >= t_on + self.edge)
                   & (v_old < v_off) & (v_new >= v_off))
            if on.any() or off.any():
                with np.errstate(divide="ignore", invalid="ignore"):
                    t_on_cross = n * h + h * (v_old - v_on) / (v_old - v_new)
                    t_off_cross = n * h + h * (v_old - v_off) / (v_old - v_new)
                t_on = np.where(on, t_on_cross + shift, t_on)
                t_off = np.where(on, NEVER, t_off)
                t_off = np.where(off, np.maximum(t_off_cross + shift, t_on + self.edge), t_off)
                mode = np.where(on, 2, np.where(off, 0, mode))
                if on[0].any() or off[0].any():
                    events.append(n * h)
                x_new, currents = self._step(x_new, history, gh, local, emf,
                                             self._gate(t, t_on, t_off))

            x_old, x = x, x_new
            if record:
                trace.append(np.concatenate([self._powers(x, currents), x[0, 1:]]))
        span = steps * h
        return x, (mode, t_on - span, t_off - span), np.array(trace) if record else None, events

    # PERIODIC STEADY STATE

    def steady(self, state, emf, v_on, v_off, shift):
        """Shooting with Newton on the state at the start of one carrier period."""
        x0, switches, phase = state
        scale = np.array(PERTURB)
        for _ in range(SHOOT_ITERATIONS):
            batch = np.vstack([x0, x0 + np.diag(scale)])
            count = len(batch)
            batch_switches = tuple(np.repeat(a[:1], count, axis=0) for a in switches)
            drive = (emf, phase, v_on, v_off, shift)
            end, end_switches, trace, events = self.run(batch, batch_switches, drive,
                                                        STEPS, record=True)
            residual = end[0] - x0
            if not np.array_equal(end_switches[0][0], switches[0][0]):
                # An edge crossed the start of the period, so start elsewhere
                x0, switches, phase = self._rephase(x0, switches, phase, drive, events)
                continue
            if np.all(np.abs(residual) < SHOOT_TOL):
                if self._too_close(events):
                    x0, switches, phase = self._rephase(x0, switches, phase, drive, events)
                    continue
                return (x0, switches, phase), trace
            monodromy = (end[1:] - end[0]).T / scale
            step = np.linalg.solve(monodromy - np.eye(4), -residual)
            limit = 0.3
            largest = np.abs(step[1:]).max()
            if largest > limit:
                step *= limit / largest
            x0 = x0 + step
        raise ModelError(f"no periodic steady state at EMF {emf:.4f} V")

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
            shift_steps = int(round(((start + gap / 2) % self.period) / self.h))
        if shift_steps == 0:
            return x0, switches, phase
        one = tuple(a[:1] for a in switches)
        emf, _, v_on, v_off, shift = drive
        end, end_switches, _, _ = self.run(x0[None, :], one, (emf, phase, v_on, v_off, shift),
                                           shift_steps)
        return end[0], end_switches, phase + self.omega * shift_steps * self.h

    def start(self, emf, amplitude, v_on, v_off, shift):
        x0 = np.array([[0.0, 0.0, 0.0, 0.95 * amplitude]])
        switches = (np.ones((1, 2), int), np.full((1, 2), LONG_AGO), np.full((1, 2), LONG_AGO))
        drive = (emf, 0.0, v_on, v_off, shift)
        end, switches, _, _ = self.run(x0, switches, drive, RUN_IN * STEPS)
        end, switches, _, events = self.run(end, switches, drive, STEPS)
        return self._rephase(end[0], switches, 0.0, drive, events)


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
    # quadrature of the loss over the jitter.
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
    # Timing and jitter are each the loss that the fall of PCE against the reference
    # run stands for at the reported load power. They overlap the physical losses, and
    # they are not taken at equal absolute loss, because a residual also moves VOUT for
    # the same terminal amplitude (an early turn-off dips VAC below VSS and adds to the peak).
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


def _print_grid(params):
    print(f"PCE and VCR from the behavioural model, corner {params['corner']}, "
          f"{params['temp_c']:g} C, parameters from {Path(params['file']).name}.")
    print()
    print("| Load (ohm) | Width | Amplitude (V) | PCE (%) | VCR (%) | VOUT (V) |")
    print("|---|---|---|---|---|---|")
    failed = 0
    for rl, width, amplitude in _grid_points():
        try:
            result = solve(params, rl, amplitude, width)
            cells = f"{result.pce_pct:.2f} | {result.vcr_pct:.2f} | {result.vout_v:.3f}"
        except ModelError as error:
            failed += 1
            print(f"{rl} ohm, {width}, {amplitude} V: {error}", file=sys.stderr)
            cells = "no solution | - | -"
        print(f"| {rl} | {width.upper()} | {amplitude:.1f} | {cells} |", flush=True)
    print()
    print(f"The {JITTER_NOTE}.")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural model of LATREC: PCE and VCR")
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--rl", type=float, default=200.0, help="load in ohm")
    parser.add_argument("--amp", type=float, default=3.0, help="peak of VAC1 - VAC2 in V")
    parser.add_argument("--width", choices=WIDTHS, default="4x")
    parser.add_argument("--grid", action="store_true", help="datasheet table over load and amplitude")
    args = parser.parse_args(argv)

    try:
        params = load_params(args.params)
        if args.grid:
            return 1 if _print_grid(params) else 0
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
