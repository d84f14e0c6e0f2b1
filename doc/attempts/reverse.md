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
