# LATREC

LATREC is the wireless power receiver of an implant SoC: a 13.56 MHz full-wave active rectifier on the SKY130 5 V devices (g5v0d10v5). A cross-coupled PMOS pair conducts to VOUT, and two NMOS active diodes, each switched by a common-gate comparator and a tapered driver, conduct to VSS. The NMOS turn-on and turn-off delays are calibrated every carrier cycle. A short pulse at each gate edge samples VAC against VSS onto hold capacitors, and two integrating error amplifiers a side turn the held errors into the comparator's offset currents: ION, which sets a turn-on ramp, and IOFF, which shifts the turn-off threshold. Everything runs from VOUT, and the rectifier starts passively through the body diodes and a start switch a side that opens when its own current is about to reverse. Its main figure is PCE into 200 ohm across process, amplitude and temperature.

Every block is a hand-written transistor subcircuit, simulated on the schematic with junction areas and estimated wire loads, except one side's calibration loop (latrec_cal), which is drawn in Magic by `layout/latrec_cal.tcl` and simulated from its extracted netlist on both sides. A behavioural model (`model/latrec_model.py`) predicts PCE and VCR against load and amplitude from block-deck parameters. `doc/datasheet.md` gives every row with its corner and source, the transistor points across load and amplitude, and the typical curves.

## Block diagram

```
            coil tank                                      VOUT (10 nF, RL)
   VAC1 o-----+-----------------+--------[ latrec_psw: MP1 MP2 ]-----o VOUT
   VAC2 o-----|---+-------------|---+                  |
              |   |             |   |                VCTL (tied to VOUT)
      [ latrec_nsw ] [ latrec_nsw ] |                  |
      [ latrec_start ] x2       |   |         [ latrec_bias: IB, READY, CALRDY ]<--- IBIAS
         G1 G3 ^                |   |                  |
   side 1:  latrec_drv <--DEC1, GUARD1-- latrec_cmp <-- ION1, IOFF1 --+
               |                          ^ OTHER = DEC2             |
               +--> latrec_pulse <--RAMPB1, GUARD1                   |
                        |  PON1, POFF1 --> latrec_cal ---------------+
                        | GTH1 (blank end) --> latrec_cmp
   side 2: the same, with DEC1 as OTHER
   SEL4X o--> latrec_drv, latrec_cal (both sides)
```

| Cell | Function |
|---|---|
| latrec_psw | cross-coupled PMOS pair, 3 mm / 0.5 um each |
| latrec_nsw | one side's NMOS, 0.9 mm (1X) and 2.7 mm (added in 4X) |
| latrec_start | start switch a side, gated from the opposite terminal while its own VAC is below VSS, cut by READY |
| latrec_cmp | common-gate comparator, ION ramp, arming and blanking latches, turn-on guard |
| latrec_drv | two-stage driver for G1 and G3, SEL4X gating, guard entry, 1X gate falling after the 3X gate |
| latrec_pulse | PON while the ramp runs below the guard level until G1 forms the channel, POFF after the later gate fall, GTH |
| latrec_cal | T-switch samplers, hold pairs, proportional on and off integrators, ION and IOFF converters with their preset at 0 V; drawn |
| latrec_bias | 10 uA reference, comparator and loop bias, CALRDY (drivers and loops) and READY (start switches) detectors |
## Pins

| Pin | Direction | Description |
|---|---|---|
| VAC1, VAC2 | inout | rectifier terminals, to the receiver tank |
| VOUT | output | rectified output, 10 nF and the load outside |
| VCTL | input | supply of every control block, tied to VOUT |
| VSS | ground | substrate and power return |
| IBIAS | input | 10 uA sunk into an NMOS diode, sourced from VCTL |
| SEL4X | input | switch width, high selects 4X, CMOS level referred to VCTL |

## Results

<!-- results: begin -->
<!-- made by doc/results.py; do not edit by hand -->
Figures from the clean-clone `CI=true bash .ci/run` of commit 35893e2 with an empty HOME on 2026-12-25 (68.9 minutes, SIGNOFF OPEN for latrec with row reverse_corners in signoff/pending, SIGNOFF PASS for latrec_cal). Each cell is the worst figure at that corner, over its points and mismatch samples; a dash means the row does not run there.

