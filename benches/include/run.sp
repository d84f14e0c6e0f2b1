* One levelled run and its 20-cycle window, shared by the pce, vcr, hold0 and sweep decks, and
* at 3.0 V a settling run at the levelling EMF. Needs params: vdd, rl, sel, cin, settle.
* Writes run.raw, qg.txt and settle.txt (settle.raw or none) in the run folder.

.include $ROOT/benches/include/tank.sp
.include $ROOT/cells/latrec.spice

xdut vac1 vac2 vout vctl 0 ibias sel4x latrec

* RUN FLAGS
Vflagsample flagsample 0 {sample}
Vflagsettle flagsettle 0 {settle}
Vflagqg flagqg 0 {tq0}

* START
* VOUT and the filters at their estimates, every hold at 0 V.
.ic v(vout) = {vstart} v(vctl) = {vstart} v(cbulk) = {vstart}
+ v(xdut.xcal1.fon) = {fon0} v(xdut.xcal1.foff) = {foff0} v(xdut.xcal2.fon) = {fon0} v(xdut.xcal2.foff) = {foff0}
+ v(xdut.xcal1.hona) = 0 v(xdut.xcal1.hons) = 0 v(xdut.xcal1.hoffa) = 0 v(xdut.xcal1.hoffs) = 0
+ v(xdut.xcal2.hona) = 0 v(xdut.xcal2.hons) = 0 v(xdut.xcal2.hoffa) = 0 v(xdut.xcal2.hoffs) = 0

.save v(e1) v(t2) v(vac1) v(vac2) i(vam1) i(vam2) v(vout) i(vctl) i(vq1) i(vq3)
+ v(lnemf) v(lnmean) v(flagvdd) v(flagrl) v(flagsel) v(flagemf) v(flagsample) v(flagsettle) v(flagqg)
+ v(xdut.g1a) v(xdut.g3a) v(xdut.g1b) v(xdut.g3b)
+ v(xdut.xcal1.fon) v(xdut.xcal1.foff) v(xdut.xcal2.fon) v(xdut.xcal2.foff)
+ @m.xdut.xnsw1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xnsw1.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xnsw2.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xnsw2.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xpsw.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpsw.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]

.tran 0.5n {tstop} uic

.control
* CI SCHEDULING
* The nominal runs at 3.0 V (pce with its settling run, vcr) are among the longest of the check
* and keep their priority; the others yield the cores to them (benches/include/yield.sh). No
* figure changes.
let nominal = (@vflagsample[dc] lt 0.5) and (abs(@vflagvdd[dc] - 3.0) lt 0.001)
if not nominal
  shell sh $ROOT/benches/include/yield.sh 19
end
run

* GATE CHARGE OF ONE SIDE
* The replica's gates ramp from 100 ns after tfreeze and are settled 150 ns later.
let qgfrom = v(flagqg)[0]
let qgto = qgfrom + 150n
meas tran qg1 integ i(vq1) from=$&qgfrom to=$&qgto
meas tran qg3 integ i(vq3) from=$&qgfrom to=$&qgto
let qg = qg1 + qg3
echo "$&qg" > qg.txt

* MEASUREMENT VECTORS
* The model reports the channel current as a magnitude, so its direction is taken
* from the terminal voltages, forward positive.
let emf = v(e1) - v(t2)
let iac1 = i(vam1)
let iac2 = i(vam2)
let ictl = i(vctl)
let g1a = v(xdut.g1a)
let g3a = v(xdut.g3a)
let g1b = v(xdut.g1b)
let g3b = v(xdut.g3b)
let fona = v(xdut.xcal1.fon)
let foffa = v(xdut.xcal1.foff)
let fonb = v(xdut.xcal2.fon)
let foffb = v(xdut.xcal2.foff)
let idna = (abs(@m.xdut.xnsw1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xnsw1.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id])) * (1 - 2 * (v(vac1) gt 0))
let idnb = (abs(@m.xdut.xnsw2.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xnsw2.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id])) * (1 - 2 * (v(vac2) gt 0))
let idpa = abs(@m.xdut.xpsw.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]) * (2 * (v(vac1) gt v(vout)) - 1)
let idpb = abs(@m.xdut.xpsw.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]) * (2 * (v(vac2) gt v(vout)) - 1)
let vdd = v(flagvdd)
let rl = v(flagrl)
let sel = v(flagsel)
write run.raw emf vac1 vac2 iac1 iac2 vout ictl g1a g3a g1b g3b idna idnb idpa idpb fona foffa fonb foffb vdd rl sel

* SETTLING AT THE LEVELLING EMF
* Rows settle and cal_overshoot are set on the pce bench at 3.0 V and judged on the nominal
* run, so the run from 0 V holds at the EMF that levelled the calibrated rectifier is made there only.
* The run lasts 7 us: measure.py takes the final values from its last 20 cycles (5.5 to 7 us),
* and prints settle_us only where the PCE has settled before them and the loops hold still in
* them, so a figure up to 5.5 us is measured and a longer settling prints none. PCE still creeps
* up after the loops settle: in the 11.6 us settling run at tt of the clean-clone CI run of
* commit 6d0e5cc it averaged 88.92% from 2 to 3.5 us, 89.22% from 3.5 to 5 us, 89.36% from 5 to
* 7 us and 89.43% from 10 to 11.6 us, so the final value read here is within 0.1 point of that run's.
let last = length(time) - 1
let emflevel = v(flagemf)[last] * exp(v(lnmean)[last])
let voutlevel = v(vout)[last]
let wanted = (v(flagsettle)[last] gt 0.5) and (abs(v(flagvdd)[last] - 3.0) lt 0.001) and (v(flagsample)[last] lt 0.5)
if wanted
  alterparam emf0 = $&emflevel
  alterparam vstart = $&voutlevel
  alterparam tfreeze = 0
  alterparam tjoin = 0
  alterparam fon0 = 0
  alterparam foff0 = 0
  reset
  tran 0.5n 7u uic
  let emf = v(e1) - v(t2)
  let iac1 = i(vam1)
  let iac2 = i(vam2)
  let g1a = v(xdut.g1a)
  let g1b = v(xdut.g1b)
  let fona = v(xdut.xcal1.fon)
  let foffa = v(xdut.xcal1.foff)
  let fonb = v(xdut.xcal2.fon)
  let foffb = v(xdut.xcal2.foff)
  let rl = v(flagrl)
  write settle.raw emf vac1 vac2 iac1 iac2 vout g1a g1b fona foffa fonb foffb rl
  echo "settle.raw" > settle.txt
else
  echo "none" > settle.txt
end
.endc
