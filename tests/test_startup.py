import csv
import re

import numpy as np
import pytest

from benchtools import ROOT, load, parse_figures

startup = load("startup")
SCRIPT = ROOT / "benches" / "startup.py"

FREQ = 13.56e6
PERIOD = 1 / FREQ
STEP = PERIOD / 400
FINAL = 1.8               # VOUT of the synthetic run from 0 V
TAU = 0.5e-6
T90 = TAU * np.log(10)
EMF = 0.6                 # held EMF amplitude
SWING = 1.0               # each terminal, so |vac1 - vac2| peaks at 2 V
ONSET = np.arcsin(0.3) / (2 * np.pi * FREQ)   # gate crossing after the cycle's start
RL = 1000.0
ICTL = 0.4e-3             # control current of the synthetic reference, A
CALRDY_CYCLE = 10         # CALRDY and READY rise at the start of these cycles
READY_CYCLE = 12


# SYNTHETIC RUNS
# The EMF rises through zero at every multiple of the period, from the second one on,
# so the run's cycle k starts at k periods.

def cycle_of(t):
    return np.floor(t / PERIOD).astype(int)


def in_cycles(t, cycles):
    return np.isin(cycle_of(t), list(cycles))


def carrier(t):
    return np.sin(2 * np.pi * FREQ * t)


def gate(t, vout, sign, active):
    # Crosses VOUT/2 exactly where sign * emf rises through 0.3 of its amplitude
    return vout * np.clip(0.5 + 10 * (sign * carrier(t) - 0.3), 0, 1) * active


def value(shape, t):
    return np.broadcast_to(shape(t) if callable(shape) else shape, t.shape).astype(float)


def run(cycles, vout, active_a, active_b, emf=EMF):
    t = np.arange(0, (cycles + 1.5) * PERIOD, STEP)
    s = carrier(t)
    vout = value(vout, t)
    return {
        "time": t,
        "emf": value(emf, t) * s,
        "vac1": SWING * s,
        "vac2": -SWING * s,
        "vout": vout,
        "vctl": vout.copy(),
        "g1a": gate(t, vout, -1, value(active_a, t)),
        "g1b": gate(t, vout, 1, value(active_b, t)),
        "ictl": np.full_like(t, ICTL),
        "vdd": np.full_like(t, 2 * SWING),
        "rl": np.full_like(t, RL),
        "tjoin": np.zeros_like(t),
        "tstop": np.full_like(t, t[-1]),
        "ready": vout * (cycle_of(t) >= READY_CYCLE),
        "calrdy": vout * (cycle_of(t) >= CALRDY_CYCLE),
        # Start switches close on their own terminal's low half cycle until READY rises
        "gsa": vout * np.clip(-s, 0, 1) * (cycle_of(t) < READY_CYCLE),
        "gsb": vout * np.clip(s, 0, 1) * (cycle_of(t) < READY_CYCLE),
        "isa": np.zeros_like(t),
        "isb": np.zeros_like(t),
    }


def aiming_at(vectors, vdd):
    """The run as written by a deck whose target amplitude is vdd."""
    return {**vectors, "vdd": np.full_like(vectors["time"], vdd)}


def rising(t):
    return FINAL * (1 - np.exp(-t / TAU))


def start_run(cycles=80, active_a=True, active_b=True):
    return run(cycles, rising, active_a, active_b)


def levelled_run(cycles=30, vout=FINAL, active_a=True, active_b=True):
    # The amplitude loop moves the EMF in the first cycles and holds it afterwards
    return run(cycles, vout, active_a, active_b,
               emf=lambda t: np.where(cycle_of(t) < 5, 0.8, EMF))


# T90

def test_first_reach_interpolates():
    t = np.linspace(0, 1, 11)
    assert startup.first_reach(t, 2 * t, 0.5) == pytest.approx(0.25, abs=1e-12)
    assert startup.first_reach(t, 2 * t, 0.0) == 0.0
    assert startup.first_reach(t, 2 * t, 2.5) is None


@pytest.mark.parametrize("corners, expected", [
    ([0, 0.5, 0.6, 0.65, 1], 0.45),      # slow rise first, fast one later
    ([0, 0.05, 0.3, 0.8, 1], 0.045),     # fast rise first, slow one later
])
def test_first_reach_takes_first_of_two(corners, expected):
    t = np.linspace(0, 1, 2001)
    y = np.interp(t, corners, [0, 1, 0, 1, 1])
    assert startup.first_reach(t, y, 0.9) == pytest.approx(expected, abs=1e-9)


def test_t90_known():
    figures, notes = startup.startup_figures(start_run(), FINAL)
    assert notes == []
    assert figures["t90_us"] == pytest.approx(1e6 * T90, abs=1e-4)
    assert figures["final_vout_ratio"] == pytest.approx(1, abs=1e-4)
    assert figures["pulses_per_cycle_min"] == figures["pulses_per_cycle_max"] == 1


