* Shared part of the startup, plateau and dip decks, 1 kohm and 1X. Needs param runmode:
* 0 writes levelled.raw and start.raw, 1 levelled.raw and plateau.raw, 2 dip.raw.

.param rl = 1k
.param sel = 0
.param cin = 20p

* REFERENCE START
* VOUT, the EMF and the filters start near the calibrated state. At slow_cold, fixed-EMF runs
* from VOUT 1.88 V with the filters at 0.14 and 0.01 V ended after 11.6 us at an amplitude of
* 1.983 V and VOUT 1.890 V with 0.58 V of EMF, and at 2.048 and 1.950 V with 0.60 V, the on
* filters at 0.14 to 0.15 V and the off filters at 0.006 to 0.008 V. VOUT and the filters run
* from there to the levels of the vcr bench at tt and 3.0 V. At 3.0 and 3.3 V, VOUT and the EMF
* pass through the levels that this reference reached at tt and fast_hot. From VOUT 3.13 V and
* an EMF of 0.969 V at fast_hot, VOUT still rose 15 mV/us at the end and drifted +0.70%.
.param vstart = {0.94 * vdd + 0.03 + 0.174 * (vdd - 2) * (vdd - 3)}
.param emf0 = {0.585 + 0.1467 * (vdd - 2) + 0.1268 * (vdd - 2) * (vdd - 2)}
.param fon0 = {0.145 + 0.055 * (vdd - 2)}
.param foff0 = {0.007 + 0.073 * (vdd - 2)}
.param hold0 = {vdd}
.param vac1ic = -0.05
.param vac2ic = {vstart + 0.08}

* REFERENCE TIMING
* The amplitude loop runs from tlevel to tfreeze with the whole 10 nF at VOUT (tjoin is at 0 s),
* and the window is the last 20 cycles before tref. At slow_cold the window held one pulse a
* side a cycle, the amplitude 0.85% low and VOUT drifting +0.13%, at an EMF of 0.581 V. A loop
* running to 3.5 us with the window ending at 5.2 us met the amplitude within 0.25% but left VOUT
* drifting +1.3%, because the EMF rose while the 10 nF was still charging (2026-12-24).
.param thold = 0.3u
.param tlevel = 1u
.param tfreeze = 2.5u
.param tref = 4.2u

* DIP, HOLD AND SECOND RUN
* Outside the dip mode tdip is 1 s, beyond every run. The start path alone still rose 6.5 mV/us
* at 24 us at slow_cold, so the plateau run is longer.
.param tcut = 2u
.param depth = 0.15
.param tdip = {runmode == 2 ? tref : 1}
.param tstop = {runmode == 2 ? tref + tcut + 11.6u : tref}
.param tsecond = {runmode == 1 ? 40u : 24u}
.param rhold = 1e12

.include $ROOT/benches/include/tank.sp
.include $ROOT/cells/latrec.spice

xdut vac1 vac2 vout vctl 0 ibias sel4x latrec

* RUN FLAGS
Vflagmode flagmode 0 {runmode}
Vflagrl flagrl 0 {rl}
Vflagjoin flagjoin 0 {tjoin}
Vflagtdip flagtdip 0 {tdip}
Vflagtcut flagtcut 0 {tcut}
Vflagdepth flagdepth 0 {depth}
Vflagsecond flagsecond 0 {tsecond}

* FILTERS HELD AT START
* The internal nodes start at 0 V, and while the bias settles the integrators pushed the
* filters 0.1 V above their start values within 40 ns, so the filters are held until thold.
Bfona 0 xdut.xcal1.fon i = (time < thold) * 0.1 * (fon0 - v(xdut.xcal1.fon))
Bfonb 0 xdut.xcal2.fon i = (time < thold) * 0.1 * (fon0 - v(xdut.xcal2.fon))
Bfoffa 0 xdut.xcal1.foff i = (time < thold) * 0.1 * (foff0 - v(xdut.xcal1.foff))
Bfoffb 0 xdut.xcal2.foff i = (time < thold) * 0.1 * (foff0 - v(xdut.xcal2.foff))

* EMF DIP
* ESAVE follows the frozen EMF amplitude until tdip. From tdip the amplitude node is forced to
* (1 - depth) of it until tdip + tcut and back to it afterwards, each within about 1 ns.
Bsave 0 esave i = (time < tdip) * 1m * (v(ea) + v(pterm) - v(esave))
Csave esave 0 1p
Bcut 0 ea i = (time >= tdip) * (v(esave) * (1 - depth * (time < tdip + tcut)) - v(pterm) - v(ea))

