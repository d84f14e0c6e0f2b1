from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "include" / "run.sp"
PCE = ROOT / "benches" / "pce.sp"

FREQ = 13.56e6
PERIOD = 1 / FREQ
GATE_V = (1.6, 2.0, 2.4, 2.8, 3.2, 3.6)
RON_VDS = 0.05
# The kit's PMOS drain junction turns resistive above about 1 mA, and an exponential through
# 5 and 50 mA would overstate its current by decades below 0.6 V, so it is fitted lower.
DIODE_CURRENTS = {"n": (5e-3, 50e-3), "p": (0.1e-3, 1e-3)}

# Signoff's own start-up lines, so the command's decks parse as its plain decks do
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def head(title, header, netlist):
    return f"* LATREC model bench: {title}\n\n.include {header}\n.include {netlist}\n"


def values(numbers):
    return " ".join(f"{value:g}" for value in numbers)


# SWITCHES
# On-resistance over the gate drive and the body diodes at two forward currents from
# operating points, and the terminal capacitance at mid swing from an AC point at the carrier.

def switch_deck(header, netlist, vctl):
    return head("switch on-resistance, body diodes and terminal capacitance", header, netlist) + f"""
.param vg = 3
.param vds = {RON_VDS:g}
.param idn = {DIODE_CURRENTS["n"][0]:g}
.param idp = {DIODE_CURRENTS["p"][0]:g}
.param vmid = {vctl / 2:g}
.param vctl = {vctl:g}

* ON-RESISTANCE
VG gate 0 {{vg}}
VD1 d1 0 {{vds}}
xn1 d1 gate 0 0 latrec_nsw
VD3 d3 0 {{vds}}
xn3 d3 0 gate 0 latrec_nsw
* MP1 of latrec_psw: source and n-well at the gate drive, gate at VSS
VW well 0 {{vg}}
VDP dp 0 {{vg - vds}}
VGP gp 0 0
xp dp gp well latrec_psw

* BODY DIODES
* The NMOS diode runs from VSS into VAC. MP1's drain diode runs from VAC1 into the n-well,
* with MP1's gate tied to its drain so that its channel stays off.
IDN dn 0 {{idn}}
xdn dn 0 0 0 latrec_nsw
IDP 0 pa {{idp}}
EPB pb 0 pa 0 1
VWP wp 0 0
xdp pa pb wp latrec_psw

* TERMINAL
* Switch drains, start switch and wire estimate on one terminal, at mid swing, with the
* gates held at VSS and READY high.
VT term 0 dc {{vmid}} ac 1
VTA term terma 0
xnt terma 0 0 0 latrec_nsw
VO vout 0 {{vctl}}
VOTH other 0 0
xst terma other vout vout 0 latrec_start
CWT terma 0 30f

.control
let k = 0
foreach v {values(GATE_V)}
  alterparam vg = $v
  reset
  op
  let in1 = -i(vd1)
  let in3 = -i(vd3)
  let ip = i(vdp)
  echo "id_n1_$&k = $&in1"
  echo "id_n3_$&k = $&in3"
  echo "id_p_$&k = $&ip"
  let k = k + 1
end

let k = 0
foreach current {values(DIODE_CURRENTS["n"])}
  alterparam idn = $current
  reset
  op
  let vn = -v(dn)
  echo "diode_n_v_$&k = $&vn"
  let k = k + 1
end

let k = 0
foreach current {values(DIODE_CURRENTS["p"])}
  alterparam idp = $current
  reset
  op
  let vp = v(pa)
  echo "diode_p_v_$&k = $&vp"
  let k = k + 1
end

ac lin 1 {FREQ:g} {FREQ:g}
let cterm = abs(imag(i(vta))) / (2 * pi * {FREQ:g})
echo "c_term = $&cterm"
.endc
.end
"""


# GATE CHARGE
# Each segment's gate ramps slowly in its own latrec_nsw with drain and source at VSS, and
# the charge is read at each gate_v from the written waveform.

def charge_deck(header, netlist, raw):
    top = GATE_V[-1]
    return head("gate charge of each segment", header, netlist) + f"""
VG gate 0 pwl(0 0 200n {top:g} 300n {top:g})
VQ1 gate g1 0
VQ3 gate g3 0
xq1 0 g1 0 0 latrec_nsw
xq3 0 0 g3 0 latrec_nsw

.tran 0.2n 300n
.control
run
let vgate = v(gate)
let iq1 = i(vq1)
let iq3 = i(vq3)
write {raw} vgate iq1 iq3
.endc
.end
"""


