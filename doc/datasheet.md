# LATREC datasheet

LATREC is a 13.56 MHz full-wave active rectifier for the wireless power receiver of an implant SoC, built on the SKY130 5 V devices (g5v0d10v5). A cross-coupled PMOS pair conducts to VOUT, and an NMOS active diode on each terminal, switched by a common-gate comparator and a tapered driver, conducts to VSS. The NMOS turn-on and turn-off delays are calibrated in every carrier cycle: a short pulse at each gate edge samples VAC against VSS onto a hold pair, and an integrating error amplifier turns the held error into the comparator's offset currents (ION for the turn-on ramp, IOFF for the turn-off threshold), so each edge lands where the channel current crosses zero. The control circuits run from VOUT, and the rectifier starts passively through the body diodes and a start switch on each side. SEL4X selects the switch width: 4X for heavy loads and 1X for light ones.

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

## Pins

| Pin | Type | Range | Description |
|---|---|---|---|
| VAC1, VAC2 | power, inout | about -0.8 V to VOUT + 0.8 V each, 2.0 to 3.3 V peak between them | rectifier terminals, to the receiver coil and its tuning capacitor |
| VOUT | power, output | 0 to 3.3 V in operation, 5.5 V at most (g5v0d10v5) | rectified output, with 10 nF and the load outside |
| VCTL | supply, input | tied to VOUT | supply of every control block, brought out so that its current can be measured |
| VSS | ground | 0 V | substrate and power return |
| IBIAS | bias, input | 10 uA sunk, pin about one NMOS gate-source voltage above VSS | reference current, sourced from VCTL outside |
| SEL4X | digital, input | VSS or VCTL | switch width: high selects 4X, low 1X |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Carrier frequency | | 13.56 | | MHz |
| Amplitude at the terminals, VAC1 - VAC2 peak | 2.0 | 3.0 | 3.3 | V |
| Temperature | -40 | 27 | 85 | C |
| Load at 4X | 100 | 200 | 500 | ohm |
| Load at 1X | 500 | 1000 | 2000 | ohm |
| Bias current into IBIAS | | 10 | | uA |
| Output capacitor | | 10 | | nF |
| Receiver coil, series loss | | 1 uH, Q 10 | | |
| Tuning capacitance, rectifier input included | | 137.8 | | pF |

4X at 2.0 V serves 200 ohm only. At 100 and 500 ohm the loops find no calibrated state near 2.0 V at tt, and at slow_cold, 100 ohm the rectifier stays passive at 2.0 V: no gate pulse, VOUT below CALRDY, and a start from 0 V output there with the EMF stepped on stays passive as well. The least amplitudes that the project's own runs show working are about 2.07 V of peak at 100 ohm (tt, at a fixed EMF with the bench's amplitude loop off; failure notes, "Turn-on late at 100 ohm, 4X and 2.0 V") and 2.5 V at 500 ohm, the next step of `make sweep` above 2.0 V, where both loads level with one pulse a side a cycle at tt (PCE 90.4% and 80.8%, extracted loop; Transistor points across load). No run covers slow_cold at 100 or 500 ohm above 2.0 V. These runs are on the cells of commit dd15c52, before the PMOS pair went from 4 to 3 mm.

The corners of the rows below are tt (27 C, 3.0 V), slow_cold (ss, -40 C, 2.0 V, resistors and capacitors high) and fast_hot (ff, 85 C, 3.3 V, resistors and capacitors low). Rows with a condition at 3.0 V run at that amplitude at each corner's process and temperature.

## Electrical characteristics

Every row of the specification and of the project's configuration, as signoff judged it. The sources are:
- extracted loop: the whole circuit, or the bench's blocks, with latrec_cal from its extracted layout on both sides and every other block from its schematic, with junction areas and estimated wire loads;
- extracted layout: latrec_cal alone, from its extracted layout;
- schematic: blocks without latrec_cal, from their schematics;
- model against transistors: row model, the model's PCE against the pce deck's levelled run on the extracted loop.

<!-- rows: begin -->
<!-- made by doc/datasheet.py; do not edit by hand -->
Figures from the clean-clone `CI=true bash .ci/run` of commit 35893e2 with an empty HOME on 2026-12-25 (68.9 minutes, SIGNOFF OPEN for latrec with row reverse_corners in signoff/pending, SIGNOFF PASS for latrec_cal). Each cell is the worst figure at that corner over its points and mismatch samples, and a dash means that the row does not run there. "Extracted loop" means that latrec_cal comes from its extracted layout on both sides and every other block from its schematic.