* DETECTOR HOLD
* The plateau run holds CALRDY, which releases the drivers, and READY, which cuts the start
* switch, at VSS, so only the start path works.
Vhready xdut.ready hready 0
Rhready hready 0 {rhold}
Vhcalrdy xdut.calrdy hcalrdy 0
Rhcalrdy hcalrdy 0 {rhold}

* START
* The tank starts near the phase of its steady state, with VAC1 - VAC2 at its negative peak
* and no coil current at the EMF's rising zero. The run from 0 V sets every entry to 0 V.
.ic v(vout) = {vstart} v(vctl) = {vstart} v(cbulk) = {vstart} v(ea) = {emf0} v(esave) = {emf0}
+ v(hold) = {hold0} v(vac1) = {vac1ic} v(t1) = {vac1ic} v(vac2) = {vac2ic} v(t2) = {vac2ic}
+ v(xdut.ready) = {vstart} v(xdut.calrdy) = {vstart}
+ v(xdut.xcal1.fon) = {fon0} v(xdut.xcal1.foff) = {foff0} v(xdut.xcal2.fon) = {fon0} v(xdut.xcal2.foff) = {foff0}
+ v(xdut.xcal1.hona) = 0 v(xdut.xcal1.hons) = 0 v(xdut.xcal1.hoffa) = 0 v(xdut.xcal1.hoffs) = 0
+ v(xdut.xcal2.hona) = 0 v(xdut.xcal2.hons) = 0 v(xdut.xcal2.hoffa) = 0 v(xdut.xcal2.hoffs) = 0

.save v(e1) v(t2) v(vac1) v(vac2) v(vout) v(vctl) i(vctl) v(xdut.g1a) v(xdut.g1b) v(ea) v(pterm)
+ v(xdut.ready) v(xdut.calrdy) v(xdut.xstart1.gs) v(xdut.xstart2.gs) i(vhready) i(vhcalrdy)
+ @m.xdut.xstart1.xms.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xstart2.xms.msky130_fd_pr__nfet_g5v0d10v5[id]
+ v(flagmode) v(flagrl) v(flagjoin) v(flagtdip) v(flagtcut) v(flagdepth) v(flagsecond)

.tran 0.5n {tstop} uic

.control
run
let emf = v(e1) - v(t2)
let g1a = v(xdut.g1a)
let g1b = v(xdut.g1b)
let ictl = i(vctl)
let rl = v(flagrl)
let tjoin = v(flagjoin)
let mode = v(flagmode)[0]
let tsecond = v(flagsecond)[0]

if mode eq 2
  let ready = v(xdut.ready)
  let calrdy = v(xdut.calrdy)
  let tdip = v(flagtdip)
  let tcut = v(flagtcut)
  let depth = v(flagdepth)
  write dip.raw emf vac1 vac2 vout vctl g1a g1b ictl rl tjoin ready calrdy tdip tcut depth
else
  write levelled.raw emf vac1 vac2 vout vctl g1a g1b ictl rl tjoin
end

* RUN FROM 0 V
* The EMF is frozen after tfreeze, so its last value is the reference EMF.
if mode ne 2
  let last = length(time) - 1
  let emflevel = v(ea)[last] + v(pterm)[last]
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
  if mode eq 1
    alterparam rhold = 1
  end
  reset
  tran 0.5n $&tsecond uic
  let mode = v(flagmode)[0]
  let emf = v(e1) - v(t2)
  let g1a = v(xdut.g1a)
  let g1b = v(xdut.g1b)
  if mode eq 1
    let ihold = i(vhready) + i(vhcalrdy)
    write plateau.raw emf vac1 vac2 vout vctl g1a g1b ihold
  else
    let ready = v(xdut.ready)
    let calrdy = v(xdut.calrdy)
    let gsa = v(xdut.xstart1.gs)
    let gsb = v(xdut.xstart2.gs)
    let isa = abs(@m.xdut.xstart1.xms.msky130_fd_pr__nfet_g5v0d10v5[id])
    let isb = abs(@m.xdut.xstart2.xms.msky130_fd_pr__nfet_g5v0d10v5[id])
    write start.raw emf vac1 vac2 vout vctl g1a g1b ready calrdy gsa gsb isa isb
  end
end
.endc
