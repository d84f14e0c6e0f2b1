# Design failures

Each entry is a failure met while building the design, with its cause and the fix that was taken. The figures come from `signoff sim` runs of the named bench on the schematic, at tt unless another corner is named.

## Turn-off about 12 ns late at 4X

The common-gate comparator decides "off" slowly near its threshold, because the decision node charges from a few microamperes of net current. With IOFF at most about 5 uA at 4X, the off offset moved the trip point by only about 10 mV, which was not enough to cover that delay.
The comparator now mirrors IOFF into the decision node, 1:5 since the 1X gate falls after the 3X gate ("PMOS carrying terminal charge back from VOUT"), so the calibration's own current stays small while the offset reaches several times IOFF.

## On-loop dead zone

ION had to exceed the 15 uA pull-up on the decision node before the ramp pulled it down at all, so the on-loop did nothing until its filter passed about 0.27 V.
The pull-up is now cut by a series PMOS while the ramp runs, so any ION starts the ramp and the on delay falls smoothly from the late backstop.

## Shoot-through from an early ramp

An aborted pulse on one side started the other side's ramp early, and that switch closed while its VAC was still at VOUT with the PMOS on that side conducting. About 500 mA flowed from VOUT through MP and MN, VOUT fell below the READY threshold and the rectifier stayed passive.
The decision latch is now set only while the own VAC is below about VCTL/2, so an early ramp can at worst close the switch a few nanoseconds before VAC reaches VSS.

## Aborted pulses after a fixed blank

The first blank ran about 3 ns from DEC rising. At 1 kohm and after an early turn-on, VAC was still above VSS when it ended, the comparator read "off", DEC fell, and the body diode carried the rest of the conduction. The early DEC fall then started the other side's ramp early, and the two sides alternated between short and long pulses.
The blank now lasts until the switch gate is past a replica of its threshold and about 3 ns more (15 uA into 40 fF). A 1.5 ns extension was tried first and still left episodes of aborted pulses at 200 ohm.

## Channel current read as a magnitude

The switch model reports its channel current (`@m...[id]`) as a magnitude, so the first reverse-charge figures were zero or 90%.
The benches now take the direction from the terminal voltages: an NMOS conducts forward while its VAC is below VSS, a PMOS while its VAC is above VOUT.

## Bench amplitude loop running away

The first half-cycle peak hold charged through 1 ns into its hold node, inside a window of about 1.5 ns, so it held a different share of each peak every half cycle. With the proportional term acting on that noise, the EMF wandered, and the amplitude climbed to 4.8 V at tt (pce bench).
The peak and hold nodes now charge in 0.1 ns and 50 ps, and the proportional term is smoothed over 50 ns.

## Bench amplitude loop oscillating

The first amplitude loop integrated the output of a leaky peak follower (5 us decay). The follower lagged every fall of the amplitude, and with the output capacitor's pole the loop rang with a period of about 8 us, so VOUT swung between 2.4 and 2.9 V during the settling.
The fixture now samples each half cycle's peak into a hold node and uses a PI loop whose zero sits at the 200 ohm output pole. The proportional term is smoothed over 50 ns and holds its value when the loop stops, so the EMF does not step at the start of the window.

## CALRDY falling threshold on its limit

At the slow corner the first CALRDY fell at 1.6005 V, on the 1.6 V limit of the calibration's headroom.
The sensing PMOS was lengthened from 3.3 to 3.7 um, which moved the thresholds to 1.698 V rising and 1.637 V falling.

## Supply-ready glitch without bias

Without IBIAS, the leaker that pulls NOBIAS up was too slow below 1.3 V, and on a fast VCTL ramp the detector read "ready" for a moment.
A 100 fF capacitor from VCTL couples NOBIAS up with the ramp, and with the reference present MN6 still holds it at VSS.

## Transient step

A `.tran 0.1n` line also sets the largest step to 0.1 ns, which made the whole-circuit run several times slower than needed.
The decks use a 0.5 ns step and let the simulator shorten it at the edges.

## Passive start a diode drop short

The plan expected about 1.75 V of passive VOUT at 2.0 V amplitude, 1 kohm, ss and -40 C. The body diodes and the cross-coupled PMOS gave 1.09 to 1.24 V (startup bench at slow_cold), below READY's rising threshold of 1.57 V, so the switches never started.
A start switch a side (latrec_start) now closes from the opposite terminal while READY is low. Its first pass PMOS (20 um) barely conducted with the opposite terminal near 1.3 V, and it was widened to 200 um. VOUT then reaches READY, but the row is still open (doc/attempts/startup.md).

## Uncalibrated switching losing VOUT at the slow corner

At 2.0 V amplitude and ss, -40 C (pce bench at slow_cold), the switching with every hold at 0 V turns off several ns late. It returns more charge than it forwards, and VOUT falls below CALRDY and then READY within about 1 us, after which the rectifier stays passive.
No fix has been found yet. The attempts are in doc/attempts/function_slow_cold.md, and the rows stay open in signoff/pending.

## Amplitude printed high where the two sides differ

