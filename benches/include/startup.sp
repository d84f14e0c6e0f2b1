* Shared part of the startup, plateau and dip decks, 1 kohm and 1X. Needs param runmode:
* 0 writes levelled.raw and start.raw, 1 levelled.raw and plateau.raw, 2 dip.raw.

.param rl = 1k
.param sel = 0
.param cin = 20p

* REFERENCE START
* The reference levels as every levelled deck does, from the fixture's start and schedule.
* The filters are held at their start values until thold, because while the bias settles the
* integrators pushed them 0.1 V above those within 40 ns. The tank starts near the phase of its
* steady state, with VAC1 - VAC2 at its negative peak and no coil current at the EMF's rising zero.
.param thold = 0.3u
.param vac1ic = -0.05
.param vac2ic = {vstart + 0.08}

* DIP, HOLD AND SECOND RUN
* The dip mode holds the reference EMF frozen for tpre before the cut. At the end of the
* levelling schedule VOUT at slow_cold still fell 0.1% over the window and settled 0.4% lower
* with a time constant of 5.2 us, so the level that the recovery is judged against is read
* 12 us later, where less than 0.05% is left to go (doc/failures.md, "Dip against an unsettled
* level"). Outside the dip mode tdip is 1 s, beyond every run. The start path alone still rose
* 6.5 mV/us at 24 us at slow_cold, so the plateau run is longer.
.param tcut = 2u
.param depth = 0.15
.param tpre = 12u
.param tdip = {runmode == 2 ? tref + tpre : 1}
.param trun = {runmode == 2 ? tref + tpre + tcut + 11.6u : tref}
.param tsecond = {runmode == 1 ? 40u : 28u}
.param rhold = 1e12

.include $ROOT/benches/include/tank.sp
.include $ROOT/cells/latrec.spice
.param tref = {tstop}

xdut vac1 vac2 vout vctl 0 ibias sel4x latrec

* RUN FLAGS
Vflagmode flagmode 0 {runmode}
Vflagrun flagrun 0 {trun}
Vflagtdip flagtdip 0 {tdip}
Vflagtcut flagtcut 0 {tcut}
Vflagdepth flagdepth 0 {depth}
Vflagsecond flagsecond 0 {tsecond}

* FILTERS HELD AT START
Bfona 0 xdut.xcal1.fon i = (time < thold) * 0.1 * (fon0 - v(xdut.xcal1.fon))
Bfonb 0 xdut.xcal2.fon i = (time < thold) * 0.1 * (fon0 - v(xdut.xcal2.fon))
Bfoffa 0 xdut.xcal1.foff i = (time < thold) * 0.1 * (foff0 - v(xdut.xcal1.foff))
Bfoffb 0 xdut.xcal2.foff i = (time < thold) * 0.1 * (foff0 - v(xdut.xcal2.foff))

* EMF DIP
* LNSAVE follows the frozen log EMF until tdip. From tdip the log EMF is forced to (1 - depth)
* of it until tdip + tcut and back to it afterwards, each within about 1 ns.
Bsave 0 lnsave i = (time < tdip) * 1m * (v(lnmean) - v(lnsave))
Csave lnsave 0 1p
Bcut 0 lnmean i = (time >= tdip) * (v(lnsave) + ln(1 - depth * (time < tdip + tcut)) - v(lnmean))

* DETECTOR HOLD
* The plateau run holds CALRDY, which releases the drivers, and READY, which cuts the start
* switch, at VSS, so only the start path works.
Vhready xdut.ready hready 0
Rhready hready 0 {rhold}
Vhcalrdy xdut.calrdy hcalrdy 0
Rhcalrdy hcalrdy 0 {rhold}

* START
* The run from 0 V sets every entry to 0 V.
.ic v(vout) = {vstart} v(vctl) = {vstart} v(cbulk) = {vstart} v(lnsave) = 0
+ v(vac1) = {vac1ic} v(t1) = {vac1ic} v(vac2) = {vac2ic} v(t2) = {vac2ic}
+ v(xdut.ready) = {vstart} v(xdut.calrdy) = {vstart}
+ v(xdut.xcal1.fon) = {fon0} v(xdut.xcal1.foff) = {foff0} v(xdut.xcal2.fon) = {fon0} v(xdut.xcal2.foff) = {foff0}
+ v(xdut.xcal1.hona) = 0 v(xdut.xcal1.hons) = 0 v(xdut.xcal1.hoffa) = 0 v(xdut.xcal1.hoffs) = 0
+ v(xdut.xcal2.hona) = 0 v(xdut.xcal2.hons) = 0 v(xdut.xcal2.hoffa) = 0 v(xdut.xcal2.hoffs) = 0

.save v(e1) v(t2) v(vac1) v(vac2) v(vout) v(vctl) i(vctl) v(xdut.g1a) v(xdut.g1b)
+ v(lnmean) v(xdut.ready) v(xdut.calrdy) v(xdut.xstart1.gs) v(xdut.xstart2.gs) i(vhready) i(vhcalrdy)
+ @m.xdut.xstart1.xms.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xstart2.xms.msky130_fd_pr__nfet_g5v0d10v5[id]
+ v(flagmode) v(flagvdd) v(flagrl) v(flagemf) v(flagjoin) v(flagrun) v(flagtdip) v(flagtcut) v(flagdepth) v(flagsecond)

.tran 0.5n {trun} uic

.control
run
let emf = v(e1) - v(t2)
let g1a = v(xdut.g1a)
let g1b = v(xdut.g1b)
let ictl = i(vctl)
let vdd = v(flagvdd)
let rl = v(flagrl)
let tjoin = v(flagjoin)
let tstop = v(flagrun)
let mode = v(flagmode)[0]
let tsecond = v(flagsecond)[0]

if mode eq 2
  let ready = v(xdut.ready)
  let calrdy = v(xdut.calrdy)
  let tdip = v(flagtdip)
  let tcut = v(flagtcut)
  let depth = v(flagdepth)
  write dip.raw emf vac1 vac2 vout vctl g1a g1b ictl vdd rl tjoin tstop ready calrdy tdip tcut depth
else
  write levelled.raw emf vac1 vac2 vout vctl g1a g1b ictl vdd rl tjoin tstop
end

* RUN FROM 0 V
* The EMF is frozen after tfreeze, so its last value is the reference EMF.
if mode ne 2
  let last = length(time) - 1
  let emflevel = v(flagemf)[last] * exp(v(lnmean)[last])
  alterparam emf0 = $&emflevel
  alterparam vstart = 0
  alterparam hold0 = 0
  alterparam fon0 = 0
  alterparam foff0 = 0
  alterparam vac1ic = 0
  alterparam vac2ic = 0
  alterparam thold = 0
  alterparam tlevel = 0
  alterparam tfreeze = 0
  alterparam tjoin = 0
  if mode eq 1
    alterparam rhold = 1
  end
  reset
  tran 0.5n $&tsecond uic
  let mode = v(flagmode)[0]
  let emf = v(e1) - v(t2)
  let g1a = v(xdut.g1a)
  let g1b = v(xdut.g1b)
  let tstop = v(flagsecond)
  if mode eq 1
    let ihold = i(vhready) + i(vhcalrdy)
    write plateau.raw emf vac1 vac2 vout vctl g1a g1b ihold tstop
  else
    let ready = v(xdut.ready)
    let calrdy = v(xdut.calrdy)
    let gsa = v(xdut.xstart1.gs)
    let gsb = v(xdut.xstart2.gs)
    let isa = abs(@m.xdut.xstart1.xms.msky130_fd_pr__nfet_g5v0d10v5[id])
    let isb = abs(@m.xdut.xstart2.xms.msky130_fd_pr__nfet_g5v0d10v5[id])
    write start.raw emf vac1 vac2 vout vctl g1a g1b ready calrdy gsa gsb isa isb tstop
  end
end
.endc
