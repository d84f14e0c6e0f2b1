* LATREC width toggle: 200 ohm, SEL4X from 4X to 1X and back while running

.param rl = 200
.param sel = 1
.param cin = 20p

.include $ROOT/benches/include/tank.sp
.include $ROOT/cells/latrec.spice

* The loop levels 4X from 4 us, and the width changes once the EMF is frozen.
.param tlevel = 4u
.param tfreeze = 7u
.param tdown = 8u
.param tup = 11u
.param tstop = 14u

xdut vac1 vac2 vout vctl 0 ibias sel4x latrec

* WIDTH
* Drives SEL4X through 1 kohm against the fixture's 10 kohm to VCTL, so 1X reads about
* 0.09 VCTL at the pin, with 2 ns edges.
Vselwidth selwidth 0 pwl(0 1 {tdown} 1 {tdown + 2n} 0 {tup} 0 {tup + 2n} 1)
Btoggle seltoggle 0 v = v(selwidth) * v(vctl)
Rtoggle seltoggle sel4x 1k

* START
.ic v(vout) = {vstart} v(vctl) = {vstart} v(cbulk) = {vstart}
+ v(xdut.xcal1.fon) = 0 v(xdut.xcal1.foff) = 0 v(xdut.xcal2.fon) = 0 v(xdut.xcal2.foff) = 0
+ v(xdut.xcal1.hona) = 0 v(xdut.xcal1.hons) = 0 v(xdut.xcal1.hoffa) = 0 v(xdut.xcal1.hoffs) = 0
+ v(xdut.xcal2.hona) = 0 v(xdut.xcal2.hons) = 0 v(xdut.xcal2.hoffa) = 0 v(xdut.xcal2.hoffs) = 0

.save v(e1) v(t2) v(vac1) v(vac2) i(vam1) i(vam2) v(vout) v(selwidth)
+ v(xdut.g1a) v(xdut.g3a) v(xdut.g1b) v(xdut.g3b)

.tran 0.5n {tstop} uic

.control
run
let emf = v(e1) - v(t2)
let iac1 = i(vam1)
let iac2 = i(vam2)
let g1a = v(xdut.g1a)
let g3a = v(xdut.g3a)
let g1b = v(xdut.g1b)
let g3b = v(xdut.g3b)
let width = v(selwidth)
write toggle.raw emf vac1 vac2 iac1 iac2 vout g1a g3a g1b g3b width
.endc
.end
