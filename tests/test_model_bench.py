import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from benchtools import ROOT, load

model = load("model")
decks = load("model_decks")
MeasureError = model.MeasureError
SCRIPT = ROOT / "benches" / "model.py"
VT27 = 1.380649e-23 * 300.15 / 1.602176634e-19


# DIODE FIT

def diode_voltage(current, saturation, emission, temp_c):
    return emission * model.thermal_voltage(temp_c) * math.log1p(current / saturation)


@pytest.mark.parametrize("saturation, emission, temp_c", [
    (2e-12, 1.3, 27.0), (1.5e-6, 2.9, 27.0), (5e-12, 1.8, -40.0), (1e-9, 1.1, 85.0)])
def test_diode_fit_recovers_is_and_n(saturation, emission, temp_c):
    low, high = 5e-3, 50e-3
    fitted_is, fitted_n = model.fit_diode(diode_voltage(low, saturation, emission, temp_c), low,
                                          diode_voltage(high, saturation, emission, temp_c), high,
                                          temp_c)
    assert fitted_n == pytest.approx(emission, rel=1e-6)
    assert fitted_is == pytest.approx(saturation, rel=1e-5)


def test_thermal_voltage_follows_temperature():
    assert model.thermal_voltage(27) == pytest.approx(VT27, rel=1e-9)
    assert model.thermal_voltage(-40) == pytest.approx(VT27 * 233.15 / 300.15, rel=1e-9)


def test_diode_fit_takes_a_decade_per_n_times_60_mv():
    # n = 2 at 27 C: a decade of current costs 2 x 59.6 mV
    step = 2 * VT27 * math.log(10)
    _, emission = model.fit_diode(0.6, 5e-3, 0.6 + step, 50e-3, 27)
    assert emission == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("points", [
    (0.8, 5e-3, 0.6, 50e-3),      # voltage falls as current rises
    (0.6, 50e-3, 0.8, 5e-3),      # current falls
    (-0.6, 5e-3, 0.8, 50e-3),
    (0.5, 5e-3, 5.0, 50e-3),      # no faster than a resistor
])
def test_diode_fit_rejects_bad_points(points):
    with pytest.raises(MeasureError):
        model.fit_diode(*points, 27)


# JITTER

def test_jitter_is_noise_over_slope():
    assert model.jitter_rms(1e-3, 2e9) == pytest.approx(0.5e-12, rel=1e-12)
    assert model.jitter_rms(1e-3, -2e9) == pytest.approx(0.5e-12, rel=1e-12)
    assert model.jitter_rms(4e-3, 2e9) == pytest.approx(2e-12, rel=1e-12)


@pytest.mark.parametrize("noise, slope", [
    (-1e-3, 2e9), (0.0, 2e9), (float("nan"), 2e9), (float("inf"), 2e9), (1e-3, 0.0), (1e-3, float("nan"))])
def test_jitter_rejects_negative_or_missing_noise(noise, slope):
    with pytest.raises(MeasureError):
        model.jitter_rms(noise, slope)


def test_node_slope_of_a_known_ramp():
    # The node sits high, then falls at 5 V/ns through its trip level, then sits low.
    time = np.linspace(0, 10e-9, 2001)
    node = np.clip(2.7 - 5e9 * (time - 4e-9), 0.2, 2.7)
    slope = model.node_slope(time, node, 1.04)
    assert slope == pytest.approx(-5e9, rel=1e-6)
    assert model.jitter_rms(3e-3, slope) == pytest.approx(0.6e-12, rel=1e-6)


def test_node_slope_of_a_rising_ramp():
    time = np.linspace(0, 10e-9, 2001)
    node = np.clip(0.2 + 2.5e9 * (time - 2e-9), 0.2, 2.7)
    assert model.node_slope(time, node, 1.0) == pytest.approx(2.5e9, rel=1e-6)


def test_node_slope_fails_without_a_crossing():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        model.node_slope(time, np.full_like(time, 2.0), 1.0)


# NGSPICE OUTPUT