| Row | Limit | tt | slow_cold | fast_hot | Status | Source |
|---|---|---|---|---|---|---|
| pce | at least 80 % | 88.594 | 89.534 | 87.713 | met | extracted loop |
| pce_stretch | at least 88 % | 88.594 | - | - | met (stretch) | extracted loop |
| vcr | at least 88 % | 94.154 | 94.392 | 93.551 | met | extracted loop |
| function_tt | at least 80 % | 94.783 | - | - | met | extracted loop |
| function | at least 80 % | 94.783 | 92.341 | 94.664 | met | extracted loop |
| settle | at most 10 us | 0.58997 | 0.58997 | 0.58997 | met | extracted loop |
| cal_overshoot | at most 20 % | 9.2829 | 3.306 | 16.568 | met | extracted loop |
| reverse | at most 2 % | 1.7821 | - | - | met | extracted loop |
| reverse_corners | at most 2 % | - | not measured | not measured | not met | extracted loop |
| droop | at most 2 mV | 0.46862 | 0.48598 | 0.677 | met | extracted layout |
| startup | at most 20 us | - | 14.561 | - | met | extracted loop |
| ictl | at most 0.8 mA | 0.70998 | - | - | met | extracted loop |
| model | at most 2 points | 0.81064 | - | - | met | model against transistors, extracted loop |
| ready_fall | at least 1.45 V | - | 1.688 | - | met | schematic |
| calrdy_fall | at least 1.6 V | - | 1.6368 | - | met | schematic |
| calrdy_rise | at most 1.75 V | - | 1.6983 | - | met | schematic |
| release_falls | at most 0 | - | 0 | - | met | extracted loop |
| acquire | at least 90 % | 103.81 | 98.605 | 103.24 | met | extracted layout |
| pulses_max | at most 1 pulses | 1 | 1 | 1 | met | extracted loop |
| pulses_min | at least 1 pulses | 1 | 1 | 1 | met | extracted loop |
| vcr_loops | at least 1 | 1 | 1 | 1 | met | extracted loop |
| on_error_sign | at least 1 | 1 | - | - | met | extracted loop |
| on_forced_25 | at most 1 pulses | 1 | - | - | met | extracted loop |
| on_forced_50 | at most 1 pulses | 1 | - | - | met | extracted loop |
| on_forced_100 | at most 1 pulses | 1 | - | - | met | extracted loop |
| off_step_early | at least 10 mV | 15.387 | 17.03 | 12.422 | met | extracted layout |
| off_step_late | at least 1 and at most 4 mV | 2.5631 | 2.2389 | 2.7687 | met | extracted layout |
| on_step_late | at least 10 mV | 13.031 | 14.953 | 10.153 | met | extracted layout |
| on_step_early | at least 10 mV | 25.654 | 20.469 | 28.125 | met | extracted layout |
| acquire_max | at most 110 % | 103.81 | 98.605 | 103.24 | met | extracted layout |
| on_path | at most 2.5 ns | 0.4194 | - | 0.3541 | met | schematic |
| on_path_slow | at most 4 ns | - | 1.4543 | - | met | schematic |
| off_path | at most 2 ns | 1.8465 | - | 1.5109 | met | schematic |
| off_path_slow | at most 5 ns | - | 3.8514 | - | met | schematic |
| guard_early | at most 0 ns | -1.0058 | - | -0.45125 | met | schematic |
| pon_end | at most 0.5 ns | 0.1833 | - | 0.193 | met | schematic |
| pon_end_slow | at most 0.5 ns | - | 0.372 | - | met | schematic |
| guard_early_slow | at most 0 ns | - | -2.2476 | - | met | schematic |
| switch_ron_4x | at most 0.95 ohm | 0.65362 | 0.53972 | 0.75341 | met | schematic |
| switch_ron_1x | at most 3.8 ohm | 2.6145 | 2.1589 | 3.0137 | met | schematic |
<!-- results: end -->

