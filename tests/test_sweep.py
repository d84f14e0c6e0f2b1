import json
import sys

import pytest

from benchtools import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import sweep  # noqa: E402


def point_folder(root, name, post=None):
    folder = root / "part" / "spec" / "sweep" / name
    folder.mkdir(parents=True)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


LEVELLED = """pce_pct = 88.5
vcr_pct = 95.25
amp_err_pct = 0.2
vout_drift_pct = -0.05
reverse_pct = 1.3
ictl_ma = 0.7
loops_ok = 1
pulses_per_cycle_min = 1
pulses_per_cycle_max = 1
"""

UNLEVELLED = """measure: no steady-state figures: amplitude +3.5% off its target, 1% allowed
amp_err_pct = 3.5
vout_drift_pct = -2.1
"""


def test_point_conditions_and_figures(tmp_path):
    folder = point_folder(tmp_path, "slow_cold_rl_2000.0_sel_0.0_vdd_2.0", LEVELLED)
    point = sweep.read_point(folder)
    assert (point["corner"], point["rl_ohm"], point["width"], point["amplitude_v"]) == (
        "slow_cold", 2000.0, "1x", 2.0)
    assert point["figures"]["pce_pct"] == 88.5
    assert point["figures"]["vcr_pct"] == 95.25
    assert point["messages"] == []


def test_unlevelled_point_keeps_its_reason(tmp_path):
    point_folder(tmp_path, "tt_rl_100.0_sel_1.0_vdd_2.0", UNLEVELLED)
    point_folder(tmp_path, "tt_rl_200.0_sel_1.0_vdd_3.0", LEVELLED)
    point_folder(tmp_path, "tt_rl_500.0_sel_1.0_vdd_2.0")
    points = sweep.collect(tmp_path)
    text, notes = sweep.table(points)
    assert [p["rl_ohm"] for p in points] == [100.0, 200.0, 500.0]
    assert "| tt | 200 ohm | 4X | 3.0 | 88.50 | 95.25 | 1.30 | 0.700 | 1 | off rails, no drift | 0.20 | -0.050 |" in text
    assert len(notes) == 2
    assert "100 ohm" in notes[0] and "amplitude +3.5% off its target" in notes[0]
    assert "500 ohm" in notes[1] and "did not finish" in notes[1]


def test_model_gap_has_the_model_less_the_transistors(tmp_path, monkeypatch):
    grids = tmp_path / "model"
    grids.mkdir()
    (grids / "grid_tt.json").write_text(json.dumps({"points": [
        {"rl_ohm": 200, "width": "4x", "amplitude_v": 3.0, "pce_pct": 89.0, "vcr_pct": 96.0},
        {"rl_ohm": 200, "width": "1x", "amplitude_v": 3.0, "pce_pct": 70.0, "vcr_pct": 90.0}]}))
    monkeypatch.setattr(sweep, "GRIDS", grids)
    runs = tmp_path / "runs"
    point_folder(runs, "tt_rl_200.0_sel_1.0_vdd_3.0", LEVELLED)
    text, _ = sweep.table(sweep.collect(runs))
    assert "89.0 / 96.0 | +0.5 / +0.8 |" in text


@pytest.mark.parametrize("name", ["tt_rl_200.0_vdd_3.0", "notes"])
def test_foreign_folder_fails(tmp_path, name):
    point_folder(tmp_path, name, LEVELLED)
    with pytest.raises(sweep.SweepError):
        sweep.collect(tmp_path)


def test_no_points_fails(tmp_path, capsys):
    assert sweep.main(["--runs", str(tmp_path), "--json", str(tmp_path / "out.json")]) == 1
    assert "make sweep" in capsys.readouterr().err