@pytest.mark.parametrize("scale", [1.015, 0.985])
def test_t90_against_levelled_vout(scale):
    figures, notes = startup.startup_figures(start_run(), scale * FINAL)
    assert notes == []
    expected = -TAU * np.log(1 - 0.9 * scale)
    assert figures["t90_us"] == pytest.approx(1e6 * expected, abs=1e-4)
    assert figures["final_vout_ratio"] == pytest.approx(1 / scale, abs=1e-4)


# SETTLED CHECK

@pytest.mark.parametrize("ratio, printed", [
    (0.975, False), (0.985, True), (1.015, True), (1.025, False)])
def test_final_vout_band(ratio, printed):
    figures, notes = startup.startup_figures(start_run(), FINAL / ratio)
    assert figures["final_vout_ratio"] == pytest.approx(ratio, abs=1e-4)
    assert ("t90_us" in figures) == printed
    if not printed:
        assert any("not within 2%" in note for note in notes)
        assert any("first reaches 90%" in note for note in notes)


def test_passive_only_prints_no_t90():
    figures, notes = startup.startup_figures(start_run(active_a=False, active_b=False), FINAL)
    assert "t90_us" not in figures
    assert "vctl_first_pulse_v" not in figures
    assert figures["pulses_per_cycle_min"] == figures["pulses_per_cycle_max"] == 0
    assert figures["final_vout_ratio"] == pytest.approx(1, abs=1e-4)
    assert any("0 to 0 gate pulses" in note for note in notes)
    assert any(f"at {1e6 * T90:.4g} us" in note for note in notes)


def test_passive_with_early_coupling_prints_no_t90():
    # Gates cross VOUT/2 in the first cycles only, as VAC couples into unpowered drivers
    early = lambda t: in_cycles(t, range(-1, 5))
    figures, notes = startup.startup_figures(start_run(active_a=early, active_b=early), FINAL)
    assert "t90_us" not in figures
    assert "vctl_first_pulse_v" not in figures
    assert figures["pulses_per_cycle_max"] == 0


def test_never_reaching_target():
    vectors = start_run()
    figures, notes = startup.startup_figures(vectors, FINAL / 0.85)
    assert "t90_us" not in figures
    assert any("never reaches 90%" in note for note in notes)


@pytest.mark.parametrize("side", ["a", "b"])
def test_extra_pulse_on_either_side(side):
    vectors = start_run()
    t = vectors["time"]
    double = vectors["vout"] * np.clip(0.5 + 10 * (np.abs(carrier(t)) - 0.3), 0, 1)
    extra = in_cycles(t, [70])
    vectors[f"g1{side}"] = np.where(extra, double, vectors[f"g1{side}"])
    figures, notes = startup.startup_figures(vectors, FINAL)
    assert figures["pulses_per_cycle_min"] == 1
    assert figures["pulses_per_cycle_max"] == 2
    assert "t90_us" not in figures
    assert any("1 to 2 gate pulses" in note for note in notes)


@pytest.mark.parametrize("side", ["a", "b"])
def test_missing_pulse_on_either_side(side):
    skip = lambda t: ~in_cycles(t, [75])
    vectors = start_run(**{f"active_{side}": skip})
    figures, notes = startup.startup_figures(vectors, FINAL)
    assert figures["pulses_per_cycle_min"] == 0
    assert figures["pulses_per_cycle_max"] == 1
    assert "t90_us" not in figures


def test_pulse_outside_window_is_ignored():
    skip = lambda t: ~in_cycles(t, [55])
    figures, notes = startup.startup_figures(start_run(active_b=skip), FINAL)
    assert figures["pulses_per_cycle_min"] == 1
    assert "t90_us" in figures


# FIRST PULSE

@pytest.mark.parametrize("first, delay", [("a", np.pi), ("b", 0.0)])
def test_first_pulse_either_side(first, delay):
    other = "b" if first == "a" else "a"
    active = {f"active_{first}": lambda t: cycle_of(t) >= 10,
              f"active_{other}": lambda t: cycle_of(t) >= 11}
    figures, _ = startup.startup_figures(start_run(**active), FINAL)
    expected = 10 * PERIOD + delay / (2 * np.pi * FREQ) + ONSET
    assert figures["vctl_first_pulse_v"] == pytest.approx(rising(expected), abs=1e-4)


def test_first_pulse_skips_coupling_before_quiet_cycles():
    # Coupling in the first cycles, a short burst, then switching to the end
    active = lambda t: in_cycles(t, [-1, 0, 1, 2, 3, 4, 10, 11, 12]) | (cycle_of(t) >= 20)
    vectors = start_run(active_a=active, active_b=active)
    expected = 20 * PERIOD + ONSET
    assert startup.first_pulse(vectors) == pytest.approx(expected, abs=1e-12)


def test_first_pulse_without_quiet_cycle():
    vectors = start_run()
    assert startup.first_pulse(vectors) == pytest.approx(ONSET, abs=1e-11)


# LEVELLED RUN

