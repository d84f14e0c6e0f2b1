.subckt latrec_cmp VAC VSS VCTL IB ION IOFF READY ND OTHER DEC GTH
* Junction areas assume 0.5 um of source and drain beside each finger.

* BIAS
XMB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9  $ 5 uA in
XMB2 PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9  $ 5 uA to the PMOS diode
XPB PB PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17  $ long L for output resistance
XPA CG PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49  $ 15 uA reference branch
XPD PD PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49  $ 15 uA decision branch
* The pull-up is cut while the ramp runs, so any ION pulls ND down and the ramp's delay has no upper bound.
XPDS ND RAMP PD VCTL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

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
* The calibration sinks IOFF from this diode; its copy lifts ND while the switch is on.
XPO1 IOFF IOFF VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XPO2 NO IOFF VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33  $ 1:4, so the calibration's own current stays small
XPO3 ND DECB NO VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9  $ on while DEC is high

* ON RAMP
* ION pulls ND down while armed and the other side is off; parked at VCTL otherwise.
XNR ION RAMP ND VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XPR ION RAMPB ND VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XPK ION RAMP VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5  $ park

* DECISION INVERTERS
XP1 CMPON ND VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3  $ threshold skewed low, near 1 V
XN1 CMPON ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP2 CMPONB CMPON VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN2 CMPONB CMPON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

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
* RAMP = NOR(ARMB, OTHER)
XP7A A7 ARMB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XP7B RAMP OTHER A7 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN7A RAMP ARMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XN7B RAMP OTHER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XP8 RAMPB RAMP VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN8 RAMPB RAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* DECISION LATCH
* Set by the comparator only while armed and with the own VAC below about VCTL/2,
* so an early ramp cannot close the switch while the PMOS on its side still conducts.
* Reset once the comparator reads off and the blank has run out.
* SN = NAND(ARM, CMPON, READY, VACLO)
XP9A SN ARM VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP9B SN CMPON VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP9C SN READY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP9D SN VACLO VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN9A SN ARM S9A VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN9B S9A CMPON S9B VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN9C S9B READY S9C VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN9D S9C VACLO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* RN = NAND(CMPONB, DECD)
XP10A RN CMPONB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP10B RN DECD VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN10A RN CMPONB S10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN10B S10 DECD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* Q = NAND(SN, QB)
XP11A Q SN VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP11B Q QB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN11A Q SN S11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN11B S11 QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
* QB = NAND(RN, Q, READY)
XP12A QB RN VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP12B QB Q VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP12C QB READY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN12A QB RN S12A VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
XN12B S12A Q S12B VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
XN12C S12B READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7

* OUTPUT BUFFER
XP13 DECB Q VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN13 DECB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP14 DEC DECB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25  $ drives driver, pulse and the other side
XN14 DEC DECB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13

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