The fixture's amplitude loop held the mean of every half cycle's peak, while the measurement took the larger peak of each cycle. Where the two sides' turn-on dips differ (fast_hot), the printed amplitude was 2 to 6% above its target although the loop had levelled.
The measurement now takes the mean of every half cycle's peak too, and a levelled run whose amplitude is off by more than 1% or whose VOUT drifts by more than 0.5% over the window prints no steady-state figure.

## Bench loop following the calibration's spikes

With every hold at 0 V, the early turn-offs of the uncalibrated rectifier let the body diodes conduct, and the terminal peaks carried spikes 0.5 V above the amplitude. At 1 kohm the amplitude loop followed them, cut the EMF from 1.0 to 0.65 V and dragged VOUT from 2.95 to 2.39 V, and 14.5 us was not enough to come back (vcr bench at tt, 3.0 V: amplitude 3.9% high, VOUT drifting 3.0% over the window).
The loop now starts at 4 us, when the calibration has left its preset. While it runs, only part of the 10 nF sits at VOUT above 200 ohm (2 nF at 1 kohm) so that the output pole stays above the loop's crossover, and the rest tracks VOUT and joins it at the freeze. The proportional term's zero follows the output pole at each load, and the runs start from EMF and VOUT estimates fitted to the first cut's levelled runs.

## Settling figure holding the bench's loop

settle_us was taken from the levelled run, so it held the amplitude loop's own settling: 9.3 us at tt and 15.8 us at fast_hot in the first cut's whole run.
At 3.0 V the pce deck now makes a second run from 0 V holds with the EMF fixed at the value that levelled the first, starting from the levelled VOUT, and takes settle_us and overshoot_pct from it (4.5 us and 12.4% at tt, first-cut cells, `signoff sim` pce at tt).

## Reset fighting the latch

The first shortened off path reset the decision latch with an NMOS gated by the decision node itself, which fought the latch's PMOS, and Q drifted for 7 ns at tt (path bench).
The reset is now a PMOS pair on QB, gated by the decision inverter and by the end of the blank.

## Off injection stalling the decision node

The 4 x IOFF injection, switched from QB, turned on while the latch was flipping and held ND halfway through the reset.
It is now switched by the end of the blank (DL).

## Decision inverter too slow at 1.6 V

The decision inverter's 1/1 um PMOS took more than 10 ns to set at slow_cold and VCTL 1.6 V. It was widened to 2/0.5 um.

## Ramp running after the own turn-off

With a large ION, the ramp also ran between the own turn-off and the other side's turn-on. PON then stayed open with the hold at 1.7 V for 13 ns a cycle, the first-cut on integrator's tail collapsed, and every turn-on came from the late backstop at VAC -0.74 V.
A latch (OSEEN) now lets the ramp run only after the other side has turned on since the own blank ended, and PON opens only below the guard level.

## Guard closing the switch early

A 2/1 um guard NMOS closed the switch at VAC +0.82 V at slow_cold. It went back to 4/0.5 um, which puts the guard level near one NMOS threshold.

## PON too weak at 1.6 V

With 6 um PMOS, PON never reached half of VCTL in a turn-on set by the guard at VCTL 1.6 V. The PMOS were widened to 12 um, with GUARD next to the output.

## Path bench stopped at a breakpoint

A 0.02 ns maximum step stopped the path bench at a PWL breakpoint with "timestep too small". It uses 0.05 ns.

## Integrator saturating below VSS

The first degenerated integrator saturated at about -0.1 V of input, because its PMOS drains sat on NMOS diodes near 0.8 V. Folding the drains into NMOS cascodes at about 0.1 V fixed it.

## Output mirror offset

The integrators' output mirrors in moderate inversion gave 100 mV of offset at the filter. Sizing them for weak inversion brought it to 10 to 25 mV.

## Sampler corrupted by VAC below VSS

With VAC held 0.6 V below VSS between pulses, the first cut's single NMOS samplers conducted with their gates at VSS: droop 446 mV at fast_hot, 85 C, and an acquisition of 759% at slow_cold (droop bench with the dive added). A corrupted hold can read as a large acquisition, so the bench prints droop only for acquisitions from 90 to 110%, and row acquire_max bounds it.
The samplers are now T-switches with their middle node clamped to VSS between pulses.

## Calstep results lost across reset

The first calstep deck printed its figures after the last of its runs, and the earlier runs' vectors were gone after `reset`. It now prints after each run.

## Hold following the peak's clearing

The fixture's hold took the peak node while |VAC1 - VAC2| was below 30% of the target, so once the peak was cleared near the zero crossing it followed it down to half the target. Whether that happened depended on the time step: with the new comparator at tt the amplitude climbed to 5.5 V in a short run (pce at tt, 9.9% high in a whole one).
The hold now takes the peak only while the difference lies between 10 and 30% of the target.

## Layout: vias shrunk by later metal

Painting metal over vias in Magic cut the vias down, so the layout script paints the wires first and the vias last.

## Layout: via and well spacing

