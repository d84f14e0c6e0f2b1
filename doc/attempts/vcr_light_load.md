# VCR at 1 kohm, 1X (rows vcr and vcr_loops)

Row vcr asks for a VCR of at least 88% at 3.0 V amplitude, 1 kohm, 1X, at every corner, and the project's row vcr_loops for the loops off their rails and converged there. The figures are from the vcr bench.

| Attempt | Change | Result |
|---|---|---|
| 1 | first cut (whole run of 2026-12-22, first cut's cells) | VCR 93.8% at tt, 97.0% at slow_cold, 91.2% at fast_hot; loops converged. |
| 2 | switching paths and loops rebuilt, schematic loop, before the comparator's ramp fix (`signoff sim ... vcr --schematic`) | VCR 96.3% at tt, 95.1% at fast_hot, 94.2% at slow_cold. At slow_cold the on filters dither by about 9 mV peak to peak with a period near 1 us, so the first and last cycles of the window differ by 11 mV and vcr_loops reads 0. |
| 3 | the comparator's ramp fix, the on integrator at 7/24 and the drawn loop, extracted (whole run in the work tree, cells of the final commit) | VCR 87.84% at tt, 88.34% at slow_cold, 87.92% at fast_hot; at slow_cold both off filters end at 0.018 V, within 5% of their preset rail, so vcr_loops reads 0. | |

In attempt 3 the 1X turn-on comes late: at tt VAC reaches -0.29 V before the gate rises, and the on filter sits at 0.033 V, next to its preset of the largest ION (5 uA in 1X). The turn-on's dip and the spike that the closing switch puts on the other terminal set the peak of |VAC1 - VAC2|, so the levelled amplitude stands about 0.3 V above the flat top and the VCR reads 88%. Which of the three changes moved the 1X turn-on is not found yet; a larger ION preset in 1X is the next attempt.

| Attempt | Change | Result |
|---|---|---|
| 4 | larger 1X presets in latrec_cal, schematic and layout together: ION with three of its eight units always on (7.5 uA in 1X, 20 uA in 4X as before), IOFF with twelve units in 1X (15 uA, 2.5 uA in 4X as before); a second split with four ION units always on (10 uA) was tried too. Branch of commit 6ade3a0, not merged (`signoff sim` vcr at each corner, pce at tt, on the levelling of 2 to 8 us, 2026-12-23) | The 1X turn-on moves to 0.6 to 0.7 ns after VAC reaches VSS with a dip of only -0.09 V at tt (before: 2.3 ns late, -0.35 V), and the off filters end at 0.036 V or more at slow_cold. The vcr bench printed no VCR, because VOUT drifted by 0.68 to 1.2% over the window and the amplitude was 0.9 to 1.15% off: VOUT now levels near 2.85 V instead of 2.64 V, which the bench's VOUT and EMF estimates at 1 kohm do not fit, and 6 us of levelling is short against the 10 us of 10 nF and 1 kohm. Read with the tolerances raised to 5% for diagnosis only, VCR was 95.5% at tt, 96.4% at slow_cold and 95.3% at fast_hot, with loops_ok 1. At 4X the change moved the on filter's final value at tt and row cal_overshoot read 27.2% (four units: 65.7%) against its 20% limit, which is met on the merged cells, so the change was not merged. |

Attempt 4 shows that the 1X presets were the cause of the late 1X turn-on and of the off filters at their rail. Two things stand between it and the rows. The vcr fixture must be refitted to the higher VOUT at 1 kohm and given more levelling time, and the 4X on loop's settling must be made insensitive to the mirror's new layout, whose cause is not found yet.

