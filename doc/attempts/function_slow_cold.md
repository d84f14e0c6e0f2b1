# Active rectification at the slow corner's own amplitude (row function, slow_cold)

The row asks for a VCR of at least 80% at 2.0 V amplitude, 200 ohm, 4X, ss and -40 C, after settling from 0 V holds. Each attempt was run with `signoff sim` on the pce bench at slow_cold.

| Attempt | Change | Result |
|---|---|---|
| 1 | first cut with the blank from the gate threshold | VCR 59.5%. VOUT starts at 1.8 V, the uncalibrated turn-off is late by several ns with -25 mA of reverse current, VOUT falls below CALRDY and then READY within 1 us, and the rectifier stays passive. |
| 2 | a base offset current at 0 V of the off filter (the off converter's subtracting mirror at 0.6 of the reference leg) | VCR 70%, still switching at the end. The off filter runs past the converter's full scale to 1.7 V with the turn-off still late, and the turn-on is late by the body diode's drop. At tt the off loop's overshoot rose to 31% against its 20% limit, so the change was taken out. |

The cause is the speed of the comparator and driver at VCTL near 1.7 V at ss and -40 C, as for the start-up row. The row stays pending for the work on the corners.
