# Start-up at the slow corner (row startup)

The row asks for 90% of the final VOUT within 20 us from 0 V, at 2.0 V amplitude, 1 kohm, 1X, ss and -40 C. Each attempt was run with `signoff sim signoff/latrec.toml startup --corner slow_cold`.

| Attempt | Change | Result |
|---|---|---|
| 1 | none (body diodes and the cross-coupled PMOS only) | The passive VOUT settles at 1.09 to 1.24 V, below READY's rising threshold of 1.57 V. The levelled run itself falls out of active switching at about 9 us and ends passive at 1.18 V. No t90 is printed. |
| 2 | latrec_start added: a 300 um NMOS a side, gated from the opposite terminal through a 20 um PMOS while READY is low | Levelled VOUT 1.21 V, no gate pulses at the end of either run. The pass PMOS barely conducts with the opposite terminal near 1.3 V, so the start switch hardly closes. |
| 3 | pass PMOS widened to 200 um, discharge NMOS to 40 um | The start switch now closes. From 0 V, VOUT reaches READY's threshold after about 5.8 us, but the uncalibrated active switching then loses charge faster than the passive path gave it. READY falls at 1.49 V, and VOUT cycles between about 1.46 and 1.57 V. Levelled VOUT 1.52 V, no t90. |
| 3a | as 3, with a 600 um start switch disabled by CALRDY instead of READY | Levelled VOUT 1.52 V at an amplitude of 1.75 V, no gate pulses at the end. Not kept. |
| 3b | as 3, with a 600 um start switch and one threshold (CALRDY) for the drivers and the loops | Levelled VOUT 1.52 V at 1.75 V amplitude, no gate pulses. Not kept. |

The first cut keeps attempt 3. What stops the row is not the start any more, but active switching at VCTL between 1.5 and 1.75 V at ss and -40 C. There the comparator and driver are too slow for the conduction window. The off loop runs to its rail with the turn-off still late, and the latch guard (own VAC below about VCTL/2, about 0.8 V there) leaves less time than the 4 ns on path. The pce bench at 2.0 V and 200 ohm shows the same thing (row function at slow_cold). The next step is a faster off decision at low VCTL and a guard level that follows the on path. It belongs to the work on the corners.

## After the rework

| Attempt | Change | Result |
|---|---|---|
| 4 | switching paths and loops rebuilt, preset for the slow corner, the bench's amplitude loop from 4 us with part of the output capacitor (`signoff sim signoff/latrec.toml startup --corner slow_cold --schematic`, merged cells of 2026-12-22 before the comparator's ramp fix) | The levelled run at 1 kohm, 1X switches with one pulse a side a cycle and ends at VOUT 2.07 V, but its amplitude read 2.30 V, 15% above the target: the bench's loop cut the EMF while the uncalibrated edges put body-diode spikes on the terminal peaks, VOUT fell to 1.33 V, below READY, and the loop had not come back by the freeze. The run from 0 V at that EMF (0.635 V) ended passive at 71% of the levelled VOUT. No t90. The bench now prints no t90 where the levelled amplitude is more than 1% off. |
| 5 | the larger 1X presets of attempt 4 on row vcr (doc/attempts/vcr_light_load.md), not merged; the bench as a deck with its levelled run from 2 to 8 us (`signoff sim signoff/latrec.toml startup --corner slow_cold`, 2026-12-23) | With 7.5 uA of 1X ION the levelled run ended passive at VOUT 1.353 V and an amplitude 22% low. With 10 uA it switched with one pulse a side a cycle to the end but read its amplitude 8.65% high at VOUT 1.826 V: the turn-on is 0.3 to 0.5 ns late at VCTL 2.09 V and 3.9 ns late at 1.80 V. No t90. On the merged cells with the bench as a deck, the levelled run again fell passive (VOUT 1.29 V, amplitude 25% low). |

At VCTL near 1.6 V, ss and -40 C the turn-on hardly depends on ION: DEC lands 3.5 ns after VAC reaches VSS at any ION from 7.5 to 20 uA, because the comparator's decision inverter trips far below VCTL/2 at that supply (ND crosses VCTL/2 11 ns into the ramp, its output rises 6 ns later, and DEC 3.1 ns after that). The next attempt belongs in latrec_cmp: a decision stage whose threshold and latch stay fast below about 1.9 V at the slow corner.