def test_levelled_figures():
    vectors = levelled_run()
    vectors["vout"] = FINAL + 0.02 * carrier(2 * vectors["time"])
    figures, problems = startup.levelled_figures(vectors)
    assert problems == []
    assert figures["levelled_vout_v"] == pytest.approx(FINAL, abs=1e-5)
    assert figures["levelled_amp_v"] == pytest.approx(2 * SWING, abs=1e-4)
    assert figures["levelled_emf_v"] == pytest.approx(EMF, abs=1e-12)
    assert figures["levelled_pulses_min"] == figures["levelled_pulses_max"] == 1


@pytest.mark.parametrize("target, blocked", [(2 * SWING * 1.009, False), (2 * SWING * 0.991, False),
                                             (2 * SWING * 1.02, True), (2 * SWING * 0.98, True)])
def test_levelled_amplitude_off_blocks_t90(target, blocked):
    figures, problems = startup.levelled_figures(aiming_at(levelled_run(), target))
    assert figures["levelled_amp_err_pct"] == pytest.approx(100 * (2 * SWING - target) / target,
                                                            abs=0.01)
    assert bool(problems) == blocked
    if blocked:
        assert "amplitude" in problems[0]
        figures, notes = startup.startup_figures(start_run(), FINAL, problems)
        assert "t90_us" not in figures


def test_levelled_gap_before_window_is_ignored():
    skip = lambda t: ~in_cycles(t, [3])
    figures, problems = startup.levelled_figures(levelled_run(active_a=skip))
    assert problems == []


@pytest.mark.parametrize("side", ["a", "b"])
def test_levelled_without_pulses_blocks_t90(side):
    skip = lambda t: ~in_cycles(t, [25])
    figures, problems = startup.levelled_figures(levelled_run(**{f"active_{side}": skip}))
    assert figures["levelled_pulses_min"] == 0
    assert figures["levelled_pulses_max"] == 1
    assert len(problems) == 1 and "levelled run" in problems[0]

    figures, notes = startup.startup_figures(start_run(), FINAL, problems)
    assert "t90_us" not in figures
    assert any("levelled run" in note for note in notes)


def test_levelled_emf_must_be_held():
    late = lambda t: np.where(cycle_of(t) < 25, 0.8, EMF)
    vectors = run(30, FINAL, True, True, emf=late)
    with pytest.raises(startup.MeasureError, match="not a fixed sinusoid"):
        startup.levelled_figures(vectors)


@pytest.mark.parametrize("expected", [EMF, EMF * (1 + 5e-5)])
def test_start_emf_matches(expected):
    startup.check_emf(start_run(cycles=30), expected)


@pytest.mark.parametrize("expected", [2 * EMF, EMF / 2, -EMF, EMF * 1.001])
def test_start_emf_differs(expected):
    with pytest.raises(startup.MeasureError, match="was set"):
        startup.check_emf(start_run(cycles=30), expected)


def test_levelled_vout_not_positive():
    with pytest.raises(startup.MeasureError, match="mean VOUT over the window is 0 V"):
        startup.levelled_figures(levelled_run(vout=0.0))


# REFERENCE STEADY STATE
# The window of levelled_run(30) runs from cycle 11 to 31, and the drift compares the mean
# of its first two cycles with that of its last two, 18 cycles later.

WINDOW_MIDDLE = 21 * PERIOD
DRIFT_SPAN = 18 * PERIOD


def sloped(slope, centre=FINAL):
    return lambda t: centre + slope * (t - WINDOW_MIDDLE)


@pytest.mark.parametrize("slope", [-0.1e6, 0.1e6])
def test_reference_moving_100mv_per_us_gives_no_t90(slope):
    figures, problems = startup.levelled_figures(levelled_run(vout=sloped(slope)))
    assert figures["levelled_vout_v"] == pytest.approx(FINAL, abs=1e-6)
    assert figures["levelled_drift_pct"] == pytest.approx(100 * slope * DRIFT_SPAN / FINAL,
                                                          rel=1e-3)
    assert len(problems) == 1 and "drifts" in problems[0]
    figures, notes = startup.startup_figures(start_run(), FINAL, problems)
    assert "t90_us" not in figures
    assert any("no t90_us" in note and "drifts" in note for note in notes)


@pytest.mark.parametrize("drift, blocked", [(0.4, False), (-0.4, False), (0.6, True), (-0.6, True)])
def test_reference_drift_limit(drift, blocked):
    slope = drift / 100 * FINAL / DRIFT_SPAN
    figures, problems = startup.levelled_figures(levelled_run(vout=sloped(slope)))
    assert figures["levelled_drift_pct"] == pytest.approx(drift, rel=1e-3)
    assert bool(problems) == blocked


@pytest.mark.parametrize("join, blocked", [(10.9, False), (11.1, True)])
def test_reference_needs_whole_capacitor(join, blocked):
    vectors = levelled_run()
    vectors["tjoin"] = np.full_like(vectors["time"], join * PERIOD)
    figures, problems = startup.levelled_figures(vectors)
    assert bool(problems) == blocked
    if blocked:
        assert "joins VOUT" in problems[0]


