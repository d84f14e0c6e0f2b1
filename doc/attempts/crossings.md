# Loop steps at the passive crossings (rows off_step_early, on_step_late and cal_overshoot)

Each integrator turns the held error into a current through a degenerated PMOS pair and charges a MIM filter with a share of it for the whole cycle, so the step a cycle goes as 1/(RC) of the passives. The sign-off corners pair ss with the resistors and capacitors high and ff with them low, so they cancel part of the transistors' spread. The crossings ss_passives_low (ss, -40 C, passives low) and ff_passives_high (ff, 85 C, passives high) add the two instead. The steps must hold at least 10 mV a cycle for a 0.7 V error at ff_passives_high (rows off_step_early and on_step_late), the off loop's step for a late error of 0.1 V must stay within 1 to 4 mV (row off_step_late), and at ss_passives_low and 3.0 V no filter may overshoot its final value by more than 20% of its move (row cal_overshoot).

Unless a row says otherwise, calstep was run as `signoff sim benches/extra.toml calstep --corner tt,slow_cold,fast_hot,ff_passives_high,ss_passives_low --samples 0` and the pce bench as `signoff sim benches/extra.toml pce --corner ss_passives_low --at vdd=3.0 --samples 0`, both on the extracted loop. The attempts were run on commit 40cfeee with the change of their row applied and not committed, and the kept cells are commit 766a676.

## Spread before the change

Steps a cycle in mV on commit 40cfeee:

| Corner | Off, early | Off, late | On, late | On, early |
|---|---|---|---|---|
| tt | 15.39 | 2.56 | 13.03 | 25.65 |
| slow_cold | 17.03 | 2.24 | 14.95 | 20.47 |
| fast_hot | 12.42 | 2.77 | 10.15 | 28.13 |
| ff_passives_high | 9.28 | 1.87 | 7.42 | 19.66 |
| ss_passives_low | 22.02 | 3.45 | 19.41 | 26.84 |

About a factor of 1.3 comes from the passives (ss_passives_low against slow_cold, fast_hot against ff_passives_high), and most of the rest from the holds at 85 C. In a scratch copy of the calstep deck of commit 40cfeee that writes the holds, HONA at ff_passives_high is sampled at -0.50 V and droops to -0.35 V by the end of the cycle, while HONS sits at -0.08 V, so the pair sees about 0.3 V of the 0.7 V error. At ss_passives_low the same hold goes from -0.68 to -0.56 V. The hold-side switch's junction is forward biased by the held error and leaks far more at 85 C. Only the two rows with VAC below VSS (off early and on late) lose their step this way, and those are the two that miss.