| Attempt | Change | Result |
|---|---|---|
| 6 | the 1X presets of attempt 7 on row vcr, merged: the on converter's tail doubled and half of the off diode opened in 1X, so ION is 10 uA and IOFF 20 uA at the preset (`signoff sim signoff/latrec.toml startup --corner slow_cold` in the work tree, 2026-12-23) | The levelled run at 1 kohm, 1X and 2.0 V now stays active, with one pulse a side a cycle, and ends at VOUT 1.89 V with the amplitude 1.4% high (levelled EMF 0.433 V). From 0 V at that EMF the rectifier never leaves passive: no gate pulse in the last cycles, and VOUT ends at 58% of the levelled value, 1.10 V, below READY's rising threshold. So at that EMF the rectifier has two states, and the passive one is where it starts. The next attempt is in the start-up path (latrec_start and READY), which must carry the passive VOUT above READY at 2.0 V and 1 kohm. |

## Attempts 4 to 6 read again

The design review after the corners closed (DR22) showed that the levelled runs of attempts 4 to 6 were no reference. In attempt 4 the amplitude read 15% high, in attempt 5 22% low and 8.65% high, and in attempt 6 the loop froze at an EMF of 0.433 V, which can deliver at most E^2/(8 x 8.52 ohm) = 2.75 mW while 1.89 V into 1 kohm takes 3.57 mW. VOUT was still falling about 100 mV/us at the end of that run, and the run from 0 V was made at a terminal amplitude of 1.77 V instead of 2.0 V. The conclusion of attempt 6, two states with the passive one below READY, was therefore drawn at an EMF that holds no calibrated state. At the right EMF, near 0.58 V, the first cut's start path settles at 1.44 to 1.49 V (DR24), so the two states do exist, but the figures of attempts 4 to 6 do not measure them.

## With a steady reference

The bench now levels its reference from near the calibrated state: VOUT, the EMF and the filters start at estimates from fixed-EMF runs, the filters are held for the first 0.3 us while the bias settles, the amplitude loop runs from 1 to 2.5 us with the whole 10 nF at VOUT, and the window ends at 4.2 us. No t90 is printed unless the window holds one pulse a side a cycle, the amplitude within 1% and VOUT drifting less than 0.5%. The bench also counts the READY and CALRDY falls after the drivers' first release.

Attempt 7 ran the start-up bench itself. Attempts 8 to 11 ran a scratch copy of its run from 0 V at a fixed EMF of 0.58 V for 24 us, with the top cell's wiring or the detectors' sizes changed in the copy (`signoff sim` at slow_cold on the schematic, 2026-12-23). Attempt 12 is the bench again, on the cells that were kept.