Via2 cuts landed too close at 0.5 um gates and dummies, HV n-wells of PMOS neighbours broke the 2.0 um rule, abutting NMOS broke the hvntm 0.7 um spacing, and MIM capacitors sat 1.34 um from unrelated metal3. Same-net landings are merged, gate tracks of 0.5 um devices sit above their source and drain, PMOS gaps are 3 um with same-body neighbours abutting, NMOS keep 0.8 um gaps, and the capacitor margins were widened.

## Layout: filter capacitor over the generator's size

The 32 um on-filter capacitor of the first schematic was over the generator's 30 um limit, so it was drawn as four 16 um units.

## Premature turn-off from the ramp's end

At fast_hot the switch sometimes turned off just after its blank, 14 ns before the current's zero crossing, and the off loop answered each such cycle with a full early step (pce at fast_hot, 3.0 V: overshoot 30.1%). While the ramp ran, the decision pull-up was cut and its branch node floated up to VCTL. When the ramp ended, that node dumped its charge into ND, which jumped from 0.36 V to 1.16 V, past the decision inverter's trip, with VAC still at -23 mV.
A 1/0.5 um NMOS now sinks the branch to VSS while the ramp runs, so the node recharges smoothly when it ends. The same kicks drove the two sides' on loops into a limit cycle at tt, which also ended: the worst late turn-on went from VAC -414 mV to -177 mV and the reverse charge from 2.22% to 1.30% (nominal, tt).

## Loops drifting after the capacitor join

The first split of the output capacitor joined its two parts at the freeze, so the ripple fell at the start of the window and the loops moved to a new point inside it: at slow_cold, 1 kohm, 1X the off filters drifted by 19 mV over the window and row vcr_loops failed.
The parts now join 2.5 us before the freeze.

## Onforce reading a runt PON

With the on current at 100% of its range, the guard sets every turn-on, and PON is a runt that never reaches VOUT/2. The onforce script timed its reading of the hold pair from PON's fall through VOUT/2, found none, and failed (whole run, onforce at tt).
It now reads the pair 1 ns after each rise of the gate through VOUT/2, which follows the end of PON: held -443 mV at 0% and +101 mV at 100% on the same raw files.

## Runs over signoff's time limit

With eight runs sharing the machine, a pce point at 3.0 V (a levelled run of 16.1 us and a settling run of 11.6 us) took more than 30 minutes, and so did the startup bench's two runs, so signoff stopped them (whole run, tt and slow_cold at 3.0 V, startup at slow_cold).
The pce and vcr benches now allow 90 minutes and the startup bench 110, and the startup bench is listed first so that it starts first.

## CI reading no verdict for the drawn loop

`.ci/run` looked for each configuration's verdict as its name followed by a space. signoff ends the drawn loop's line with its name and a colon (`SIGNOFF PASS latrec_cal: 6 passed`), so a clean-clone run that signoff passed still failed CI with "verdict for latrec_cal was 'missing'" (clean clone of commit 60fc689, 2026-12-23).
The script now takes the name followed by a space or a colon.

## Start-up bench started last

The startup bench was a command bench, and signoff started it only after every deck point of pce and vcr had started, 39 minutes into the clean-clone run of commit 60fc689, so its two runs set the end of CI.
It is now a deck (`benches/startup.sp`) that makes its run from 0 V in its control section after the levelled run, with `benches/startup.py` as its post script, and its run from 0 V lasts 24 us instead of 30.

## Levelled runs longer than they need

Every levelled run spent 10.5 us in the amplitude loop, from 4 to 14.5 us, although at 200 ohm the EMF estimate was already within 0.3% of its levelled value (whole run in the work tree, 2026-12-22). At 1 kohm the estimate was 23% high, and the loop's first cut dragged VOUT below READY.
The estimates are now fitted over load and amplitude (EMF 0.154 + 160 ohm/RL of the amplitude less 0.132 V, VOUT 0.9 + 10 ohm/RL of it), and the loop runs from 2 to 8 us with the window at the end of a 9.7 us run. On the same cells the pce points then read 89.55% at tt, 90.35% at slow_cold and 88.61% at fast_hot at 3.0 V, with amplitude errors below 0.35% and VOUT drifts below 0.35% (`signoff sim signoff/latrec.toml pce` at each corner, 2026-12-23).
At 200 ohm the loop has still less to do, so the pce deck now levels from 2 to 6 us in a 7.7 us run, while the vcr and startup decks keep 8 us at 1 kohm. The pce points then read 89.44% at tt, 90.24% at slow_cold and 88.53% at fast_hot at 3.0 V, with amplitude errors of 0.26 to 0.45% and VOUT drifts below 0.1% (`signoff sim signoff/latrec.toml pce` at each corner on commit bdb5cd2, 2026-12-23).

## CI over its 30 minutes