Every locked row but reverse_corners is met in the clean-clone run of the table above, with latrec_cal extracted on both sides, so latrec's verdict is SIGNOFF OPEN and not a sign-off. The rectifier switches with one pulse a side a cycle at every corner's own amplitude, its loops settle within 0.6 us from their preset at 200 ohm, 4X and 3.0 V (row settle), and the model agrees with the transistors within 0.81 points at tt. Row reverse takes the larger of the two pairs' backward over forward channel charge. The PMOS pair sets it, at 1.76 to 1.78% over the 8 mismatch samples at tt, and the same deck at 3.0 V gives 1.66% at slow_cold and 1.87% at fast_hot. Row reverse_corners takes that measure at each corner's own amplitude and is not met. In the same run's pce points (extracted loop) it reads 1.30 to 2.56% on six of the 8 samples at slow_cold, 2.0 V, but 6.20% and 10.54% on samples 5 and 4, and sample 7 prints no figure because its VOUT drifts 2.43% over the window, so signoff reports the row as not measured; at fast_hot, 3.3 V all 8 samples read 1.90 to 1.92%. On samples 4 and 5 an NMOS closes with its VAC at +0.76 V, before the on loop can see it, and on sample 8 one turns off late with the off filters on their preset. Of four recorded attempts the best brought every slow_cold run that levels to 1.16 to 1.43%, but lifted row cal_overshoot at tt to 20.4%, over its 20%, and left sample 7 unlevelled; none is in the cells, and the row stands in `signoff/pending` with the figures above. Row startup reads 14.56 us at slow_cold against a reference that holds its amplitude within 0.22%, with no READY or CALRDY fall after the release. Beyond the rows, `make sweep` levels the whole circuit at 24 of 28 points across load, width and amplitude, and `doc/datasheet.md` gives every point with its figures, the four that do not level among them. The off and on loops' steps at the ff_passives_high crossing stay under their floor and stand in `signoff/pending` with the runs kept outside CI. `doc/attempts/` records the attempts on the open rows, `doc/failures.md` the failures met while building, and `doc/crossings.md` the corner crossings.

## Commands

Both commands install the Python packages they need (`requirements.txt`) and check for the tools.

```
make run     # pce bench at typical: prints pce_pct, vcr_pct and ictl_ma
make test    # signoff run on signoff/latrec.toml, with signoff/latrec_cal.toml and the project's own tests beside it
```

The project needs `signoff`, the machine's sign-off command, with ngspice 45 and the SKY130 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. The clean-clone `.ci/run` above took 68.9 minutes on this machine's 8 cores, the whole-circuit check's spec points 68.1 minutes of it, against the 30 minutes that CI aims at. Row reverse_corners added 16 mismatch samples of the pce deck, so 28 pce points and the vcr points filled signoff's 24 slots and the start-up bench started only about 50 minutes in; scratch runs of the pce deck shared the machine for the first 28 minutes, and its CPU time was not recorded. The clean-clone run of commit b5a04e0, which changes documents only, had the machine to itself and took 43.7 minutes with every figure of the table the same. The clean-clone run of commit 34cb8bb, on the same cells without row reverse_corners, took 51.7 minutes in a slow hour and that of commit e63d46d 20.1 minutes. The eight longest whole-circuit runs keep their priority and the shorter ones fill the cores as those end (doc/failures.md, "CI time over the sessions").

`make pce`, `make vcr`, `make droop`, `make startup`, `make onforce` and `make ready` run one bench at `CORNER` (tt unless given), and `make layout` builds the drawn loop's GDS under `build/layout/`. Outside CI:
- `make sweep` levels the whole circuit at tt across load, width and amplitude, and at the slow and fast corners at the heaviest and lightest loads, and collects the points into `build/sweep/sweep.json`;
- `make model` runs the model's block decks at each corner and prints the model's PCE and VCR over load and amplitude;
- `make crossings` runs the short benches at the corner crossings (`doc/crossings.md`), and `make toggle` the SEL4X toggle at tt;
- `make hold0`, `make plateau` and `make dip` run the slow corner with the filters held at 0 V, the start path alone, and a 15% cut of the EMF, and `make startup-corners` the start-up bench at tt and fast_hot;
- `make plots`, `make datasheet` and `make results` redraw the plots and fill the datasheet's and this file's tables from the last `make check`, `make model` and `make sweep`.

