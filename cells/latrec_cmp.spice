.subckt latrec_cmp VAC VSS VCTL IB ION IOFF READY ND OTHER DEC GUARD RAMPB GTH
* Junction areas assume 0.5 um of source and drain beside each finger.

* BIAS
XMB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9  $ 5 uA in
XMB2 PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9  $ 5 uA to the PMOS diode
XPB PB PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17  $ long L for output resistance
XPA CG PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49  $ 15 uA reference branch
XPD PD PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49  $ 15 uA decision branch
* The pull-up is cut while the ramp runs, so any ION pulls ND down and the ramp's delay has no upper bound.
XPDS ND RAMP PD VCTL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
* While cut, the branch current is sunk to VSS. Left floating, PD charges to VCTL and
* lifts ND by about 0.8 V when the ramp ends, which can reset the latch mid-conduction.
XPDD PD RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* COMMON-GATE INPUT
XMA CG CG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21  $ weak inversion at 15 uA
XMC ND CG VAC VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21  $ matched to XMA

* SWING LIMIT
* A follower fed with 30 uA holds ND near 0.4 V while the switch conducts,
* so the off decision starts from a short swing instead of from a diode drop below VSS.
XPF NF PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=24 as=24 pd=97 ps=97  $ 30 uA limit
XMF NF VCL ND VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9  $ clamp follower
XMCL VCL VCL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3  $ one threshold above VSS
XPCL VCL PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5  $ 1 uA

* OFF OFFSET
* The calibration sinks IOFF from this diode; its copy lifts ND from the end of the blank.
* It is switched by DL, which rises only after DEC falls, so the offset stays on until the
* latch has flipped and ND does not stall halfway.
XPO1 IOFF IOFF VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XPO2 NO IOFF VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41  $ 1:5, so the calibration's own current stays small
XPO3 ND DL NO VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* ON RAMP
* ION pulls ND down while armed and the other side is off; parked at VCTL otherwise.
XNR ION RAMP ND VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XPR ION RAMPB ND VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XPK ION RAMP VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5  $ park

* DECISION INVERTER
XP1 CMPON ND VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5  $ threshold skewed low, near 1 V
XN1 CMPON ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* ARMING
* Armed once the own VAC has risen past about VCTL/2, cleared when the blank ends.
XP3 VACLO VAC VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN3 VACLO VAC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XP4 VACHI VACLO VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN4 VACHI VACLO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* ARM = NOR(DECD, ARMB)
XP5A A5 DECD VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XP5B ARM ARMB A5 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN5A ARM DECD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XN5B ARM ARMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* ARMB = NOR(VACHI, ARM)
XP6A A6 VACHI VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XP6B ARMB ARM A6 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN6A ARMB VACHI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XN6B ARMB ARM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* The ramp waits for the other side's turn-off after that side has turned on, so it never
* runs in the gap between the own turn-off and the other side's turn-on.
* OSEEN = NOR(DECD, OSEENB)
XP9A A9 DECD VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XP9B OSEEN OSEENB A9 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN9A OSEEN DECD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XN9B OSEEN OSEENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* OSEENB = NOR(OTHER, OSEEN)
XP10A A10 OTHER VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XP10B OSEENB OSEEN A10 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN10A OSEENB OTHER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XN10B OSEENB OSEEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* RAMP = NOR(OSEENB, OTHER)
XP7A A7 OSEENB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XP7B RAMP OTHER A7 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN7A RAMP OSEENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XN7B RAMP OTHER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XP8 RAMPB RAMP VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN8 RAMPB RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* DECISION LATCH
* QB is low while the switch is on. The set stack pulls it down while armed and ready, and
* CMPON low pulls it up once the blank has run out, so the reset passes no gate.
XNS1 QB CMPON S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XNS2 S1 ARM S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XNS3 S2 READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XPR1 QB CMPON R1 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49
XPR2 R1 DL VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49
XPRY QB READY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5  $ reset while not ready
XPK1 QB DEC VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3  $ keeper, weaker than either stack
XNK1 QB DEC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* OUTPUT BUFFER
XP14 DEC QB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49  $ drives driver, pulse and the other side
XN14 DEC QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49  $ the off edge, into both pre-drivers

* TURN-ON GUARD
* GS rises once the own VAC falls below about one NMOS threshold. Its pull-up runs only
* while the other side is off, so it costs current only in the few ns of each swing.
* The weak source keeps GS defined when the other side is on.
XGN GS VAC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9  $ sets the guard level, near the NMOS threshold
XGS GP PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=24 as=24 pd=97 ps=97  $ 30 uA
XGT GS OTHER GP VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XGK GS PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=2 ad=0.4 as=0.4 pd=2.6 ps=2.6  $ 0.5 uA
* GUARD = NAND(GS, READY), high holds the switch open
XPG1 GUARD GS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XPG2 GUARD READY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XNG1 GUARD GS SG VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XNG2 SG READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13

* BLANK AFTER TURN-ON
* The blank runs until the switch gate is past its threshold (GTH) and then for about
* 3 ns more, a 15 uA starved pull-down on 40 fF. It ends as soon as DEC falls.
XMB3 NB3 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=6 as=6 pd=25 ps=25  $ 15 uA sink
XP15A DL DEC VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP15B DL GTH VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN15A DL DEC S15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN15B S15 GTH NB3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCD DL VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 40 fF
XP16 DECD DL VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN16 DECD DL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends latrec_cmp
