* LATREC path bench: comparator, driver and pulse on one 4X switch, two switching cycles

.param vctl = {0.9 * vdd}
.param slope = {0.4 * (vdd / 3) ** 2}
.param vdiode = 0.8
.param rise = 0.03
.param ionfs = 20u
.param ioff = 2.5u
.param period = 73.7n
.param tz1 = 40n
.param tz2 = {tz1 + period}
.param conduct = 33n

* SUPPLY, BIAS AND CONTROLS
* READY rises after 5 ns, as it does after the passive start, so the latch starts reset.
VSUP SUP 0 {vctl}
VICTL SUP VCTL 0
IBIAS VCTL IB 5u
VRDY RDYS 0 pwl(0 0 5n 0 6n {vctl})
RRDY RDYS READY 10k
RSEL SUP SEL4X 10k

* OFFSET CURRENTS
* Bench mirrors sink ION and IOFF through the real ports. ION is at full scale in the
* first cycle, so the ramp decides early, and at 1 uA in the second, so the input decides.
IONR SUP IONG pwl(0 {ionfs} 85n {ionfs} 86n 1u)
XMIONR IONG IONG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
XMION ION IONG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
IOFFR SUP IOFFG {ioff}
XMIOFFR IOFFG IOFFG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
XMIOFF IOFF IOFFG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17

* OTHER SIDE
* Its decision falls 20 ns before the own VAC crosses VSS and rises after the own turn-off.
VOTH OTHS 0 pwl(0 {vctl} {tz1 - 20n} {vctl} {tz1 - 19.8n} 0 {tz1 + conduct + 8n} 0 {tz1 + conduct + 8.2n} {vctl}
+ {tz2 - 20n} {vctl} {tz2 - 19.8n} 0 {tz2 + conduct + 8n} 0 {tz2 + conduct + 8.2n} {vctl})
ROTH OTHS OTHER 100

* TANK SWING
* VAC falls from VCTL through VSS to a diode drop below it. The slope is fitted to the whole
* run's, about 0.4 V/ns at 3.0 V and 0.15 to 0.2 V/ns at 2.0 V (ss, -40 C). While the
* switch conducts, the source rises back slowly, so VAC crosses VSS at about 2 mV/ns with the
* 5 ohm source and the switch's resistance, as the tank current runs out.
VTANK VACS 0 pwl(0 {vctl}
+ {tz1 - vctl / slope * 1n} {vctl} {tz1 + vdiode / slope * 1n} {-vdiode}
+ {tz1 + conduct - vdiode / rise * 1n} {-vdiode} {tz1 + conduct + 3n} {3n * rise / 1n}
+ {tz1 + conduct + 3n + vctl / slope * 1n} {vctl}
+ {tz2 - vctl / slope * 1n} {vctl} {tz2 + vdiode / slope * 1n} {-vdiode}
+ {tz2 + conduct - vdiode / rise * 1n} {-vdiode} {tz2 + conduct + 3n} {3n * rise / 1n}
+ {tz2 + conduct + 3n + vctl / slope * 1n} {vctl})
RTANK VACS VAC 5

* BLOCKS UNDER TEST
xcmp VAC 0 VCTL IB ION IOFF READY ND OTHER DEC GUARD RAMPB GTH latrec_cmp
xdrv DEC GUARD SEL4X VCTL 0 G1 G3 latrec_drv
xpulse RAMPB GUARD G1 G3 VCTL 0 PON POFF GTH latrec_pulse
xnsw VAC G1 G3 0 latrec_nsw

* LOADS
* Wire estimates as in latrec, the other comparator's OTHER input on DEC, and on PON and
* POFF the calibration's four 12 um sampling gates and its clamp inverter.
CWG1 G1 0 60f
CWG3 G3 0 60f
CWDEC DEC 0 20f
CWVAC VAC 0 30f
XLOP OTHERL DEC VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XLON OTHERL DEC 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XLP1 0 PON 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLP2 0 PON 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLP3 0 PON 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLP4 0 PON 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPP PONL PON VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XLPN PONL PON 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XLF1 0 POFF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLF2 0 POFF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLF3 0 POFF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLF4 0 POFF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLFP POFFL POFF VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XLFN POFFL POFF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* SWITCH THRESHOLD
* A 10/0.5 um NMOS at 0.1 V of drain, its gate ramped slowly; the threshold is the gate
* voltage at 1 uA (0.1 uA/um).
VTG TG 0 pwl(0 0 170n 1.7)
VTD TD 0 0.1
XMT TD TG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

.save v(VCTL) v(VACS) v(DEC) v(G1) v(G3) v(PON) v(xcmp.cmpon) v(TG) i(VTD) i(VICTL)
.tran 0.05n 170n

.control
run
meas tran vth find v(tg) when i(vtd) = -1e-6
let vctl = v(vctl)[0]
let half = vctl / 2
let tz1 = 40e-9
let tz2 = tz1 + 73.7e-9

* GATE EDGES
* The switch is on once both segments are past the threshold and off once both are below it.
meas tran g1on1 when v(g1) = vth rise = 1
meas tran g3on1 when v(g3) = vth rise = 1
meas tran g1off1 when v(g1) = vth fall = 1
meas tran g3off1 when v(g3) = vth fall = 1
meas tran g1on2 when v(g1) = vth rise = 2
meas tran g3on2 when v(g3) = vth rise = 2
meas tran g1off2 when v(g1) = vth fall = 2
meas tran g3off2 when v(g3) = vth fall = 2
let gon1 = max(g1on1, g3on1)
let goff1 = max(g1off1, g3off1)
let gon2 = max(g1on2, g3on2)
let goff2 = max(g1off2, g3off2)

* ON PATH
* In the second cycle ION is off, so DEC rises on the input's own decision, after the guard has opened.
meas tran decup2 when v(dec) = half rise = 2
let on_ns = 1e9 * (gon2 - decup2)
echo "on_ns = $&on_ns"

* OFF PATH
* From the decision inverter's output at VCTL/2, where ND passes its trip level.
meas tran cmpoff1 when v(xcmp.cmpon) = half fall = 1 from = 'g1on1'
meas tran cmpoff2 when v(xcmp.cmpon) = half fall = 1 from = 'g1on2'
let off1 = goff1 - cmpoff1
let off2 = goff2 - cmpoff2
let off_ns = 1e9 * max(off1, off2)
echo "off_ns = $&off_ns"

* GATE AGAINST THE ZERO CROSSING
* First cycle, with ION at full scale: negative when the gate is at its threshold before VAC reaches VSS.
let gate_zero_ns = 1e9 * (gon1 - tz1)
echo "gate_zero_ns = $&gate_zero_ns"

* END OF PON
* A PON that never opens prints no pon_end_ns, and the other figures still stand.
let ponend1 = -1
let ponend2 = -1
meas tran ponend1 when v(pon) = half fall = 1
meas tran ponend2 when v(pon) = half fall = 2
if (ponend1 > 0) & (ponend2 > 0)
  let pon_end_ns = 1e9 * max(ponend1 - g1on1, ponend2 - g1on2)
  echo "pon_end_ns = $&pon_end_ns"
end

meas tran ictl avg i(victl) from = 10n to = 83.7n
let ictl_ua = 1e6 * ictl
echo "ictl_ua = $&ictl_ua"
echo "vth_v = $&vth"
.endc
.end