The pce bench at ss_passives_low and 3.0 V on commit 40cfeee gives an overshoot of 17.9% (fonb 17.9, fona 14.4, foffb 14.3, foffa 0.7%), settle 0.52 us. The 28.9% in `signoff/pending` was read on commit 0cf627a, before CALRDY released the drivers and the loops together. The figure is set mostly by the start of the run, which begins from the initial conditions with every other node at 0 V: the integrators' output mirrors start with their gates at 0 V and throw the on filters to about 240 mV and the off filters to about 170 mV within 10 ns. The on filters land near 150 mV, 12% above their final 133 mV, before the loop takes its first step. The off filters land near 65 to 70 mV and climb to 92 mV within two cycles, past their final value of about 80 mV.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | output mirrors at 6.6/24 (off) and 10/24 (on) | ff_passives_high: off early 9.77 mV, on late 9.22 mV, both still short. pce: overshoot 20.7% on fonb, because the wider on mirror throws the filter to 258 mV at the start. Not kept. |
| 2 | on degeneration 240 um a side with the on mirror at 7/24, off mirror at 6.6/24 | ff_passives_high: on late 9.61 mV, off early 9.77 mV. pce: on loops 11.2 and 14.4%, foffb 19.1%. Not kept. |
| 3 | on degeneration 160 um a side with the on mirror at 5/24, off mirror at 6.6/24 | ff_passives_high: on late 10.49 mV, off early 9.76 mV; ss_passives_low: off late 3.71 mV. pce: on loops 9.5 and 12.4%, foffb 20.4%. The on stage was kept (attempt 6). |
| 4 | attempt 3 with the off mirror at 7.2/24 | ff_passives_high: off early 10.31 mV; ss_passives_low: off late 3.95 mV. pce: foffb 21.8%. Not kept. |
| 5 | off pair limited by its tail: degeneration 70 to 110 um a side, pair 4 or 12 um, mirror 4/24 to 5/24 (schematic, calstep's deck run directly on attempt 3's cells with the off stage changed) | the early step at ss_passives_low falls from 21.2 to 15.4 to 17.8 mV, but the late step there rises from 4.46 to 4.80 to 5.22 mV while the early step at ff_passives_high only reaches 9.2 to 9.5 mV. A longer degeneration (240 um, mirror 8/24) goes the other way: 8.52 mV early at ff_passives_high against 4.07 mV late at ss_passives_low. The schematic reads the late step about 0.7 mV higher than the extracted loop. Not kept. |
| 6 | attempt 3's on stage alone, off stage as before (commit 766a676) | ff_passives_high: on late 10.51 mV, off early 9.23 mV; ss_passives_low: off late 3.48 mV. pce at ss_passives_low: foffb 19.9%, on loops 10.3 and 13.8%, settle 0.52 us (doc/crossings.md, fourth run). Kept on commit 766a676 and taken out on commit 22049e0, because its higher gain for small errors grew the on loops' limit cycle at light load: the clean-clone `.ci/run` of commit 596575d failed row startup at slow_cold (the start path's plateau fell to 1.752 V, CALRDY released the drivers only at 16.6 us, and the run from 0 V ended at 97.4% of the reference) and row vcr_loops at fast_hot (an on filter moving 11.8 mV over the window), and `make sweep` read the VCR at tt, 1 kohm, 1X and 2.0 V at 88.5% against 92.3% and the reverse charge at 13.0% against 7.1% (commit cfba103 against commit 22049e0). |

The on stage of attempt 3 meets row on_step_late, and was taken out again for what it did at light load (attempt 6). Its pair now runs out of tail near 0.4 V of held error instead of staying proportional to about 1 V, so the 0.3 V left by the hot hold reaches nearly the whole step, and the step for large errors spreads by 2.0 between the crossings instead of 2.6. It also takes less of the start transient, and the on loops' overshoot at ss_passives_low falls from 17.9 to 13.8%.

The on loops now settle about 3 mV higher (136 to 137 mV) and the off loops about 4 mV lower (77 mV), and this is what moves foffb's overshoot from 14.3 to 19.9%. Its peak is 92.0 to 92.4 mV in every attempt, with the off mirror anywhere from 6/24 to 7.2/24, so the figure follows the final value that the share is taken of. The pair with the shorter degeneration has less of the output mirrors' offset referred to its input, which is likely why the on loops settle higher, and we did not put an offset back to keep the old value.

## Off loop out of reach

Rows off_step_early and off_step_late can be met together, but only with margins of 1 to 3% (attempt 4: 10.31 mV early at ff_passives_high, 3.95 mV late at ss_passives_low). The off loop then settles at 75.5 mV at ss_passives_low and foffb overshoots by 21.8%. With the off mirror at 6/24, 6.6/24 and 7.2/24 the overshoot is 19.9, 20.4 and 21.8% over the same 92 mV peak. The floor needs about 8% more early step at ff_passives_high than the cells give (9.23 mV), the ceiling allows about 15% more late step at ss_passives_low (3.48 mV), and the overshoot has no room left at all, so the three rows leave no gain between them.

Limiting the step by the tail (attempt 5) lowers the large steps at ss_passives_low, but it steepens the small-signal gain, so row off_step_late fails first. A longer degeneration does the reverse. Both step rows are read on the same 1/(RC) gain, which spreads by 1.85 between the crossings at 0.1 V of error (1.72 from R and C alone), and the hot hold cuts the early error at ff_passives_high to about 0.3 V.

Two changes would give the room, and both are larger than a resize:
- Keep the active holds above VSS between pulses, by switching the hold capacitors' lower plates to a small positive level once the pulse ends, or by placing the hold-side switches in isolated p-wells tied to their holds. The early error would then reach the pair at 85 C as it does at -40 C, and the floor could be met with the present gain.
- Make the step a ratio of capacitors, with a switched-capacitor degeneration or a bias current taken from a MIM unit charged once a cycle, so that the filter's spread cancels.

Row cal_overshoot at ss_passives_low is met on the kept cells, at 19.9%, with the margin that the start transient leaves.