| Row | Condition | Limit | tt | slow_cold | fast_hot | Status | Source |
|---|---|---|---|---|---|---|---|
| pce | PCE at 3.0 V amplitude, 200 ohm, 4X, calibration loops extracted on both sides | at least 80 % | 88.594 | 89.534 | 87.713 | met | extracted loop |
| pce_stretch | PCE at typical, 3.0 V amplitude, 200 ohm, 4X (stretch) | at least 88 % | 88.594 | - | - | met (stretch) | extracted loop |
| vcr | VCR at 3.0 V amplitude, 1 kohm, 1X | at least 88 % | 94.154 | 94.392 | 93.551 | met | extracted loop |
| function_tt | active rectification at typical: VCR at 200 ohm, 4X, after settling from 0 V holds | at least 80 % | 94.783 | - | - | met | extracted loop |
| function | active rectification at each corner's own amplitude (2.0, 3.0, 3.3 V): VCR at 200 ohm, 4X | at least 80 % | 94.783 | 92.341 | 94.664 | met | extracted loop |
| settle | calibration settling from 0 V holds to PCE within 2 points of its final value, 3.0 V, 200 ohm, 4X | at most 10 us | 0.58997 | 0.58997 | 0.58997 | met | extracted loop |
| cal_overshoot | calibration loop stability: largest overshoot of an offset-control voltage past its final value, share of its move | at most 20 % | 9.2829 | 3.306 | 16.568 | met | extracted loop |
| reverse | reverse charge per cycle over forward charge after calibration, 3.0 V, 200 ohm, 4X, with mismatch: backward over forward channel charge of the PMOS pair, and of the NMOS, the larger | at most 2 % | 1.7821 | - | - | met | extracted loop |
| reverse_corners | reverse charge per cycle over forward charge after calibration at each corner's own amplitude (2.0 V slow_cold, 3.3 V fast_hot), 200 ohm, 4X, with mismatch: backward over forward channel charge of the PMOS pair, and of the NMOS, the larger | at most 2 % | - | not measured | not measured | not met | extracted loop |
| droop | hold-capacitor droop over one carrier cycle at 85 C | at most 2 mV | 0.46862 | 0.48598 | 0.677 | met | extracted layout |
| startup | start-up from 0 V output to 90% of final VOUT, 2.0 V amplitude, 1 kohm, 1X, slow corner at -40 C | at most 20 us | - | 14.561 | - | met | extracted loop |
| ictl | control current of comparators, calibration and drivers, switch gate charge excluded, 3.0 V, 200 ohm, 4X | at most 0.8 mA | 0.70998 | - | - | met | extracted loop |
| model | model PCE against the transistors, 3.0 V, 200 ohm, 4X | at most 2 points | 0.81064 | - | - | met | model against transistors, extracted loop |
| ready_fall | READY falling threshold of VCTL, slow corner at -40 C | at least 1.45 V | - | 1.688 | - | met | schematic |
| calrdy_fall | CALRDY falling threshold of VCTL, slow corner at -40 C | at least 1.6 V | - | 1.6368 | - | met | schematic |
| calrdy_rise | CALRDY rising threshold of VCTL, below the settled VOUT at 2.0 V, slow corner at -40 C | at most 1.75 V | - | 1.6983 | - | met | schematic |
| release_falls | READY and CALRDY falls after the first release, start-up from 0 V at 2.0 V amplitude, 1 kohm, 1X | at most 0 | - | 0 | - | met | extracted loop |
| acquire | share of a 100 mV step that one sampling pulse acquires, VCTL 1.6 V at the slow corner | at least 90 % | 103.81 | 98.605 | 103.24 | met | extracted layout |
| pulses_max | most rising gate edges a side in one cycle of the window, 200 ohm, 4X | at most 1 pulses | 1 | 1 | 1 | met | extracted loop |
| pulses_min | fewest rising gate edges a side in one cycle of the window, 200 ohm, 4X | at least 1 pulses | 1 | 1 | 1 | met | extracted loop |
| vcr_loops | calibration loops at 1 kohm, 1X off their rails, with no net drift of any filter over the window (1 = yes) | at least 1 | 1 | 1 | 1 | met | extracted loop |
| on_error_sign | held on-error negative with the on current at 0% of its range and positive at 100% (1 = yes) | at least 1 | 1 | - | - | met | extracted loop |
| on_forced_25 | most rising gate edges a side in one cycle, on current forced to 25% of its range | at most 1 pulses | 1 | - | - | met | extracted loop |
| on_forced_50 | most rising gate edges a side in one cycle, on current forced to 50% of its range | at most 1 pulses | 1 | - | - | met | extracted loop |
| on_forced_100 | most rising gate edges a side in one cycle, on current forced to 100% of its range | at most 1 pulses | 1 | - | - | met | extracted loop |
| off_step_early | off filter's rise a cycle, VAC held 0.7 V below VSS at POFF, latrec_cal alone | at least 10 mV | 15.387 | 17.03 | 12.422 | met | extracted layout |
| off_step_late | off filter's fall a cycle, VAC held 0.1 V above VSS at POFF, latrec_cal alone | at least 1 and at most 4 mV | 2.5631 | 2.2389 | 2.7687 | met | extracted layout |
| on_step_late | on filter's fall a cycle, VAC held 0.7 V below VSS at the end of PON, latrec_cal alone | at least 10 mV | 13.031 | 14.953 | 10.153 | met | extracted layout |
| on_step_early | on filter's rise a cycle, VAC held 0.7 V above VSS at the end of PON, latrec_cal alone | at least 10 mV | 25.654 | 20.469 | 28.125 | met | extracted layout |
| acquire_max | share of a 100 mV step that one sampling pulse acquires, at most | at most 110 % | 103.81 | 98.605 | 103.24 | met | extracted layout |
| on_path | on path, DEC rising to the later switch gate at its threshold, VCTL 0.9 of the amplitude | at most 2.5 ns | 0.4194 | - | 0.3541 | met | schematic |
| on_path_slow | on path at the slow corner and -40 C with VCTL at the settled VOUT of 1.75 V | at most 4 ns | - | 1.4543 | - | met | schematic |
| off_path | off path, decision inverter at VCTL/2 to the later switch gate below its threshold | at most 2 ns | 1.8465 | - | 1.5109 | met | schematic |
| off_path_slow | off path at the slow corner and -40 C with VCTL at the calibration's lowest 1.6 V | at most 5 ns | - | 3.8514 | - | met | schematic |
| guard_early | switch gate at its threshold against VAC reaching VSS with ION at full scale (negative = before) | at most 0 ns | -1.0058 | - | -0.45125 | met | schematic |
| pon_end | end of PON after the 1X gate crosses the switch threshold, DR17 | at most 0.5 ns | 0.1833 | - | 0.193 | met | schematic |
| pon_end_slow | as pon_end, at the slow corner and -40 C with VCTL at 1.6 and 1.75 V | at most 0.5 ns | - | 0.372 | - | met | schematic |
| guard_early_slow | as guard_early, at the slow corner and -40 C with VCTL at 1.6 and 1.75 V | at most 0 ns | - | -2.2476 | - | met | schematic |
| switch_ron_4x | 4X NMOS on-resistance (XMN1 and XMN3 of latrec_nsw in parallel), 3.0 V gate drive, 50 mV drain to source, as the model reads it | at most 0.95 ohm | 0.65362 | 0.53972 | 0.75341 | met | schematic |
| switch_ron_1x | 1X NMOS on-resistance (XMN1 of latrec_nsw), 3.0 V gate drive, 50 mV drain to source, as the model reads it | at most 3.8 ohm | 2.6145 | 2.1589 | 3.0137 | met | schematic |
<!-- rows: end -->

