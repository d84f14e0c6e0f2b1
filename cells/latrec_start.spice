.subckt latrec_start VAC OTHER VOUT READY VSS
* Junction areas assume 0.5 um of source and drain beside each finger.

* START SWITCH
XMS VAC GS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=3 ad=87 as=87 pd=306 ps=306  $ about 25 ohm at 1.8 V of gate, ss -40 C

* GATE
* GS follows OTHER up and down while SN is low, and is emptied when SN rises.
XPA OTHER SN GS VOUT sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=34 ps=34  $ gate a diode drop below VSS while the own side conducts
XMDIS GS SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=7.5 as=7.5 pd=31 ps=31  $ empties GS within about 2 ns
XMR GS READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9  $ holds GS at VSS once ready

* REVERSAL SENSE
* A common-gate NMOS compares the own VAC with VSS. SN rises as VAC climbs to within
* 17 to 75 mV of VSS (VOUT 1.8 to 1.2 V, ss -40 C), just before the current reverses.
XCG SN VB VAC VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21  $ 5:1 copy of XMB at VAC = VSS
XMB VB VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XRL VOUT SN VSS sky130_fd_pr__res_high_po_0p35 l=13  $ 29 kohm, more than XCG's current at VAC = VSS

* SENSE BIAS
* Cut by READY, so the sense draws nothing in operation.
XPB NB READY VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XRB NB VB VSS sky130_fd_pr__res_high_po_0p35 l=65  $ 145 kohm, about 3 uA at 1.5 V
XMBR VB READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends latrec_start
