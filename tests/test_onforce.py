
import numpy as np
import pytest

from benchtools import ROOT, load, parse_figures
from benchtools import run_cli as run_script

onforce = load("onforce")
SCRIPT = ROOT / "benches" / "onforce.py"
MeasureError = onforce.MeasureError

FREQ = 13.56e6
PERIOD = 1 / FREQ
SHIFT = 0.1 * PERIOD      # first rising EMF crossing
EDGES = 16                # rising EMF crossings in a synthetic run
VOUT = 2.8
HONS = 0.05               # reference hold, V
TRACKING = -0.6           # hold difference while PON is high, V
HELD_EARLY = 0.5          # held difference in the first cycles, outside the window, V


# SYNTHETIC BENCH

def phase_in_cycle(t):
    phase = 2 * np.pi * FREQ * (t - SHIFT)
    return np.mod(phase, 2 * np.pi), np.floor(phase / (2 * np.pi)).astype(int)


def hold_pair(phase, cycle, start, stop, held):
    """PON high from phase start to stop of every cycle; the pair then holds `held`."""
    pon = np.where((phase > start) & (phase < stop), VOUT, 0.0)
    since_fall = np.where(phase >= stop, cycle, cycle - 1)
    difference = np.where(since_fall < 3, HELD_EARLY, held)
    difference = np.where(pon > 0, TRACKING, difference)
    return pon, HONS + difference, np.full_like(phase, HONS)


def bench(held_a=0.03, held_b=-0.01, force=0.1, edges=EDGES):
    stop = SHIFT + (edges - 0.5) * PERIOD
    t = np.arange(0.0, stop, PERIOD / 400)
    phase, cycle = phase_in_cycle(t)
    s = np.sin(phase)

    pona, honaa, honsa = hold_pair(phase, cycle, np.pi + 0.2, np.pi + 0.3, held_a)
    ponb, honab, honsb = hold_pair(phase, cycle, 0.2, 0.3, held_b)
    return {
        "time": t,
        "emf": s,
        "vac1": 1.5 * s,
        "vac2": -1.5 * s,
        "vout": np.full_like(t, VOUT),
        "g1a": np.clip(VOUT / 2 + 20 * (-s - np.sin(0.35)), 0, VOUT),
        "g1b": np.clip(VOUT / 2 + 20 * (s - np.sin(0.35)), 0, VOUT),
        "pona": pona, "honaa": honaa, "honsa": honsa,
        "ponb": ponb, "honab": honab, "honsb": honsb,
        "fona": np.full_like(t, force), "fonb": np.full_like(t, force),
        "ifona": np.full_like(t, 40e-9), "ifonb": np.full_like(t, -40e-9),
    }


def window_of(vectors, cycles=10):
    return onforce.window_edges(onforce.cycle_edges(vectors), cycles)


def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_folder(folder, held=None):
    held = held or {0: (-0.12, -0.10), 25: (-0.11, -0.09), 50: (-0.05, -0.04), 100: (0.03, 0.02)}
    for percent, (held_a, held_b) in held.items():
        vectors = bench(held_a, held_b, force=onforce.filter_level(percent))
        write_ascii_raw(folder / f"onforce_{percent}.raw", vectors)


def run_cli(*arguments):
    return run_script(SCRIPT, *arguments)


# HELD ON-ERROR

def test_held_readings_per_side():
    vectors = bench()
    window = window_of(vectors)
    side_a = onforce.held_readings(vectors, window, "g1a", "honaa", "honsa")
    side_b = onforce.held_readings(vectors, window, "g1b", "honab", "honsb")
    assert len(side_a) == len(side_b) == 10
    assert np.allclose(side_a, 0.03, atol=1e-12)
    assert np.allclose(side_b, -0.01, atol=1e-12)


def test_held_on_error_averages_both_sides():
    vectors = bench(held_a=0.03, held_b=-0.01)
    assert onforce.held_on_error(vectors, window_of(vectors)) == pytest.approx(0.01, abs=1e-12)

    vectors = bench(held_a=-0.2, held_b=-0.1)
    assert onforce.held_on_error(vectors, window_of(vectors)) == pytest.approx(-0.15, abs=1e-12)


def test_held_on_error_reads_after_the_window_closes():
    vectors = bench(held_a=0.03, held_b=0.03)
    window = window_of(vectors)
    assert onforce.held_on_error(vectors, window, delay=2e-9) == pytest.approx(0.03, abs=1e-12)

    # Read before PON falls, the tracking value shows through
    early = onforce.held_on_error(vectors, window, delay=-1.0e-9)
    assert early == pytest.approx(TRACKING, abs=1e-12)