Row reverse_corners is not met. Its table cells read "not measured" because signoff gives the row no figure when one sample prints none; the pce points of the same run (extracted loop) print, at slow_cold, 2.0 V, 1.74% without mismatch, 1.30 to 2.56% on samples 1, 2, 3, 6 and 8, 6.20% on sample 5 and 10.54% on sample 4, and no figure on sample 7, whose VOUT drifts 2.43% over the window; at fast_hot, 3.3 V, 1.91% without mismatch and 1.90 to 1.92% on all 8 samples. On samples 4 and 5 an NMOS closes with its VAC at +0.76 V before the on loop can see the early edge, and the opposite PMOS then returns charge from VOUT; on sample 8 an NMOS turns off after its current reverses, with the off filters on their preset. At slow_cold and 2.0 V, 200 ohm, 4X, a rectifier with such mismatch returns up to about a tenth of its forward charge. The row stands in `signoff/pending`.

## Typical curves

The model curves are drawn from the grids of the model section, with the transistor points of rows pce (200 ohm, 4X, open circles) and vcr (1 kohm, 1X) from the clean-clone run of commit dd15c52 and the points of `make sweep` that levelled (filled markers, one shape an amplitude, coloured by corner), all on the cells of that commit, with the PMOS pair at 4 mm. The settling and switching plots come from the pce point at tt and 3.0 V of the run of commit 34cb8bb above, and the layout picture from the GDS that `make layout` builds. All are drawn by `doc/plots.py` and `doc/layout_plot.py`.

