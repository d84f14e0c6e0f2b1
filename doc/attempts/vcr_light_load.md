# VCR at 1 kohm, 1X (rows vcr and vcr_loops)

Row vcr asks for a VCR of at least 88% at 3.0 V amplitude, 1 kohm, 1X, at every corner, and the project's row vcr_loops for the loops off their rails and converged there. The figures are from the vcr bench.

| Attempt | Change | Result |
|---|---|---|
| 1 | first cut (whole run of 2026-12-22, first cut's cells) | VCR 93.8% at tt, 97.0% at slow_cold, 91.2% at fast_hot; loops converged. |
| 2 | switching paths and loops rebuilt, schematic loop, before the comparator's ramp fix (`signoff sim ... vcr --schematic`) | VCR 96.3% at tt, 95.1% at fast_hot, 94.2% at slow_cold. At slow_cold the on filters dither by about 9 mV peak to peak with a period near 1 us, so the first and last cycles of the window differ by 11 mV and vcr_loops reads 0. |
| 3 | the comparator's ramp fix, the on integrator at 7/24 and the drawn loop, extracted (whole run in the work tree, cells of the final commit) | VCR 87.84% at tt, 88.34% at slow_cold, 87.92% at fast_hot; at slow_cold both off filters end at 0.018 V, within 5% of their preset rail, so vcr_loops reads 0. | |

In attempt 3 the 1X turn-on comes late: at tt VAC reaches -0.29 V before the gate rises, and the on filter sits at 0.033 V, next to its preset of the largest ION (5 uA in 1X). The turn-on's dip and the spike that the closing switch puts on the other terminal set the peak of |VAC1 - VAC2|, so the levelled amplitude stands about 0.3 V above the flat top and the VCR reads 88%. Which of the three changes moved the 1X turn-on is not found yet; a larger ION preset in 1X is the next attempt.
