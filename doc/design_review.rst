Design review
=============

The plan of LATREC was reviewed twice by reading and hand calculation, before any circuit was
simulated. This table keeps each fault that was shown with a failing case, the fix that the
design carries, and the test or run that covers it. Figures name the run that made them; runs
marked *sim* are ``signoff sim signoff/latrec.toml BENCH --corner CORNER`` on the schematic,
and *CI* is the whole ``signoff run`` recorded in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1
     - tt, 3.0 V, 200 ohm, 4X: a common-gate input cannot trip early enough to advance the
       turn-on by a driver delay, so the body diode conducts and VCR falls to 73 to 77%.
     - serious
     - ION drives a turn-on ramp on the decision node, started when the opposite side's DEC
       falls and armed by the own VAC. The comparator crossing stays as the late backstop.
     - ``vac_on_min_mv`` in pce and vcr. @DR1@
   * - DR2
     - PON opened after G1 passed mid-rail, so the held on-error was the conducting drop
       whether the turn-on was early or late, and the on-loop had no zero.
     - serious
     - PON runs from DEC rising until G1 crosses a replica of the switch threshold
       (latrec_pulse).
     - onforce bench at tt, on control forced to 0, 25, 50 and 100% of its range: the held
       on-error must change sign (row on_error_sign). @DR2@
   * - DR3
     - ION switched in while VAC was still near 0 V after turn-off, so an on offset fired the
       switch again with the current already reversed.
     - serious
     - The ramp acts only while armed (own VAC above about VCTL/2 since the last turn-off).
       The decision latch is also set only while the own VAC is below about VCTL/2.
     - onforce bench at tt, rows on_forced_25, on_forced_50 and on_forced_100 (one rising
       gate edge a side a cycle); pce rows pulses_max and pulses_min. @DR3@
   * - DR4
     - Reverse charge from terminal currents counted junction, overlap and gate charge.
     - serious
     - Channel current only, from the model's drain current with its direction taken from the
       terminal voltages; MP at 4 mm.
     - pce prints ``reverse_na_pct``, ``reverse_nb_pct``, ``reverse_pa_pct`` and
       ``reverse_pb_pct``. @DR4@
   * - DR5
     - Overshoot counted from 0 V through the mirror's dead zone, and a railed loop read 0%.
     - serious
     - Overshoot from each filter voltage against its move; no figure when a loop ends within
       5% of a rail of its control range (0 to 0.4 V) or drifts; no dead zone in the mirrors
       beyond a 20 mV floor.
     - pce at every corner. The planted copy with the off filter cut to a quarter is not
       built yet and stands in ``signoff/pending``.
   * - DR6
     - A sampler on a shifted node does not close at VCTL 1.6 V at slow_cold, and the droop
       bench passed a sampler that never closed.
     - serious
     - NMOS samplers at VSS level with the hold pair referred to VSS, so no level shift is
       needed; the droop bench checks acquisition first.
     - droop bench, row acquire at each corner's own temperature (VCTL 1.6 V at slow_cold).
       @DR6@
   * - DR7
     - At slow_cold and 2.0 V the on path is slower than the conduction below about 1.5 V of
       VCTL, and a start-up with dead drivers still passed the row.
     - serious
     - READY with hysteresis holds the switches and loops; the startup bench fails unless the
       levelled run and the end of the run from 0 V show one pulse a side a cycle.
     - startup at slow_cold. @DR7@
   * - DR8
     - Crossing a 0.9 V mirror threshold before any offset current flows puts the 10 us settle
       row at risk.
     - serious
     - Offset mirrors conduct from a 20 mV floor of their filters.
     - pce ``settle_us`` at slow_cold and fast_hot. @DR8@
   * - DR9
     - ictl subtracted one side's gate charge only.
     - minor
     - Subtract 2 x 13.56 MHz x Qg, Qg from a replica latrec_nsw in the same deck.
     - pce ``ictl_ma`` at tt; unit test ``test_ictl_subtracts_gate_charge``. @DR9@
   * - DR10
     - A SEL4X change while running moves the trip current fourfold.
     - serious for the product, no row
     - IOFF mirror ratio follows SEL4X (1 to 4), and so does ION's; G1 and G3 from one
       pre-driver; POFF from the later falling edge.
     - The SEL4X toggle run comes with the corners; not run yet.
   * - DR11
     - 16 us whole-circuit runs take 3 to 6 minutes each.
     - minor
     - signoff runs points side by side.
     - One pce run at tt takes @CPU@ of CPU on one core, over the 4 minute budget; see the
       README's run table.
   * - DR12
     - The 4X gate charge is nearer 20 pC than 15 pC.
     - minor
     - Loss budget revised.
     - pce at tt: Qg of one side @QG@, PCE @PCE@.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - The start-up row could pass on body diodes alone, with READY never rising.
     - serious
     - The startup bench prints no t90 unless the end of the run from 0 V shows one pulse a
       side a cycle and VOUT within 2% of the levelled value.
     - startup at slow_cold and tests in ``tests/test_startup.py``. @R1@
   * - R2
     - A ramp of 15 ns cannot reach the 28 to 32 ns that 1 kohm needs, and the railed-loop
       check ran only at 200 ohm.
     - serious
     - The ramp's pull-up is cut while it runs, so its delay grows without bound as ION falls,
       and ION is a quarter in 1X. The vcr bench prints the loop checks (row vcr_loops).
     - vcr at every corner. @R2@
   * - R3
     - READY released the loops at a supply where they do not work.
     - serious
     - READY falls above 1.45 V and a second detector, CALRDY, releases the filters between
       1.6 and 1.75 V (latrec_bias).
     - ready bench, rows ready_fall, calrdy_fall and calrdy_rise at slow_cold. @R3@
   * - R4
     - A 3 ns blank from DEC ends before a calibrated turn-on has brought VAC to VSS.
     - serious
     - The blank runs until G1 is past its replica threshold and then about 3 ns more; it
       ends when DEC falls.
     - pce and vcr at tt (one pulse a side a cycle). @R4@
   * - R5
     - Overshoot from gate-edge times includes tank ring-up and the amplitude loop.
     - serious
     - overshoot_pct is taken from each loop's filter voltage against its move from 0 V,
       with the rail and convergence checks kept.
     - unit tests in ``tests/test_measure.py``; pce at every corner. @R5@
