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
    }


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
    figures, problems = startup.levelled_figures(vectors, 2 * SWING)
    assert problems == []
    assert figures["levelled_vout_v"] == pytest.approx(FINAL, abs=1e-5)
    assert figures["levelled_amp_v"] == pytest.approx(2 * SWING, abs=1e-4)
    assert figures["levelled_emf_v"] == pytest.approx(EMF, abs=1e-12)
    assert figures["levelled_pulses_min"] == figures["levelled_pulses_max"] == 1


@pytest.mark.parametrize("target, blocked", [(2 * SWING * 1.009, False), (2 * SWING * 0.991, False),
                                             (2 * SWING * 1.02, True), (2 * SWING * 0.98, True)])
def test_levelled_amplitude_off_blocks_t90(target, blocked):
    figures, problems = startup.levelled_figures(levelled_run(), target)
    assert figures["levelled_amp_err_pct"] == pytest.approx(100 * (2 * SWING - target) / target,
                                                            abs=0.01)
    assert bool(problems) == blocked
    if blocked:
        assert "amplitude" in problems[0]
        figures, notes = startup.startup_figures(start_run(), FINAL, problems)
        assert "t90_us" not in figures


def test_levelled_gap_before_window_is_ignored():
    skip = lambda t: ~in_cycles(t, [3])
    figures, problems = startup.levelled_figures(levelled_run(active_a=skip), 2 * SWING)
    assert problems == []


@pytest.mark.parametrize("side", ["a", "b"])
def test_levelled_without_pulses_blocks_t90(side):
    skip = lambda t: ~in_cycles(t, [25])
    figures, problems = startup.levelled_figures(levelled_run(**{f"active_{side}": skip}), 2 * SWING)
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
        startup.levelled_figures(vectors, 2 * SWING)


@pytest.mark.parametrize("expected", [EMF, EMF * (1 + 5e-5)])
def test_start_emf_matches(expected):
    startup.check_emf(start_run(cycles=30), expected)


@pytest.mark.parametrize("expected", [2 * EMF, EMF / 2, -EMF, EMF * 1.001])
def test_start_emf_differs(expected):
    with pytest.raises(startup.MeasureError, match="was set"):
        startup.check_emf(start_run(cycles=30), expected)


def test_levelled_vout_not_positive():
    with pytest.raises(startup.MeasureError, match="levelled VOUT"):
        startup.levelled_figures(levelled_run(vout=0.0), 2 * SWING)


# BAD INPUT

def test_too_few_cycles():
    with pytest.raises(startup.MeasureError, match="21 needed"):
        startup.startup_figures(start_run(cycles=15), FINAL)
    with pytest.raises(startup.MeasureError, match="21 needed"):
        startup.levelled_figures(levelled_run(cycles=19), 2 * SWING)


def test_check_vectors():
    vectors = start_run(cycles=30)
    tstop = vectors["time"][-1]
    startup.check_vectors(vectors, tstop, "run.raw")

    with pytest.raises(startup.MeasureError, match="before"):
        startup.check_vectors(vectors, 1.01 * tstop, "run.raw")

    broken = dict(vectors)
    del broken["g1b"]
    with pytest.raises(startup.MeasureError, match="g1b"):
        startup.check_vectors(broken, tstop, "run.raw")

    broken = dict(vectors, vout=vectors["vout"].copy())
    broken["vout"][500] = np.nan
    with pytest.raises(startup.MeasureError, match="NaN"):
        startup.check_vectors(broken, tstop, "run.raw")

    broken = dict(vectors, time=vectors["time"][::-1].copy())
    with pytest.raises(startup.MeasureError, match="monotonic"):
        startup.check_vectors(broken, tstop, "run.raw")


# WHOLE POST SCRIPT ON WRITTEN RUN FILES

def write_ascii_raw(path, vectors):
    names = ["time", "emf", "vac1", "vac2", "vout", "vctl", "g1a", "g1b"]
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


def lengths(levelled_cycles=27, start_cycles=80):
    return ["--vdd", str(2 * SWING), "--levelled-us", f"{1e6 * levelled_cycles * PERIOD:.6g}",
            "--start-us", f"{1e6 * start_cycles * PERIOD:.6g}"]


def test_bench_prints_figures(folder, capsys):
    assert startup.main([str(folder), *lengths()]) == 0
    captured = capsys.readouterr()
    figures = parse_figures(captured.out)
    assert figures["t90_us"] == pytest.approx(1e6 * T90, abs=1e-4)
    assert figures["levelled_vout_v"] == pytest.approx(FINAL, abs=1e-6)
    assert figures["levelled_emf_v"] == pytest.approx(EMF, abs=1e-9)
    assert figures["final_vout_ratio"] == pytest.approx(1, abs=1e-4)
    assert figures["vctl_first_pulse_v"] == pytest.approx(rising(ONSET), abs=1e-4)
    assert "no t90_us" not in captured.err


def test_deck_lengths_match_the_script():
    deck = (ROOT / "benches" / "startup.sp").read_text()
    assert f".tran 0.5n {startup.LEVELLED_US:g}u uic" in deck
    assert f"tran 0.5n {startup.START_US:g}u uic" in deck
    assert startup.START_US > 20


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
    assert startup.main([str(folder), *lengths()]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_bench_fails_on_other_emf(folder, capsys):
    write_ascii_raw(folder / "start.raw", run(80, rising, True, True, emf=0.7))
    assert startup.main([str(folder), *lengths()]) == 1
    assert "0.6 V was set" in capsys.readouterr().err


def test_bench_fails_on_short_run(folder, capsys):
    assert startup.main([str(folder), *lengths(start_cycles=100)]) == 1
    assert "before" in capsys.readouterr().err