The clean-clone runs of commits 6d0e5cc and ca7a99d took 39.8 and 41.8 minutes. Three things made most of it: every whole-circuit run used ngspice's Sparse solver; each pce point at 3.0 V made an 11.6 us settling run although the loops settle in under 0.7 us; and the model fault reran the switch bench's every block deck at each corner, 7.4 minutes with two corners at a time, for an on-resistance that one deck gives.
The tank, which every whole-circuit deck includes, now sets KLU: a 1.5 us run of the pce deck at tt took 45 s against 59 s on Sparse, with VOUT within 0.5 mV, and a pce mismatch sample took about 4 minutes instead of 7.8 with eight runs on the machine (`signoff sim signoff/latrec.toml pce --corner tt`, 2026-12-23). The settling run lasts 7 us, and measure.py prints settle_us only where the PCE settled before the final 20 cycles and the loops hold still in them. The switch bench runs the switch deck alone (4 s at tt), and the block decks for `make model` moved to the params bench of `benches/extra.toml`. On these benches the figures moved by at most 0.15 us of settling and 0.3 points elsewhere: pce 89.46% at tt, 90.27% at slow_cold, 88.52% at fast_hot; vcr 87.98% at tt; overshoot 7.3%, 8.9% and 14.9%; settle 0.44, 0.59 and 0.66 us; model gap 0.69 points (`signoff sim` of pce at each corner, vcr at tt, startup at slow_cold, model and switch at tt, 2026-12-23).

## 1X presets that moved the 4X loops

Mirror units added for 1X alone (attempt 5 on row vcr) left the 4X currents as they were but not the 4X loops: their gates loaded the converter diodes in 4X as well, and the longer mirror row added wire to ION, whose charge the comparator's ramp dumps onto its decision node. Row cal_overshoot read 22.6% at tt and 42.6% at fast_hot, and the slow corner at 2.0 V no longer levelled. Splitting the on diode into 4 um halves (attempt 6) put them in another width bin of the kit's model than the 8 um mirror units, so the 4X mirror ratio moved and the on filter settled 17 mV lower at fast_hot, where the row read 32.3% (`signoff sim` of vcr and pce at each corner in the work tree, 2026-12-23).
1X now changes only what 4X does not see: it opens one of two 8 um halves of the off diode, and joins a second tail to the on converter through a PMOS switch. The 4X figures stay within a few tenths of a point and of a percent of overshoot of the cells before (doc/attempts/vcr_light_load.md, attempt 7).

## vcr fixture out of level after the 1X presets

With the 1X presets of attempt 7 on row vcr, VOUT at 1 kohm, 1X levels near 2.82 V instead of 2.64 V, and the vcr bench printed no VCR at tt and fast_hot: VOUT drifted 0.86% and 0.72% over the window. The tank rings up in the first microsecond and VOUT dips while it does; the fixture's amplitude loop then lifts the EMF, and VOUT overshoots its level, which 1 kohm and 10 nF take about 10 us to forget. Starting VOUT higher did not help (0.7 to 1.0% of drift with VOUT at 1.0 and 1.03 of the amplitude).
The vcr deck now starts VOUT, the EMF and the filters at the 1X levels and freezes the loop at 10 us in an 11.7 us run: VOUT drifts at most 0.3% (`signoff sim signoff/latrec.toml vcr --corner tt,slow_cold,fast_hot` in the work tree, 2026-12-23).

## CI at the edge of its 30 minutes

The clean-clone runs of commits 0714134, 6597ed5 and 2852b5f, which simulate the same decks, took 28.4, 29.0 and 31.4 minutes. The 1X presets and the vcr bench's 10 us levelling had added 3.4 minutes, and the three runs of the same decks differed by 3 minutes. signoff starts a bench's points in the order of the rows that read them, so the startup bench starts only when the thirteenth of the 20 points before it has ended: the vcr points (8.7 to 10 minutes) and then the first mismatch samples (8 minutes) that follow them set that moment, about 17 minutes in, and the startup bench's 10 to 12 minutes then end the spec check (clean-clone run of commit 2852b5f).
The mismatch samples, which feed only row reverse, now level from 1 to 4 us in a 5.7 us run (benches/pce.sp gives what that moves). The drawn loop's check and pytest run beside the whole-circuit check instead of after it. With these, the clean-clone run of commit 75f4375 still took 36.5 minutes, because the machine itself was slower that hour: every point took 1.3 to 1.5 times as long as in the run of commit 2852b5f, and three 2 us runs of the pce deck side by side took 150 s against 69 s three hours earlier. The startup bench started 20.7 minutes in and ended 14 minutes later.
The whole-circuit check now gives signoff 24 slots instead of 8 (`-j 24` in the Makefile), so that every point up to the model bench starts at once and the runs share the 8 cores; the end of the spec check then follows the sum of the work rather than the last bench to start. Each ngspice run keeps one thread. The onforce bench, which used to run near the end with the cores to itself, now shares them from the start and allows 90 minutes like the other whole-circuit benches. The clean-clone run of commit 0cf627a then took 27.0 minutes, its long runs ending within 3.3 minutes of each other, at a machine speed between the two above (88 s for the three 2 us runs, measured just after it).
Tried and not kept, on 2 us runs of the pce deck at tt, three and six side by side (2026-12-23): a maximum step of 1 or 2 ns instead of 0.5 ns saved nothing (the switching edges set the step), Gear integration took 44% longer, and reltol 2e-3 or chgtol 1e-13 took 28% off but moved VOUT by 0.2% and 0.13% and the off filter by 5 mV. The shorter levelling at every pce point lowered PCE by about 0.2 point at each corner, because VOUT still rose by up to 0.2% over the window (`signoff sim signoff/latrec.toml pce` at each corner, 2026-12-23), so the nominal points keep theirs.

