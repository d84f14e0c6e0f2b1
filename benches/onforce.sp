* LATREC onforce bench: on current forced across its range, 200 ohm, 4X

.param rl = 200
.param sel = 1
.param cin = 20p
.param fon = 0

.include $ROOT/benches/include/tank.sp
.include $ROOT/cells/latrec.spice

* A short run with the whole 10 nF from the start, levelled from the fixture's start until 1.2 us
.param tlevel = 0
.param tjoin = 0
.param tfreeze = 1.2u
.param tstop = 2u

xdut vac1 vac2 vout vctl 0 ibias sel4x latrec

* ON CONTROL
* Both on filters are driven from the top level through their hierarchical names,
* so the cells stay untouched. The off loops run free.
Vfona xdut.xcal1.fon 0 {fon}
Vfonb xdut.xcal2.fon 0 {fon}

* START
.ic v(vout) = {vstart} v(vctl) = {vstart} v(cbulk) = {vstart}
+ v(xdut.xcal1.foff) = 0 v(xdut.xcal2.foff) = 0
+ v(xdut.xcal1.hona) = 0 v(xdut.xcal1.hons) = 0 v(xdut.xcal1.hoffa) = 0 v(xdut.xcal1.hoffs) = 0
+ v(xdut.xcal2.hona) = 0 v(xdut.xcal2.hons) = 0 v(xdut.xcal2.hoffa) = 0 v(xdut.xcal2.hoffs) = 0

.save v(e1) v(t2) v(vac1) v(vac2) v(vout)
+ v(xdut.g1a) v(xdut.g1b) v(xdut.pon1) v(xdut.pon2)
+ v(xdut.xcal1.hona) v(xdut.xcal1.hons) v(xdut.xcal2.hona) v(xdut.xcal2.hons)
+ v(xdut.xcal1.fon) v(xdut.xcal2.fon) i(vfona) i(vfonb)

.tran 0.5n {tstop} uic

.control
* CI SCHEDULING
* The four short runs yield the cores to the check's longest runs (benches/include/yield.sh);
* no figure changes.
shell sh $ROOT/benches/include/yield.sh 19

* 0, 25, 50 AND 100 PERCENT OF THE RANGE
* The filter's 0 V is the preset, the largest ION, and 0.4 V the least.
foreach percent 0 25 50 100
  let force = 0.4 * (100 - $percent) / 100
  alterparam fon = $&force
  reset
  run

  let emf = v(e1) - v(t2)
  let g1a = v(xdut.g1a)
  let g1b = v(xdut.g1b)
  let pona = v(xdut.pon1)
  let ponb = v(xdut.pon2)
  let honaa = v(xdut.xcal1.hona)
  let honsa = v(xdut.xcal1.hons)
  let honab = v(xdut.xcal2.hona)
  let honsb = v(xdut.xcal2.hons)
  let fona = v(xdut.xcal1.fon)
  let fonb = v(xdut.xcal2.fon)
  let ifona = i(vfona)
  let ifonb = i(vfonb)
  write onforce_{$percent}.raw emf vac1 vac2 vout g1a g1b pona ponb honaa honsa honab honsb fona fonb ifona ifonb
end
.endc
.end