## Design notes

Where a figure in these notes names no run, it comes from `signoff sim` runs of the block benches (path, calstep, droop) on the schematic while the blocks were designed, on 2026-12-22.

### Switching sequence

- Turn-on. Once a switch has turned off and its own VAC has risen past about VCTL/2, its turn-on is armed. The ramp waits until the opposite side has turned on and off again, so it never runs in the gap between the own turn-off and the other side's turn-on. When the opposite side's DEC falls, ION discharges the comparator's decision node, whose pull-up is cut while the ramp runs, and DEC rises when the ramp crosses the decision inverter, or earlier if the common-gate input sees VAC below VSS (the late backstop).
- Guard. GUARD holds both gates at VSS while the own VAC is above about one NMOS threshold (0.65 V at tt, 1.0 V at slow_cold), because closing the switch there drags the other terminal down through the tuning capacitor and turns the PMOS on that side back on. It enters the driver ahead of its two final stages, so a decision that is already waiting reaches the gate within two stage delays once VAC falls. CALRDY enters through GUARD too.
- Blank. After DEC rises, the latch holds until G1 is past a replica of the switch threshold and about 3 ns more.
- Turn-off. Once the blank has run out, five times IOFF is injected into the decision node, so the comparator reads "off" while the current is still forward, by as much as the comparator and driver delays need. The reset acts on the latch directly, and the off path from the decision inverter to the gates is five stages. The 3X gate falls first and the 1X gate about 0.47 ns later, delayed by 1.2 kohm of poly in its pre-driver's pull-up, so the 1X channel still holds VAC while the 3X gate's overlap charge leaves it. Otherwise that charge would leave through the tuning capacitor, and the PMOS on the other side would carry it back from VOUT (2.8 pC a swing at 4 mm). To the later gate the off path takes 1.85 ns at tt and 3.85 ns at slow_cold with VCTL 1.6 V (rows off_path and off_path_slow in the run of the table above).
- Width. At the preset IOFF is eight times larger in 1X than in 4X and ION half as large, so the stored state still fits after a change of width and the 1X ramp reaches the longer delays of light loads. G1 and G3 come from one decision through NANDs, and the 3X NAND takes SEL4X as its third input.

### Calibration loops

Each side has two loops. POFF (about 1.5 ns from the later of the G1 and G3 falls) samples VAC and VSS onto a 0.39 pF MIM pair. PON opens once the own ramp runs and VAC is below the guard level, and a switch-type NMOS driven by G1 closes it, so it ends where the channel forms and holds VAC just before turn-on.

- Preset. At 0 V of its filter each converter gives its largest current, the edge that suits the slow corner at 2.0 V: IOFF 2.5 uA and ION 20 uA in 4X, IOFF 20 uA and ION 10 uA in 1X. Everywhere else these edges are early, and each loop only moves its edge later, by raising its filter towards 0.4 V, where the current is near zero. CALRDY low holds the filters at 0 V, so the uncalibrated rectifier switches safely while VOUT rises.
- Integrators. Each is a PMOS pair with a poly resistor between its sources, folded into NMOS cascodes at about 0.1 V, so a hold a diode drop below VSS still leaves its PMOS in saturation. The off stage is proportional up to about 0.55 V of held error and the on stage up to about 1 V, and a share of the difference charges the filter: a quarter into 1.5 pF for the off loop, 7/24 into 1 pF for the on loop.
- Converters. A PMOS pair with source resistors compares the filter with a 0.2 V reference, and the filter's side feeds a diode that the IOFF or ION mirror copies. 1X sets its own presets without touching what 4X sees: the off diode is two 8 um halves, and 1X opens the second, which doubles each IOFF unit's current; the on converter gets a second 2.5 uA tail through a PMOS switch that closes in 1X. Units added to the mirrors for 1X alone loaded the diodes and ION in 4X too, and on diode halves narrower than the mirror units fell in another width bin of the kit's model; both moved the 4X on loop (doc/attempts/vcr_light_load.md, attempts 5 and 6).

