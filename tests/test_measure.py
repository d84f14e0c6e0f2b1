import re
import shutil
import subprocess

import numpy as np
import pytest

from benchtools import ROOT, load, parse_figures
from benchtools import run_cli as run_script

measure = load("measure")
SCRIPT = ROOT / "benches" / "measure.py"

FREQ = 13.56e6
PERIOD = 1 / FREQ
SHIFT = 0.1 * PERIOD     # first rising EMF crossing
EDGES = 60               # rising EMF crossings in a synthetic run
AMPLITUDE = 1.5          # each terminal, so |vac1 - vac2| peaks at 3 V
CURRENT = 0.01
VOUT = 2.4
RL = 480.0               # 12 mW out of 15 mW in, 80 %


# SYNTHETIC BENCH

def time_grid(edges=EDGES):
    # Fine steps in the positive half-cycle and coarse ones in the negative half,
    # so a plain mean of samples differs from the time average.
    stop = SHIFT + (edges - 0.5) * PERIOD
    points = [0.0]
    while points[-1] < stop:
        phase = 2 * np.pi * FREQ * (points[-1] - SHIFT)
        points.append(points[-1] + PERIOD / (400 if np.sin(phase) >= 0 else 100))
    return np.array(points)


def phase_of(t):
    return 2 * np.pi * FREQ * (t - SHIFT)


def cycle_of(t):
    return np.floor((t - SHIFT) / PERIOD).astype(int)


def per_cycle(t, values, default):
    """Piecewise constant in EMF cycles, values as {cycle: value}."""
    cycle = cycle_of(t)
    out = np.full_like(t, default)
    for index, value in values.items():
        out[cycle == index] = value
    return out


def bench(edges=EDGES):
    t = time_grid(edges)
    s = np.sin(phase_of(t))

    # Gates cross vout/2 exactly where |emf| passes 0.3 on its way up, with steep
    # but sampled edges so the interpolated crossing lands on the true one
    on_a = np.clip(VOUT / 2 + 10 * (-s - 0.3), 0, 3.3)
    on_b = np.clip(VOUT / 2 + 10 * (s - 0.3), 0, 3.3)
    return {
        "time": t,
        "emf": s,
        "vac1": AMPLITUDE * s,
        "vac2": -AMPLITUDE * s,
        "iac1": CURRENT * s,
        "iac2": -CURRENT * s,
        "vout": np.full_like(t, VOUT),
        "ictl": np.full_like(t, 2e-3),
        "g1a": on_a, "g3a": on_a.copy(),
        "g1b": on_b, "g3b": on_b.copy(),
        "idna": CURRENT * np.maximum(0, -s),
        "idnb": CURRENT * np.maximum(0, s),
        "idpa": CURRENT * np.maximum(0, s),
        "idpb": CURRENT * np.maximum(0, -s),
        "fona": np.full_like(t, 0.3),
        "foffa": np.full_like(t, 0.4),
        "fonb": np.full_like(t, 0.35),
        "foffb": np.full_like(t, 0.45),
    }


def with_terms(vectors, rl=RL, vdd=3.0):
    """The deck writes the load and the amplitude as constant vectors beside the waveforms."""
    return {**vectors, "rl": np.full_like(vectors["time"], rl), "vdd": np.full_like(vectors["time"], vdd)}


def window_of(vectors, cycles=20):
    return measure.window_edges(measure.cycle_edges(vectors), cycles)


def run(vectors, **options):
    options = {"rl": RL, "vdd": 3.0, **options}
    return measure.measure(vectors, **options)


def settle(vectors, **options):
    options = {"rl": RL, **options}
    return measure.settling(vectors, **options)


# RAW FILE WRITERS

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
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


