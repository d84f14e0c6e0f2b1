import numpy as np
import pytest

from benchtools import ROOT, load, parse_figures
from benchtools import run_cli as run_script
from test_measure import PERIOD, RL, SHIFT, bench, cycle_of, per_cycle, write_ascii_raw

toggle = load("toggle")
SCRIPT = ROOT / "benches" / "toggle.py"
DOWN = 20       # cycle in which the width changes to 1X
UP = 40         # and back to 4X


def toggle_bench(skew=0.0, slow_cycles=0):
    vectors = bench(edges=60)
    t = vectors["time"]
    # each change comes just before a cycle's EMF edge, so that cycle is the first after it
    vectors["width"] = np.where((t > SHIFT + (DOWN - 0.3) * PERIOD)
                                & (t < SHIFT + (UP - 0.3) * PERIOD), 0.0, 1.0)
    # G3 lags G1 by skew, and input current is 50% higher for slow_cycles after each change
    vectors["g3a"] = np.interp(t - skew, t, vectors["g1a"])
    vectors["g3b"] = np.interp(t - skew, t, vectors["g1b"])
    boost = per_cycle(t, {**{DOWN + k: 1.5 for k in range(slow_cycles)},
                          **{UP + k: 1.5 for k in range(slow_cycles)}}, 1.0)
    vectors["iac1"] = vectors["iac1"] * boost
    vectors["iac2"] = vectors["iac2"] * boost
    return vectors


def test_settled_toggle():
    figures = toggle.toggle_figures(toggle_bench(), RL)
    assert figures["pce_4x_pct"] == pytest.approx(80, abs=0.01)
    assert figures["pce_1x_pct"] == pytest.approx(80, abs=0.01)
    assert figures["recovery_1x_cycles"] == 0
    assert figures["recovery_4x_cycles"] == 0
    assert figures["pulses_min"] == figures["pulses_max"] == 1
    assert figures["skew_ns"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("slow", [3, 6])
def test_recovery_counts_cycles(slow):
    figures = toggle.toggle_figures(toggle_bench(slow_cycles=slow), RL)
    # a cycle at 53% PCE pulls any 4-cycle average that holds it out of band
    assert figures["recovery_1x_cycles"] == slow
    assert figures["recovery_4x_cycles"] == slow


@pytest.mark.parametrize("skew", [0.5e-9, 2e-9])
def test_skew(skew):
    figures = toggle.toggle_figures(toggle_bench(skew=skew), RL)
    assert figures["skew_ns"] == pytest.approx(1e9 * skew, rel=0.02)


def test_width_changes_in_order():
    vectors = toggle_bench()
    vectors["width"] = 1 - vectors["width"]
    with pytest.raises(toggle.MeasureError, match="one change"):
        toggle.toggle_figures(vectors, RL)


def test_cli(tmp_path):
    path = tmp_path / "toggle.raw"
    write_ascii_raw(path, toggle_bench(slow_cycles=3))
    result = run_script(SCRIPT, path, "--rl", RL)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["recovery_4x_cycles"] == 3

    vectors = toggle_bench()
    del vectors["width"]
    write_ascii_raw(path, vectors)
    result = run_script(SCRIPT, path, "--rl", RL)
    assert result.returncode != 0
    assert "width" in result.stderr