The sampler takes VAC at VSS level, with no level shift. None is needed, because the hold pair is referred to VSS and the integrators' folded PMOS inputs work at and below VSS, while a shifted node would leave no sampling switch that closes at VCTL 1.6 V at slow_cold. VAC dives a body-diode drop below VSS while the switches are open, which would turn on an NMOS whose gate sits at VSS, so each sampling path is a T-switch: two 12/0.5 um NMOS in series, with the node between them clamped to VSS between pulses. The reference path is the same, so the charge injection of the pair matches within about 1 mV.

| Node at VCTL 1.6 V, ss, -40 C | Needs | Has |
|---|---|---|
| sampling NMOS at a VAC near VSS | gate drive above 0.9 V threshold | 1.6 V from PON and POFF |
| open T-switch with VAC 0.9 V below VSS | middle node held at VSS | clamp NMOS on between pulses |
| integrator PMOS input pair, inputs near VSS | source-gate about 1.2 V plus headroom for the tail | 1.6 V, drains folded at 0.1 V |
| one pulse acquires a 100 mV step | at least 90% | 98.6% at -40 C and 90.8% at 85 C (row acquire and the droop bench's 85 C point, extracted loop, whole run in the work tree) |

### Start-up and supply ready

The rectifier starts through the body diodes and a start switch a side (latrec_start), a 300 um NMOS from the terminal to VSS. Its gate follows the opposite terminal, up and down, through a PMOS whose gate is a common-gate sense of the own VAC, biased from VOUT. The sense closes the switch while the own VAC is below VSS and empties the gate as VAC climbs to within 17 to 75 mV of VSS (VOUT 1.8 to 1.2 V, ss, -40 C, a DC sweep of latrec_start alone on the schematic, 2026-12-23), just before the current reverses, so the switch and the opposite PMOS no longer carry current backwards through the tank. It acts from about 1 V of VOUT. With the drivers held off at the start-up bench's reference EMF, the start path alone settled at 1.820 V at the slow corner, 122 mV above the drivers' release (`make plateau` on commit eafc745, levelled fixture).

CALRDY releases the drivers and the loops' filters together. The comparator's off decision is too slow below about 1.7 V at ss and -40 C, and the presets alone hold VOUT at 1.67 V there at 1 kohm, so the loops must run from the moment the drivers do (doc/attempts/startup.md, attempts 8 to 12). READY lies above CALRDY on both edges and cuts the start switches, and their sense bias, once the active rectifier has lifted VOUT past it. After a dip READY falls first, so the start switches are back before the drivers stop. Both are detectors with hysteresis biased from IBIAS, and both read "not ready" without bias.

Measured by the ready bench on the schematic (`signoff sim signoff/latrec.toml ready --corner CORNER` on the final cells, 2026-12-24):

| Threshold | slow_cold | tt | fast_hot |
|---|---|---|---|
| CALRDY rising, drivers and loops released | 1.698 V | 1.625 V | 1.543 V |
| CALRDY falling | 1.637 V | 1.556 V | 1.469 V |
| READY rising, start switches cut | 1.763 V | 1.709 V | 1.644 V |
| READY falling | 1.688 V | 1.625 V | 1.552 V |

### Bench conditions

Every whole-circuit bench uses `benches/include/tank.sp`: a 1 uH coil with 8.52 ohm in series, driven by a sinusoidal EMF, a 137.8 pF tuning capacitor less 20 pF of estimated rectifier input, 10 nF and RL at VOUT, 10 uA of IBIAS from VCTL through a source with 0.3 V of compliance, a 0 V ammeter in VCTL, and SEL4X through 10 kohm. The same file levels every steady-state bench (pce, vcr, hold0, sweep and the start-up bench's reference), and each deck gives only its load, width and amplitude:

- Start. The EMF starts at (0.19 in 4X, 0.14 in 1X, + 140 ohm/RL) of the amplitude, VOUT at (0.97 - 7 ohm/RL) of it, the 1X filters near where they settle, and every hold at 0 V.
- Loop. Each half cycle's peak of |VAC1 - VAC2| is held, and its error, smoothed over 400 ns and over 1 us once the whole capacitor has joined, drives a PI loop on the log of the EMF, so the loop gain does not change with the load. Its gains follow VOUT's pole at that load, the capacitance at VOUT across RL in parallel with about 1.7 kohm: the proportional gain is held to 2 and the integral gain puts both closed-loop poles together. The loop runs from 1 us, and the EMF moves by at most 10% a microsecond.
- Capacitor. Until 4.5 us only 10 nF x 200 ohm/RL of the output capacitor sits at VOUT above 200 ohm, which keeps VOUT's pole at 2 us or less. The rest tracks VOUT and then joins it, and the loop levels again with the whole 10 nF, for 2.5 us or 0.6 of the new pole, whichever is longer (7 us at 200 ohm, 8.3 us at 1 kohm, 10 us at 2 kohm).
- Window. The EMF then holds its mean over the last microsecond, and the last 20 cycles of a run that ends 1.7 us later are measured. `benches/measure.py` reads the amplitude and the load from the run's own vectors, prints the amplitude error and VOUT's drift over the window, and no steady-state figure where the amplitude is more than 1% off or VOUT drifts by more than 0.5%.
- Settling. At 3.0 V the pce deck then makes a second run from 0 V holds, with the EMF fixed at the value that levelled the first and VOUT starting where the first ended. settle_us and overshoot_pct come from this run, so the bench's own loop is not in them.
- Mismatch samples, which feed row reverse alone, join the capacitor at 3 us instead of 4.5 us and make no settling run.
- The start-up bench's reference holds the filters at their start for the first 0.3 us while the bias settles, and the run from 0 V then holds the EMF that the loop left. `benches/startup.py` prints no t90 unless the reference's window shows one pulse a side a cycle, the amplitude within 1%, VOUT drifting less than 0.5% and the whole 10 nF at VOUT, and it writes each start switch's gate peak, terminal minimum and backward charge, cycle by cycle, to `start_switch_cycles.csv` in the run folder.

The model reports the switches' channel current as a magnitude, so the benches take its direction from the terminal voltages.

### Behavioural model

`model/latrec_model.py` solves the bench's tank and the rectifier as switches with their on-resistances, body diodes and terminal capacitance, into RL and 10 nF, to a periodic steady state by shooting over one carrier period. The switches change state at the residual error of the calibrated edges, their gates ramp over the driver's edge time, and the gate charge and control current are drawn from VOUT. The EMF is searched until the terminals' peak matches the requested amplitude.

The model bench (`benches/model.py`) takes every parameter from block decks at the bench's corner and writes them to `params.json` in its run folder:

| Parameter | Block deck |
|---|---|
| on-resistance of XMN1, XMN3 and MP over gate drive | latrec_nsw and latrec_psw at 50 mV |
| gate charge of each segment | latrec_nsw with its gates ramped, drains at VSS |
| body and drain-to-well diodes | forward sweeps, Is and n fitted at two currents |
| terminal capacitance | the switch drains and the start switch |
| gate edges | latrec_drv driving latrec_nsw through a real source impedance |
| control current of each block | idle currents from a short transient |
| residual of the calibrated edges | latrec_cal alone, the held error where the filter's step a cycle crosses zero |
| comparator jitter | latrec_cmp at its trip point, `.noise` at the decision node over the slope there |

The jitter is an estimate from `.noise`, because ngspice has no periodic noise analysis. The bench then runs the pce deck's levelled run at 200 ohm, 4X and 3.0 V and prints `pce_gap_pts`, the model's PCE less the transistors', as a magnitude. The model is never fitted to that run. Row switch_ron_4x, on the switch bench (the model's switch deck alone), catches the planted fault that draws XMN3 at a third of its width. `make model` takes the model's parameters at each corner from the params bench of `benches/extra.toml` (every block deck, without the model and the whole circuit).
