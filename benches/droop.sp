* latrec_cal hold droop and acquisition

.param vctl={vdd < 2.5 ? 1.6 : 0.9*vdd}
.param period=73.7n
.param ton=10n
.param toff=35n

* SUPPLY AND BIAS
VSUP SUP 0 {vctl}
VICTL SUP VCTL 0
IBIAS SUP IB 5u
RSEL SEL4X 0 10k
RRDY READY SUP 10k

* SAMPLING PULSES
VPON PONS 0 pulse(0 {vctl} {ton} 0.2n 0.2n 1.8n {period})
RPON PONS PON 1k
VPOFF POFFS 0 pulse(0 {vctl} {toff} 0.2n 0.2n 1.3n {period})
RPOFF POFFS POFF 1k

* VAC: low from before PON until after POFF, 100 mV step after the fourth POFF
* Between the pulses VAC dives to a body-diode drop below VSS (0.6 V at 85 C, 0.9 V at
* -40 C), which an NMOS switch with its gate at VSS would pass into the hold.
VSWING VSW 0 pulse(0 {0.9*vdd} {toff+7n} 5n 5n 25n {period})
VSTEP VST VSW pwl(0 0 {3*period+toff+20n} 0 {3*period+toff+20.2n} 0.1)
VDIVE DIVE 0 pulse(0 1 {ton+4n} 1n 1n {toff-ton-8n} {period})
BDIODE VAC0 VST V = -(0.6 + 2.4m*(85 - temper))*v(DIVE)
RVAC VAC0 VAC 10

* COMPARATOR LOADS
XLON ION ION SUP SUP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XLOFF IOFF IOFF SUP SUP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

xdut VAC 0 VCTL IB SEL4X READY PON POFF ION IOFF latrec_cal

.tran 0.05n {8*period} 0 0.05n

.control
run
let period = 73.7e-9
let ton = 10e-9
let toff = 35e-9
let hoffd = v(xdut.hoffa) - v(xdut.hoffs)

* acquisition of the step by the fifth POFF
let tpre = 4*period + toff - 1e-9
let tpost = 4*period + toff + 4.5e-9
meas tran dbefore find hoffd at=$&tpre
meas tran dafter find hoffd at=$&tpost
let acquire_pct = 100*(dafter - dbefore)/0.1
echo "acquire_pct = $&acquire_pct"

* droop over one cycle, before and after the step
let worst = 0
foreach cycle 2 5 6
  let t1 = $cycle*period + toff + 4.5e-9
  let t2 = ($cycle + 1)*period + toff - 1e-9
  let t3 = $cycle*period + ton + 5e-9
  let t4 = ($cycle + 1)*period + ton - 1e-9
  meas tran a1 find v(xdut.hoffa) at=$&t1
  meas tran a2 find v(xdut.hoffa) at=$&t2
  meas tran s1 find v(xdut.hoffs) at=$&t1
  meas tran s2 find v(xdut.hoffs) at=$&t2
  meas tran d1 find hoffd at=$&t1
  meas tran d2 find hoffd at=$&t2
  meas tran na1 find v(xdut.hona) at=$&t3
  meas tran na2 find v(xdut.hona) at=$&t4
  meas tran ns1 find v(xdut.hons) at=$&t3
  meas tran ns2 find v(xdut.hons) at=$&t4
  let change = vector(5)
  let change[0] = abs(a2 - a1)
  let change[1] = abs(s2 - s1)
  let change[2] = abs(d2 - d1)
  let change[3] = abs(na2 - na1)
  let change[4] = abs(ns2 - ns1)
  let cyclemax = vecmax(change)
  if cyclemax > worst
    let worst = cyclemax
  end
end
let droop_mv = 1000*worst

let tq1 = 6*period
let tq2 = 7*period
meas tran ictl avg i(VICTL) from=$&tq1 to=$&tq2
let ictl_ua = 1e6*ictl
echo "ictl_ua = $&ictl_ua"

* A hold corrupted by the open switch can read as a large acquisition, so the droop is
* printed only for an acquisition within 10% of the step.
if acquire_pct >= 90
  if acquire_pct <= 110
    echo "droop_mv = $&droop_mv"
  end
end
.endc
.end
