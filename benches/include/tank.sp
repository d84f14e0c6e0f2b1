* Receiver tank, load and supplies around one latrec.
* Needs params: vdd (amplitude to level), rl, sel (1 = 4X), ea start set by .ic, cin (estimated rectifier
* input capacitance), tlevel and tfreeze (start and end of the amplitude loop; tfreeze = 0 holds the
* EMF at its start value).

.param fc = 13.56meg

* KLU solves these whole-circuit runs about a quarter faster than Sparse, to the same waveforms
* (VOUT within 0.5 mV after 1.5 us of the pce deck at tt, run beside Sparse on 2026-12-23).
* No deck that includes the tank runs .noise.
.options klu

* COIL AND TUNING
Bemf e1 t2 v = (v(ea) + v(pterm)) * sin(2 * pi * fc * time)
L1 e1 e2 1u
Rcoil e2 t1 8.52
Ctune t1 t2 {137.8p - cin}
Rdc1 t1 0 100meg
Rdc2 t2 0 100meg
Vam1 t1 vac1 0
Vam2 t2 vac2 0

* AMPLITUDE LOOP
* PK follows |VAC1 - VAC2| up and is cleared near its zero crossing. HOLD takes PK
* while the difference falls from 30 to 10% of the target, so it holds each half cycle's
* peak and never follows PK's clearing.
* The integral gain is 0.5 Mrad/s. The proportional term's zero sits at the output pole,
* CLEVEL across RL in parallel with about 1.7 kohm, the tank's own resistance seen through
* the rectifier, so the loop stays first order from 100 ohm to 2 kohm. The proportional
* term is smoothed over 50 ns and keeps its last value after tfreeze, so the EMF does not step.
* The loop waits until tlevel, because while the calibration moves from 0 V holds the body
* diodes add spikes to the terminal peaks, and a loop that follows them drags VOUT down.
.param rtank = 1.7k
.param kprop = {0.5meg * clevel * rl * rtank / (rl + rtank)}
Bdiff ad 0 v = abs(v(vac1) - v(vac2))
Bpk 0 pk i = 10m * max(0, v(ad) - v(pk)) - 10m * (v(ad) < 0.1 * vdd) * v(pk)
Cpk pk 0 1p
Bhold 0 hold i = 20m * (v(ad) < 0.3 * vdd) * (v(ad) > 0.1 * vdd) * (v(pk) > 0.5 * vdd) * (v(pk) - v(hold))
Chold hold 0 1p
Bloop 0 ea i = (time > tlevel) * (time < tfreeze) * 0.5m * (vdd - v(hold))
Cea ea 0 1n
Bprop 0 pterm i = (time > tlevel) * (time < tfreeze) * 20u * (kprop * (vdd - v(hold)) - v(pterm))
Cprop pterm 0 1n

* LOAD AND SUPPLIES
Rload vout 0 {rl}

* OUTPUT CAPACITOR
* While the amplitude loop levels, only CLEVEL of the 10 nF sits at VOUT, so that at 1 kohm
* and above the output pole stays well above the loop's crossover. The rest tracks VOUT
* through 1 S and joins it through 10 mohm 2.5 us before tfreeze, so that the loops settle
* again at the smaller ripple before the window. Every window, start-up and settling run
* sees the whole 10 nF.
.param clevel = {10n * min(1, 200 / rl)}
.param tjoin = {tfreeze - 2.5u}
Cload vout 0 {clevel}
Crest cbulk 0 {10n - clevel + 1f}
Btrack 0 cbulk i = (time < tjoin) * (v(vout) - v(cbulk))
Bjoin vout cbulk i = (time >= tjoin) * 100 * (v(vout) - v(cbulk))
Vctl vout vctl 0
Bibias vctl ibias i = 10u * min(1, max(0, (v(vctl) - v(ibias)) / 0.3))
Esel selsrc 0 vctl 0 {sel}
Rsel selsrc sel4x 10k

* GATE CHARGE REPLICA
* Gates ramp to VCTL over 50 ns in the measurement window, with the drain at VSS.
.param tq0 = {tfreeze + 100n}
Bq gqs 0 v = v(vctl) * min(1, max(0, (time - tq0) / 50n))
Vq1 gqs gq1 0
Bq3 gq3s 0 v = {sel} * v(gqs)
Vq3 gq3s gq3 0
xqg 0 gq1 gq3 0 latrec_nsw
