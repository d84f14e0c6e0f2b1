# Reverse charge (row reverse)

The row asks for reverse charge below 2% of forward charge at 3.0 V, 200 ohm, 4X, over 8 mismatch samples at tt. The figures are from the pce bench on the schematic.

| Attempt | Change | Result |
|---|---|---|
| 1 | blank of 1.5 ns after the replica threshold (`signoff sim` at tt) | 3.03% nominal, with episodes of aborted pulses; the amplitude was also 14% above its target in that run. |
| 2 | blank of about 3 ns after the replica threshold (`signoff sim` at tt) | 2.00% nominal, PCE 89.7%. |
| 3 | first cut as it stands (whole run of 2026-12-22) | 2.15% nominal: NMOS 1.42% and 1.50%, PMOS 2.83% and 2.80%. Over the 8 samples 1.73 to 3.01%. |
| 4 | PON ends where G1 forms the channel, so the on loop sees VAC just before turn-on; switching paths and loops rebuilt (`signoff sim ... pce --at vdd=3.0 --schematic` on the merged cells of 2026-12-22) | tt 2.28% nominal: NMOS 1.38% and 1.33%, PMOS 3.18% and 3.19%; fast_hot 1.82%. The NMOS still turn on with VAC up to 0.46 V below VSS in some cycles. |

The NMOS timing is close to its budget. The PMOS conducts backwards for about 10 ns after the opposite NMOS opens, until the other terminal has risen a PMOS threshold below VOUT. That is about three times its 1.0% budget, and no change to the timing loops reaches it. The PMOS width and the swing rate at the end of the half cycle are next.

A fifth change met the row: the comparator's pull-up branch is held at VSS while the ramp runs, which removed the charge kick that cut conduction short after the blank and the on loops' limit cycle. Over the 8 samples at tt the row reads 1.27 to 1.32%, with the NMOS near 0.03% and the PMOS near 2.5% (whole run in the work tree, 2026-12-22 23:57, extracted loop).

## Each pair over its own forward charge

Every delivered coulomb passes one PMOS and one NMOS in series, so the four-channel sum above counted the forward charge twice, and the PMOS's 2.5% read 1.3%. The row now takes the backward over the forward channel charge of the PMOS pair and of the NMOS pair, the larger. On the cells of commit 499025e it reads 2.48% at tt, 3.0 V (`signoff sim signoff/latrec.toml pce --corner tt --samples 0` with the new measure, 2026-12-25), the NMOS pair 0.00003%.

Each PMOS returns its charge in two parts, read from that run's window:
- about 2.8 pC in the nanosecond around the opposite NMOS's turn-off, when its gates fall and their overlap charge leaves the terminal through the tuning capacitor and the conducting PMOS;
- about 11.8 pC while the tank lifts the opposite terminal from VSS to about VOUT - |Vtp|, which charges everything on that terminal (the PMOS gate, the drains of the PMOS, the NMOS segments and the start switch), about 5.8 pF.

The attempts below were scratch runs of the pce deck's generated run on the extracted loop, with the cells edited in place (2026-12-25). At tt, with the mismatch seeds and in attempt 8 at the other corners, the capacitor joined at 3 us as for the mismatch samples and no settling run was made; in that schedule the cells of commit 499025e read 2.48% and PCE 89.33%. Attempt 9's figures at slow_cold and fast_hot come from the deck's own schedule with its settling run. A figure quoted with its command comes from that `signoff sim` run instead.

| Attempt | Change | Result |
|---|---|---|
| 6 | PMOS pair 4 to 3 mm; separately, both NMOS segments at 0.85 of their width | 2.12% and PCE 88.67% with the narrower PMOS (the rise part 9.7 pC); 2.37% and PCE 89.56% with the narrower NMOS. Neither alone reaches 2%. |
| 7 | 1X gate falling after the 3X gate, so the 1X channel takes the 3X gate's overlap charge: first by a weaker 1X pre-driver pull-up (12 um), then by a faster 3X stage (pull-up and final pull-down doubled) | 0.58 ns apart: 2.13%, the turn-off part down from 2.8 to 0.8 pC, but the off path grew to 5.9 ns at slow_cold and VCTL 1.6 V against the 5 ns of row off_path_slow. 0.22 ns apart: 2.28%, with the control current at 0.80 mA against row ictl's 0.8 mA. |
| 8 | 1X fall delayed by 1.2 kohm of poly in its pre-driver's pull-up (about 0.47 ns at every VCTL), the comparator's DEC pull-down doubled to win back the off path, the PMOS pair at 3 mm and the NMOS at 0.85 of its width | 1.71% at tt (PCE 88.81%), 1.71% and 1.70% with mismatch seeds 2 and 3, 1.81% at fast_hot and 1.60% at slow_cold, both at 3.0 V (PCE 87.92% and 89.77%). With the PMOS at 2.8 mm: 1.63% at tt and 1.73% at fast_hot, for 0.2 point less PCE. But the narrower NMOS turns off later at the same IOFF, and at slow_cold the preset no longer leads: at 2.0 V the off filters sat on their 0 V rail with the NMOS returning 2.8% (1.40% on the former cells) and VCR 89.8% (92.8%), and at 3.0 V the off filter settled only 52 mV from its preset, so a small drift read as 36.7% overshoot against row cal_overshoot's 20% (`signoff sim signoff/latrec.toml pce --corner slow_cold --samples 0`). |
| 9 | As 8 with the NMOS at full width, and IOFF mirrored 1:5 into the decision node instead of 1:4, so the off preset leads by as much as before the delay | 1.77% at tt (PCE 88.55%); at slow_cold, 3.0 V 1.66% with overshoot 3.3%; at fast_hot, 3.0 V 1.87% with overshoot 16.6% (an on filter, as the off filters settle); at slow_cold, 2.0 V the NMOS return 0.04% and VCR is 92.3%. With 1:4 kept, slow_cold at 3.0 V read 16.9% overshoot and at 2.0 V the NMOS returned 1.43%. Off path 1.85 ns at tt and 3.85 ns at slow_cold, 1.6 V (`signoff sim signoff/latrec.toml path`). |