## On loops overshooting with the passives low

At ss, -40 C, with resistors and capacitors low (crossing ss_passives_low of `benches/extra.toml`), the pce bench's settling run at 3.0 V showed both on loops overshooting by 28.6 and 28.9% of their move, against the 20% of row cal_overshoot (commit 0cf627a). On commit 40cfeee, with CALRDY releasing the drivers and the loops together, the same run gives 17.9% (doc/attempts/crossings.md). Cause: the figure is set mostly by the start of the run rather than by the loop's gain. The output mirrors start with their gates at 0 V and throw the on filters to about 240 mV within 10 ns, and they land near 150 mV, 12% above their final value, before the loop takes its first step. The same integrators' step a cycle goes as 1/(RC), and at ff_passives_high a late error held a diode drop below VSS droops to about 0.3 V through the hold switch's junction at 85 C, so the on loop's late step fell to 7.42 mV there.
Fix: none kept. An on pair with 160 um of degeneration a side and its mirror at 5/24 runs out of tail near 0.4 V of held error and met row on_step_late at ff_passives_high (10.51 mV, commit 766a676, doc/crossings.md, fourth run), but it grew the on loops' limit cycle at light load and was taken out ("On loops limit-cycling at 1 kohm, 1X" below). The cells are those of commit 40cfeee, and both steps at ff_passives_high stand in `signoff/pending`.

## Start-up reference that did not hold

The start-up bench's levelled run froze its EMF at 0.433 V with only 2 nF of the output capacitor at VOUT during the loop, and VOUT was still falling about 100 mV/us at its end (1.98 V at 8 us, 1.83 V at 9.5 us). That EMF can deliver at most E^2/(8 x 8.52 ohm) = 2.75 mW, while 1.89 V into 1 kohm takes 3.57 mW, so the bench's final VOUT and EMF were a transient, and its run from 0 V was made at a terminal amplitude of 1.77 V. The bench checked the amplitude but not VOUT's drift.
The reference now starts near the calibrated state with the whole 10 nF at VOUT, and `benches/startup.py` prints no t90 unless its window shows one pulse a side a cycle, the amplitude within 1% and VOUT drifting less than 0.5%. It settles at an EMF of 0.581 V (the clean-clone `.ci/run` of commit d8108ad, 2026-12-24, doc/attempts/startup.md, attempt 12).

## Start switch conducting backwards

At the EMF that holds the calibrated state (near 0.58 V at slow_cold, 1 kohm), the first start switch left VOUT at 1.44 to 1.49 V, below READY. Its gate came from the opposite terminal through a PMOS with its gate at VSS, which could not pull the gate below the PMOS threshold as the opposite terminal fell, and its discharge NMOS acted only once the own VAC passed the NMOS threshold. The start switch then held its terminal at VSS after the current had reversed, the opposite PMOS stayed on with its gate there, and the pair carried 2.5 to 5.4 mA backwards from VOUT through the tank for about 15 ns a half cycle. With the power stage and start switches alone on the tank, READY low and 100 uA drawn for control, the rectifier took 4.03 mW at 0.60 V of EMF, the load 2.05 mW, the PMOS pair 0.83 mW and the start switches 1.02 mW, and VOUT settled at 1.43 V (scratch deck at slow_cold, 2026-12-23).
The start switch's gate now follows the opposite terminal through a PMOS whose gate is a common-gate sense of the own VAC, and the sense empties the gate as VAC climbs to within 17 to 75 mV of VSS (VOUT 1.8 to 1.2 V), just before the current reverses. The same scratch deck then settled at 1.96 V at 0.58 V of EMF with under 0.1 nC backwards a microsecond, and the whole circuit with CALRDY and READY held at VSS settles at 1.820 V, 122 mV above CALRDY's rising threshold (`make plateau` on the final cells and the levelled fixture, commit eafc745, 2026-12-24).

## Preset switching losing VOUT below 1.7 V

With the new start switch, VOUT reached READY's first threshold of 1.569 V at the slow corner, but the preset switching that READY released lost VOUT again within about 2 us, and READY cycled. At VCTL 1.55 V the comparator's off decision is so slow that the switch turned off 9 ns after its current reversed. Releasing the drivers below CALRDY with the filters at their presets held VOUT at 1.67 V instead, below CALRDY, and releasing the loops before the drivers let the off filter drift 0.19 V/us with no POFF to correct it.
CALRDY now releases the drivers and the loops together, and READY, moved to 1.76 V, only cuts the start switches once the active rectifier has lifted VOUT past it (doc/attempts/startup.md, attempts 8 to 12).