![PCE and VCR against load from the model, with the transistor points](plots/model_curves.png)

## Transistor points across load

`make sweep` levels the whole circuit, with latrec_cal extracted, at tt over the loads, widths and amplitudes below, and at the slow corner (2.0 V) and the fast corner (3.3 V) at 100 ohm, 4X and 2 kohm, 1X. Each point runs the levelled deck of rows pce and vcr with its own load and width, and prints its figures only where its window shows the amplitude within 1% of its target and VOUT drifting less than 0.5%. The points below were measured before row reverse took each pair's backward over forward charge: their Reverse column is the four channels' backward charge over their forward charge, the measure of that commit, not row reverse's.

<!-- sweep: begin -->
<!-- made by doc/datasheet.py; do not edit by hand -->
Points from `make sweep` on commit 22049e0, whose cells and fixture are those of commit dd15c52 (2026-12-24, 46.7 minutes of wall time on 8 cores shared with other runs) (12,650 s of CPU). 24 of 28 points levelled; a dash means that the point printed no such figure. The model's figures are those of `make model` at the same corner, and the gap is the model's figure less the transistors'.

| Corner | Load | Width | Amplitude (V) | PCE (%) | VCR (%) | Reverse (%) | Control (mA) | Pulses a side a cycle | Loops | Amplitude error (%) | VOUT drift (%) | Model PCE / VCR (%) | Gap PCE / VCR (points) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100 ohm | 4X | 2.0 | - | - | - | - | - | - | 5.22 | 0.712 | 87.5 / 90.0 | - |
| tt | 100 ohm | 4X | 2.5 | 90.38 | 92.99 | 0.75 | 0.535 | 1 | on a rail or drifting | 0.05 | 0.002 | 89.7 / 92.6 | -0.7 / -0.4 |
| tt | 100 ohm | 4X | 3.0 | 91.11 | 92.54 | 0.69 | 0.669 | 1 | off rails, no drift | 0.36 | 0.009 | 90.8 / 93.9 | -0.3 / +1.4 |
| tt | 100 ohm | 4X | 3.3 | 91.09 | 89.29 | 0.68 | 0.742 | 1 | off rails, no drift | 0.30 | -0.013 | 91.2 / 94.4 | +0.1 / +5.1 |
| tt | 200 ohm | 4X | 2.0 | 87.91 | 93.49 | 1.13 | 0.437 | 1 | on a rail or drifting | -0.01 | 0.003 | 86.5 / 92.8 | -1.4 / -0.7 |
| tt | 200 ohm | 4X | 2.5 | 89.02 | 94.78 | 1.17 | 0.553 | 1 | off rails, no drift | 0.16 | 0.027 | 88.1 / 94.7 | -1.0 / -0.1 |
| tt | 200 ohm | 4X | 3.0 | 89.40 | 95.72 | 1.25 | 0.711 | 1 | off rails, no drift | 0.13 | 0.014 | 88.8 / 95.7 | -0.6 / -0.1 |
| tt | 200 ohm | 4X | 3.3 | 89.35 | 95.66 | 1.29 | 0.821 | 1 | off rails, no drift | 0.24 | 0.018 | 88.9 / 96.1 | -0.4 / +0.4 |
| tt | 500 ohm | 4X | 2.0 | - | - | - | - | - | - | 4.60 | -0.829 | - | - |
| tt | 500 ohm | 4X | 2.5 | 80.81 | 92.26 | 8.28 | 0.533 | 1 | on a rail or drifting | 0.16 | -0.129 | 79.9 / 96.1 | -1.0 / +3.9 |
| tt | 500 ohm | 4X | 3.0 | 80.78 | 92.52 | 7.10 | 0.672 | 1 | off rails, no drift | 0.19 | -0.012 | 80.3 / 96.8 | -0.5 / +4.3 |
| tt | 500 ohm | 4X | 3.3 | 81.16 | 93.65 | 5.71 | 0.786 | 1 | off rails, no drift | 0.12 | -0.146 | 80.3 / 97.1 | -0.9 / +3.5 |
| tt | 500 ohm | 1X | 2.0 | - | - | - | - | - | - | -0.14 | -0.707 | - | - |
| tt | 500 ohm | 1X | 2.5 | 85.97 | 90.80 | 5.44 | 0.383 | 1 | off rails, no drift | 0.33 | -0.213 | - | - |
| tt | 500 ohm | 1X | 3.0 | 87.04 | 93.01 | 3.73 | 0.468 | 1 | off rails, no drift | 0.74 | -0.025 | - | - |
| tt | 500 ohm | 1X | 3.3 | 87.42 | 94.03 | 3.57 | 0.530 | 1 | off rails, no drift | 0.17 | -0.104 | - | - |
| tt | 1000 ohm | 1X | 2.0 | 78.50 | 92.28 | 7.07 | 0.336 | 1 | on a rail or drifting | -0.81 | -0.199 | 74.5 / 94.9 | -4.0 / +2.6 |
| tt | 1000 ohm | 1X | 2.5 | 80.19 | 93.31 | 7.63 | 0.398 | 1 | off rails, no drift | -0.67 | -0.249 | 75.8 / 96.0 | -4.4 / +2.7 |
| tt | 1000 ohm | 1X | 3.0 | 80.79 | 94.11 | 6.58 | 0.483 | 1 | off rails, no drift | 0.17 | -0.184 | 75.8 / 96.6 | -5.0 / +2.5 |
| tt | 1000 ohm | 1X | 3.3 | 80.21 | 96.47 | 4.97 | 0.564 | 1 | off rails, no drift | -0.05 | -0.028 | 75.4 / 96.8 | -4.8 / +0.3 |
| tt | 2000 ohm | 1X | 2.0 | 65.34 | 93.55 | 15.29 | 0.343 | 1 | on a rail or drifting | -0.04 | 0.097 | 61.5 / 96.1 | -3.8 / +2.5 |
| tt | 2000 ohm | 1X | 2.5 | 68.21 | 94.75 | 13.53 | 0.404 | 1 | off rails, no drift | -0.49 | -0.042 | 62.7 / 96.9 | -5.5 / +2.1 |
| tt | 2000 ohm | 1X | 3.0 | 68.74 | 96.92 | 9.08 | 0.504 | 1 | off rails, no drift | -0.17 | -0.023 | 62.4 / 97.3 | -6.3 / +0.4 |
| tt | 2000 ohm | 1X | 3.3 | 68.04 | 97.00 | 8.86 | 0.578 | 1 | off rails, no drift | 0.22 | 0.005 | 61.8 / 97.5 | -6.3 / +0.5 |
| fast_hot | 100 ohm | 4X | 3.3 | 90.06 | 85.78 | 0.73 | 0.754 | 1 | off rails, no drift | 0.31 | -0.005 | 90.6 / 93.9 | +0.5 / +8.1 |
| fast_hot | 2000 ohm | 1X | 3.3 | - | - | - | - | - | - | 3.13 | -1.804 | 59.7 / 97.2 | - |
| slow_cold | 100 ohm | 4X | 2.0 | 70.58 | 66.40 | 1.46 | -0.079 | 0 | on a rail or drifting | -0.07 | 0.120 | 87.3 / 90.3 | +16.7 / +23.9 |
| slow_cold | 2000 ohm | 1X | 2.0 | 67.39 | 95.83 | 18.85 | 0.331 | 1 | on a rail or drifting | -0.87 | 0.021 | 61.8 / 96.2 | -5.6 / +0.3 |

