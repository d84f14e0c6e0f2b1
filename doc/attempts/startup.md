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

## With a steady reference

The bench now levels its reference from near the calibrated state: VOUT, the EMF and the filters start at estimates from fixed-EMF runs, the filters are held for the first 0.3 us while the bias settles, the amplitude loop runs from 1 to 2.5 us with the whole 10 nF at VOUT, and the window ends at 4.2 us. No t90 is printed unless the window holds one pulse a side a cycle, the amplitude within 1% and VOUT drifting less than 0.5%, and the bench also counts the READY and CALRDY falls after the release.

| Attempt | Change | Result |
|---|---|---|
| 7 | latrec_start redesigned: the pass PMOS is referred to its own terminal, a common-gate sense empties the gate once the own VAC is about 20 mV above VSS, and READY holds the gate at VSS; the bench with its steady reference (`signoff sim signoff/latrec.toml startup --corner slow_cold`, 2026-12-23) | The reference holds: VOUT 1.894 V drifting +0.36% over its window, amplitude 0.46% low, one pulse a side a cycle, EMF 0.588 V (5.07 mW available against 4.34 mW taken). From 0 V at that EMF the start switches close from about 1 V of VOUT and lift VOUT to READY's rising threshold at 10.5 us, conducting at most 2.3 pC backwards a cycle. The preset switching then loses VOUT, from 1.57 V to READY's falling threshold of 1.49 V in about 2.3 us with the terminals 0.70 to 0.73 V below VSS before each turn-on. READY falls 3 times in 24 us, CALRDY never rises, and VOUT ends at 82.6% of the reference with 0 to 1 pulses a side a cycle, so no t90 is printed and row release_falls reads 3. With READY held at VSS (`make plateau`) the start path alone settles at 1.879 V, above CALRDY's rising threshold of 1.698 V. |

The start path now does better than the preset switching between READY's and CALRDY's thresholds, which is the handover that the design review names (DR23). With READY held at VSS the start path alone passes CALRDY's rising threshold and 90% of the reference (1.705 V) at about 14 us. Releasing the drivers with CALRDY, or keeping the start switches closed until the loops settle, is therefore the next attempt. That change is in latrec_bias or latrec_drv and has not been tried.

At the other corners the same bench starts cleanly (`make startup-corners`, 2026-12-23). At tt and 3.0 V the reference holds with the amplitude 0.23% high and VOUT drifting +0.20% (EMF 0.867 V), READY releases the drivers at 4.2 us with VCTL at 1.49 V, nothing falls afterwards, and t90 is 12.3 us. At fast_hot and 3.3 V the reference reads 0.72% high with a drift of -0.09% (EMF 0.970 V), the release comes at 3.2 us with VCTL at 1.39 V, and t90 is 12.3 us. There the start switches conduct 16 to 31 pC backwards a cycle in the first three cycles after they close, with VOUT at 0.67 to 0.72 V, and under 4 pC from the fifth cycle on.