# WHOLE CIRCUIT
# The pce bench's own deck at 200 ohm and 4X, without its settling run.

def whole_deck(header, netlist, vdd):
    run = RUN.read_text().replace("$ROOT", str(ROOT))
    lines = PCE.read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip() != ".end")
    for old, new in ((".param settle = 1", ".param settle = 0"),
                     (".include $ROOT/benches/include/run.sp", run)):
        if old not in body:
            raise ValueError(f"{PCE} has no line '{old}'")
        body = body.replace(old, new)
    return head("whole circuit, levelled run, 200 ohm, 4X", header, netlist) + f"""
.param vdd = {vdd:g}
{body}
.end
"""


# DRIVER EDGES
# Each driver is fed by a copy of the comparator's output buffer from a 1 kohm source with
# 0.2 ns edges and loads its own latrec_nsw, drains at VSS, with the gate wire estimates.

def driver_deck(header, netlist, vctl, raw):
    return head("driver edges on the switch, 1X and 4X", header, netlist) + f"""
.param vctl = {vctl:g}
VSUP vctl 0 {{vctl}}
VQB qbs 0 pulse({{vctl}} 0 5n 0.2n 0.2n 30n {PERIOD:.6g})
RQB qbs qb 1k
RGD guard 0 10k
RS4 vctl sel4 10k
RS1 sel1 0 10k

* 4X
XPB4 dec4 qb vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49
XNB4 dec4 qb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49
CD4 dec4 0 20f
xdrv4 dec4 guard sel4 vctl 0 g1a g3a latrec_drv
xnsw4 0 g1a g3a 0 latrec_nsw
CG1A g1a 0 60f
CG3A g3a 0 60f

* 1X
XPB1 dec1 qb vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49
XNB1 dec1 qb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49
CD1 dec1 0 20f
xdrv1 dec1 guard sel1 vctl 0 g1b g3b latrec_drv
xnsw1 0 g1b g3b 0 latrec_nsw
CG1B g1b 0 60f
CG3B g3b 0 60f

.tran 0.01n {2 * PERIOD:.6g}
.control
run
let g3a = v(g3a)
let g1b = v(g1b)
write {raw} g3a g1b
.endc
.end
"""


# CONTROL CURRENT
# One side's comparator, driver, pulse and calibration on their own switch, each from its
# own ammeter, with VAC a PWL of the tank swing as in the path bench and the other side's
# decision from a PWL. The loops' filters start mid-range, so ION and IOFF are near their
# calibrated values over the few cycles of the run.

SIDE_CYCLES = 6
SIDE_AVERAGE = 2


def tank_pwl(cycles, first, slope, conduct=33e-9, vdiode=0.8, rise=0.03):
    # A swing from VCTL takes at most 15 ns, so the PWL stays in order where VCTL is high
    # against the amplitude's slope (3.6 V at slow_cold).
    swing = f"min(vctl / {slope:.6g}, 15n)"
    points = ["0 {vctl}"]
    for k in range(cycles):
        zero = first + k * PERIOD
        points += [
            f"{{{zero:.6g} - {swing}}} {{vctl}}",
            f"{zero + vdiode / slope:.6g} {-vdiode:g}",
            f"{zero + conduct - vdiode / (rise * 1e9):.6g} {-vdiode:g}",
            f"{zero + conduct + 3e-9:.6g} {3 * rise:g}",
            f"{{{zero + conduct + 3e-9:.6g} + {swing}}} {{vctl}}",
        ]
    return "\n+ ".join(points)


def other_pwl(cycles, first, conduct=33e-9):
    points = ["0 {vctl}"]
    for k in range(cycles):
        zero = first + k * PERIOD
        points += [f"{zero - 20e-9:.6g} {{vctl}}", f"{zero - 19.8e-9:.6g} 0",
                   f"{zero + conduct + 8e-9:.6g} 0", f"{zero + conduct + 8.2e-9:.6g} {{vctl}}"]
    return "\n+ ".join(points)