def test_held_on_error_skips_cycles_before_the_window():
    vectors = bench()
    assert onforce.held_on_error(vectors, window_of(vectors, cycles=12)) == pytest.approx(
        0.01, abs=1e-12)
    mixed = onforce.held_on_error(vectors, window_of(vectors, cycles=13))
    assert mixed > 0.02


def test_held_on_error_needs_a_window_edge():
    vectors = bench()
    vectors["g1b"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="g1b never rises"):
        onforce.held_on_error(vectors, window_of(vectors))


def test_held_on_error_reads_after_a_runt_pon():
    # A turn-on set by the guard leaves PON below VOUT/2; the gate still times the reading.
    vectors = bench(held_a=0.03, held_b=0.03)
    vectors["pona"] = 0.3 * vectors["pona"]
    vectors["ponb"] = 0.3 * vectors["ponb"]
    assert onforce.held_on_error(vectors, window_of(vectors)) == pytest.approx(0.03, abs=1e-12)


@pytest.mark.parametrize("late, early, expected", [
    (-0.12, 0.03, 1),
    (0.12, 0.03, 0),
    (-0.12, -0.03, 0),
    (0.03, -0.12, 0),
    (0.0, 0.03, 0),
])
def test_sign_change(late, early, expected):
    assert onforce.sign_change(late, early) == expected


# FORCED CONTROL

def test_forcing_off_target():
    vectors = bench(force=0.1)
    window = window_of(vectors)
    onforce.check_forcing(vectors, window, 0.1)
    with pytest.raises(MeasureError, match="fona strays from 0.2 V"):
        onforce.check_forcing(vectors, window, 0.2)


def test_forcing_without_current():
    vectors = bench(force=0.1)
    vectors["ifonb"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError, match="ifonb carries no current"):
        onforce.check_forcing(vectors, window_of(vectors), 0.1)


# ONE LEVEL

def test_filter_level_runs_down_from_the_preset():
    assert onforce.filter_level(0) == pytest.approx(0.4)
    assert onforce.filter_level(25) == pytest.approx(0.3)
    assert onforce.filter_level(100) == pytest.approx(0.0)


def test_level_figures():
    figures, messages = onforce.level_figures(bench(held_a=0.03, held_b=-0.01, force=0.2), 50)
    assert messages == []
    assert figures["eon_mv_50"] == pytest.approx(10, abs=1e-9)
    assert figures["amp_v_50"] == pytest.approx(3.0, abs=1e-4)
    assert figures["pulses_max_50"] == figures["pulses_min_50"] == 1
    assert figures["vac_on_min_mv_50"] == pytest.approx(-1500 * np.sin(0.35), abs=5)


def test_level_figures_second_pulse():
    vectors = bench(force=0.0)
    phase, cycle = phase_in_cycle(vectors["time"])
    notch = (cycle == 12) & (np.abs(phase - 1.5 * np.pi) < 0.1)
    vectors["g1a"] = np.where(notch, 0.0, vectors["g1a"])
    figures, _ = onforce.level_figures(vectors, 100)
    assert figures["pulses_max_100"] == 2
    assert figures["pulses_min_100"] == 1


def test_level_figures_missing_vector():
    vectors = bench()
    del vectors["honsb"]
    with pytest.raises(MeasureError, match="honsb"):
        onforce.level_figures(vectors, 25)


# COMMAND LINE

def test_cli_figures(tmp_path):
    write_folder(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["eon_mv_0"] == pytest.approx(-110, abs=1e-6)
    assert figures["eon_mv_50"] == pytest.approx(-45, abs=1e-6)
    assert figures["eon_mv_100"] == pytest.approx(25, abs=1e-6)
    assert figures["eon_sign_change"] == 1
    for percent in onforce.LEVELS:
        assert figures[f"pulses_max_{percent}"] == figures[f"pulses_min_{percent}"] == 1
        assert f"vac_on_min_mv_{percent}" in figures


def test_cli_no_sign_change(tmp_path):
    write_folder(tmp_path, {0: (-0.12, -0.10), 25: (-0.1, -0.1), 50: (-0.1, -0.1),
                            100: (-0.03, -0.02)})
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["eon_sign_change"] == 0


def test_cli_missing_raw(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "onforce_50.raw").unlink()
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "onforce_50.raw" in result.stderr and "cannot read" in result.stderr
    assert result.stdout == ""


def test_cli_garbled_raw(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "onforce_100.raw"
    text = path.read_text()
    path.write_text(text.replace("\t2.800000000000000e+00", "\t2.8OOe+00", 1))
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "onforce_100.raw" in result.stderr and "bad number" in result.stderr

    path.write_text(text[: len(text) // 2])
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