| Attempt | Change | Result |
|---|---|---|
| 7 | latrec_start redesigned: the pass PMOS takes its gate from a common-gate sense of the own VAC, which empties the gate once VAC climbs to within a few tens of millivolts of VSS, and READY cuts the sense and holds the gate at VSS; READY (1.569 V) still releases the drivers (`signoff sim signoff/latrec.toml startup --corner slow_cold`) | The reference holds: VOUT 1.894 V drifting +0.36% over its window, amplitude 0.46% low, one pulse a side a cycle, EMF 0.588 V (5.07 mW available against 4.34 mW taken). From 0 V the start switches close from about 1 V of VOUT and lift VOUT to READY's rising threshold at 10.5 us, conducting at most 2.3 pC backwards a cycle. The preset switching then loses VOUT, from 1.57 V to READY's falling threshold of 1.49 V in about 2.3 us. READY falls 3 times in 24 us, CALRDY never rises, VOUT ends at 82.6% of the reference, and no t90 is printed. With READY held at VSS the start path alone settles at 1.879 V. |
| 8 | the start switches kept closed until CALRDY, the drivers still released by READY | Same cycling: READY rises at 10.9 us and falls 4 times in 24 us. The scratch copy of attempt 7's cells shows why: at VCTL 1.55 V the preset switching turns on 6.4 ns after VAC reaches VSS and off 9 ns after the current has reversed, because the comparator's off decision is slow below about 1.6 V. The late turn-off returns more than the start switch saves. |
| 9 | the drivers and the loops released together by CALRDY (1.698 V), which also cuts the start switches | No fall. CALRDY rises at 13.9 us, the switching runs with one pulse a side a cycle from the first microsecond, the on filter leaves its preset at once, and VOUT climbs from 1.71 to 1.86 V by 23 us. |
| 10 | READY lengthened to rise at 1.726 V, above CALRDY, so the loops are released about 0.8 us before the drivers | No fall, VOUT 1.861 V at 23 us, but the off filter drifts up 0.19 V/us while the drivers wait, since no POFF corrects it, and with READY held at VSS it runs to 1.84 V. A dip that leaves VOUT between the two thresholds would start the drivers with the latest turn-off. Not kept. |
| 11 | READY at 1.69 V and CALRDY at 1.73 V, so the drivers start at their presets before the loops | The preset switching holds VOUT at 1.670 V, below CALRDY's rising threshold, turning on 2.9 ns early with the control current up from 0.2 to 0.48 mA. The loops are never released. Not kept. |
| 12 | as 9, with READY kept as the start switches' cut at 1.763 V rising and 1.688 V falling, above CALRDY, so the start switches still help while the loops settle and return before the drivers stop (the clean-clone `.ci/run` of commit d8108ad, 2026-12-24, extracted loop) | Row startup met: t90 14.08 us, 5.92 us inside the limit. The reference holds with VOUT 1.888 V, the amplitude 0.85% low, a drift of +0.13% and an EMF of 0.581 V. CALRDY releases at 13.79 us with VCTL 1.694 V at the first gate pulse, READY then cuts the start switches, nothing falls (row release_falls 0), and the run ends at 98.5% of the reference with one pulse a side a cycle. The start switches return at most 5.8 pC a cycle, at the release. A `signoff sim` of the bench before the plateau's CALRDY hold and the last estimates were added to the shared deck gave t90 13.75 us with the amplitude 0.78% low and an EMF of 0.585 V, so the reference's loop moves by about 0.7% of EMF with the deck's numerics. |

The start path does better than the preset switching below about 1.7 V at ss and -40 C, and the calibrated switching does better above it. The comparator's off decision is too slow there for the presets alone, and the on preset is early enough to hold VOUT at 1.67 V, so the loops have to run from the moment the drivers do. CALRDY therefore releases both, and READY, which used to release the drivers, now only cuts the start switches once the active rectifier has lifted VOUT 65 mV above that release.

On the cells of attempt 12 (2026-12-24): with CALRDY and READY held at VSS the start path alone settles at 1.821 V, 123 mV above CALRDY's rising threshold (`make plateau`). With the EMF cut by 15% for 2 us from the reference, VOUT falls to 1.794 V and is back within 1% of its level 6.63 us after the restore, with no READY or CALRDY fall (`make dip`). At tt and 3.0 V the bench gives t90 12.50 us with the reference 0.37% high and drifting +0.24%, and at fast_hot and 3.3 V 12.42 us with the reference 0.84% high and drifting -0.13%, neither with a fall (`make startup-corners`). At fast_hot the start switches return up to 30.5 pC a cycle in their first cycles, near 1.3 us with VOUT about 0.7 V, before their sense has its bias, and at most 3.1 pC a cycle from the sixth of those cycles on.

The same cells on the levelled fixture (2026-12-24): the start path alone settles at 1.820 V, 122 mV above CALRDY's rising threshold (`signoff sim benches/extra.toml plateau --corner slow_cold` on commit eafc745). With the reference EMF held 12 us before the cut, VOUT falls from 1.897 to 1.799 V in the dip and is back within 1% 8.69 us after the restore, with no fall (`signoff sim benches/extra.toml dip --corner slow_cold` on commit 8b06895). At tt and 3.0 V the bench gives t90 13.24 us with the reference 0.21% high and drifting -0.22%, and at fast_hot and 3.3 V 12.35 us with the reference 0.27% low and drifting -0.10%, neither with a fall; at fast_hot the start switches return at most 30.7 pC a cycle, at 1.33 us (`signoff sim benches/extra.toml startup --corner tt,fast_hot` on commit 8b06895).

Two longer levellings of the reference were tried and not kept: with the loop from 1 to 3.5 us and the window ending at 5.2 us, and with the loop from 1.5 us, the amplitude came within 0.05 and 0.25% but VOUT drifted +1.28 and +1.31% over the window, because the loop lifts the EMF to about 0.61 V while the 10 nF is still charging (scratch copies of the bench at slow_cold, 2026-12-24).