The ninth change is in the cells.

## At each corner's own amplitude (row reverse_corners)

Row reverse_corners takes row reverse's measure at slow_cold, 2.0 V and fast_hot, 3.3 V, 200 ohm, 4X, over the same 8 mismatch samples. The figures below are from `signoff sim signoff/latrec.toml pce --corner slow_cold --at vdd=2.0 --samples 8` (and the same at fast_hot, 3.3 V, or at tt for the rows at 3.0 V) in work trees with the cells edited, extracted loop, 2026-12-25. A sample "not levelled" printed no figure because its window missed the amplitude or drift bound, which fails the row as well.

On the cells of commit 34cb8bb the row reads, at slow_cold, 1.74% without mismatch and 1.55, 1.71, 1.30, 10.54, 6.20, 1.99 and 2.56% on samples 1 to 6 and 8; sample 7 is not levelled (VOUT drifts 2.43%). At fast_hot every sample reads 1.90 to 1.92%, the PMOS pair's return without any NMOS part. Three causes were read from the slow_cold waveforms:
- Samples 4 and 5: a comparator decides with its VAC near 1.0 V, before the guard opens at about 0.9 V, and the gate then follows the guard within a nanosecond, with VAC at +0.76 V. PON, which the guard releases and the gate ends, rises for under a nanosecond to about 0.8 V of the 1.85 V VCTL, so the on sampler does not close and the held on error stays at its last value, a few mV late. The loop does not see the early edge. Each early turn-on pulls the other terminal down through the tuning capacitor and turns the opposite PMOS back on, so about the tuning capacitance (118 pF) times that VAC returns from VOUT, an estimate that the PMOS's 9.4 to 10.9% on these samples bears out.
- Sample 8: the off filters rest on their 0 V preset, the earliest turn-off that the loop can give, and one NMOS still turns off after its current has reversed (6.1 pC a cycle back through it, and about as much more through the opposite PMOS).
- Sample 7: both on filters rise and fall with VOUT as the fixture's amplitude loop moves it, on one side against a held error that reads late (attempt 12's run, read from 1 to 4.5 us); that side turns on later and later, the body diode lifts the peaks, the loop lowers the EMF to chase them, and VOUT falls below CALRDY's falling threshold.

| Attempt | Change | Result |
|---|---|---|
| 10 | PON = NOR(RAMPB, G1): the guard no longer starts the on sample, so PON is wide whenever the ramp runs | Not kept. Without mismatch at slow_cold the hold tracks VAC from about 0.9 V and lags it, the loop reads the edge less late than it is, the turn-on drifts to VAC -0.44 V and VOUT falls below CALRDY; 7 of the 8 runs read do not level (sample 8 was not read). |
| 11 | PON's three pull-up PMOS 12 to 36 um, so a PON cut short by an early gate still reaches VCTL | Samples 4 and 5 read 1.25% and 1.97%, sample 8 2.71% (its NMOS returns 1.72% at the turn-off), samples 6 and 7 not levelled, 1.73% without mismatch. At tt, 3.0 V row cal_overshoot reads 16.8% against 9.3% on the cells (the on filters climb faster from their preset). Path bench (`signoff sim signoff/latrec.toml path --corner tt,fast_hot,slow_cold`): pon_end_slow 0.448 ns against its 0.5 ns, guard_early at fast_hot -0.34 ns. |
| 12 | As 11, with IOFF mirrored 1:6 (and 1:7) into the decision node, so the off preset leads further at slow_cold | 1:6: 1.32% without mismatch, 1.18 to 1.46% on samples 1, 2, 3, 5, 6 and 8; sample 4 not levelled (its on edges alternate by about 0.3 V from cycle to cycle with the on filter near 0.2 V, amplitude 2.84% low), sample 7 not levelled. fast_hot, 3.3 V: 1.89 to 1.91% on samples 1 to 7. At tt, 3.0 V row cal_overshoot reads 21.0%, an on filter, against its 20%. 1:7: 6 of the 9 runs do not level. IOFF 1:6 alone, with PON as on the cells: cal_overshoot 13.0% at tt. |
| 13 | As 12 (1:6) with the PON pull-ups at 24 um | slow_cold: 1.31% without mismatch, 1.16 to 1.43% on samples 1 to 6 and 8, sample 7 not levelled (VOUT drifts 2.41%). tt, 3.0 V: cal_overshoot 20.4% against its 20%, settle 0.81 us. |

No change is kept: each that brings the slow_cold samples under 2% lifts row cal_overshoot at tt to or past its limit, where fast_hot already reads 16.6% on the cells, and none levels sample 7. Both effects go back to the on loop: an edge that is early by more than the guard allows is either unseen or, once seen, drives a step large enough to overshoot, and the on filters follow VOUT. The row stays in `signoff/pending` with the figures of the cells above. The next change to try is in latrec_cal: an on integrator whose step is bounded for large early errors, with the on filters' pull from VCTL measured first.