## Bench levelling fitted to one load a deck

The fixture's amplitude loop set the EMF itself with a fixed integral gain, so its speed followed the load's ratio of amplitude to EMF (about 0.6 at 100 ohm and 4 at 2 kohm), and each deck carried its own fitted estimates of the EMF and of VOUT. Its proportional term was meant to be smoothed over 50 ns but charged 1 nF from a 20 uS source, a 50 us lag, so the loop had no zero at VOUT's pole. The pce deck's estimates and loop at other loads, at tt, left 100 ohm, 4X, 2.0 V at +3.8% of amplitude with VOUT drifting -0.9%, and 2 kohm, 1X at +5.4% and +5.4% of drift at 2.0 V and +3.0% and -3.0% at 3.3 V, where VOUT overshot its level and one on filter ran to 0.66 V (`signoff sim` of the pce deck of commit 40cfeee with the load and width changed, scratch runs of 2026-12-24).
The fixture now levels every deck the same way: one start formula, a PI loop on the log of the EMF in velocity form whose gains follow VOUT's pole at the load, an error smoothed over 400 ns, a slew limit and a frozen EMF taken as the loop's mean (README, "Bench conditions"). The decks give only their load, width and amplitude, and the measurements read them from the run. The first version started the loop at 0.5 us; at slow_cold, 1 kohm, 1X the calibration's spikes then dragged the EMF down and VOUT to 1.65 V before the loop turned, and the start-up bench's reference froze 2.1% high. The loop now waits until 1 us, the 1X filters start at a level that follows the amplitude, and the 10 nF joins at 4.5 us.

## Turn-on late at 100 ohm, 4X and 2.0 V

At tt, 100 ohm, 4X and a terminal amplitude near 2.0 V, VOUT sits near 1.75 V, the on filters rest at their 0 V rail (the preset, the earliest turn-on), and the turn-on still comes late enough that the body diode lifts each half cycle's peak about 0.3 V above the flat top. The peak falls less than the flat top as the EMF falls: at a fixed EMF of 3.08 V the mean peak is 2.067 V with VOUT at 1.792 V, and at 3.00 V it is 2.097 V with VOUT at 1.740 V (sweep deck with the loop off, `signoff sim benches/extra.toml sweep --corner tt --at rl=100 --at sel=1 --at vdd=2.0 --at emf0=3.0,3.08 --at tfreeze=0 --at tstop=10u`, 2026-12-24). No calibrated state holds the peak at 2.0 V there, and a levelling loop that chases it lowers the EMF until CALRDY drops.
Fix: none. The sweep lists the point with its figures, and the datasheet gives the least peak.

## On loops limit-cycling at 1 kohm, 1X

At 1 kohm, 1X the on filters swing by about 12 mV with a period of about 0.6 us, and the turn-on moves by 4 ns with them. The early turns carry up to 16 mA backwards, and the late ones let the body diode lift the half-cycle peak by up to 8%, so the mean peak stands about 3% above the floor of the peaks and the VCR about 2.5 points below the VOUT-to-floor ratio (tt, 2.0 and 3.0 V, levelled runs of the sweep and vcr decks, 2026-12-24). The behavioural model holds its edges still, and its VCR matches the VOUT-to-floor ratio.
The on integrator that met row on_step_late at the ff_passives_high crossing (doc/attempts/crossings.md, attempt 6) had a higher gain for small errors, and the limit cycle grew with it: at tt and 1 kohm, 1X the VCR fell from 92.3 to 88.5% at 2.0 V and from 94.1 to 92.6% at 3.0 V, the reverse charge rose from 7.1 to 13.0% at 2.0 V, and CI failed rows startup and vcr_loops (`make sweep` on commit cfba103 against the same sweep on commit 22049e0, whose cells are those of commit 40cfeee, and the clean-clone `.ci/run` of commit 596575d, 2026-12-24). That integrator was taken out again.
Fix: none for the limit cycle itself. Rows vcr and vcr_loops hold, and the fixture's error filter and frozen mean keep the beat out of the EMF. A smaller on gain for small errors with the same step for large ones would give the light loads their margin back.

## Dip against an unsettled level

Rerun on the levelled fixture, the dip bench at slow_cold missed row dip_back: VOUT came back within 1% of its level 10.96 us after the restore, against 10 us, with no READY or CALRDY fall and VOUT at least 1.803 V (`signoff sim benches/extra.toml dip --corner slow_cold` on commit eafc745, 2026-12-24). The cut came straight after the levelling schedule, where the reference held its amplitude within 0.07% and VOUT drifted -0.10% over its window, inside the 0.5% that a levelled run may drift. An exponential fit of VOUT after the restore tends to 1.8964 V with a time constant of 5.2 us, 0.41% below the 1.9043 V that the window read, so the recovery was judged against a level that VOUT itself was still leaving.
Fix: the dip mode holds the reference EMF frozen for 12 us before the cut (`tpre` in benches/include/startup.sp), and the level is read just before it. VOUT levels at 1.897 V with a drift of -0.01% over the window, falls to 1.799 V in the dip, and is back within 1% 8.69 us after the restore, with no fall (the same command on commit 8b06895). The cells are unchanged; the former figure of 6.63 us came from the former fixture's reference (commit 40cfeee).