Points without steady-state figures, with what their measurement printed:

- tt, 100 ohm, 4X, 2.0 V: no steady-state figures: amplitude +5.22% off its target, 1% allowed; no steady-state figures: VOUT drifts +0.712% over the window, 0.5% allowed.
- tt, 500 ohm, 4X, 2.0 V: no steady-state figures: amplitude +4.6% off its target, 1% allowed; no steady-state figures: VOUT drifts -0.829% over the window, 0.5% allowed.
- tt, 500 ohm, 1X, 2.0 V: no steady-state figures: VOUT drifts -0.707% over the window, 0.5% allowed.
- fast_hot, 2000 ohm, 1X, 3.3 V: no steady-state figures: amplitude +3.13% off its target, 1% allowed; no steady-state figures: VOUT drifts -1.8% over the window, 0.5% allowed.
<!-- sweep: end -->

What the points show:
- At 100 ohm, 4X and 2.0 V the on filters rest at their preset and the turn-on still comes late enough that the body diode lifts each peak about 0.3 V above the flat top. The peak falls less than the flat top as the EMF falls, so the least peak that holds a calibrated state is about 2.07 V at tt (doc/failures.md). At slow_cold the rectifier stays passive there, with VOUT below CALRDY (the row with no pulses).
- At 500 ohm in 4X and 2.0 V the on loops walk until the turn-on comes late and the peaks jump by up to 20%. At 500 ohm in 1X and 2.0 V, and at fast_hot, 2 kohm and 3.3 V, late turn-ons in the window leave VOUT drifting. 1X at 500 ohm and 4X at 1 kohm are outside the operating conditions, and a higher amplitude serves 500 ohm in 4X.
- At 1 kohm and above in 1X the on and off loops limit-cycle, the on loops with a period of about 0.6 us, and do not settle; the reverse charge rises to 5 to 19%. This is what lowers the transistors' VCR against the model's (next section). The Loops column says only that the filters are off their rails with no net drift over the window, as row vcr_loops checks.
- The model's PCE stands 3.8 to 6.3 points below the transistors' at 1 kohm and above in 1X, while in 4X it lies within 1.4 points. That difference at light load has not been traced.