def test_reference_power_balance():
    figures, problems = startup.levelled_figures(levelled_run())
    assert problems == []
    assert figures["levelled_load_mw"] == pytest.approx(1e3 * (FINAL ** 2 / RL + FINAL * ICTL),
                                                        rel=1e-6)
    assert figures["levelled_available_mw"] == pytest.approx(1e3 * EMF ** 2 / (8 * 8.52),
                                                             rel=1e-9)


def test_reference_taking_more_than_the_coil_gives():
    vectors = levelled_run()
    vectors["rl"] = np.full_like(vectors["time"], 100.0)
    figures, problems = startup.levelled_figures(vectors)
    assert figures["levelled_load_mw"] == pytest.approx(1e3 * (FINAL ** 2 / 100 + FINAL * ICTL),
                                                        rel=1e-6)
    assert len(problems) == 1 and "more than" in problems[0]


@pytest.mark.parametrize("name", ["rl", "tjoin", "vdd"])
def test_reference_flag_must_be_constant(name):
    vectors = levelled_run()
    vectors[name] = vectors[name] + vectors["time"]
    with pytest.raises(startup.MeasureError, match="not a finite constant"):
        startup.levelled_figures(vectors)


# RUN FROM 0 V

def test_t90_margin():
    figures, notes = startup.startup_figures(start_run(), FINAL)
    assert figures["t90_margin_us"] == pytest.approx(20 - 1e6 * T90, abs=1e-4)


def test_final_amplitude():
    figures, _ = startup.startup_figures(start_run(), FINAL)
    assert figures["final_amp_v"] == pytest.approx(2 * SWING, rel=1e-4)

    vectors = start_run()
    late = cycle_of(vectors["time"]) >= 60
    vectors["vac2"] = np.where(late, -0.6 * SWING * carrier(vectors["time"]), vectors["vac2"])
    figures, _ = startup.startup_figures(vectors, FINAL)
    assert figures["final_amp_v"] == pytest.approx(1.6 * SWING, rel=1e-4)


# RELEASE

def high_in(intervals):
    """High between pairs of cycle numbers, at the synthetic run's VOUT."""
    def level(t):
        cycle = t / PERIOD
        on = np.zeros_like(t, dtype=bool)
        for start, stop in intervals:
            on |= (cycle >= start) & (cycle < stop)
        return rising(t) * on
    return level


def with_logic(vectors, ready, calrdy):
    vectors = dict(vectors)
    vectors["ready"] = ready(vectors["time"])
    vectors["calrdy"] = calrdy(vectors["time"])
    return vectors


def test_release_falls_counted_after_first_rise():
    # CALRDY's early crossing sits below 1 V of VCTL; READY's first fall precedes the release
    vectors = with_logic(start_run(),
                         high_in([(1, 2), (25, 40), (45, 90)]),
                         high_in([(2, 3), (20, 30), (35, 50)]))
    assert rising(3 * PERIOD) < startup.RELEASE_VCTL < rising(20 * PERIOD)
    figures, notes = startup.release_figures(vectors)
    assert notes == []
    assert figures["release_us"] == pytest.approx(1e6 * 20 * PERIOD, abs=1e6 * STEP)
    assert figures["calrdy_falls"] == 2
    assert figures["ready_falls"] == 1
    assert figures["release_falls"] == 3


def test_release_without_falls():
    figures, notes = startup.release_figures(start_run())
    assert figures["release_us"] == pytest.approx(1e6 * CALRDY_CYCLE * PERIOD, abs=1e6 * STEP)
    assert figures["release_falls"] == figures["ready_falls"] == figures["calrdy_falls"] == 0


def test_no_release_gives_no_count():
    vectors = with_logic(start_run(), high_in([(25, 40)]), high_in([(2, 3)]))
    figures, notes = startup.release_figures(vectors)
    assert figures == {}
    assert any("CALRDY never rises" in note for note in notes)


# START SWITCHES

def test_cycle_starts_include_run_start():
    edges = startup.cycle_starts(start_run(cycles=5))
    assert edges == pytest.approx(PERIOD * np.arange(7), abs=1e-12)


def test_cycle_starts_from_first_stored_point():
    # ngspice stores its first point a few ps after the EMF's zero at 0 s
    vectors = start_run(cycles=5)
    vectors["time"][0] = 5e-12
    edges = startup.cycle_starts(vectors)
    assert edges[0] == 5e-12
    assert edges[1:] == pytest.approx(PERIOD * np.arange(1, 7), abs=1e-12)


def test_cycle_starts_skip_a_partial_first_cycle():
    vectors = start_run(cycles=5)
    vectors["emf"] = EMF * np.sin(2 * np.pi * FREQ * vectors["time"] - 1.0)
    edges = startup.cycle_starts(vectors)
    assert edges[0] == pytest.approx(1.0 / (2 * np.pi * FREQ), abs=1e-12)


TRIANGLE = [-1, 1, 1, 1, 1, -1]      # terminal at sixths of a cycle, above 0 for 2/3 of it