## Reverse charge counted over four channels

Row reverse divided the backward charge of all four switch channels by their forward charge. Every delivered coulomb passes one PMOS and one NMOS in series, so the forward sum counted it twice, while the PMOS's backward charge passes the PMOS alone. The PMOS pair's 2.5% therefore read 1.28% in the clean-clone run of commit e63d46d.
Fix: measure.py takes the backward over the forward channel charge of each pair, and the row reads the larger. On the cells of that commit it read 2.48% at tt, a miss that the next entry mends. In the clean-clone run of commit 34cb8bb it reads 1.76 to 1.78% over the 8 mismatch samples at tt.

## PMOS carrying terminal charge back from VOUT

After the opposite NMOS opens, the tank lifts that terminal from VSS towards VOUT while the PMOS whose gate it is still conducts, so the PMOS carries the terminal's whole charge backwards from VOUT, about C_VAC (VOUT - |Vtp|). At tt, 3.0 V, 200 ohm, 4X that was 11.8 pC a swing, with 2.8 pC more at the NMOS turn-off itself: the falling gates' overlap charge left the terminal through the tuning capacitor once both segments were off (doc/attempts/reverse.md).
Fix: the 1X gate now falls about 0.47 ns after the 3X gate, delayed by a poly resistor in its pre-driver's pull-up, so the 1X channel takes the 3X gate's charge; a stronger DEC pull-down wins most of the off path back, and IOFF is mirrored 1:5 so the off preset still leads at slow_cold. The PMOS pair went from 4 to 3 mm. A narrower NMOS was tried too, but at the same IOFF it turns off later, and at slow_cold, 2.0 V the off loops sat on their preset with the NMOS returning 2.8%.

## Early turn-on unseen by a cut PON

At slow_cold, 2.0 V, 200 ohm, 4X, two of the 8 mismatch samples of row reverse_corners read 10.54% and 6.20% (`signoff sim signoff/latrec.toml pce --corner slow_cold --at vdd=2.0 --samples 8` on the cells of commit 34cb8bb, 2026-12-25). On those samples a comparator decides while its VAC is still near 1.0 V, the gate follows the guard's release at about 0.9 V within a nanosecond, and the NMOS closes with VAC at +0.76 V. PON, released by the guard and ended by the gate, then rises for under a nanosecond to about 0.8 V, the on sampler does not close, and the loop keeps the last held error, a few mV late, so the edge stays early. The early turn-on pulls the other terminal down through the tuning capacitor and the opposite PMOS returns charge from VOUT. A third sample turns off late with the off filters on their 0 V preset, and a fourth does not level.
Fix: none kept. Wider PON pull-ups let the loop see the early edge, and with a larger IOFF preset, which mends the late turn-off, seven or eight of the nine runs read under 1.5%; but the wider pull-ups lift row cal_overshoot at tt to 16.8% alone and to 20.4 to 21.0% with the larger preset, against 9.3% (attempts on row reverse, "At each corner's own amplitude", attempts 10 to 13). Row reverse_corners stands in `signoff/pending`.

## CI time over the sessions

These are the CI run times that the README listed until the sweep's commit, kept here once. They were measured on this machine (8 cores), with one ngspice thread a run.

The machine's speed changes from hour to hour: three 2 us runs of the pce deck side by side took 69 s at 14:35, 150 s at 16:20 and 88 s at 17:15 on 2026-12-23.

