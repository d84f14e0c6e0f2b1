* Receiver tank, load and supplies around one latrec.
* Needs params: vdd (amplitude to level), rl, sel (1 = 4X), emf0 (first EMF guess), cin (estimated rectifier input capacitance).

.param fc = 13.56meg
.param tfreeze = 14.5u

* COIL AND TUNING
Bemf e1 t2 v = v(ea) * sin(2 * pi * fc * time)
L1 e1 e2 1u
Rcoil e2 t1 8.52
Ctune t1 t2 {137.8p - cin}
Rdc1 t1 0 100meg
Rdc2 t2 0 100meg
Vam1 t1 vac1 0
Vam2 t2 vac2 0

* AMPLITUDE LOOP
* The peak follower leaks with 5 us, so it reads about 0.4% high at the hold.
Bdiff ad 0 v = abs(v(vac1) - v(vac2))
Bcharge 0 pk i = 1m * max(0, v(ad) - v(pk))
Cpk pk 0 1p
Rpk pk 0 5meg
Bloop 0 ea i = (time < tfreeze) * 0.5m * (vdd - v(pk))
Cea ea 0 1n

* LOAD AND SUPPLIES
Rload vout 0 {rl}
Cload vout 0 10n
Vctl vout vctl 0
Bibias vctl ibias i = 10u * min(1, max(0, (v(vctl) - v(ibias)) / 0.3))
Esel selsrc 0 vctl 0 {sel}
Rsel selsrc sel4x 10k

* GATE CHARGE REPLICA
* Gates ramp to VCTL during the measurement window with the drain at VSS.
.param tq0 = {tfreeze + 100n}
Bq gqs 0 v = v(vctl) * min(1, max(0, (time - tq0) / 5n))
Vq1 gqs gq1 0
Bq3 gq3s 0 v = {sel} * v(gqs)
Vq3 gq3s gq3 0
xqg 0 gq1 gq3 0 latrec_nsw