def triangle_run(current_at_sample):
    t = np.arange(0, 6 * 4 + 1) * PERIOD / 6
    terminal = np.array(TRIANGLE * 4 + [-1], dtype=float)
    return t, np.asarray(current_at_sample(terminal), dtype=float), terminal


def test_backward_charge_splits_at_zero_crossings():
    t, current, terminal = triangle_run(lambda v: np.full_like(v, 2e-3))
    charge = startup.backward_charge(t, current, terminal, PERIOD * np.arange(5))
    assert charge == pytest.approx(np.full(4, 2e-3 * 2 * PERIOD / 3), rel=1e-9)


def test_backward_charge_takes_the_terminal_sign():
    # Current only where the terminal is below VSS, so most of it is forward
    t, current, terminal = triangle_run(lambda v: np.where(v < 0, -3e-3, 0.0))
    charge = startup.backward_charge(t, current, terminal, PERIOD * np.arange(5))
    assert charge == pytest.approx(np.full(4, 3e-3 * PERIOD / 24), rel=1e-9)


def switch_run():
    vectors = start_run(cycles=30)
    t = vectors["time"]
    vectors["vac2"] = -0.8 * SWING * carrier(t)
    vectors["gsa"] = (1 + 0.01 * cycle_of(t)) * np.clip(-carrier(t), 0, 1)
    vectors["gsb"] = (2 - 0.01 * cycle_of(t)) * np.clip(carrier(t), 0, 1)
    vectors["isa"] = np.full_like(t, 1e-3)
    vectors["isb"] = np.full_like(t, -3e-3)
    return vectors


def test_start_switch_cycles():
    table = startup.start_switch_cycles(switch_run())
    assert len(table["cycle"]) == 31
    start = PERIOD * np.arange(31)
    assert table["start_us"] == pytest.approx(1e6 * start, abs=1e-6)
    assert table["gate_peak_a_v"] == pytest.approx(1 + 0.01 * np.arange(31), rel=1e-9)
    assert table["gate_peak_b_v"] == pytest.approx(2 - 0.01 * np.arange(31), rel=1e-9)
    assert table["vac_min_a_v"] == pytest.approx(np.full(31, -SWING), rel=1e-6)
    assert table["vac_min_b_v"] == pytest.approx(np.full(31, -0.8 * SWING), rel=1e-6)
    assert table["backward_a_pc"] == pytest.approx(np.full(31, 1e12 * 1e-3 * PERIOD / 2), rel=1e-4)
    assert table["backward_b_pc"] == pytest.approx(np.full(31, 1e12 * 3e-3 * PERIOD / 2), rel=1e-4)


def summary_table(swap):
    table = {
        "cycle": np.arange(4),
        "start_us": np.array([0.5, 1.0, 1.5, 2.0]),
        "gate_peak_a_v": np.array([1.5, 1.4, 0.2, 0.3]),
        "gate_peak_b_v": np.array([1.6, 1.3, 0.4, 0.1]),
        "vac_min_a_v": np.array([-0.8, -0.7, -0.3, -0.2]),
        "vac_min_b_v": np.array([-0.9, -0.6, -0.1, -0.4]),
        "backward_a_pc": np.array([9.0, 1.0, 3.0, 2.0]),
        "backward_b_pc": np.array([8.0, 2.0, 1.0, 5.0]),
    }
    if swap:
        for name in ("gate_peak", "vac_min", "backward"):
            unit = "pc" if name == "backward" else "v"
            a, b = f"{name}_a_{unit}", f"{name}_b_{unit}"
            table[a], table[b] = table[b], table[a]
    return table


@pytest.mark.parametrize("swap", [False, True])
def test_start_switch_summary_picks_worst_side(swap):
    # The largest backward charge of all, 9 pC, falls in the first microsecond
    figures = startup.start_switch_summary(summary_table(swap))
    assert figures == pytest.approx({
        "start_backward_max_pc": 5.0,
        "start_backward_max_us": 2.0,
        "start_gate_peak_last_v": 0.3,
        "start_vac_min_last_v": -0.4,
    })


def test_start_switch_summary_needs_late_cycles():
    table = summary_table(False)
    table["start_us"] = table["start_us"] / 10
    with pytest.raises(startup.MeasureError, match="no whole cycle"):
        startup.start_switch_summary(table)


def test_cycle_table_file(tmp_path):
    table = startup.start_switch_cycles(switch_run())
    path = tmp_path / "cycles.csv"
    startup.write_cycle_table(path, table)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert tuple(rows[0]) == startup.TABLE_COLUMNS
    assert len(rows) == 31
    assert int(rows[5]["cycle"]) == 5
    for name in startup.TABLE_COLUMNS[1:]:
        assert float(rows[5][name]) == pytest.approx(table[name][5], rel=1e-5)


# PLATEAU

PLATEAU = 1.65


def plateau_run(vout=PLATEAU, active=False):
    vectors = run(30, vout, active, active)
    t = vectors["time"]
    vectors["ihold"] = 40e-6 + 20e-6 * carrier(t)
    return vectors