GOOD_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ibias               =  3.782992e-05 from=  1.500000e-06 to=  2.000000e-06
trip_vac = 0.00552361
trip_nd = 1.03815
noise_nd = 3.51489E-03
"""


def test_echo_lines_parse():
    values = model.parse_echo(GOOD_LOG, ["trip_vac", "trip_nd", "noise_nd"], "test")
    assert values == {"trip_vac": 0.00552361, "trip_nd": 1.03815, "noise_nd": 3.51489e-3}


@pytest.mark.parametrize("bad", [
    GOOD_LOG.replace("noise_nd = 3.51489E-03", "noise_nd = "),          # empty $&
    GOOD_LOG.replace("noise_nd = 3.51489E-03", "noise_nd = 3.5.1"),
    GOOD_LOG.replace("noise_nd = 3.51489E-03", "noise_nd = nan"),
    GOOD_LOG.replace("noise_nd = 3.51489E-03", "noise_nd = -inf"),
    GOOD_LOG.replace("noise_nd = 3.51489E-03", ""),
    GOOD_LOG + "trip_nd = 1.1\n",
    "",
])
def test_garbled_echo_fails(bad):
    with pytest.raises(MeasureError):
        model.parse_echo(bad, ["trip_vac", "trip_nd", "noise_nd"], "test")


@pytest.mark.parametrize("line", [
    "Error: RHS \"vds / abs(i(vd1))\" invalid",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "simulation interrupted",
])
def test_log_errors_fail(line):
    with pytest.raises(MeasureError):
        model.check_log(f"Circuit: deck\n{line}\n", "test")


def test_clean_log_passes():
    model.check_log(GOOD_LOG, "test")


def test_operating_point_trouble_fails_a_block_deck_only():
    log = "Warning: singular matrix:  check node gth\nWarning: source stepping failed\n"
    with pytest.raises(MeasureError):
        model.check_log(log, "test")
    model.check_log(log, "test", strict=False)
    model.check_log("Warning: Dynamic gmin stepping failed\n", "test")


# TABLES

def test_charge_table_of_a_linear_capacitor():
    time = np.linspace(0, 200e-9, 4001)
    vgate = 3.6 * time / 200e-9
    current = 5e-12 * np.gradient(vgate, time)
    table = model.charge_table(time, vgate, current, decks.GATE_V)
    assert table == pytest.approx([5e-12 * v for v in decks.GATE_V], rel=1e-6)


def test_charge_table_reads_charge_at_the_level_not_the_end():
    # 1 pF below 2 V, 3 pF above: Q(3.6) = 2 + 4.8 pC
    time = np.linspace(0, 200e-9, 4001)
    vgate = 3.6 * time / 200e-9
    capacitance = np.where(vgate < 2.0, 1e-12, 3e-12)
    table = model.charge_table(time, vgate, capacitance * np.gradient(vgate, time), [1.6, 3.6])
    assert table == pytest.approx([1.6e-12, 6.8e-12], rel=2e-3)


def test_charge_table_fails_when_the_ramp_is_short():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        model.charge_table(time, 3.0 * time / 1e-9, np.ones_like(time), [3.6])


def test_edge_times_of_a_trapezoid():
    # 1 ns rise and 0.5 ns fall from 0 to 2.7 V give 0.8 and 0.4 ns between 10 and 90%
    time = np.linspace(0, 20e-9, 20001)
    pulse = np.interp(time, [0, 5e-9, 6e-9, 12e-9, 12.5e-9, 20e-9], [0, 0, 2.7, 2.7, 0, 0])
    rise, fall = model.edge_times(time, pulse, 2.7)
    assert rise == pytest.approx(0.8e-9, rel=1e-3)
    assert fall == pytest.approx(0.4e-9, rel=1e-3)


def test_edge_times_fail_without_a_pulse():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        model.edge_times(time, np.zeros_like(time), 2.7)


@pytest.mark.parametrize("errors", [(-0.05, 0.05), (0.05, -0.05), (-0.05, 0.0, 0.05)])
@pytest.mark.parametrize("gain, zero", [(0.036, -0.029), (-0.039, 0.016)])
def test_standing_error_keeps_its_sign(errors, gain, zero):
    steps = [gain * (error - zero) for error in errors]
    found, fitted_gain = model.standing_error(errors, steps)
    assert found == pytest.approx(zero, abs=1e-9)
    assert fitted_gain == pytest.approx(gain, rel=1e-9)


def test_standing_error_fails_on_a_flat_filter():
    with pytest.raises(MeasureError):
        model.standing_error((-0.05, 0.05), (0.0, 0.0))
    with pytest.raises(MeasureError):
        model.standing_error((0.05, 0.05), (1e-3, 2e-3))


def test_interpolation_and_extrapolation():
    levels = [1.6, 2.0, 2.4]
    table = [4.0, 3.0, 2.5]
    assert model.interpolate(levels, table, 1.8) == pytest.approx(3.5)
    assert model.interpolate(levels, table, 2.6) == pytest.approx(2.25)
    assert model.interpolate(levels, table, 1.2) == pytest.approx(5.0)


def test_segments_in_parallel():
    assert model.parallel([3.0, 2.0], [1.0, 2.0]) == pytest.approx([0.75, 1.0])


# PARAMETERS FROM DECK OUTPUT

def switch_log(currents, diode_v, capacitance):
    lines = []
    for k, (n1, n3, p) in enumerate(currents):
        lines += [f"id_n1_{k} = {n1}", f"id_n3_{k} = {n3}", f"id_p_{k} = {p}"]
    for side in "np":
        lines += [f"diode_{side}_v_{k} = {v}" for k, v in enumerate(diode_v[side])]
    lines.append(f"c_term = {capacitance}")
    return "\n".join(lines) + "\n"


def test_switch_parameters_from_the_log():
    gate_v = [2.0, 3.0]
    vt = model.thermal_voltage(27)
    diode_v = {"n": [1.5 * vt * math.log(5e-3 / 1e-9), 1.5 * vt * math.log(50e-3 / 1e-9)],
               "p": [1.2 * vt * math.log(0.1e-3 / 1e-12), 1.2 * vt * math.log(1e-3 / 1e-12)]}
    log = switch_log([(0.01, 0.03, 0.02), (0.02, 0.06, 0.025)], diode_v, 2e-12)
    params = model.switch_parameters(log, gate_v, 2.7, 27)
    assert params["ron_n1_ohm"] == pytest.approx([5.0, 2.5])
    assert params["ron_n3_ohm"] == pytest.approx([5 / 3, 5 / 6])
    assert params["ron_p_ohm"] == pytest.approx([2.5, 2.0])
    assert params["diode_n_n"] == pytest.approx(1.5, rel=1e-4)
    assert params["diode_n_is_a"] == pytest.approx(1e-9, rel=1e-3)
    assert params["diode_p_n"] == pytest.approx(1.2, rel=1e-4)
    assert params["diode_p_is_a"] == pytest.approx(1e-12, rel=1e-3)
    assert params["c_term_f"] == pytest.approx(2e-12)


def test_switch_parameters_reject_a_reversed_current():
    diode_v = {"n": [0.6, 0.8], "p": [0.75, 0.85]}
    log = switch_log([(0.01, -0.03, 0.02), (0.02, 0.06, 0.025)], diode_v, 2e-12)
    with pytest.raises(MeasureError):
        model.switch_parameters(log, [2.0, 3.0], 2.7, 27)


def test_ron_figures_from_the_switch_deck_alone(tmp_path, monkeypatch):
    # The switch bench's figures: the segments in parallel and alone, at FIGURE_V of gate drive
    gate_v = list(decks.GATE_V)
    diode_v = {"n": [0.6, 0.8], "p": [0.75, 0.85]}
    currents = [(0.01 * k, 0.03 * k, 0.02 * k) for k in range(1, len(gate_v) + 1)]
    decks_run = []

    def simulate(folder, name, text, strict=True):
        decks_run.append(name)
        return switch_log(currents, diode_v, 2e-12)

    monkeypatch.setattr(model, "simulate", simulate)
    figures = model.ron_figures(tmp_path, "header", "netlist", 3.0, 27)
    assert decks_run == ["switch"]
    ron_1 = [decks.RON_VDS / n1 for n1, _, _ in currents]
    ron_4x = [decks.RON_VDS / (n1 + n3) for n1, n3, _ in currents]
    assert figures["ron_n1x_ohm"] == pytest.approx(model.interpolate(gate_v, ron_1, model.FIGURE_V))
    assert figures["ron_n4x_ohm"] == pytest.approx(model.interpolate(gate_v, ron_4x, model.FIGURE_V))
    assert set(figures) == {"ron_n4x_ohm", "ron_n1x_ohm", "ron_p_ohm"}


def control_logs(gate_v, high=None):
    side, bias = [], []
    for k, vctl in enumerate(gate_v):
        side += [f"comparator_{k} = 100e-6", f"driver_{k} = 300e-6", f"pulse_{k} = 10e-6",
                 f"calibration_{k} = 20e-6", f"gate_high_{k} = {vctl if high is None else high}",
                 f"gate_low_{k} = 0.001"]
        bias.append(f"bias_{k} = 40e-6")
    return "\n".join(side), "\n".join(bias)


def test_control_current_counts_blocks_and_removes_gate_charge():
    gate_v = [2.0, 3.0]
    side, bias = control_logs(gate_v)
    qg1 = [2e-12, 3e-12]
    qg3 = [6e-12, 9e-12]
    params = model.control_parameters(side, bias, gate_v, qg1, qg3)
    blocks = params["ictl_blocks_a"]
    assert blocks["bias"] == pytest.approx([40e-6, 40e-6])
    assert blocks["comparator"] == pytest.approx([200e-6, 200e-6])
    assert blocks["calibration"] == pytest.approx([40e-6, 40e-6])
    driver = [2 * (300e-6 - 13.56e6 * (a + b)) for a, b in zip(qg1, qg3)]
    assert blocks["driver"] == pytest.approx(driver)
    assert params["ictl_a"] == pytest.approx([40e-6 + 200e-6 + 20e-6 + 40e-6 + d for d in driver])


def test_control_current_fails_when_the_gate_does_not_swing():
    side, bias = control_logs([2.0, 3.0], high=1.0)
    with pytest.raises(MeasureError):
        model.control_parameters(side, bias, [2.0, 3.0], [2e-12] * 2, [6e-12] * 2)


def test_control_current_fails_when_gate_charge_exceeds_the_driver():
    side, bias = control_logs([2.0, 3.0])
    with pytest.raises(MeasureError):
        model.control_parameters(side, bias, [2.0, 3.0], [10e-12] * 2, [20e-12] * 2)


def test_residual_from_the_log():
    # On loop standing at -29 mV (late), off loop at +16 mV (late), filters moving opposite ways
    lines = []
    for k, error in enumerate(decks.RESIDUAL_ERRORS):
        lines.append(f"on_step_{k} = {0.036 * (error + 0.029):.9g}")
        lines.append(f"off_step_{k} = {-0.039 * (error - 0.016):.9g}")
    params = model.residual_parameters("\n".join(lines) + "\n")
    assert params["v_res_on_v"] == pytest.approx(-0.029, abs=1e-7)
    assert params["v_res_off_v"] == pytest.approx(0.016, abs=1e-7)
    assert params["loop_gain_on_v_per_v"] == pytest.approx(0.036, rel=1e-6)


def test_residual_fails_on_a_missing_step():
    with pytest.raises(MeasureError):
        model.residual_parameters("on_step_0 = 0.001\noff_step_0 = 0.001\n")


def test_non_finite_parameters_fail():
    with pytest.raises(MeasureError):
        model.finite_tree({"ictl_blocks_a": {"bias": [1e-5, float("nan")]}})
    model.finite_tree({"corner": "tt", "gate_v": [1.6, 2.0], "gate_edge_s": {"1x": 3e-10}})


# MODEL AND COMMAND LINE

STUB = """\
class ParamError(ValueError):
    pass