| Run | Time | Against |
|---|---|---|
| clean-clone `CI=true bash .ci/run` of commit b5a04e0 (documents only after 35893e2) with an empty HOME, 2026-12-25, the machine to itself | 43.7 minutes, CPU not recorded: spec 43.0 minutes, faults 28 s; every figure as in the run of 35893e2; SIGNOFF OPEN for latrec (row reverse_corners), PASS for latrec_cal | not met |
| clean-clone `CI=true bash .ci/run` of commit 35893e2 with an empty HOME, 2026-12-25, with row reverse_corners's 16 mismatch samples added and scratch runs on the machine for its first 28 minutes | 68.9 minutes, CPU not recorded: spec 68.1 minutes, faults 33 s; the start-up bench started about 50 minutes in, once the 28 pce points and the vcr points had left signoff's 24 slots; SIGNOFF OPEN for latrec (row reverse_corners), PASS for latrec_cal | not met |
| clean-clone `CI=true bash .ci/run` of commit 34cb8bb with an empty HOME, as for commit e63d46d, 2026-12-25, in a slow hour (the speed probe above took 167 s just after it) | 51.7 minutes, 393 minutes of CPU: spec 50.4 minutes, faults 54 s; SIGNOFF PASS for both | not met |
| clean-clone `CI=true bash .ci/run` of commit e63d46d with an empty HOME, 24 signoff slots, the eight longest whole-circuit runs at nice 0 and the rest at nice 19, 2026-12-24 | 20.1 minutes, 150 minutes of CPU: spec 19.4 minutes, faults 33 s; startup ended at 15 minutes; SIGNOFF PASS for both | met |
| clean-clone `CI=true bash .ci/run` of commit 5cd1a6f with an empty HOME, every whole-circuit run but startup at nice 10, 2026-12-24 | 31.7 minutes, 229 minutes of CPU: spec 30.9 minutes; startup ended at 19 minutes; SIGNOFF PASS for both | not met |
| CI of commit eafc745 (the issue's stop 16), all runs at one priority | 30.1 minutes | not met |
| clean-clone `CI=true bash .ci/run` of commit dd15c52 with an empty HOME, 24 signoff slots, 2026-12-24, with one start-up run of `signoff sim` sharing the cores for its first 22 minutes | 36.1 minutes: spec 35.3 minutes | not met |
| clean-clone `CI=true bash .ci/run` of commit 596575d (levelled fixture, run from 0 V of 24 us), 2026-12-24 | 26.2 minutes: spec 25.5 minutes, SIGNOFF FAIL on rows startup and vcr_loops | met |
| clean-clone `CI=true bash .ci/run` of commit 40cfeee with an empty HOME, 24 signoff slots, 2026-12-24 | 22.5 minutes: spec 21.9 minutes | met |
| clean-clone `CI=true bash .ci/run` of commit d8108ad with an empty HOME, 24 signoff slots, 2026-12-24 | 17.9 minutes: spec 17.3 minutes, faults 26 s; latrec_cal and pytest beside it | the 30 minutes that CI aims at, met |
| the startup bench (reference of 4.2 us and run from 0 V of 24 us) and the pce point at tt and 3.0 V in that run | 17.3 and 16.4 minutes | - |
| clean-clone `CI=true bash .ci/run` of commit 0cf627a with an empty HOME, 24 signoff slots, 2026-12-23 | 27.0 minutes: spec 26.3 minutes, faults 26 s; latrec_cal and pytest beside it | met with 3 minutes to spare |
| one pce point at tt in the run of commit 0cf627a, levelled run of 7.7 us and settling run of 7 us, sharing the cores with up to 23 other runs | 25.6 minutes | the plan's budget of 4 minutes for 16 us, not met |
| a mismatch sample of pce (5.7 us), a vcr point (11.7 us), the startup bench (9.6 and 24 us), the run of commit 0cf627a | 17.7 to 18.1, 23.0 to 24.0 and 25.8 minutes | - |
| clean-clone run of commit 75f4375 (8 slots, samples at 5.7 us), in the slow hour | 36.5 minutes | not met |
| clean-clone runs of commits 0714134, 6597ed5 and 2852b5f (8 slots, samples at 7.7 us) | 28.4, 29.0 and 31.4 minutes | - |
| clean-clone run of commit 834f5eb (before the 1X presets and the vcr bench's longer levelling) | 25.0 minutes | - |

signoff starts each bench's points in the order of the rows that read them, locked rows first, and the startup bench feeds the tenth locked row. With a slot for each core it started only when 13 of the 20 points before it had ended, 17 to 21 minutes in, and set the end of CI. The whole-circuit check now has 24 slots (`SIGNOFF_SLOTS` in the Makefile), so every point up to the model bench starts at once and the long runs end within 3.3 minutes of each other; the time then follows the sum of the work and the machine's speed. The whole-circuit decks use KLU ("CI over its 30 minutes" above), and the mismatch samples then levelled for 3 us instead of 4. The faults rerun their rows at every corner; the model fault reruns only the switch deck.

With every point started at once, the runs share the cores, and side by side they cost far more CPU than alone: a pce point's levelled run of 8.7 us took 5.6 minutes of CPU with about ten runs on the 8 cores and 11 minutes with 22, and the whole check then used 229 minutes of CPU in 31.7 minutes (the clean-clone run of commit 5cd1a6f). The same run had held the start-up bench at nice 0 and the rest at nice 10, so the start-up chain ended at 19 minutes, but the four pce points at 3.0 V, which add a 7 us settling run to their levelled run, started those settling runs only at 26 to 27 minutes and ended CI on four of the eight cores. At tt the pce bench's corner point and its point at 3.0 V are the same deck, byte for byte, since tt's own amplitude is 3.0 V; signoff runs both, one of the four.
Fix: the eight longest whole-circuit runs (the start-up bench, the four pce points at 3.0 V, the three vcr points) keep nice 0, and every other whole-circuit run drops to nice 19 at its start (benches/include/yield.sh, called from benches/include/run.sp and benches/onforce.sp; the model bench lowers itself), so at most about ten runs compute at once and the short ones fill the cores as the long ones end. The drawn loop's check and the unit tests keep their own priority, since at nice 10 beside eight runs at nice 0 they would get a tenth of a core. The clean-clone run of commit e63d46d then took 20.1 minutes with 150 minutes of CPU, every figure of the README's table unchanged to the digits printed. Priority changes no figure; a run whose priority cannot be lowered goes on at its own and says so in its log.