def test_plateau_figures():
    figures, notes = startup.plateau_figures(plateau_run())
    assert notes == []
    assert figures["plateau_vout_v"] == pytest.approx(PLATEAU, rel=1e-9)
    assert figures["plateau_hold_ua"] == pytest.approx(40, rel=1e-4)
    assert figures["plateau_hold_peak_ua"] == pytest.approx(60, rel=1e-4)
    assert figures["plateau_pulses_max"] == 0
    assert figures["plateau_amp_v"] == pytest.approx(2 * SWING, rel=1e-4)


@pytest.mark.parametrize("slope", [0.02e6, -0.02e6])
def test_plateau_still_moving(slope):
    figures, notes = startup.plateau_figures(plateau_run(vout=sloped(slope, PLATEAU)))
    assert "plateau_vout_v" not in figures
    assert figures["plateau_drift_pct"] == pytest.approx(100 * slope * DRIFT_SPAN / PLATEAU,
                                                         rel=1e-3)
    assert any("drifts" in note for note in notes)


def test_plateau_with_pulses():
    figures, notes = startup.plateau_figures(plateau_run(active=True))
    assert "plateau_vout_v" not in figures
    assert figures["plateau_pulses_max"] == 1
    assert any("still pulse" in note for note in notes)


# DIP
# The dip starts half way through cycle 30, so the reference window is cycles 10 to 30.

DIP_START = 30.5 * PERIOD
DIP_LENGTH = 2e-6
DIP_LEVEL = 1.9
DIP_DROP = 0.2
DIP_STEP = PERIOD / 100


def dip_run(tau=2e-6, cut=0.15, depth=0.15, stop=None, reference_slope=0.0):
    restore = DIP_START + DIP_LENGTH
    stop = restore + 11.6e-6 if stop is None else stop
    t = np.arange(0, stop + DIP_STEP / 2, DIP_STEP)
    s = carrier(t)
    inside = (t >= DIP_START) & (t < restore)
    vout = np.where(t < DIP_START, DIP_LEVEL + reference_slope * (t - DIP_START / 2),
                    np.where(inside, DIP_LEVEL - DIP_DROP * (t - DIP_START) / DIP_LENGTH,
                             DIP_LEVEL - DIP_DROP * np.exp(-(t - restore) / tau)))
    falls = lambda intervals: ~np.any([(t >= restore + a) & (t < restore + b)
                                       for a, b in intervals], axis=0)
    return {
        "time": t,
        "emf": EMF * (1 - cut * inside) * s,
        "vac1": SWING * s,
        "vac2": -SWING * s,
        "vout": vout,
        "vctl": vout.copy(),
        "g1a": gate(t, vout, -1, 1),
        "g1b": gate(t, vout, 1, 1),
        "ictl": np.full_like(t, ICTL),
        "vdd": np.full_like(t, 2 * SWING),
        "rl": np.full_like(t, RL),
        "tjoin": np.zeros_like(t),
        "tstop": np.full_like(t, t[-1]),
        "ready": vout * falls([(-0.5e-6, 0.3e-6)]),
        "calrdy": vout * falls([(-1e-6, -0.8e-6), (0.1e-6, 0.5e-6)]),
        "tdip": np.full_like(t, DIP_START),
        "tcut": np.full_like(t, DIP_LENGTH),
        "depth": np.full_like(t, depth),
    }


def test_dip_recovers():
    figures, notes = startup.dip_figures(dip_run())
    assert notes == []
    assert figures["levelled_vout_v"] == pytest.approx(DIP_LEVEL, rel=1e-9)
    assert figures["levelled_drift_pct"] == pytest.approx(0, abs=1e-9)
    # Per-cycle mean VOUT enters the 1% band tau ln(0.2 / 0.019) after the restore
    entry = 1e6 * 2e-6 * np.log(DIP_DROP / (0.01 * DIP_LEVEL))
    assert entry - 1e6 * PERIOD < figures["dip_recovery_us"] < entry + 2e6 * PERIOD
    assert figures["dip_back"] == 1
    assert figures["dip_vout_min_v"] == pytest.approx(DIP_LEVEL - DIP_DROP, abs=1e-3)
    assert figures["dip_ready_falls"] == 1
    assert figures["dip_calrdy_falls"] == 2
    assert figures["dip_falls"] == 3


def test_dip_slow_recovery_is_not_back():
    figures, notes = startup.dip_figures(dip_run(tau=5e-6))
    assert figures["dip_recovery_us"] > 10
    assert figures["dip_back"] == 0


def test_dip_needs_steady_reference():
    figures, notes = startup.dip_figures(dip_run(reference_slope=0.1e6))
    assert "dip_back" not in figures
    assert any("no dip_back" in note and "drifts" in note for note in notes)


@pytest.mark.parametrize("cut, depth", [(0.3, 0.15), (0.15, 0.3), (0.0, 0.15)])
def test_dip_emf_must_match_its_setting(cut, depth):
    with pytest.raises(startup.MeasureError, match="were set"):
        startup.dip_figures(dip_run(cut=cut, depth=depth))


