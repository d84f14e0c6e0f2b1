import copy
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "latrec_model.py"
CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
PHYSICAL = ("conduction_n", "conduction_p", "diode", "gate", "control")

spec = importlib.util.spec_from_file_location("latrec_model", SCRIPT)
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def write(tmp_path, raw, name="params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(raw))
    return path


def raw_case():
    return json.loads(CASE.read_text())


def quiet(raw):
    # No residual and no jitter, so that a point is one levelled run
    raw = copy.deepcopy(raw)
    raw["v_res_on_v"] = 0.0
    raw["v_res_off_v"] = 0.0
    raw["jitter_rms_s"] = 0.0
    return raw


def ideal(raw):
    # Switches of about a milliohm with 1 ps edges, PMOS threshold 50 mV, no gate
    # charge, control current or diode conduction worth the name
    raw = quiet(raw)
    raw["gate_edge_s"] = 1e-12
    gate_v = raw["gate_v"]
    raw["ron_n1_ohm"] = [1e-3] * len(gate_v)
    raw["ron_n3_ohm"] = [1e-3] * len(gate_v)
    raw["ron_p_ohm"] = [1 / (1000 * (v - 0.05)) for v in gate_v]
    raw["qg_n1_c"] = [0.0] * len(gate_v)
    raw["qg_n3_c"] = [0.0] * len(gate_v)
    raw["ictl_a"] = [0.0] * len(gate_v)
    raw["diode_n_is_a"] = 1e-30
    raw["diode_p_is_a"] = 1e-30
    return raw


def solve(tmp_path, raw, rl=200, amplitude=3.0, width="4x"):
    params = model.load_params(write(tmp_path, raw))
    return model.solve(params, rl, amplitude, width)


def total_loss(result):
    return result.p_in_w - result.p_load_w


def physical_loss(result):
    return sum(result.losses_w[name] for name in PHYSICAL)


# KNOWN ANSWERS

def test_ideal_switches(tmp_path):
    # With lossless switches each terminal is clamped to VSS or VOUT in turn, so the
    # peak of VAC1 - VAC2 is the peak of VOUT, and VOUT's mean lies below it by about
    # half the ripple: at 1 kohm 3 mA for 37 ns into 10 nF, at most 11 mV, so VCR
    # lies between 99.6 and 100%. Nothing at the terminals dissipates, so PCE is 100%.
    result = solve(tmp_path, ideal(raw_case()), rl=1000, amplitude=3.0, width="1x")
    assert result.pce_pct > 99.5
    assert 99.5 < result.vcr_pct < 100.01
    assert result.losses_w["gate"] == 0 and result.losses_w["control"] == 0
    assert abs(result.vout_v - 3.0 * result.vcr_pct / 100) < 1e-9


def test_conduction_loss_scales_with_resistance(tmp_path):
    # PMOS ideal, NMOS flat at R and 2R, both small against the tank: the terminal
    # currents hardly change at a fixed amplitude, so the NMOS conduction loss doubles.
    # Each NMOS carries at least the load current for half the period, so the loss
    # is at least R (VOUT / RL)^2.
    losses = []
    for ohm in (0.03, 0.06):
        raw = ideal(raw_case())
        raw["ron_n1_ohm"] = [ohm] * len(raw["gate_v"])
        result = solve(tmp_path, raw, rl=200, amplitude=3.0, width="1x")
        losses.append(result.losses_w["conduction_n"])
        assert losses[-1] > ohm * (result.vout_v / 200) ** 2
        assert physical_loss(result) == pytest.approx(total_loss(result), abs=1e-5 * result.p_in_w)
    assert losses[1] / losses[0] == pytest.approx(2.0, rel=0.02)


def test_energy_balance(tmp_path):
    result = solve(tmp_path, raw_case())
    assert physical_loss(result) == pytest.approx(total_loss(result), rel=1e-3)
    assert result.losses_w["timing"] > 0
    assert 80 < result.pce_pct < 95


# FACTOR OF TWO IN A LOSS TERM

@pytest.mark.parametrize("keys, loss", [(("qg_n1_c", "qg_n3_c"), "gate"), (("ictl_a",), "control")])
def test_doubled_loss_term(tmp_path, keys, loss):
    raw = quiet(raw_case())
    base = solve(tmp_path, raw)
    for key in keys:
        raw[key] = [2 * value for value in raw[key]]
    doubled = solve(tmp_path, raw)

    # The loss doubles but for the small fall of VOUT that it causes
    assert doubled.losses_w[loss] / base.losses_w[loss] == pytest.approx(2.0, rel=0.01)

    # P_in / P_load = 1 + losses / P_load, so 100 / PCE rises by the added loss over P_load
    added = doubled.losses_w[loss] - base.losses_w[loss]
    rise = 100 / doubled.pce_pct - 100 / base.pce_pct
    assert rise == pytest.approx(added / doubled.p_load_w, rel=0.1)


def test_gate_loss_is_twice_qg_f_vout(tmp_path):
    raw = quiet(raw_case())
    result = solve(tmp_path, raw)
    params = model.load_params(write(tmp_path, raw))
    vout = result.vout_v
    charge = sum(model._Table(params["gate_v"], params[key]).value(vout)
                 for key in ("qg_n1_c", "qg_n3_c"))
    assert result.losses_w["gate"] == pytest.approx(2 * charge * model.FREQ * vout, rel=1e-3)


# SIGNS OF THE RESIDUALS

def residual_loss(tmp_path, key, volts):
    raw = quiet(raw_case())
    raw[key] = volts
    return solve(tmp_path, raw).losses_w["timing"]


@pytest.mark.parametrize("volts", [-0.01, 0.01])
def test_early_and_late_turn_off_both_lose(tmp_path, volts):
    # Early leaves the forward current to the body diode and dips VAC, late reverses it
    assert residual_loss(tmp_path, "v_res_off_v", volts) > 0


def test_larger_turn_off_residual_loses_more(tmp_path):
    assert residual_loss(tmp_path, "v_res_off_v", 0.02) > residual_loss(tmp_path, "v_res_off_v", 0.01)


def test_early_turn_on_dumps_the_terminal_charge(tmp_path):
    # A 10 ps edge closing at VAC 0.1 V above VSS discharges the terminal through the
    # channel, c_term plus Ctune to the other terminal, which its PMOS holds at VOUT:
    # (9 + 117.8) pF x (0.1 V)^2 x 13.56 MHz = 17.2 uW for the two edges of a period
    raw = quiet(raw_case())
    raw["gate_edge_s"] = 10e-12
    raw["v_res_on_v"] = 0.1
    loss = solve(tmp_path, raw).losses_w["timing"]
    assert loss == pytest.approx(126.8e-12 * 0.1 ** 2 * 13.56e6, rel=0.1)


# PARAMETER FILE ERRORS

def test_missing_file(tmp_path):
    with pytest.raises(model.ParamError, match="absent.json"):
        model.load_params(tmp_path / "absent.json")


def test_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "gate_v": [1.5, 2.0')
    with pytest.raises(model.ParamError, match="garbled.json.*not valid JSON"):
        model.load_params(path)


@pytest.mark.parametrize("key", ["ron_p_ohm", "c_term_f", "gate_edge_s", "v_res_off_v"])
def test_missing_key(tmp_path, key):
    raw = raw_case()
    del raw[key]
    with pytest.raises(model.ParamError, match=f"missing key '{key}'"):
        model.load_params(write(tmp_path, raw))


def test_wrong_length_list(tmp_path):
    raw = raw_case()
    raw["qg_n3_c"] = raw["qg_n3_c"][:-1]
    with pytest.raises(model.ParamError, match="'qg_n3_c' has 4 values, gate_v has 5"):
        model.load_params(write(tmp_path, raw))


@pytest.mark.parametrize("key, value", [("c_term_f", 0.0), ("diode_n_n", float("nan"))])
def test_bad_positive_value(tmp_path, key, value):
    raw = raw_case()
    raw[key] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ParamError, match=key):
        model.load_params(path)


def test_missing_width(tmp_path):
    raw = raw_case()
    raw["gate_edge_s"] = {"4x": 1e-9}
    with pytest.raises(model.ParamError, match="gate_edge_s.*1x"):
        model.load_params(write(tmp_path, raw))


# COMMAND LINE

def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)


def test_cli_point(tmp_path):
    path = write(tmp_path, quiet(raw_case()))
    done = run_cli(path, "--rl", 1000, "--amp", 3.0, "--width", "1x")
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith("#"):
            assert ".noise" in line
            continue
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    for name in ("model_pce_pct", "model_vcr_pct", "model_vout_v", "model_loss_gate_mw",
                 "model_loss_timing_mw", "model_loss_jitter_mw"):
        assert name in figures
    assert 70 < figures["model_pce_pct"] < 90     # control current dominates at 1 kohm


def test_cli_fails_on_missing_file(tmp_path):
    done = run_cli(tmp_path / "absent.json")
    assert done.returncode != 0
    assert "absent.json" in done.stderr