def side_deck(header, netlist, vdd, gate_v):
    first = 40e-9
    slope = 0.4e9 * (vdd / 3) ** 2
    stop = first + (SIDE_CYCLES - 0.5) * PERIOD
    start = stop - SIDE_AVERAGE * PERIOD
    return head("control current of one side", header, netlist) + f"""
.param vctl = {gate_v[0]:g}
VSUP sup 0 {{vctl}}
VCMP sup vcmp 0
VDRV sup vdrv 0
VPLS sup vpls 0
VCAL sup vcal 0
ICB sup ibc 5u
ICL sup ibl 5u
VRDY rdys 0 pwl(0 0 5n 0 6n {{vctl}})
RRDY rdys ready 10k
RSEL sup sel4x 10k

* TANK SWING AND OTHER SIDE
VTANK vacs 0 pwl({tank_pwl(SIDE_CYCLES, first, slope)})
RTANK vacs vac 5
VOTH oths 0 pwl({other_pwl(SIDE_CYCLES, first)})
ROTH oths other 100

xcmp vac 0 vcmp ibc ion ioff ready nd other dec guard rampb gth latrec_cmp
xdrv dec guard sel4x vdrv 0 g1 g3 latrec_drv
xpulse rampb guard g1 g3 vpls 0 pon poff gth latrec_pulse
xcal vac 0 vcal ibl sel4x ready pon poff ion ioff latrec_cal
xnsw vac g1 g3 0 latrec_nsw

* LOADS
* Wire estimates as in latrec, and the other comparator's OTHER input on DEC
CWG1 g1 0 60f
CWG3 g3 0 60f
CWDEC dec 0 20f
CWVAC vac 0 30f
CWGD guard 0 10f
CWRB rampb 0 10f
XLOP otherl dec sup sup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XLON otherl dec 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

.ic v(xcal.fon) = 0.2 v(xcal.foff) = 0.2
.tran 0.05n {stop:.6g}
.control
let k = 0
foreach v {values(gate_v)}
  alterparam vctl = $v
  reset
  run
  meas tran icmp avg i(vcmp) from = {start:.6g} to = {stop:.6g}
  meas tran idrv avg i(vdrv) from = {start:.6g} to = {stop:.6g}
  meas tran ipls avg i(vpls) from = {start:.6g} to = {stop:.6g}
  meas tran ical avg i(vcal) from = {start:.6g} to = {stop:.6g}
  meas tran g1max max v(g1) from = {start:.6g} to = {stop:.6g}
  meas tran g1min min v(g1) from = {start:.6g} to = {stop:.6g}
  echo "gate_high_$&k = $&g1max"
  echo "gate_low_$&k = $&g1min"
  echo "comparator_$&k = $&icmp"
  echo "driver_$&k = $&idrv"
  echo "pulse_$&k = $&ipls"
  echo "calibration_$&k = $&ical"
  let k = k + 1
end
.endc
.end
"""


# BIAS
# latrec_bias with IBIAS from its own supply, its four outputs into the comparators' and
# loops' input diodes. VCTL ramps up over 1 us so the detectors settle as at power-up,
# and the current is averaged over the last 0.5 us.

def bias_deck(header, netlist, gate_v):
    diode = "sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9"
    return head("bias and supply-ready current", header, netlist) + f"""
.param vctl = {gate_v[0]:g}
VSUP sup 0 pwl(0 0 1u {{vctl}})
VBIAS sup vbias 0
IREF vbias ibias 10u
xbias ibias vbias 0 ready calrdy ibc1 ibc2 ibl1 ibl2 latrec_bias
XLC1 ibc1 ibc1 0 0 {diode}
XLC2 ibc2 ibc2 0 0 {diode}
XLL1 ibl1 ibl1 0 0 {diode}
XLL2 ibl2 ibl2 0 0 {diode}
CRDY ready 0 100f
CCAL calrdy 0 100f

.tran 1n 2u
.control
let k = 0
foreach v {values(gate_v)}
  alterparam vctl = $v
  reset
  run
  meas tran ibias avg i(vbias) from = 1.5u to = 2u
  echo "bias_$&k = $&ibias"
  let k = k + 1
end
.endc
.end
"""


# RESIDUAL
# latrec_cal alone, as in the calstep bench, with VAC held at a small error of each sign at
# both sampling pulses. The error at which a filter stands still is where its loop settles.

RESIDUAL_ERRORS = (-0.05, 0.0, 0.05)


