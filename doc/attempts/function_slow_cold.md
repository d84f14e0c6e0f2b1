# Active rectification at the slow corner's own amplitude (row function, slow_cold)

The row asks for a VCR of at least 80% at 2.0 V amplitude, 200 ohm, 4X, ss and -40 C, after settling from 0 V holds. Each attempt was run with `signoff sim` on the pce bench at slow_cold.

| Attempt | Change | Result |
|---|---|---|
| 1 | first cut with the blank from the gate threshold | VCR 59.5%. VOUT starts at 1.8 V, the uncalibrated turn-off is late by several ns with -25 mA of reverse current, VOUT falls below CALRDY and then READY within 1 us, and the rectifier stays passive. |
| 2 | a base offset current at 0 V of the off filter (the off converter's subtracting mirror at 0.6 of the reference leg) | VCR 70%, still switching at the end. The off filter runs past the converter's full scale to 1.7 V with the turn-off still late, and the turn-on is late by the body diode's drop. At tt the off loop's overshoot rose to 31% against its 20% limit, so the change was taken out. |
| 3 | the switching paths rebuilt (reset on the latch, the guard in the driver two stages before the gates, PON ending at the switch threshold) and the loops' preset at 0 V of their filters set for the slow corner (IOFF 2.5 uA and ION 20 uA in 4X) | VCR 93.8%, PCE 88.6%, one gate pulse a side in every cycle of the window, amplitude 0.05% off its target (`signoff sim signoff/latrec.toml pce --corner slow_cold --at vdd=2.0 --schematic` on the merged cells of 2026-12-22). Row met. |

The first two attempts failed on the speed of the comparator and driver at VCTL near 1.7 V at ss and -40 C, and on a preset that gave the latest edges. The third met the row.