def test_dip_run_too_short():
    stop = DIP_START + DIP_LENGTH + 9e-6
    with pytest.raises(startup.MeasureError, match="after the restore"):
        startup.dip_figures(dip_run(stop=stop))


# BAD INPUT

def test_too_few_cycles():
    with pytest.raises(startup.MeasureError, match="21 needed"):
        startup.startup_figures(start_run(cycles=15), FINAL)
    with pytest.raises(startup.MeasureError, match="21 needed"):
        startup.levelled_figures(levelled_run(cycles=19))


def test_read_run(tmp_path):
    vectors = start_run(cycles=30)
    write_ascii_raw(tmp_path / "start.raw", vectors)
    assert len(startup.read_run(tmp_path, "start")["time"]) == len(vectors["time"])

    broken = dict(vectors, tstop=1.01 * vectors["tstop"])
    write_ascii_raw(tmp_path / "start.raw", broken)
    with pytest.raises(startup.MeasureError, match="before"):
        startup.read_run(tmp_path, "start")

    broken = dict(vectors)
    del broken["g1b"]
    write_ascii_raw(tmp_path / "start.raw", broken)
    with pytest.raises(startup.MeasureError, match="g1b"):
        startup.read_run(tmp_path, "start")

    broken = dict(vectors, vout=vectors["vout"].copy())
    broken["vout"][500] = np.nan
    write_ascii_raw(tmp_path / "start.raw", broken)
    with pytest.raises(startup.MeasureError, match="NaN"):
        startup.read_run(tmp_path, "start")

    broken = dict(vectors, tstop=vectors["tstop"] + vectors["time"])
    write_ascii_raw(tmp_path / "start.raw", broken)
    with pytest.raises(startup.MeasureError, match="tstop is not a finite constant"):
        startup.read_run(tmp_path, "start")


# WHOLE POST SCRIPT ON WRITTEN RUN FILES

def write_ascii_raw(path, vectors):
    names = ["time", *(name for name in vectors if name != "time")]
    columns = [vectors[name] for name in names]
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(tmp_path):
    write_ascii_raw(tmp_path / "levelled.raw", levelled_run(cycles=27))
    write_ascii_raw(tmp_path / "start.raw", start_run(cycles=80))
    return tmp_path


def test_bench_prints_figures(folder, capsys):
    assert startup.main([str(folder)]) == 0
    captured = capsys.readouterr()
    figures = parse_figures(captured.out)
    assert figures["t90_us"] == pytest.approx(1e6 * T90, abs=1e-4)
    assert figures["levelled_vout_v"] == pytest.approx(FINAL, abs=1e-6)
    assert figures["levelled_emf_v"] == pytest.approx(EMF, abs=1e-9)
    assert figures["final_vout_ratio"] == pytest.approx(1, abs=1e-4)
    assert figures["vctl_first_pulse_v"] == pytest.approx(rising(ONSET), abs=1e-4)
    assert "no t90_us" not in captured.err


def deck_param(deck, name):
    match = re.search(rf"^\.param {name} = (.*)$", deck, re.MULTILINE)
    assert match, f"no .param {name}"
    return match.group(1)


def test_deck_lengths_hold_what_the_script_needs():
    deck = (ROOT / "benches" / "include" / "startup.sp").read_text()
    assert deck_param(deck, "tref") == "{tstop}"
    assert deck_param(deck, "tcut") == "2u"
    assert deck_param(deck, "tpre") == "12u"
    assert deck_param(deck, "tdip") == "{runmode == 2 ? tref + tpre : 1}"
    assert deck_param(deck, "trun") == "{runmode == 2 ? tref + tpre + tcut + 11.6u : tref}"
    assert deck_param(deck, "tsecond") == "{runmode == 1 ? 40u : 28u}"
    assert ".tran 0.5n {trun} uic" in deck
    assert "  tran 0.5n $&tsecond uic" in deck
    # The run from 0 V outlasts the 20 us limit, and the dip run holds the recovery time
    # and a window after it.
    assert 28 > startup.LIMIT_US
    assert 11.6 >= startup.DIP_RECOVERY_US + 1e6 * startup.CYCLES / FREQ


def test_decks_name_their_mode():
    for name, mode in (("startup", 0), ("plateau", 1), ("dip", 2)):
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        assert f".param runmode = {mode}\n" in deck
        assert ".include $ROOT/benches/include/startup.sp" in deck


def test_fixture_constants_match_the_deck():
    tank = (ROOT / "benches" / "include" / "tank.sp").read_text()
    assert f"Rcoil e2 t1 {startup.RCOIL:g}" in tank
    deck = (ROOT / "benches" / "include" / "startup.sp").read_text()
    assert deck_param(deck, "rl") == "1k"
    assert deck_param(deck, "depth") == "0.15"


