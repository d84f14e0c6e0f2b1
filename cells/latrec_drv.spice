.subckt latrec_drv DEC SEL4X READY VCTL VSS G1 G3
* Taper about 5 a stage from DEC to the 1X and 3X gates (about 1.8 pF and 5.4 pF).

* ENABLE
XPA X1 DEC VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XPB X1 READY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XNA X1 DEC SA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XNB SA READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XPS SELB SEL4X VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XNS SELB SEL4X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* PRE-DRIVER
XP1 X1B X1 VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN1 X1B X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP2 X2 X1B VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XN2 X2 X1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XP3 X3 X2 VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=25 as=25 pd=101 ps=101
XN3 X3 X2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XP4 X4 X3 VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=5 ad=75 as=75 pd=265 ps=265
XN4 X4 X3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=2 ad=30 as=30 pd=105 ps=105

* 1X FINAL STAGE
XP5 G1 X4 VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=60 as=60 pd=210 ps=210  $ about 1 ns into 1.8 pF
XN5 G1 X4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=2 ad=24 as=24 pd=85 ps=85

* 3X FINAL STAGE
* NOR of X4 and SELB, so G3 stays at VSS in 1X; the series PMOS pair is doubled.
XP6A P6 SELB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=0.5 nf=12 ad=360 as=360 pd=1230 ps=1230
XP6B G3 X4 P6 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1200 l=0.5 nf=12 ad=360 as=360 pd=1230 ps=1230
XN6A G3 X4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=4 ad=72 as=72 pd=250 ps=250
XN6B G3 SELB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41  $ holds G3 in 1X
.ends latrec_drv
