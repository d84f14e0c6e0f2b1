# Corner crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, by `make crossings SIMFLAGS=--schematic` with the corners of `benches/extra.toml`:

| Crossing | Process | Amplitude | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_3v3 | ss | 3.3 V | -40 C | high |
| ff_hot_2v0 | ff | 2.0 V | 85 C | low |
| ss_passives_low | ss | 2.0 V | -40 C | low |
| ff_passives_high | ff | 3.3 V | 85 C | high |

## What was run

The run was made on the schematic, on commit f7e3303 of 2026-12-22, with the benches ready, droop and pce. It covered the first three crossings for ready and droop and the first two for pce. The rest of the run was stopped so that the whole sign-off run of the final cells could use the machine. The cells changed after f7e3303 (the comparator's ramp fix, the on integrator at 7/24 and the drawn loop), so these figures describe that commit only. The path and calstep benches, the ff_passives_high crossing and pce at ss_passives_low were not run in it; the third run below covers every bench at every crossing.

## Results

| Crossing | Bench | Result |
|---|---|---|
| ss_cold_3v3 | ready | READY falls at 1.487 V, CALRDY at 1.637 V and rises at 1.698 V, as at slow_cold |
| ss_cold_3v3 | droop | droop 0.190 mV at 85 C, acquisition 102.5% |
| ss_cold_3v3 | pce | PCE 90.3% and VCR 95.7% at 3.3 V; at 3.0 V PCE 90.2%, settle 0.52 us, overshoot 7.5%, one pulse a side a cycle |
| ff_hot_2v0 | ready | READY falls at 1.283 V and CALRDY at 1.469 V, below the rows set at slow_cold, as expected at ff and 85 C |
| ff_hot_2v0 | droop | droop 0.160 mV at 85 C, acquisition 102.5% |
| ff_hot_2v0 | pce | PCE 87.3% and VCR 91.3% at 2.0 V, one pulse a side a cycle; at 3.0 V PCE 88.6%, settle 1.47 us, overshoot 22.0% on the off loops |
| ss_passives_low | ready | as at slow_cold |
| ss_passives_low | droop | droop 0.143 mV at 85 C, acquisition 102.9% |

No block stopped working at these crossings. The ready thresholds at ff_hot_2v0 lie below the limits that rows ready_fall and calrdy_fall set at slow_cold, which is where those rows apply: the comparator, driver and loops are faster at ff and 85 C, and the rectifier switches there with one pulse a side a cycle at 2.0 V. The off loops' overshoot at ff_hot_2v0 and 3.0 V is the same fault as row cal_overshoot at fast_hot on that commit, which the comparator's ramp fix addressed afterwards.

## Second run, on the final cells

The path and calstep benches at all four crossings, and ready and droop at ff_passives_high, were run on 2026-12-23 with `signoff sim benches/extra.toml BENCH --corner CROSSING` on the cells of commit 1ff34ba, whose cells and layout are those of commit 60fc689. calstep and droop simulate latrec_cal from its extracted layout, path and ready the schematic.

| Crossing | Bench | Result |
|---|---|---|
| ss_cold_3v3 | calstep | every step row met: off 17.6 mV early and 2.55 mV late, on 16.2 mV late and 25.1 mV early |
| ss_cold_3v3 | path | on path 0.34 ns, off path 1.30 ns, guard 0.91 ns ahead, PON ends 0.15 ns after the threshold; at VCTL 1.6 and 1.75 V the gate reaches its threshold 0.44 to 1.47 ns after VAC reaches VSS |
| ff_hot_2v0 | calstep | every step row met: off 13.0 and 2.64 mV, on 10.8 and 24.9 mV |
| ff_hot_2v0 | path | on path 0.97 ns, off path 2.49 ns at VCTL 1.8 V, guard 2.8 ns ahead, PON ends 0.30 ns after the threshold |
| ss_passives_low | calstep | every step row met: off 22.0 and 3.46 mV, on 19.4 and 26.8 mV |
| ss_passives_low | path | on path 1.29 ns, off path 2.69 ns at VCTL 1.8 V, guard 3.5 ns ahead, 2.2 ns at VCTL 1.6 V |
| ff_passives_high | calstep | off step early 9.27 mV and on step late 7.42 mV, under the 10 mV of rows off_step_early and on_step_late; off step late 1.88 mV and on step early 19.6 mV met |
| ff_passives_high | path | on path 0.35 ns, off path 1.15 ns, guard 0.45 ns ahead; at VCTL 1.6 and 1.75 V the gate reaches its threshold 0.36 to 0.78 ns after VAC reaches VSS |
| ff_passives_high | ready | READY falls at 1.283 V and CALRDY at 1.469 V, as at fast_hot |
| ff_passives_high | droop | droop 0.53 mV at 85 C, acquisition 102.8% |

Most of the misses that signoff printed are set by a crossing that puts a row's condition where the product never runs:
- At ss_cold_3v3 and ff_passives_high the path bench swings VAC by 3.3 V with VCTL held at 1.6 or 1.75 V. VCTL is VOUT, which stands near 3.1 V at that amplitude, so the late guard there describes no operating point. At the crossing's own VCTL the guard is 0.91 and 0.45 ns ahead.
- At ff_hot_2v0 and ss_passives_low the off path is 2.5 to 2.7 ns at VCTL 1.8 V, over the 2 ns that row off_path sets at tt and fast_hot, where VCTL is 2.7 to 3.1 V. The off loop's preset covers up to about 5 ns (row off_path_slow), and the pce bench at ff_hot_2v0 switched with one pulse a side a cycle (first run above).
- The READY and CALRDY thresholds at ff lie below the limits that rows ready_fall and calrdy_fall set at slow_cold, as expected.

One miss is real. At ff_passives_high, where the filter capacitors are large and the degeneration resistors high, the off loop's step for an early error and the on loop's step for a late error fall to 93% and 74% of the 10 mV floor (1/40 of the 0.4 V travel). The loops still converge, only more slowly. It is not mended yet and stands in `signoff/pending` under a key of the project's own.

## Third run, on the final cells

Every bench of the crossings was run again at all four crossings on 2026-12-23, on commit 0cf627a, whose cells and layout are those of commit 0714134 (the 1X presets): `signoff sim benches/extra.toml ready droop calstep path --corner ss_cold_3v3,ff_hot_2v0,ss_passives_low,ff_passives_high --samples 0` and the same for pce. These are the benches that `make crossings` runs, at the same crossings, without `--schematic`: calstep, droop and pce simulate latrec_cal from its extracted layout, path and ready the schematic. The pce bench prints its rows at each crossing's own amplitude and at 3.0 V, where it also makes the settling run.

ready, calstep and path give the figures of the second run above within 0.01 mV and 0.01 ns, and ready at the first three crossings those of the first run; at ss_passives_low READY falls at 1.487 V, CALRDY at 1.637 V and rises at 1.698 V, as at slow_cold. droop reads 0.35, 0.77, 0.58 and 0.53 mV at 85 C (ss_cold_3v3, ff_hot_2v0, ss_passives_low, ff_passives_high), with acquisition 101.4 to 103.3%.

| Crossing | pce at its own amplitude | pce at 3.0 V |
|---|---|---|
| ss_cold_3v3 (3.3 V) | PCE 90.27%, VCR 96.18%, reverse 1.26%, one pulse a side a cycle | PCE 90.30%, settle 0.59 us, overshoot 6.7% |
| ff_hot_2v0 (2.0 V) | PCE 87.46%, VCR 93.23%, reverse 1.19%, one pulse a side a cycle, loops off their rails | PCE 88.55%, settle 0.66 us, overshoot 16.4% |
| ss_passives_low (2.0 V) | PCE 88.41%, VCR 92.41%, one pulse a side a cycle; the off filters end at their 0 V rail, as at slow_cold and 2.0 V | PCE 90.34%, settle 0.59 us, overshoot 28.9% |
| ff_passives_high (3.3 V) | PCE 88.54%, VCR 95.60%, reverse 1.36%, one pulse a side a cycle | PCE 88.60%, settle 0.52 us, overshoot 3.9% |

At 3.0 V, ss_cold_3v3 and ff_hot_2v0 are the slow_cold and fast_hot corners of the sign-off configuration at that amplitude, and give their figures.

One more miss is real. At ss_passives_low and 3.0 V both on loops overshoot by 28.6 and 28.9% of their move, against the 20% of row cal_overshoot (the off loops 6.8 and 23.4%). With the filter capacitors low and the resistors low, each loop takes a larger step a cycle; at ff_passives_high, the other end, the steps fall under their floor (above) and the overshoot is 3.9%. It is not mended yet and stands in `signoff/pending` under a key of the project's own.

## Fourth run, on the final cells

The on integrator was changed after the third run: its pair now has 160 um of degeneration a side and its mirror gives 5/24 of the difference, so the pair runs out of tail near 0.4 V of held error (doc/attempts/crossings.md, attempt 6). The runs below are on commit 766a676, with latrec_cal extracted in every bench:
- calstep: `signoff sim benches/extra.toml calstep --corner tt,slow_cold,fast_hot,ff_passives_high,ss_passives_low --samples 0 -j 2`, and the same at ss_cold_3v3 and ff_hot_2v0.
- pce at 3.0 V: `signoff sim benches/extra.toml pce --corner CORNER --at vdd=3.0 --samples 0`, one run for each corner of the table.
- droop: `signoff sim benches/extra.toml droop --corner tt,slow_cold,fast_hot,ff_passives_high,ss_passives_low --samples 0 -j 1`.

Steps a cycle in mV:

| Corner | Off, early | Off, late | On, late | On, early |
|---|---|---|---|---|
| tt | 15.33 | 2.62 | 17.06 | 26.56 |
| slow_cold | 16.99 | 2.26 | 18.41 | 19.82 |
| fast_hot | 12.36 | 2.94 | 13.66 | 28.20 |
| ss_cold_3v3 | 17.56 | 2.61 | 19.58 | 26.39 |
| ff_hot_2v0 | 12.98 | 2.66 | 14.16 | 25.18 |
| ss_passives_low | 22.01 | 3.48 | 21.20 | 25.85 |
| ff_passives_high | 9.23 | 1.86 | 10.51 | 22.12 |

Settling run of the pce bench at 3.0 V:

| Corner | PCE | Settle | Overshoot | Largest on the loop |
|---|---|---|---|---|
| tt | 89.47% | 0.52 us | 8.7% | fonb |
| slow_cold | 90.22% | 0.66 us | 6.0% | foffb |
| fast_hot | 88.56% | 0.52 us | 11.5% | fonb |
| ss_passives_low | 90.27% | 0.52 us | 19.9% | foffb |
| ff_passives_high | 88.54% | 0.59 us | 4.7% | fona |

Every pce row that these runs print is met, with one pulse a side a cycle and reverse charge of 1.20 to 1.35% on the nominal points. droop reads 0.46 to 0.66 mV at 85 C with acquisition 98.6 to 103.8%. Row reverse over its 8 mismatch samples at tt reads 1.25 to 1.29% (`signoff sim signoff/latrec.toml pce --corner tt --at vdd=3.0 --samples 8 -j 3`), and the vcr bench at 3.0 V gives VCR 92.73, 93.00 and 93.67% with the loops off their rails at tt, slow_cold and fast_hot (`signoff sim signoff/latrec.toml vcr --corner CORNER --at vdd=3.0 --samples 0`), both on commit 766a676.

The on loop's late step at ff_passives_high is the mean of eight cycles. In a copy of that calstep deck that writes the holds, HONA sits 0.31 V below HONS through every cycle and the step falls from 10.9 to 10.1 mV as FON goes from 196 to 112 mV, so the margin is thinnest at the low end of the filter's travel.

Row on_step_late now holds at ff_passives_high. Row off_step_early does not: the off loop's early step there is 9.23 mV, and the gain that lifts it past 10 mV leaves row off_step_late at 3.95 mV of its 4 mV at ss_passives_low and the off loops overshooting by 21.8% there (doc/attempts/crossings.md). It stays in `signoff/pending`. The overshoot at ss_passives_low is met and has left `signoff/pending`. Its largest share is now on the off loops, which settle about 4 mV lower beside the changed on loops, under a peak of 92 mV that the start of the run sets.

## Fifth run, on the final cells and the levelled fixture

The fourth run's on integrator grew the on loops' limit cycle at light load and failed rows startup and vcr_loops in CI, so the cells went back to those of commit 40cfeee (doc/attempts/crossings.md, attempt 6). The tank fixture's amplitude loop had been rebuilt meanwhile (README, "Bench conditions"), and the settling run now starts from the new levelled run's EMF and VOUT. On commit 22049e0 (2026-12-24, extracted loop), with `signoff sim benches/extra.toml calstep --corner ff_passives_high,ss_passives_low --samples 0` and `signoff sim benches/extra.toml pce --corner ss_passives_low,ff_passives_high --at vdd=3.0 --samples 0`:

| Crossing | Off, early | Off, late | On, late | On, early |
|---|---|---|---|---|
| ss_passives_low | 22.02 mV | 3.45 mV | 19.41 mV | 26.84 mV |
| ff_passives_high | 9.28 mV | 1.87 mV | 7.42 mV | 19.66 mV |

| Crossing | PCE | Settle | Overshoot | Largest on the loop |
|---|---|---|---|---|
| ss_passives_low | 90.22% | 0.37 us | 17.1% | fonb |
| ff_passives_high | 88.58% | 0.37 us | 3.1% | fona |

Row cal_overshoot is met at ss_passives_low. Rows off_step_early and on_step_late miss at ff_passives_high and stand in `signoff/pending` with six recorded attempts.