def residual_deck(header, netlist, vdd):
    vctl = 1.6 if vdd < 2.5 else 0.9 * vdd
    return head("calibration residual", header, netlist) + f"""
.param vctl = {vctl:g}
.param period = {PERIOD:.6g}
.param ton = 10n
.param toff = 35n
.param error = 0

VSUP sup 0 {{vctl}}
VICTL sup vctl 0
IBIAS sup ib 5u
RSEL sel4x sup 10k
RRDY ready sup 10k
VPON pons 0 pulse(0 {{vctl}} {{ton}} 0.2n 0.2n 1.8n {{period}})
RPON pons pon 1k
VPOFF poffs 0 pulse(0 {{vctl}} {{toff}} 0.2n 0.2n 1.3n {{period}})
RPOFF poffs poff 1k

* VAC high for the other half cycle, at VSS while the switch conducts, and at the held
* error around each sampling pulse
VSWING vsw 0 pulse(0 {{0.9 * vdd}} {{toff + 7n}} 5n 5n 25n {{period}})
VONL von vsw pulse(0 {{error}} {{ton - 2.5n}} 0.5n 0.5n 6n {{period}})
VOFFL vac0 von pulse(0 {{error}} {{toff - 2.5n}} 0.5n 0.5n 6n {{period}})
RVAC vac0 vac 10

* COMPARATOR LOADS
VMON sup lon 0
VMOFF sup loff 0
XLON ion ion lon sup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLOFF ioff ioff loff sup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

xdut vac 0 vctl ib sel4x ready pon poff ion ioff latrec_cal

.ic v(xdut.fon) = 0.2 v(xdut.foff) = 0.2
.tran 0.1n {11 * PERIOD:.6g} 0 0.1n
.control
let k = 0
foreach e {values(RESIDUAL_ERRORS)}
  alterparam error = $e
  reset
  run
  meas tran fon1 find v(xdut.fon) at = {PERIOD + 5e-9:.6g}
  meas tran fon2 find v(xdut.fon) at = {9 * PERIOD + 5e-9:.6g}
  meas tran foff1 find v(xdut.foff) at = {PERIOD + 5e-9:.6g}
  meas tran foff2 find v(xdut.foff) at = {9 * PERIOD + 5e-9:.6g}
  let on_step = (fon2 - fon1) / 8
  let off_step = (foff2 - foff1) / 8
  echo "on_step_$&k = $&on_step"
  echo "off_step_$&k = $&off_step"
  let k = k + 1
end
.endc
.end
"""


# JITTER
# latrec_cmp with the other side on, so its pull-up runs, and READY low, so the latch is
# reset and the operating point is unique. A DC sweep finds the VAC at which the decision
# inverter trips, .noise gives the decision node's noise there, and a transient with VAC
# falling at the tank's slope gives the node's slope at its trip level.

NOISE_BAND = (100e3, 10e9)


def jitter_deck(header, netlist, vdd, raw):
    vctl = 0.9 * vdd
    slope = 0.4e9 * (vdd / 3) ** 2
    lead = 0.3
    return head("comparator noise at its trip point", header, netlist) + f"""
.param vctl = {vctl:g}
.param vbias = 0
VSUP sup 0 {{vctl}}
IBIAS sup ib 5u
RRDY ready 0 10k
ROTH sup other 100
IONR sup iong 1u
XMIONR iong iong 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
XMION ion iong 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
IOFFR sup ioffg 2.5u
XMIOFFR ioffg ioffg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
XMIOFF ioff ioffg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17

* VAC
* VRAMP is 0 V in the sweep and the noise run. For the transient, VBIAS is set one lead
* above the trip point and the ramp brings VAC through it.
VACS vacb 0 dc {{vbias}} ac 1
VRAMP vacs vacb pwl(0 0 20n 0 {20e-9 + (2 * lead + 0.5) / slope:.6g} {-2 * lead - 0.5:g})
RTANK vacs vac 5
CWVAC vac 0 30f

xcmp vac 0 sup ib ion ioff ready nd other dec guard rampb gth latrec_cmp
CWDEC dec 0 20f
RGTH gth 0 10k

.control
dc vacs -0.5 0.5 1m
let half = {vctl / 2:g}
meas dc trip_vac when v(xcmp.cmpon) = half
meas dc trip_nd find v(nd) at = trip_vac
echo "trip_vac = $&trip_vac"
echo "trip_nd = $&trip_nd"
let start = trip_vac + {lead:g}
set tripv = $&trip_vac
set startv = $&start

alterparam vbias = $tripv
reset
noise v(nd) vacs dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot noise2
let total = onoise_total
echo "noise_nd = $&total"

alterparam vbias = $startv
reset
tran 0.005n {25e-9 + (2 * lead + 0.5) / slope:.6g}
let vnd = v(nd)
let vin = v(vac)
write {raw} vnd vin
.endc
.end
"""
