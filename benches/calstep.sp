* latrec_cal loop steps from a held error

.param vctl={vdd < 2.5 ? 1.6 : 0.9*vdd}
.param period=73.7n
.param ton=10n
.param toff=35n
.param von=-0.7
.param voff=-0.7
.param fstart=0.2

* SUPPLY AND BIAS
VSUP SUP 0 {vctl}
VICTL SUP VCTL 0
IBIAS SUP IB 5u
RSEL SEL4X SUP 10k
RRDY READY SUP 10k

* SAMPLING PULSES
VPON PONS 0 pulse(0 {vctl} {ton} 0.2n 0.2n 1.8n {period})
RPON PONS PON 1k
VPOFF POFFS 0 pulse(0 {vctl} {toff} 0.2n 0.2n 1.3n {period})
RPOFF POFFS POFF 1k

* VAC
* High for the other half cycle, at VSS while the switch conducts, and at the held
* error around each sampling pulse.
VSWING VSW 0 pulse(0 {0.9*vdd} {toff+7n} 5n 5n 25n {period})
VONL VON VSW pulse(0 {von} {ton-2.5n} 0.5n 0.5n 6n {period})
VOFFL VAC0 VON pulse(0 {voff} {toff-2.5n} 0.5n 0.5n 6n {period})
RVAC VAC0 VAC 10

* COMPARATOR LOADS
VMON SUP LON 0
VMOFF SUP LOFF 0
XLON ION ION LON SUP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLOFF IOFF IOFF LOFF SUP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

xdut VAC 0 VCTL IB SEL4X READY PON POFF ION IOFF latrec_cal

.ic v(xdut.fon)={fstart} v(xdut.foff)={fstart}
.tran 0.1n {11*period} 0 0.1n

.control
let period = 73.7e-9
let first = 1
let last = 9
let cycles = last - first
let t1 = first*period + 5e-9
let t2 = last*period + 5e-9

* ON LATE, OFF EARLY
run
meas tran fon1 find v(xdut.fon) at=$&t1
meas tran fon2 find v(xdut.fon) at=$&t2
meas tran foff1 find v(xdut.foff) at=$&t1
meas tran foff2 find v(xdut.foff) at=$&t2
meas tran ion1 find i(VMON) at=$&t1
meas tran ion2 find i(VMON) at=$&t2
meas tran ioff1 find i(VMOFF) at=$&t1
meas tran ioff2 find i(VMOFF) at=$&t2
let on_fall_mv = 1000*(fon1 - fon2)/cycles
let on_fall_ion_ua = 1e6*(ion2 - ion1)/cycles
let off_rise_mv = 1000*(foff2 - foff1)/cycles
let off_rise_ioff_ua = 1e6*(ioff1 - ioff2)/cycles
echo "on_fall_mv = $&on_fall_mv"
echo "on_fall_ion_ua = $&on_fall_ion_ua"
echo "off_rise_mv = $&off_rise_mv"
echo "off_rise_ioff_ua = $&off_rise_ioff_ua"

* ON EARLY, OFF LATE
alterparam von=0.7
alterparam voff=0.1
reset
run
meas tran fon1 find v(xdut.fon) at=$&t1
meas tran fon2 find v(xdut.fon) at=$&t2
meas tran foff1 find v(xdut.foff) at=$&t1
meas tran foff2 find v(xdut.foff) at=$&t2
meas tran ion1 find i(VMON) at=$&t1
meas tran ion2 find i(VMON) at=$&t2
meas tran ioff1 find i(VMOFF) at=$&t1
meas tran ioff2 find i(VMOFF) at=$&t2
let on_rise_mv = 1000*(fon2 - fon1)/cycles
let on_rise_ion_ua = 1e6*(ion1 - ion2)/cycles
let off_fall_mv = 1000*(foff1 - foff2)/cycles
let off_fall_ioff_ua = 1e6*(ioff2 - ioff1)/cycles
echo "on_rise_mv = $&on_rise_mv"
echo "on_rise_ion_ua = $&on_rise_ion_ua"
echo "off_fall_mv = $&off_fall_mv"
echo "off_fall_ioff_ua = $&off_fall_ioff_ua"
.endc
.end