@pytest.mark.parametrize("name, damage, message", [
    ("levelled.raw", "missing", "cannot read raw file"),
    ("start.raw", "missing", "cannot read raw file"),
    ("start.raw", "garbled", "truncated"),
    ("levelled.raw", "garbled", "truncated"),
])
def test_bench_fails_on_bad_run_file(folder, capsys, name, damage, message):
    path = folder / name
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:2000])
    assert startup.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_bench_fails_on_other_emf(folder, capsys):
    write_ascii_raw(folder / "start.raw", run(80, rising, True, True, emf=0.7))
    assert startup.main([str(folder)]) == 1
    assert "0.6 V was set" in capsys.readouterr().err


def test_bench_fails_on_short_run(folder, capsys):
    vectors = start_run(cycles=80)
    write_ascii_raw(folder / "start.raw", dict(vectors, tstop=1.25 * vectors["tstop"]))
    assert startup.main([str(folder)]) == 1
    assert "before" in capsys.readouterr().err


def test_bench_writes_cycle_table(folder, capsys):
    assert startup.main([str(folder)]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures["t90_margin_us"] == pytest.approx(20 - 1e6 * T90, abs=1e-4)
    assert figures["final_amp_v"] == pytest.approx(2 * SWING, rel=1e-4)
    assert figures["release_us"] == pytest.approx(1e6 * CALRDY_CYCLE * PERIOD, abs=1e6 * STEP)
    assert figures["release_falls"] == figures["ready_falls"] == figures["calrdy_falls"] == 0
    assert figures["start_gate_peak_last_v"] == 0
    assert figures["start_vac_min_last_v"] == pytest.approx(-SWING, rel=1e-6)

    with open(folder / "start_switch_cycles.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 81
    assert float(rows[40]["start_us"]) == pytest.approx(1e6 * 40 * PERIOD, rel=1e-5)
    assert float(rows[40]["vac_min_b_v"]) == pytest.approx(-SWING, rel=1e-5)


def test_bench_falling_reference_prints_no_t90(folder, capsys):
    # 100 mV/us through the window from cycle 8 to 28, centred on FINAL
    falling = lambda t: FINAL - 0.1e6 * (t - 18 * PERIOD)
    write_ascii_raw(folder / "levelled.raw", levelled_run(cycles=27, vout=falling))
    assert startup.main([str(folder)]) == 0
    captured = capsys.readouterr()
    figures = parse_figures(captured.out)
    assert "t90_us" not in figures and "t90_margin_us" not in figures
    assert figures["levelled_drift_pct"] == pytest.approx(-100 * 0.1e6 * DRIFT_SPAN / FINAL,
                                                          rel=1e-3)
    assert "no t90_us: the levelled run's VOUT drifts" in captured.err


# PLATEAU AND DIP MODES

@pytest.fixture
def plateau_folder(tmp_path):
    write_ascii_raw(tmp_path / "levelled.raw", levelled_run(cycles=27))
    write_ascii_raw(tmp_path / "plateau.raw", plateau_run())
    return tmp_path


PLATEAU_ARGS = ["--mode", "plateau"]


def test_bench_plateau_mode(plateau_folder, capsys):
    assert startup.main([str(plateau_folder), *PLATEAU_ARGS]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures["plateau_vout_v"] == pytest.approx(PLATEAU, rel=1e-6)
    assert figures["plateau_hold_ua"] == pytest.approx(40, rel=1e-4)
    assert figures["levelled_vout_v"] == pytest.approx(FINAL, rel=1e-6)


def test_bench_plateau_needs_the_reference_emf(plateau_folder, capsys):
    vectors = plateau_run()
    vectors["emf"] = vectors["emf"] * 0.5 / EMF
    write_ascii_raw(plateau_folder / "plateau.raw", vectors)
    assert startup.main([str(plateau_folder), *PLATEAU_ARGS]) == 1
    assert "0.6 V was set" in capsys.readouterr().err


@pytest.fixture
def dip_folder(tmp_path):
    write_ascii_raw(tmp_path / "dip.raw", dip_run())
    return tmp_path


DIP_ARGS = ["--mode", "dip"]


def test_bench_dip_mode(dip_folder, capsys):
    assert startup.main([str(dip_folder), *DIP_ARGS]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures["dip_back"] == 1
    assert figures["dip_falls"] == 3
    assert figures["levelled_vout_v"] == pytest.approx(DIP_LEVEL, rel=1e-6)


@pytest.mark.parametrize("mode, name", [("plateau", "plateau.raw"), ("plateau", "levelled.raw"),
                                        ("dip", "dip.raw")])
@pytest.mark.parametrize("damage, message", [("missing", "cannot read raw file"),
                                             ("garbled", "truncated")])
def test_modes_fail_on_bad_run_file(plateau_folder, dip_folder, capsys, mode, name, damage,
                                    message):
    base = plateau_folder if mode == "plateau" else dip_folder
    arguments = PLATEAU_ARGS if mode == "plateau" else DIP_ARGS
    path = base / name
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:3000])
    assert startup.main([str(base), *arguments]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