class Result:
    pce_pct = 88.5
    vcr_pct = 95.0
    vout_v = 2.85
    losses_w = {"gate": 1.2e-3, "control": 2e-3}


def load_params(path):
    import json
    with open(path) as stream:
        params = json.load(stream)
    if "ron_n1_ohm" not in params:
        raise ParamError(f"{path}: no ron_n1_ohm")
    return params


def solve(params, rl_ohm, amplitude_v, width="4x"):
    assert (rl_ohm, amplitude_v, width) == (200.0, 3.0, "4x")
    return Result()
"""


def test_model_figures_through_a_stub(tmp_path, monkeypatch):
    (tmp_path / "latrec_model.py").write_text(STUB)
    monkeypatch.setattr(model, "MODEL", tmp_path)
    monkeypatch.delitem(sys.modules, "latrec_model", raising=False)
    params = tmp_path / "params.json"
    params.write_text(json.dumps({"ron_n1_ohm": [1.0]}))
    figures = model.model_figures(params)
    assert figures["model_pce_pct"] == 88.5
    assert figures["model_loss_gate_mw"] == pytest.approx(1.2)

    params.write_text(json.dumps({}))
    with pytest.raises(MeasureError):
        model.model_figures(params)
    monkeypatch.delitem(sys.modules, "latrec_model", raising=False)


def test_command_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(SCRIPT), "--params-only"], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""
