* LATREC start-up bench: 1 kohm, 1X, a levelled run and then a run from 0 V at its EMF

.param rl = 1k
.param sel = 0
.param cin = 20p
.param emf0 = {vdd * (0.154 + 160 / rl) - 0.132}
.param vstart = {vdd * (0.9 + 10 / rl)}
.param hold0 = {vdd}
.param tlevel = 2u
.param tfreeze = 8u

.include $ROOT/benches/include/tank.sp
.include $ROOT/cells/latrec.spice

xdut vac1 vac2 vout vctl 0 ibias sel4x latrec

* START
* The levelled run starts from the VOUT and EMF estimates with every hold and filter at
* 0 V. The run from 0 V sets vstart and hold0 to zero, and uic puts every node without
* an entry here at 0 V as well.
.ic v(vout) = {vstart} v(vctl) = {vstart} v(cbulk) = {vstart} v(ea) = {emf0} v(hold) = {hold0}
+ v(xdut.xcal1.fon) = 0 v(xdut.xcal1.foff) = 0 v(xdut.xcal2.fon) = 0 v(xdut.xcal2.foff) = 0
+ v(xdut.xcal1.hona) = 0 v(xdut.xcal1.hons) = 0 v(xdut.xcal1.hoffa) = 0 v(xdut.xcal1.hoffs) = 0
+ v(xdut.xcal2.hona) = 0 v(xdut.xcal2.hons) = 0 v(xdut.xcal2.hoffa) = 0 v(xdut.xcal2.hoffs) = 0

.save v(e1) v(t2) v(vac1) v(vac2) v(vout) v(vctl) v(xdut.g1a) v(xdut.g1b) v(ea) v(pterm)

.tran 0.5n 9.6u uic

.control
run
let emf = v(e1) - v(t2)
let g1a = v(xdut.g1a)
let g1b = v(xdut.g1b)
write levelled.raw emf vac1 vac2 vout vctl g1a g1b

* RUN FROM 0 V
* The EMF is held after tfreeze, so its last value is the levelling EMF.
let last = length(time) - 1
let emflevel = v(ea)[last] + v(pterm)[last]
alterparam emf0 = $&emflevel
alterparam vstart = 0
alterparam hold0 = 0
alterparam tlevel = 0
alterparam tfreeze = 0
reset
tran 0.5n 24u uic
let emf = v(e1) - v(t2)
let g1a = v(xdut.g1a)
let g1b = v(xdut.g1b)
write start.raw emf vac1 vac2 vout vctl g1a g1b
.endc
.end