## Behavioural model

`model/latrec_model.py` solves the bench's tank (1 uH, Q 10, tuned to 13.56 MHz) driven by its EMF, with the rectifier as switches with their on-resistances, body diodes and terminal capacitance, into RL and 10 nF, to a periodic steady state. The switches turn on and off at the residual error of the calibrated edges, and their gates ramp over the driver's edge time. Gate charge and the control current are drawn from VOUT. The comparator jitter is an estimate from ngspice `.noise` at the comparator's trip point divided by the slope at its decision node, because ngspice has no periodic noise analysis, and its loss is taken from runs with every edge moved by one sigma either way. The model bench (`signoff sim signoff/latrec.toml model`) takes every parameter from block decks at the same corner and never from the whole-circuit run that it is compared with.

<!-- model: begin -->
<!-- made by doc/datasheet.py; do not edit by hand -->
The grids below are from `make model` on commit 22049e0, whose cells are those of commit dd15c52 (2026-12-24).

PCE / VCR in % from the model at tt, with its parameters from the params bench's block decks at tt (`make model`):

| Load | Width | 2 V | 2.5 V | 3 V | 3.3 V |
|---|---|---|---|---|---|
| 50 ohm | 4X | 84.2 / 84.2 | 87.8 / 88.3 | 89.6 / 90.3 | 90.2 / 91.0 |
| 100 ohm | 4X | 87.5 / 90.0 | 89.7 / 92.6 | 90.8 / 93.9 | 91.2 / 94.4 |
| 200 ohm | 1X | 85.8 / 88.7 | 88.1 / 91.5 | 89.2 / 92.9 | 89.4 / 93.4 |
| 200 ohm | 4X | 86.5 / 92.8 | 88.1 / 94.7 | 88.8 / 95.7 | 88.9 / 96.1 |
| 500 ohm | 4X | - | 79.9 / 96.1 | 80.3 / 96.8 | 80.3 / 97.1 |
| 1000 ohm | 1X | 74.5 / 94.9 | 75.8 / 96.0 | 75.8 / 96.6 | 75.4 / 96.8 |
| 1000 ohm | 4X | 67.0 / 95.7 | 68.3 / 96.7 | 68.6 / 97.3 | 68.4 / 97.5 |
| 2000 ohm | 1X | 61.5 / 96.1 | 62.7 / 96.9 | 62.4 / 97.3 | 61.8 / 97.5 |

PCE / VCR in % from the model at slow_cold, with its parameters from the params bench's block decks at slow_cold (`make model`):

