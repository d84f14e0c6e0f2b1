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