NGSPICE_DECK = """\
measure raw-file deck
Ve e 0 sin(0 1 13.56meg 0 0 -36)
Re e 0 1k
.tran 0.5n 4.4u 0 0.5n
.control
set filetype=binary
run
let emf = v(e)
let vac1 = 1.5*v(e)
let vac2 = -1.5*v(e)
let iac1 = 0.01*v(e)
let iac2 = -0.01*v(e)
let vout = 2.4 + 0*time
let ictl = 2m + 0*time
let g1a = 1.2 + 10*(-v(e) - 0.3)
let g3a = g1a
let g1b = 1.2 + 10*(v(e) - 0.3)
let g3b = g1b
let idna = 0.01*(v(e) lt 0)*(-v(e))
let idnb = 0.01*(v(e) gt 0)*v(e)
let idpa = 0.01*(v(e) gt 0)*v(e) - 0.001*(v(e) lt 0)*(-v(e))
let idpb = 0.01*(v(e) lt 0)*(-v(e))
let fona = 0.3 + 0*time
let foffa = 0.4 + 0*time
let fonb = 0.35 + 0*time
let foffb = 0.45 + 0*time
let qgate = 0*time
let rl = 480 + 0*time
let vdd = 3 + 0*time
write bench.raw emf vac1 vac2 iac1 iac2 vout ictl g1a g3a g1b g3b idna idnb idpa idpb fona foffa fonb foffb qgate rl vdd
set filetype=ascii
write bench_ascii.raw emf vac1 vac2 iac1 iac2 vout ictl g1a g3a g1b g3b idna idnb idpa idpb fona foffa fonb foffb qgate rl vdd
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed for the raw-file tests"
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "bench.sp").write_text(NGSPICE_DECK)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "bench.raw").exists(), result.stdout + result.stderr
    return folder


def run_cli(*arguments):
    return run_script(SCRIPT, *arguments)


# RAW READER

def test_raw_binary_matches_source(ngspice_raw):
    vectors = measure.read_raw(ngspice_raw / "bench.raw")
    t = vectors["time"]
    assert len(t) > 8000
    assert t[-1] == pytest.approx(4.4e-6)
    expected = np.sin(2 * np.pi * FREQ * t - np.radians(36))
    assert np.max(np.abs(vectors["emf"] - expected)) < 1e-9
    assert np.max(np.abs(vectors["vac2"] + 1.5 * expected)) < 1e-9
    assert np.all(vectors["vout"] == 2.4)
    assert set(measure.REQUIRED) <= set(vectors)


def test_raw_ascii_matches_binary(ngspice_raw):
    binary = measure.read_raw(ngspice_raw / "bench.raw")
    ascii = measure.read_raw(ngspice_raw / "bench_ascii.raw")
    assert binary.keys() == ascii.keys()
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-20), name


def test_raw_truncated_binary(ngspice_raw, tmp_path):
    blob = (ngspice_raw / "bench.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-100])
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.read_raw(cut)
    cut.write_bytes(blob[:200])
    with pytest.raises(measure.MeasureError, match="header ends"):
        measure.read_raw(cut)


def test_raw_truncated_ascii(ngspice_raw, tmp_path):
    text = (ngspice_raw / "bench_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.read_raw(cut)


def test_raw_garbled(ngspice_raw, tmp_path):
    text = (ngspice_raw / "bench_ascii.raw").read_text()
    bad = tmp_path / "bad.raw"
    bad.write_text(re.sub(r"No. Points: \d+", "No. Points: many", text))
    with pytest.raises(measure.MeasureError, match="No. Points"):
        measure.read_raw(bad)
    bad.write_text(text.replace("\t2.400000000000000e+00", "\t2.4OOe+00", 1))
    with pytest.raises(measure.MeasureError, match="bad number"):
        measure.read_raw(bad)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_raw(tmp_path / "absent.raw")


def test_cli_on_ngspice_file(ngspice_raw):
    (ngspice_raw / "settle.txt").write_text("bench_ascii.raw\n")
    result = run_cli(ngspice_raw / "bench.raw", "--qg", 50e-12,
                     "--settle", ngspice_raw / "settle.txt")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["pce_pct"] == pytest.approx(80, abs=0.05)
    assert figures["vcr_pct"] == pytest.approx(80, abs=0.1)
    assert figures["amp_v"] == pytest.approx(3.0, abs=0.002)
    assert figures["reverse_pct"] == pytest.approx(5, abs=0.01)
    assert figures["reverse_p_pct"] == pytest.approx(5, abs=0.01)
    assert figures["reverse_n_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["reverse_pa_pct"] == pytest.approx(10, abs=0.01)
    assert figures["reverse_na_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ictl_ma"] == pytest.approx(2 - 1.356, abs=1e-4)
    assert figures["settle_us"] == 0
    assert figures["loops_ok"] == 1
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["vac_on_min_mv"] == pytest.approx(-450, abs=1)
    assert figures["pulses_per_cycle_min"] == figures["pulses_per_cycle_max"] == 1
    assert figures["vout_drift_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["qg_pc"] == pytest.approx(50, abs=1e-9)


# FAILURES

def test_missing_vector():
    vectors = bench()
    del vectors["idpb"]
    with pytest.raises(measure.MeasureError, match="idpb"):
        run(vectors)


def test_cli_missing_vector(tmp_path):
    vectors = bench(edges=25)
    del vectors["fonb"]
    path = tmp_path / "short.raw"
    write_ascii_raw(path, with_terms(vectors))
    result = run_cli(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "fonb" in result.stderr


def test_too_few_cycles():
    vectors = bench(edges=20)
    with pytest.raises(measure.MeasureError, match="21 needed"):
        run(vectors)
    run(vectors, cycles=19)


def test_not_finite():
    vectors = bench()
    vectors["vout"][100] = np.nan
    with pytest.raises(measure.MeasureError, match="NaN"):
        run(vectors)


# EFFICIENCY AND AMPLITUDE

def test_pce_known():
    figures, _ = run(bench())
    assert figures["pce_pct"] == pytest.approx(80, abs=0.01)


def test_pce_counts_real_power_only():
    vectors = bench()
    lag = np.sin(phase_of(vectors["time"]) - np.pi / 3)
    vectors["iac1"] = CURRENT * lag
    vectors["iac2"] = -CURRENT * lag
    figures, _ = run(vectors)
    assert figures["pce_pct"] == pytest.approx(160, abs=0.05)


def test_pce_uses_both_terminals():
    vectors = bench()
    vectors["iac2"] = np.zeros_like(vectors["time"])
    figures, _ = run(vectors)
    assert figures["pce_pct"] == pytest.approx(160, abs=0.05)


def test_amplitude_and_vcr():
    vectors = bench()
    vectors["vac2"] = -0.5 * vectors["vac1"]
    figures, _ = run(vectors, vdd=2.24)
    assert figures["amp_v"] == pytest.approx(2.25, abs=0.001)
    assert figures["vcr_pct"] == pytest.approx(100 * 2.4 / 2.25, abs=0.05)
    assert figures["vout_v"] == pytest.approx(VOUT, abs=0.001)
    assert figures["amp_err_pct"] == pytest.approx(100 * 0.01 / 2.24, abs=0.01)


@pytest.mark.parametrize("vdd", [2.0, 2.5])
def test_amplitude_off_withholds_figures(vdd):
    vectors = bench()
    vectors["vac2"] = -0.5 * vectors["vac1"]
    figures, messages = run(vectors, vdd=vdd)
    assert figures["amp_err_pct"] == pytest.approx(100 * (2.25 - vdd) / vdd, abs=0.05)
    for name in ("pce_pct", "vcr_pct", "vout_v", "reverse_pct", "loops_ok", "pulses_per_cycle_min"):
        assert name not in figures
    assert any("amplitude" in message for message in messages)


def test_amplitude_is_mean_of_half_cycle_peaks():
    vectors = bench()
    t = vectors["time"]
    positive = (cycle_of(t) == 50) & (np.sin(phase_of(t)) > 0)
    scale = np.where(positive, 2.0, 1.0)
    vectors["vac1"] = vectors["vac1"] * scale
    vectors["vac2"] = vectors["vac2"] * scale
    window = window_of(vectors)
    assert measure.amplitude(vectors, window) == pytest.approx(3.0 * 41 / 40, abs=0.002)

    # the same half cycle before the window does not count
    vectors = bench()
    early = (cycle_of(t) == 20) & (np.sin(phase_of(t)) > 0)
    vectors["vac1"] = vectors["vac1"] * np.where(early, 2.0, 1.0)
    assert measure.amplitude(vectors, window) == pytest.approx(3.0, abs=0.002)


@pytest.mark.parametrize("sign", [1, -1])
def test_vout_drift(sign):
    vectors = bench()
    t = vectors["time"]
    window = window_of(vectors)
    ramp = np.clip((t - window[0]) / (window[-1] - window[0]), 0, 1)
    vectors["vout"] = VOUT * (1 + sign * 0.01 * ramp)
    drift = measure.vout_drift(vectors, window)
    # the end averages sit 1 cycle in from each end of a 20-cycle ramp
    assert drift == pytest.approx(sign * 100 * 0.01 * 18 / 20 / 1.005 ** sign, rel=0.01)
    figures, messages = run(vectors)
    assert "pce_pct" not in figures
    assert any("VOUT drifts" in message for message in messages)

    vectors["vout"] = VOUT * (1 + sign * 0.004 * ramp)
    figures, _ = run(vectors)
    assert "pce_pct" in figures


# REVERSE CHARGE

def reverse_bench(na_back, pa_back):
    """Each device carries a half sine forward; idnb twice as much. Backward shares as given."""
    vectors = bench()
    s = vectors["emf"]
    vectors["idna"] = CURRENT * np.where(s < 0, -s, -na_back * s)
    vectors["idnb"] = 2 * CURRENT * np.maximum(0, s)
    vectors["idpa"] = CURRENT * np.where(s > 0, s, pa_back * s)
    vectors["idpb"] = CURRENT * np.where(s < 0, -s, -0.05 * s)
    return vectors


def test_reverse_known():
    figures = measure.reverse_charge(reverse_bench(0.1, 0.3), window_of(reverse_bench(0.1, 0.3)))
    assert figures["reverse_na_pct"] == pytest.approx(10, abs=0.01)
    assert figures["reverse_nb_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["reverse_pa_pct"] == pytest.approx(30, abs=0.01)
    assert figures["reverse_pb_pct"] == pytest.approx(5, abs=0.01)

    # each pair over its own forward charge, never pooled over the four channels
    assert figures["reverse_n_pct"] == pytest.approx(100 * 0.1 / 3, abs=0.01)
    assert figures["reverse_p_pct"] == pytest.approx(100 * 0.35 / 2, abs=0.01)
    assert figures["reverse_pct"] == pytest.approx(17.5, abs=0.01)


@pytest.mark.parametrize("na_back, pa_back, expected", [
    (0.6, 0.3, 100 * 0.6 / 3),     # NMOS pair the larger
    (0.1, 0.6, 100 * 0.65 / 2),    # PMOS pair the larger
    (0.9, 0.0, 100 * 0.9 / 3),
    (0.0, 0.9, 100 * 0.95 / 2),
])
def test_reverse_takes_the_larger_pair(na_back, pa_back, expected):
    vectors = reverse_bench(na_back, pa_back)
    figures = measure.reverse_charge(vectors, window_of(vectors))
    assert figures["reverse_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["reverse_pct"] == max(figures["reverse_n_pct"], figures["reverse_p_pct"])


def test_reverse_without_forward_charge():
    vectors = bench()
    vectors["idnb"] = -vectors["idnb"]
    figures, messages = run(vectors)
    assert "reverse_nb_pct" not in figures
    assert any("reverse_nb_pct" in message for message in messages)
    # na's forward half lies on the coarse time steps, nb's backward half on the fine ones
    assert figures["reverse_n_pct"] == pytest.approx(100, abs=0.05)
    assert figures["reverse_pct"] == figures["reverse_n_pct"]


@pytest.mark.parametrize("pair", [("idna", "idnb"), ("idpa", "idpb")])
def test_reverse_pair_without_forward_charge_fails(pair):
    vectors = bench()
    for name in pair:
        vectors[name] = -np.abs(vectors[name])
    with pytest.raises(measure.MeasureError, match="no forward charge"):
        run(vectors)


def test_reverse_garbled_current():
    vectors = bench()
    vectors["idpa"][500] = np.inf
    with pytest.raises(measure.MeasureError, match="NaN or infinite"):
        run(vectors)
    del vectors["idpa"]
    with pytest.raises(measure.MeasureError, match="idpa"):
        run(vectors)


# CONTROL CURRENT

def test_ictl_subtracts_gate_charge():
    vectors = bench()
    vectors["ictl"] = 2e-3 + 1e-3 * vectors["emf"]
    figures, _ = run(vectors, qg=50e-12)
    assert figures["ictl_ma"] == pytest.approx(2 - 1.356, abs=1e-4)
    figures, _ = run(vectors, qg=50e-12, freq=2 * FREQ)
    assert figures["ictl_ma"] == pytest.approx(2 - 2.712, abs=1e-4)


def test_ictl_needs_qg():
    figures, messages = run(bench())
    assert "ictl_ma" not in figures
    assert any("--qg" in message for message in messages)


# SETTLING

def boosted(last, factor=1.5):
    """A bench whose input current is raised by factor up to cycle last, then nominal."""
    vectors = bench()
    boost = per_cycle(vectors["time"], {k: factor for k in range(-1, last + 1)}, 1.0)
    vectors["iac1"] = vectors["iac1"] * boost
    vectors["iac2"] = vectors["iac2"] * boost
    return vectors


def test_settle_time():
    figures, _ = settle(boosted(24))

    # The last average still off holds cycles 24 to 27, so it ends at crossing 28
    assert figures["settle_us"] == pytest.approx(1e6 * (SHIFT + 28 * PERIOD), abs=1e-4)


def test_settle_small_error_counts_as_settled():
    figures, _ = settle(boosted(39, 1.02))
    assert figures["settle_us"] == 0


def test_settle_inside_window_withheld():
    # PCE still off until cycle 44, after the 20-cycle window has begun
    figures, messages = settle(boosted(40))
    assert "settle_us" not in figures
    assert any("too short" in message for message in messages)


# LOOP OVERSHOOT

def loop_trajectory(t, final, peak):
    """0 V for 5 cycles, then peak for 10 cycles, then final."""
    return per_cycle(t, {**{k: 0.0 for k in range(-1, 5)}, **{k: peak for k in range(5, 15)}},
                     final)


@pytest.mark.parametrize("first, last", [(0.6, 0.33), (0.55, 0.36)])
def test_overshoot_largest_loop(first, last):
    vectors = bench()
    t = vectors["time"]
    vectors["fona"] = loop_trajectory(t, 0.5, first)
    vectors["foffb"] = loop_trajectory(t, 0.3, last)
    figures, _ = settle(vectors)
    expected_a = 100 * (first - 0.5) / 0.5
    expected_b = 100 * (last - 0.3) / 0.3
    assert figures["overshoot_fona_pct"] == pytest.approx(expected_a, abs=0.05)
    assert figures["overshoot_foffb_pct"] == pytest.approx(expected_b, abs=0.05)
    assert figures["overshoot_foffa_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["overshoot_fonb_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["overshoot_pct"] == pytest.approx(max(expected_a, expected_b), abs=0.05)


def test_overshoot_needs_passing_final():
    vectors = bench()
    vectors["fonb"] = loop_trajectory(vectors["time"], 0.5, 0.45)
    figures, _ = settle(vectors)
    assert figures["overshoot_fonb_pct"] == pytest.approx(0, abs=1e-9)


def test_overshoot_bottom_rail():
    vectors = bench()
    vectors["foffa"] = loop_trajectory(vectors["time"], 0.02, 0.03)
    figures, messages = settle(vectors)
    assert "overshoot_pct" not in figures
    assert any("foffa" in message for message in messages)
    figures, messages = run(vectors)
    assert figures["loops_ok"] == 0
    assert any("foffa" in message for message in messages)


def test_overshoot_small_move_floor():
    vectors = bench()
    for name in ("foffa", "fonb", "foffb"):
        vectors[name] = np.full_like(vectors["time"], 0.1)
    vectors["fona"] = loop_trajectory(vectors["time"], 0.015, 0.017)
    figures, _ = settle(vectors, frail=0.2)
    assert figures["overshoot_fona_pct"] == pytest.approx(10, abs=0.05)


def test_overshoot_railed_loop():
    vectors = bench()
    vectors["fonb"] = np.full_like(vectors["time"], 0.97)
    figures, messages = settle(vectors)
    assert not any(name.startswith("overshoot") for name in figures)
    assert any("fonb" in message for message in messages)
    assert run(vectors)[0]["loops_ok"] == 0

    assert run(vectors, frail=1.2)[0]["loops_ok"] == 1
    assert "overshoot_pct" in settle(vectors, frail=1.2)[0]


def test_overshoot_unconverged_loop():
    vectors = bench()
    t = vectors["time"]
    ramp = np.clip((t - (SHIFT + 39 * PERIOD)) / (20 * PERIOD), 0, 1)
    vectors["foffa"] = 0.3 + 0.1 * ramp
    figures, messages = settle(vectors)
    # The final values are not final, so neither settling figure stands
    assert "overshoot_pct" not in figures and "settle_us" not in figures
    assert any("foffa drifts" in message for message in messages)
    assert any("settle_us would be" in message for message in messages)
    assert run(vectors)[0]["loops_ok"] == 0

    vectors["foffa"] = 0.3 + 0.008 * ramp
    assert run(vectors)[0]["loops_ok"] == 1
    assert "overshoot_pct" in settle(vectors)[0]


# TURN-ON DIP AND PULSES

def dip(vectors, cycle, phase, depth, terminal):
    t = vectors["time"]
    around = (cycle_of(t) == cycle) & (np.abs(phase_of(t) - 2 * np.pi * cycle - phase) < 0.1)
    vectors[terminal] = np.where(around, depth, vectors[terminal])


def dip_bench():
    vectors = bench()
    vectors["vac1"] = np.full_like(vectors["time"], -0.05)
    vectors["vac2"] = np.full_like(vectors["time"], -0.05)
    dip(vectors, 45, np.pi + 0.05, -0.7, "vac1")       # side a, between the edges
    dip(vectors, 46, 1.5 * np.pi, -1.2, "vac1")        # side a conducting
    dip(vectors, 47, np.pi / 2, -0.9, "vac1")          # side b conducting
    dip(vectors, 10, np.pi + 0.05, -2.0, "vac1")       # before the window
    dip(vectors, 50, 0.05, -0.5, "vac2")               # side b, between the edges
    dip(vectors, 51, np.pi + 0.05, -0.9, "vac2")       # side a's gap
    return vectors


def test_vac_on_min():
    vectors = dip_bench()
    window = window_of(vectors)
    assert 1e3 * measure.turn_on_dip(vectors, window) == pytest.approx(-700, abs=1e-6)

    vectors["vac1"] = np.maximum(vectors["vac1"], -0.3)
    assert 1e3 * measure.turn_on_dip(vectors, window) == pytest.approx(-500, abs=1e-6)


def test_vac_on_min_default_edges():
    figures, _ = run(bench())
    assert figures["vac_on_min_mv"] == pytest.approx(-450, abs=0.1)


def test_pulse_counts():
    vectors = bench()
    t = vectors["time"]
    phase = phase_of(t) - 2 * np.pi * cycle_of(t)
    notch = (cycle_of(t) == 45) & (np.abs(phase - 1.5 * np.pi) < 0.1)
    vectors["g1a"] = np.where(notch, 0.0, vectors["g1a"])
    vectors["g1b"] = np.where(cycle_of(t) == 50, 0.0, vectors["g1b"])
    figures, _ = run(vectors)
    assert figures["pulses_per_cycle_min"] == 0
    assert figures["pulses_per_cycle_max"] == 2
    assert figures["pulses_per_cycle"] == 2

    counts = measure.pulse_counts(vectors, window_of(vectors))
    assert counts.sum() == 40 - 1 + 1


def test_pulses_referred_to_half_vout():
    vectors = bench()
    vectors["g1a"] = vectors["g1a"] / 3.3
    figures, _ = run(vectors)
    assert figures["pulses_per_cycle_min"] == 0
    assert figures["pulses_per_cycle_max"] == 1


# COMMAND LINE

def test_cli_output_lines(tmp_path):
    path = tmp_path / "bench.raw"
    write_ascii_raw(path, with_terms(bench(edges=30)))
    note = tmp_path / "settle.txt"
    note.write_text("bench.raw\n")
    result = run_cli(path, "--qg", 50e-12, "--cycles", 10,
                     "--settle", note)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["pce_pct"] == pytest.approx(80, abs=0.01)
    assert "ictl_ma" in figures and "overshoot_pct" in figures and "settle_us" in figures

    note.write_text("none\n")
    result = run_cli(path, "--cycles", 10, "--settle", note)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert "settle_us" not in figures and "overshoot_pct" not in figures
    assert "no settling run" in result.stderr

    result = run_cli(path)
    assert "ictl_ma" not in parse_figures(result.stdout)
    assert "--qg" in result.stderr


def test_cli_gate_charge_from_file(tmp_path):
    path = tmp_path / "bench.raw"
    write_ascii_raw(path, with_terms(bench(edges=30)))
    charge = tmp_path / "qg.txt"
    charge.write_text("5.0e-11\n")
    by_file = run_cli(path, "--qg-file", charge, "--cycles", 10)
    by_value = run_cli(path, "--qg", 50e-12, "--cycles", 10)
    assert by_file.returncode == 0, by_file.stderr
    assert parse_figures(by_file.stdout)["ictl_ma"] == pytest.approx(
        parse_figures(by_value.stdout)["ictl_ma"], abs=1e-9)


@pytest.mark.parametrize("text", ["", "5e-11 6e-11", "charge", "nan"])
def test_cli_gate_charge_file_garbled(tmp_path, text):
    path = tmp_path / "bench.raw"
    write_ascii_raw(path, with_terms(bench(edges=30)))
    charge = tmp_path / "qg.txt"
    charge.write_text(text)
    result = run_cli(path, "--qg-file", charge, "--cycles", 10)
    assert result.returncode != 0
    assert "qg.txt" in result.stderr
    assert "pce_pct" not in result.stdout


def test_cli_gate_charge_file_missing(tmp_path):
    path = tmp_path / "bench.raw"
    write_ascii_raw(path, with_terms(bench(edges=30)))
    result = run_cli(path, "--qg-file", tmp_path / "none.txt")
    assert result.returncode != 0
    assert "none.txt" in result.stderr


@pytest.mark.parametrize("text", ["", "settle.raw other.raw", "settle.txt", None])
def test_cli_settle_note_garbled_or_missing(tmp_path, text):
    path = tmp_path / "bench.raw"
    write_ascii_raw(path, with_terms(bench(edges=30)))
    note = tmp_path / "settle.txt"
    if text is not None:
        note.write_text(text)
    result = run_cli(path, "--cycles", 10, "--settle", note)
    assert result.returncode != 0
    assert "settle.txt" in result.stderr
    assert "pce_pct" not in result.stdout


def test_cli_reads_load_and_amplitude_from_the_run(tmp_path):
    path = tmp_path / "bench.raw"
    write_ascii_raw(path, with_terms(bench(edges=30), rl=RL / 2, vdd=3.3))
    result = run_cli(path, "--cycles", 10)
    figures = parse_figures(result.stdout)
    # Half the load doubles the output power, and 3.3 V puts 3 V of amplitude 9.1% low.
    assert figures["amp_err_pct"] == pytest.approx(-9.09, abs=0.01)
    assert "pce_pct" not in figures

    write_ascii_raw(path, with_terms(bench(edges=30), rl=RL / 2))
    figures = parse_figures(run_cli(path, "--cycles", 10).stdout)
    assert figures["pce_pct"] == pytest.approx(160, abs=0.02)


@pytest.mark.parametrize("name", ["rl", "vdd"])
def test_cli_load_or_amplitude_missing_or_varying(tmp_path, name):
    path = tmp_path / "bench.raw"
    vectors = with_terms(bench(edges=30))
    del vectors[name]
    write_ascii_raw(path, vectors)
    result = run_cli(path, "--cycles", 10)
    assert result.returncode != 0
    assert name in result.stderr and result.stdout == ""

    vectors = with_terms(bench(edges=30))
    vectors[name] = vectors[name] * (1 + 0.01 * (vectors["time"] > 1e-6))
    write_ascii_raw(path, vectors)
    result = run_cli(path, "--cycles", 10)
    assert result.returncode != 0
    assert f"{name} is not a finite constant" in result.stderr


def test_cli_settle_run_on_another_load(tmp_path):
    path = tmp_path / "bench.raw"
    write_ascii_raw(path, with_terms(bench(edges=30)))
    write_ascii_raw(tmp_path / "settle.raw", with_terms(bench(edges=30), rl=2 * RL))
    note = tmp_path / "settle.txt"
    note.write_text("settle.raw\n")
    result = run_cli(path, "--cycles", 10, "--settle", note)
    assert result.returncode != 0
    assert "rl differs" in result.stderr


def test_cli_settle_raw_missing(tmp_path):
    path = tmp_path / "bench.raw"
    write_ascii_raw(path, with_terms(bench(edges=30)))
    note = tmp_path / "settle.txt"
    note.write_text("settle.raw\n")
    result = run_cli(path, "--cycles", 10, "--settle", note)
    assert result.returncode != 0
    assert "settle.raw" in result.stderr