| Load | Width | 2 V | 2.5 V | 3 V | 3.3 V |
|---|---|---|---|---|---|
| 50 ohm | 4X | 84.6 / 85.0 | 88.7 / 89.5 | 90.5 / 91.4 | 91.1 / 92.1 |
| 100 ohm | 4X | 87.3 / 90.3 | 89.9 / 93.2 | 91.1 / 94.5 | 91.5 / 95.0 |
| 200 ohm | 1X | 86.7 / 89.8 | 89.1 / 92.6 | 90.1 / 93.9 | 90.3 / 94.4 |
| 200 ohm | 4X | 85.6 / 92.7 | 87.5 / 94.9 | 88.5 / 95.9 | 88.9 / 96.3 |
| 500 ohm | 4X | 76.4 / 94.4 | 78.3 / 95.9 | 79.4 / 96.7 | 79.6 / 96.9 |
| 1000 ohm | 1X | 74.8 / 95.2 | 76.3 / 96.3 | 76.6 / 96.9 | 76.4 / 97.1 |
| 1000 ohm | 4X | 63.9 / 95.0 | 65.9 / 96.3 | 67.1 / 96.9 | 67.4 / 97.2 |
| 2000 ohm | 1X | 61.8 / 96.2 | 63.2 / 97.0 | 63.4 / 97.4 | 62.9 / 97.6 |

PCE / VCR in % from the model at fast_hot, with its parameters from the params bench's block decks at fast_hot (`make model`):

| Load | Width | 2 V | 2.5 V | 3 V | 3.3 V |
|---|---|---|---|---|---|
| 50 ohm | 4X | 83.9 / 83.9 | 87.1 / 87.5 | 88.8 / 89.4 | 89.4 / 90.2 |
| 100 ohm | 4X | 87.2 / 89.7 | 89.3 / 92.1 | 90.2 / 93.4 | 90.6 / 93.9 |
| 200 ohm | 1X | 85.0 / 87.9 | 87.2 / 90.6 | 88.2 / 92.0 | 88.4 / 92.6 |
| 200 ohm | 4X | 86.3 / 92.7 | 87.7 / 94.4 | 88.3 / 95.3 | 88.4 / 95.7 |
| 500 ohm | 4X | 78.5 / 94.9 | 79.6 / 96.0 | 79.7 / 96.7 | 79.5 / 96.9 |
| 1000 ohm | 1X | 73.5 / 94.6 | 74.6 / 95.6 | 74.3 / 96.2 | 73.8 / 96.4 |
| 1000 ohm | 4X | 67.0 / 95.8 | 67.9 / 96.7 | 67.8 / 97.2 | 67.4 / 97.5 |
| 2000 ohm | 1X | 60.4 / 95.8 | 61.2 / 96.6 | 60.5 / 97.0 | 59.7 / 97.2 |

A dash marks a point where the model found no steady state that repeats every carrier period.

The model bench puts the model 0.63 points from the transistors at tt, 3.0 V, 200 ohm, 4X (row model).
<!-- model: end -->

The grids come from `make model` on commit 22049e0, whose cells and layout are those of the clean-clone runs of commits dd15c52 and e63d46d (2026-12-24). At tt the model finds no steady state at 500 ohm, 4X and 2.0 V, where its switching alternates between cycles, so `make model` exits non-zero after the other points. A grid point takes about 3 s of CPU.

What the model leaves out:
- the loops' limit cycle at light load. At 1 kohm and above in 1X the on and off loops do not settle; the on filters swing by about 22 mV with a period of about 0.6 us, and the turn-on moves with them. The late turn-ons let the body diode lift the half-cycle peak by up to 12% over the floor of the peaks, so the mean peak that the transistor benches read stands about 3% above that floor. The model's edges hold still, and its VCR stands within 0.3 point of the transistors' VOUT over the floor: 94.9 against 95.2% at 1 kohm and 2.0 V, 96.6 against 96.8% at 1 kohm and 3.0 V, 96.1 against 96.4% at 2 kohm and 2.0 V, while the VCR over the mean peak reads 92.3, 94.1 and 93.6% (tt, `make sweep` on commit 22049e0, doc/failures.md);
- the comparator and driver delays themselves, since the loops cancel them, and any error that the loops leave beyond their residual;
- the start-up, the supply-ready thresholds and the settling of the loops, which only the transistor benches show;
- mismatch, since every parameter comes from nominal block decks;
- the substrate and the coil's own capacitance, and any inductance of the wiring.
