Design review
=============

The plan of LATREC was reviewed twice by reading and hand calculation, before any circuit was
simulated. This table keeps each fault that was shown with a failing case, the fix that the
design carries, and the test or run that covers it. "Whole run of 2026-12-22" is the
``signoff run signoff/latrec.toml`` whose figures the README's table of results gives; every
figure here is from the schematic.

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
     - ``vac_on_min_mv`` in pce and vcr. Whole run of 2026-12-22: pce +48 mV at tt, +19 mV at slow_cold and -215 mV at fast_hot (3.0 V); vcr -308 mV at tt. A negative figure is a late turn-on in some cycle of the window. VCR 96.0% at tt, 200 ohm (row function_tt met).
   * - DR2
     - PON opened after G1 passed mid-rail, so the held on-error was the conducting drop
       whether the turn-on was early or late, and the on-loop had no zero.
     - serious
     - PON runs from DEC rising until G1 crosses a replica of the switch threshold
       (latrec_pulse).
     - onforce bench at tt, on control forced to 0, 25, 50 and 100% of its range: the held
       on-error must change sign (row on_error_sign). Whole run of 2026-12-22: held on-error -113.5 mV at 0%, -112.5 mV at 25%, -51.4 mV at 50% and +28.7 mV at 100%, so it changes sign (met). The PON window closes about 0.4 ns after G1 crosses VOUT/2, later than the replica threshold, so the held error is much smaller than the VAC dip (-799 mV at 0%); this bias is still open.
   * - DR3
     - ION switched in while VAC was still near 0 V after turn-off, so an on offset fired the
       switch again with the current already reversed.
     - serious
     - The ramp acts only while armed (own VAC above about VCTL/2 since the last turn-off).
       The decision latch is also set only while the own VAC is below about VCTL/2.
     - onforce bench at tt, rows on_forced_25, on_forced_50 and on_forced_100 (one rising
       gate edge a side a cycle); pce rows pulses_max and pulses_min. Whole run of 2026-12-22: one rising edge a side a cycle at 0, 25, 50 and 100% (met), and at every corner's pce point but slow_cold at 2.0 V, where the rectifier falls back to passive (row pulses_min, pending).
   * - DR4
     - Reverse charge from terminal currents counted junction, overlap and gate charge.
     - serious
     - Channel current only, from the model's drain current with its direction taken from the
       terminal voltages.
     - pce prints ``reverse_na_pct``, ``reverse_nb_pct``, ``reverse_pa_pct`` and
       ``reverse_pb_pct``. Whole run of 2026-12-22, tt: 1.42% and 1.50% for the NMOS, 2.83% and 2.80% for the PMOS, 2.15% in all; fast_hot at 3.0 V: 2.16% in all. Over the 8 mismatch samples at tt 1.73 to 3.01% against the 2% limit (row reverse, pending): the PMOS's backward conduction is about three times its 1.0% budget.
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
       Whole run of 2026-12-22: 100.1% at slow_cold (-40 C), 100.5% at tt and 100.1% at fast_hot; droop 0.05 to 0.10 mV a cycle at 85 C.
   * - DR7
     - At slow_cold and 2.0 V the on path is slower than the conduction below about 1.5 V of
       VCTL, and a start-up with dead drivers still passed the row.
     - serious
     - READY with hysteresis holds the switches and loops; the startup bench fails unless the
       levelled run and the end of the run from 0 V show one pulse a side a cycle.
     - startup at slow_cold. Whole run of 2026-12-22: no t90. The passive VOUT was 1.09 to 1.24 V, below READY's rising threshold of 1.57 V, against the plan's 1.75 V, so a start switch a side was added (latrec_start). VOUT then reaches READY, but the uncalibrated switching pulls it back below READY's falling threshold, and the run ends with 0 to 1 pulses a side a cycle near 1.51 V (row startup, pending; attempts in doc/attempts/startup.md).
   * - DR8
     - Crossing a 0.9 V mirror threshold before any offset current flows puts the 10 us settle
       row at risk.
     - serious
     - Offset mirrors conduct from a 20 mV floor of their filters.
     - pce ``settle_us`` at slow_cold and fast_hot. Whole run of 2026-12-22 at 3.0 V: 4.4 us at slow_cold, 9.3 us at tt, 15.8 us at fast_hot (row settle, pending at fast_hot).
   * - DR9
     - ictl subtracted one side's gate charge only.
     - minor
     - Subtract 2 x 13.56 MHz x Qg, Qg from a replica latrec_nsw in the same deck.
     - pce ``ictl_ma`` at tt; unit test ``test_ictl_subtracts_gate_charge``. Whole run of 2026-12-22: 0.669 mA at tt against 0.8 mA; the unit test passes.
   * - DR10
     - A SEL4X change while running moves the trip current fourfold.
     - serious for the product, no row
     - IOFF mirror ratio follows SEL4X (1 to 4), and so does ION's; G1 and G3 from one
       pre-driver; POFF from the later falling edge.
     - ``make toggle`` (benches/toggle.sp, outside CI): 200 ohm at tt, SEL4X from 4X to 1X at
       8 us and back at 11 us. Run once on the first cut's cells (`signoff sim benches/extra.toml
       toggle --corner tt`, 2026-12-22): G1 to G3 skew 0.02 ns, one pulse a side in every cycle,
       PCE 88.2% in 4X and 87.2% in 1X, back within 2 points 5 cycles after the change to 1X and
       at once after the change back. Run again on the reworked cells of commit 60fc689 (same
       command, 2026-12-23): skew 0.063 ns, one pulse a side in every cycle, PCE 91.0% in 4X and
       88.7% in 1X, back within 2 points at once after both changes.
   * - DR11
     - 16 us whole-circuit runs take 3 to 6 minutes each.
     - minor
     - signoff runs points side by side.
     - One pce run at tt takes 376 s of CPU on one core, over the 4 minute budget; the whole
       sign-off run takes 1188 s on 8 cores (README, run times).
   * - DR12
     - The 4X gate charge is nearer 20 pC than 15 pC.
     - minor
     - Loss budget revised.
     - pce prints ``qg_pc`` (one side's enabled segments) at every corner: 15.9 to 16.5 pC in 4X
       at 3.0 V (tt, fast_hot) and 9.9 pC at slow_cold and 2.0 V (`signoff sim` pce on the
       merged cells of 2026-12-22); PCE 89.4% at tt (stretch row met).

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
     - startup at slow_cold and tests in ``tests/test_startup.py``. Whole run of 2026-12-22: no t90 printed, because neither run ends with one pulse a side a cycle; VOUT passed 90% of the levelled value at 4.1 us on a mostly passive start.
   * - R2
     - A ramp of 15 ns cannot reach the 28 to 32 ns that 1 kohm needs, and the railed-loop
       check ran only at 200 ohm.
     - serious
     - The ramp's pull-up is cut while it runs, so its delay grows without bound as ION falls,
       and ION is a quarter in 1X. The vcr bench prints the loop checks (row vcr_loops).
     - vcr at every corner. Whole run of 2026-12-22: loops off their rails with no net drift at 1 kohm at every corner (row vcr_loops met); VCR 93.8% at tt, 97.0% at slow_cold, 91.2% at fast_hot.
   * - R3
     - READY released the loops at a supply where they do not work.
     - serious
     - READY falls above 1.45 V and a second detector, CALRDY, releases the filters between
       1.6 and 1.75 V (latrec_bias).
     - ready bench, rows ready_fall, calrdy_fall and calrdy_rise at slow_cold. Whole run of 2026-12-22, slow_cold: READY falls at 1.487 V, CALRDY rises at 1.698 V and falls at 1.637 V (rows met).
   * - R4
     - A 3 ns blank from DEC ends before a calibrated turn-on has brought VAC to VSS.
     - serious
     - The blank runs until G1 is past its replica threshold and then about 3 ns more; it
       ends when DEC falls.
     - pce and vcr at tt (one pulse a side a cycle). Whole run of 2026-12-22: one pulse a side a cycle in the pce and vcr windows at tt. Before the fix, the fixed blank gave aborted pulses that alternated with long ones at 1 kohm (see doc/failures.md).
   * - R5
     - Overshoot from gate-edge times includes tank ring-up and the amplitude loop.
     - serious
     - overshoot_pct is taken from each loop's filter voltage against its move from 0 V,
       with the rail and convergence checks kept.
     - unit tests in ``tests/test_measure.py``; pce at every corner. The tests pass; the figure itself is pending at slow_cold and fast_hot (row cal_overshoot).

Review after the first cut
--------------------------

The first cut was simulated at every corner, and the faults that its waveforms showed changed
the plan. The revised plan was reviewed once more by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR13
     - slow_cold, 2.0 V, 200 ohm, 4X: with the filters held at 0 V below CALRDY the off loop
       gave its latest turn-off, the NMOS current reversed before the gate fell and VOUT
       collapsed below READY.
     - serious
     - Each converter gives its preset, largest current at 0 V of its filter, so the
       uncalibrated edges suit the slow corner at 2.0 V and are early elsewhere, and each
       loop only moves its edge later.
     - pce at slow_cold, 2.0 V, 200 ohm, 4X (`signoff sim ... pce --corner slow_cold --at vdd=2.0
       --schematic`, merged cells of 2026-12-22): VCR 93.8%, one pulse a side a cycle (rows
       function and pulses_min); the uncalibrated switching holds VOUT above CALRDY's rising
       threshold through the settling. Runs with the filters held at 0 V at 200 ohm, 4X and
       1 kohm, 1X were made on a copy with the calibration replaced by bench current sinks at the
       preset (IOFF 2.5 uA and ION 20 uA in 4X, 10 and 5 uA in 1X): VOUT ended at 1.875 V and
       1.848 V, above 1.70 V. They are not rows of the configuration yet. Row startup is still
       open (doc/attempts/startup.md).
   * - DR14
     - slow_cold, VCTL 1.6 to 1.75 V: VAC falls from VCTL/2 to VSS in 4.3 ns, less than the
       guard on the latch's set input, the latch and the driver need, so every turn-on was late.
     - serious
     - The guard acts in the driver, ahead of its final stages; the latch is set by the ramp
       alone.
     - path bench (benches/path.sp), rows guard_early at every corner and guard_early_slow at
       slow_cold with VCTL 1.6 and 1.75 V: the gate is at its threshold 0.4 to 3.5 ns before VAC
       reaches VSS with ION at full scale (`signoff sim` path at each corner, schematic). Met.
   * - DR15
     - The off path from the decision node to the gate was twelve stages, about 10 ns at
       slow_cold and VCTL 1.7 V.
     - serious
     - The reset acts on the latch directly, with the arming and guard gates off the path.
     - path bench, rows off_path (tt, fast_hot) and off_path_slow (slow_cold, VCTL 1.6 V):
       1.46 ns at tt, 1.15 ns at fast_hot, 3.72 ns at slow_cold and 1.6 V. Rows on_path and
       on_path_slow: 0.42 ns at tt, 1.44 ns at slow_cold and 1.75 V. Met.
   * - DR16
     - The off integrator took a fixed step a cycle and rang at fast_hot (overshoot 23.3% and
       27.4%), and the on integrator slewed at 0.04 V/us.
     - serious
     - Folded integrators with degenerated input pairs, proportional across the whole error
       from the preset.
     - calstep bench (latrec_cal alone, VAC held at -0.7, +0.1 and +0.7 V at the samples), rows
       off_step_early, off_step_late, on_step_late and on_step_early at every corner; pce rows
       settle and cal_overshoot. `signoff sim` pce at 3.0 V on the merged cells: settle 0.44 to
       0.66 us at tt and fast_hot; overshoot 7.5% at fast_hot but 30.5% at tt, where the first
       pulse from 0 V holds turns off early on one side and its off filter takes one full step
       (row cal_overshoot, pending). The planted copy with the off filter cut to a quarter
       fails off_step_late (7.2 mV against 4 mV at tt, extracted loop).
   * - DR17
     - PON closed about 0.4 ns after G1 crossed VOUT/2, so the on loop settled with the switch
       closing at VAC +0.17 V.
     - serious
     - PON ends where G1 forms the channel: a switch-type NMOS driven by G1 pulls PON down.
     - path bench, row pon_end: PON ends 0.18 to 0.27 ns after G1 crosses the switch threshold
       at every corner. pce prints each device's backward charge: at tt, 3.0 V, the NMOS return
       0.03% of their forward charge and the PMOS 2.5% (`signoff sim` pce, merged cells).
   * - DR18
     - Row reverse pooled four channels, counting each delivered coulomb twice: 2.5% read 1.28%.
     - serious
     - Each pair over its own forward charge; 1X gate falls after 3X; MP 3 mm.
     - pce, 8 samples at tt, commit 34cb8bb: 1.76 to 1.78% (met).
   * - DR19
     - The bench's amplitude loop still moved in the window, and the amplitude printed 2 to 6%
       high at fast_hot.
     - serious
     - Amplitude and VOUT drift printed and checked (1% and 0.5%); settling taken at the EMF
       that levels the calibrated rectifier.
     - pce and vcr print ``amp_err_pct`` and ``vout_drift_pct`` and withhold the steady-state
       figures outside 1% and 0.5%; unit tests in tests/test_measure.py. settle_us and
       overshoot_pct come from a second run at the levelling EMF. `signoff sim` on the merged
       cells: amplitude -0.01% and drift -0.03% at tt, 200 ohm; 0.47% and 0.24% at slow_cold,
       1 kohm.
   * - DR20
     - The drivers switch about 4.7 pF a side, so the control total is near 730 uA.
     - minor
     - Budget revised; the calibration's additions are paid for out of the comparators.
     - pce at tt, ictl_ma: 0.697 mA against 0.8 mA (`signoff sim` pce at tt, merged cells),
       with the T-switch samplers, folded integrators and converters. The switch bench's block
       decks give each block's idle current at 3.0 V (`signoff sim signoff/latrec.toml switch
       --corner tt`, 2026-12-23): bias 39 uA, both comparators 288 uA, both drivers 332 uA
       without gate charge, both pulse blocks 35 uA and both calibration loops 42 uA, 0.737 mA
       in all. The calibration loops take 42 uA, and the whole-circuit run leaves 0.103 mA under
       the limit. These are block decks, not ammeters on each block's pin in the pce run.
   * - DR21
     - A switched-capacitor level shift leaks at ff, 85 C, and the first cut's droop bench
       never took VAC below VSS.
     - minor
     - No level shift: T-switch samplers, whose middle node is clamped to VSS between pulses,
       keep the hold pair intact with VAC below VSS.
     - droop bench, in which VAC dives a body-diode drop below VSS between the pulses (0.6 V at
       85 C, 0.9 V at -40 C): row droop at 85 C, and rows acquire and acquire_max at each
       corner's own temperature with VCTL 1.6 V at slow_cold, on the extracted loop
       (signoff/latrec_cal.toml and the droop bench of signoff/latrec.toml). The first cut's
       single NMOS samplers read 446 mV of droop there; the T-switches hold the pair.

Review after the corners closed
-------------------------------

The corners and the drawn loop had landed with every locked row met except startup. The
start-up bench's waveforms at slow_cold were read, and the start-up path was reviewed once more
by reading and hand calculation, with fixed-EMF runs on the landed cells to check the estimates.
The start-up figures below come from the clean-clone ``.ci/run`` of commit d8108ad
(2026-12-24, extracted loop), the other runs from the make targets named, on the same cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR22
     - slow_cold, 2.0 V, 1 kohm, 1X: the start-up bench's reference froze at an EMF of 0.433 V,
       which delivers at most 2.75 mW while 1.89 V into 1 kohm takes 3.57 mW, and its VOUT was
       still falling 100 mV/us. The bench checked the amplitude but not VOUT's drift.
     - serious
     - The reference is a steady state of the calibrated rectifier, started near its levels
       with the whole 10 nF at VOUT; no t90 unless its window shows one pulse a side a cycle,
       the amplitude within 1% and VOUT drifting less than 0.5%.
     - ``test_reference_moving_100mv_per_us_gives_no_t90`` and the other reference tests in
       ``tests/test_startup.py`` pass. Start-up bench: reference VOUT 1.888 V, amplitude 0.85%
       low, drift +0.13%, EMF 0.581 V, one pulse a side a cycle; the run from 0 V ends at a
       terminal amplitude of 1.95 V.
   * - DR23
     - Between READY's (1.57 V) and CALRDY's (1.70 V) thresholds the decision stage turns on
       late whatever ION is, and the preset switching may lose VOUT.
     - serious
     - CALRDY releases the drivers and the loops together; READY, moved above CALRDY on both
       edges, only cuts the start switches. Releasing the drivers at 1.57 V or at 1.69 V with
       the presets, or the loops before the drivers, each failed (doc/attempts/startup.md,
       attempts 7 to 11).
     - Start-up bench: release at 13.79 us with VCTL 1.694 V at the first gate pulse, row
       release_falls 0, row startup 14.08 us (5.92 us inside the limit). On the levelled
       fixture, ``make startup-corners`` (``signoff sim benches/extra.toml startup --corner
       tt,fast_hot`` on commit 8b06895, 2026-12-24): t90 13.24 us at tt and 12.35 us at
       fast_hot, release 4.97 and 3.85 us, no fall.
   * - DR24
     - The start path stopped at 1.44 to 1.49 V at the reference EMF, below READY: the start
       switch closed only from about 1.15 V of VOUT and conducted backwards about 18 ns a half
       cycle.
     - serious
     - The start switch's gate follows the opposite terminal through a PMOS gated by a
       common-gate sense of the own VAC, which empties the gate as VAC climbs to within 17 to
       75 mV of VSS; READY cuts the sense and holds the gate at VSS.
     - ``make plateau`` (CALRDY and READY held at VSS): the start path settles at 1.820 V,
       122 mV above CALRDY's rising threshold (row start_plateau, ``signoff sim
       benches/extra.toml plateau --corner slow_cold`` on commit eafc745, levelled fixture). Start-up bench: at most
       5.8 pC backwards a cycle, gate at 2 mV and VAC at -74 mV in the last cycle. At fast_hot
       the start switches return up to 30.5 pC a cycle in their first cycles, with VOUT near
       0.7 V, before the sense has its bias.
   * - DR25
     - A CALRDY fall in operation (an amplitude dip) returns the filters to their presets, and a
       preset state that cannot climb would cycle on the thresholds.
     - serious
     - As DR23 and DR24: READY falls first and brings the start switches back, and below
       CALRDY the start path restores VOUT.
     - ``make dip`` (EMF cut by 15% for 2 us, the reference EMF held 12 us before the cut):
       VOUT falls from 1.897 to 1.799 V, no READY or CALRDY fall, back within 1% of its level
       8.69 us after the restore (row dip_back, ``signoff sim benches/extra.toml dip --corner
       slow_cold`` on commit 8b06895, levelled fixture). Cut straight after the levelling, it
       read 10.96 us against a level that VOUT was still leaving (doc/failures.md, "Dip
       against an unsettled level").
   * - DR26
     - The fixture's amplitude loop levelled only where each deck's EMF and VOUT estimates had
       been fitted: the pce deck at other loads at tt ended 3.8% off at 100 ohm, 4X, 2.0 V and
       5.4% off with VOUT drifting 5.4% at 2 kohm, 1X, 2.0 V, and hold0 at 1 kohm drifted 7.7%.
     - serious for users
     - One levelling in ``benches/include/tank.sp`` for every deck: one start formula, a PI loop
       on the log of the EMF in velocity form whose gains follow VOUT's pole at the load, a
       smoothed error, a slew limit and the EMF frozen at the loop's mean. The decks give only
       their load, width and amplitude, and the measurements read them from the run.
     - ``make sweep`` on commit 22049e0 (2026-12-24, extracted loop): 24 of 28 points level,
       every 200 ohm, 1 kohm and 2 kohm point at tt among them. The four that do not are listed
       in the datasheet with their figures: at 100 ohm, 4X and 2.0 V no calibrated state holds
       the peak at 2.0 V, at 500 ohm, 4X and 2.0 V the on loops walk, and at 500 ohm, 1X,
       2.0 V and at fast_hot, 2 kohm, 3.3 V late turn-ons leave VOUT drifting. hold0 levels at
       1.872 V at 1 kohm, 1X and 1.882 V at 200 ohm, 4X (``make hold0`` on the same commit).

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DOC1
     - The datasheet offered 4X at 100 and 500 ohm from 2.0 V; light-load loops called
       converged.
     - serious for users
     - 4X at 2.0 V limited to 200 ohm; vcr_loops and sweep notes state what is checked.
     - None.
