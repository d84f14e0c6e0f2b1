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

The corners of the rows below are tt (27 C, 3.0 V), slow_cold (ss, -40 C, 2.0 V, resistors and capacitors high) and fast_hot (ff, 85 C, 3.3 V, resistors and capacitors low). Rows with a condition at 3.0 V run at that amplitude at each corner's process and temperature.

## Electrical characteristics

Every row of the specification and of the project's configuration, as signoff judged it. A source of "extracted layout" means that latrec_cal, the drawn calibration loop, was simulated from its extracted netlist on both sides, with every other block on the schematic with junction areas and estimated wire loads.

<!-- rows: begin -->
<!-- rows: end -->

## Typical curves

![PCE and VCR against load from the model, with the transistor points](plots/model_curves.png)

![Settling of the four loop filters from 0 V holds](plots/settling_tt.png)

![Calibrated switching waveform](plots/switching_tt.png)

![latrec_cal as drawn](plots/latrec_cal_layout.png)

## Behavioural model

`model/latrec_model.py` solves the bench's tank (1 uH, Q 10, tuned to 13.56 MHz) driven by its EMF, with the rectifier as switches with their on-resistances, body diodes and terminal capacitance, into RL and 10 nF, to a periodic steady state. The switches turn on and off at the residual error of the calibrated edges, and their gates ramp over the driver's edge time. Gate charge and the control current are drawn from VOUT. The comparator jitter is an estimate from ngspice `.noise` at the comparator's trip point divided by the slope at its decision node, because ngspice has no periodic noise analysis, and its loss is taken from runs with every edge moved by one sigma either way. The model bench (`signoff sim signoff/latrec.toml model`) takes every parameter from block decks at the same corner and never from the whole-circuit run that it is compared with.

<!-- model: begin -->
<!-- model: end -->

What the model leaves out:
- the comparator and driver delays themselves, since the loops cancel them, and any error that the loops leave beyond their residual;
- the start-up, the supply-ready thresholds and the settling of the loops, which only the transistor benches show;
- mismatch, since every parameter comes from nominal block decks;
- the substrate and the coil's own capacitance, and any inductance of the wiring.
