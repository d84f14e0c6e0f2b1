* Receiver tank, load and supplies around one latrec, with the amplitude loop that levels it.
* Needs params: vdd (amplitude to level), rl, sel (1 = 4X) and cin (estimated rectifier input
* capacitance). A deck that runs on other terms sets emf0, vstart or the schedule after the include.

.param fc = 13.56meg

* KLU solves these whole-circuit runs about a quarter faster than Sparse, to the same waveforms
* (VOUT within 0.5 mV after 1.5 us of the pce deck at tt, run beside Sparse on 2026-12-23).
* No deck that includes the tank runs .noise.
.options klu

* START
* The EMF starts from one formula for every load, width and amplitude, fitted to transistor
* runs at tt from 200 ohm to 2 kohm. The loop below takes out the rest. VOUT starts near the
* level that the behavioural model gives.
.param emf0 = {vdd * ((sel > 0.5 ? 0.19 : 0.14) + 140 / rl)}
.param vstart = {vdd * (0.97 - 7 / rl)}
.param hold0 = {vdd}

* In 1X the loops settle far from their presets (at tt the on filters near 0.15 V at 2.0 V and
* 0.2 V at 3.0 V, the off filters near 0 and 0.08 V), so the levelled decks start the filters there.
.param fon0 = {sel > 0.5 ? 0 : 0.15 + 0.05 * (vdd - 2)}
.param foff0 = {sel > 0.5 ? 0 : 0.075 * (vdd - 2)}

* SCHEDULE
* The loop runs from tlevel to tfreeze, the whole 10 nF joins VOUT at tjoin, and the 20-cycle
* window ends the run. The loop waits for the calibration to leave its start, because at the slow
* corner the body diodes then add spikes to the peaks, and a loop that follows them drags VOUT
* towards CALRDY's falling threshold. After the join the loop needs longer at light load, where
* VOUT's pole is slow. Mismatch samples feed only row reverse, so they join earlier and make no
* settling run.
.param sample = {MC_MM_SWITCH > 0.5 ? 1 : 0}
.param tlevel = 1u
.param tjoin = {sample ? 3u : 4.5u}
.param tfreeze = {tjoin + max(2.5u, 0.6 * taujoin)}
.param tstop = {tfreeze + 1.7u}

* COIL AND TUNING
Bemf e1 t2 v = emf0 * exp(time < tfreeze ? v(lnemf) : v(lnmean)) * sin(2 * pi * fc * time)
L1 e1 e2 1u
Rcoil e2 t1 8.52
Ctune t1 t2 {137.8p - cin}
Rdc1 t1 0 100meg
Rdc2 t2 0 100meg
Vam1 t1 vac1 0
Vam2 t2 vac2 0

* AMPLITUDE LOOP
* PK follows |VAC1 - VAC2| up and is cleared near its zero crossing. HOLD takes PK while the
* difference falls from 30 to 10% of the target, so it holds each half cycle's peak and never
* follows PK's clearing. ERR is the relative amplitude error over 400 ns, and over 1 us once the
* whole capacitor has joined, because at light load the on loops limit-cycle and the peaks beat
* by up to 8% every 0.6 us. A beat left in the EMF lifts VOUT, which follows the EMF's peaks.
* LNEMF is the log of the EMF against emf0, so the loop gain is the same at every load. The loop
* is a PI in velocity form, so it starts and changes gains without a step. The plant is VOUT's
* pole, its capacitance across RL in parallel with about 1.7 kohm, the tank's own resistance seen
* through the rectifier. The proportional gain would put both closed-loop poles near 1.2 Mrad/s
* but is held to 2 against the beat, and the integral gain then makes the poles real and equal.
* The EMF moves by at most 10% a microsecond, because at heavy load and 2.0 V the turn-on spike
* grows as VOUT falls, and a faster loop chases it until CALRDY drops. At tfreeze the EMF takes
* the loop's mean over the last microsecond, so the beat left in LNEMF is not frozen in.
.param rtank = 1.7k
.param wloop = 1.2meg
.param slew = 10meg
.param tfilt = 400n
.param tfiltjoin = 1u
.param tauout = {clevel * rl * rtank / (rl + rtank)}
.param taujoin = {10n * rl * rtank / (rl + rtank)}
.param kprop = {min(2, max(0, 2 * tauout * wloop - 1))}
.param kint = {(1 + kprop) ** 2 / (4 * tauout)}
.param kpropjoin = {min(2, max(0, 2 * taujoin * wloop - 1))}
.param kintjoin = {(1 + kpropjoin) ** 2 / (4 * taujoin)}
Bdiff ad 0 v = abs(v(vac1) - v(vac2))
Bpk 0 pk i = 10m * max(0, v(ad) - v(pk)) - 10m * (v(ad) < 0.1 * vdd) * v(pk)
Cpk pk 0 1p
Bhold 0 hold i = 20m * (v(ad) < 0.3 * vdd) * (v(ad) > 0.1 * vdd) * (v(pk) > 0.5 * vdd) * (v(pk) - v(hold))
Chold hold 0 1p
Berr 0 err i = 1m * tfilt / (time < tjoin ? tfilt : tfiltjoin) * (1 - v(hold) / vdd - v(err))
Cerr err 0 {1m * tfilt}
Bloop 0 lnemf i = 1n * (time > tlevel) * (time < tfreeze) * max(-slew, min(slew,
+ (time < tjoin ? kint : kintjoin) * v(err)
+ + (time < tjoin ? kprop / tfilt : kpropjoin / tfiltjoin) * (1 - v(hold) / vdd - v(err))))
Clnemf lnemf 0 1n
Bmean 0 lnmean i = 1n * (time < tfreeze) * (v(lnemf) - v(lnmean)) / 1u
Clnmean lnmean 0 1n
.ic v(lnemf) = 0 v(lnmean) = 0 v(hold) = {hold0} v(err) = 0

* RUN FLAGS
* The measurements read the amplitude, load, width, start EMF and run length from here.
Vflagvdd flagvdd 0 {vdd}
Vflagrl flagrl 0 {rl}
Vflagsel flagsel 0 {sel}
Vflagemf flagemf 0 {emf0}
Vflagjoin flagjoin 0 {tjoin}

* LOAD AND SUPPLIES
Rload vout 0 {rl}

* OUTPUT CAPACITOR
* Until tjoin only CLEVEL of the 10 nF sits at VOUT, which keeps VOUT's pole at 2 us or less at
* every load. The rest tracks VOUT through 1 S and joins it through 10 mohm at tjoin, and the
* loop levels again with the whole 10 nF, so every window, start-up and settling run sees it.
.param clevel = {10n * min(1, 200 / rl)}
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
