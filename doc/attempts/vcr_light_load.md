# VCR at 1 kohm, 1X (rows vcr and vcr_loops)

Row vcr asks for a VCR of at least 88% at 3.0 V amplitude, 1 kohm, 1X, at every corner, and the project's row vcr_loops for the loops off their rails there, with no net drift of any filter over the window. The figures are from the vcr bench.

| Attempt | Change | Result |
|---|---|---|
| 1 | first cut (whole run of 2026-12-22, first cut's cells) | VCR 93.8% at tt, 97.0% at slow_cold, 91.2% at fast_hot; row vcr_loops met. |
| 2 | switching paths and loops rebuilt, schematic loop, before the comparator's ramp fix (`signoff sim ... vcr --schematic`) | VCR 96.3% at tt, 95.1% at fast_hot, 94.2% at slow_cold. At slow_cold the on filters dither by about 9 mV peak to peak with a period near 1 us, so the first and last cycles of the window differ by 11 mV and vcr_loops reads 0. |
| 3 | the comparator's ramp fix, the on integrator at 7/24 and the drawn loop, extracted (whole run in the work tree, cells of the final commit) | VCR 87.84% at tt, 88.34% at slow_cold, 87.92% at fast_hot; at slow_cold both off filters end at 0.018 V, within 5% of their preset rail, so vcr_loops reads 0. | |

In attempt 3 the 1X turn-on comes late: at tt VAC reaches -0.29 V before the gate rises, and the on filter sits at 0.033 V, next to its preset of the largest ION (5 uA in 1X). The turn-on's dip and the spike that the closing switch puts on the other terminal set the peak of |VAC1 - VAC2|, so the levelled amplitude stands about 0.3 V above the flat top and the VCR reads 88%. Which of the three changes moved the 1X turn-on is not found yet; a larger ION preset in 1X is the next attempt.

| Attempt | Change | Result |
|---|---|---|
| 4 | larger 1X presets in latrec_cal, schematic and layout together: ION with three of its eight units always on (7.5 uA in 1X, 20 uA in 4X as before), IOFF with twelve units in 1X (15 uA, 2.5 uA in 4X as before); a second split with four ION units always on (10 uA) was tried too. Branch of commit 6ade3a0, not merged (`signoff sim` vcr at each corner, pce at tt, on the levelling of 2 to 8 us, 2026-12-23) | The 1X turn-on moves to 0.6 to 0.7 ns after VAC reaches VSS with a dip of only -0.09 V at tt (before: 2.3 ns late, -0.35 V), and the off filters end at 0.036 V or more at slow_cold. The vcr bench printed no VCR, because VOUT drifted by 0.68 to 1.2% over the window and the amplitude was 0.9 to 1.15% off: VOUT now levels near 2.85 V instead of 2.64 V, which the bench's VOUT and EMF estimates at 1 kohm do not fit, and 6 us of levelling is short against the 10 us of 10 nF and 1 kohm. Read with the tolerances raised to 5% for diagnosis only, VCR was 95.5% at tt, 96.4% at slow_cold and 95.3% at fast_hot, with loops_ok 1. At 4X the change moved the on filter's final value at tt and row cal_overshoot read 27.2% (four units: 65.7%) against its 20% limit, which is met on the merged cells, so the change was not merged. |

Attempt 4 shows that the 1X presets were the cause of the late 1X turn-on and of the off filters at their rail. Two things stand between it and the rows. The vcr fixture must be refitted to the higher VOUT at 1 kohm and given more levelling time, and the 4X on loop's settling must be made insensitive to the mirror's new layout, whose cause is not found yet.


| Attempt | Change | Result |
|---|---|---|
| 5 | 1X-only mirror units that leave 4X's units as they were: ION gains a ninth unit through a switch that NSEL closes (7.5 uA in 1X), and IOFF's 1X group grows from six to ten units (15 uA in 1X); schematic and layout, LVS and DRC clean (`signoff sim signoff/latrec.toml vcr pce --corner tt,slow_cold,fast_hot --samples 0` in the work tree, 2026-12-23) | In 1X the on filters leave their preset (0.054 V at tt) and VCR reads 93.2% at tt and 92.2% at fast_hot, with loops_ok 1 there; at slow_cold VOUT drifts 0.76% over the window and no figure is printed. In 4X row cal_overshoot reads 22.6% at tt, 22.5% at slow_cold and 42.6% at fast_hot, and at slow_cold, 2.0 V the on filter never settles (amplitude 1.6% high). The extra gates load the converter diodes in 4X too (fourteen gates on DOF instead of ten, nine on DON instead of eight), which slows the converters where their current is small, and the longer mirror row adds 5.6 fF of wire to ION, whose charge the comparator's ramp dumps onto ND at each arming. Not kept. |
| 6 | 1X doubles each unit's current by opening half of the converter diode: the off diode as two 8 um halves, the on diode as two 4 um halves, the second half of each through a switch that SEL4X closes (IOFF 20 uA and ION 10 uA at the preset in 1X); LVS and DRC clean (same runs, 2026-12-23) | 4X at slow_cold, 2.0 V, as before (PCE 88.36%, function 93.21%). At 3.0 V row cal_overshoot reads 9.4% at tt, 6.2% at slow_cold and 32.3% at fast_hot: the 4 um halves of the on diode fall in another width bin of the kit's model than the 8 um mirror units, so the 4X mirror ratio moves and the on filter settles 10 to 17 mV lower, which the row reads against a smaller move. In 1X the on filters settle at 0.19 to 0.22 V and the off filters at 0.04 to 0.12 V, off their rails; the vcr fixture did not level (VOUT drifts 0.87 to 1.34%), and read with its tolerances raised for diagnosis only VCR was 93.1 to 93.9%. Not kept. |
| 7 | the off diode split as in attempt 6 (8 um halves, the units' own width); the on converter's tail doubled in 1X instead, by a second 2.5 uA PMOS tail that a PMOS switch joins to it while SEL4X is low (ION 10 uA at the preset in 1X, the on diode and its mirror as before); LVS and DRC clean (same runs, 2026-12-23) | 4X as before within a few tenths: PCE at 3.0 V 89.42% at tt, 90.30% at slow_cold, 88.55% at fast_hot; cal_overshoot 7.5%, 6.7% and 16.4%; slow_cold at 2.0 V 88.38% and function 93.13%. In 1X at slow_cold the vcr bench levelled and read VCR 95.46% with loops_ok 1. At tt and fast_hot VOUT still drifted 0.86% and 0.72% over the window: the tank rings up in the first microsecond and VOUT dips by 0.25 V while it does, the fixture's loop then lifts the EMF and VOUT overshoots its level, which 1 kohm and 10 nF take 10 us to forget. |

Attempt 7 is merged, with the vcr fixture refitted to the 1X levels: VOUT starting at 0.94 of the amplitude, the EMF at 0.154 + 167 ohm/RL of it less 0.132 V, the filters starting near where they settle, and the amplitude loop frozen at 10 us in an 11.7 us run. The vcr bench then levels at every corner (amplitude within 0.3%, VOUT drift at most 0.3%) and reads VCR 94.09% at tt, 95.18% at slow_cold and 94.19% at fast_hot, with loops_ok 1 at each, so rows vcr and vcr_loops are met (`signoff sim signoff/latrec.toml vcr --corner tt,slow_cold,fast_hot --samples 0` in the work tree, 2026-12-23). Frozen at 12 us in a 13.7 us run the same cells read 94.22%, 95.20% and 93.64%.
