.subckt latrec_drv DEC GUARD SEL4X VCTL VSS G1 G3
* Two stages from DEC to the 1X and 3X gates (about 1.8 pF and 5.4 pF).

* GUARD
* GUARD high holds both gates at VSS. It enters here, ahead of the final stages, so a
* decision that is already waiting needs only two stage delays once VAC falls.
XPV VACLO GUARD VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81
XNV VACLO GUARD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* 1X PRE-DRIVER
* N1 = NAND(DEC, VACLO)
* The 1X gate falls about 0.45 ns after the 3X gate. The 1X channel then still holds VAC
* while the 3X gate's overlap charge leaves it, so the PMOS on the other side does not
* carry that charge back from VOUT. A resistor gives the same delay at every VCTL.
XP1A N1R DEC VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81
XRN1 N1R N1 VSS sky130_fd_pr__res_high_po_1p41 l=4  $ 1.2 kohm into the 1X final stage
XP1B N1 VACLO VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN1A N1 VACLO S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65
XN1B S1 DEC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65

* 3X PRE-DRIVER
* N3 = NAND(DEC, VACLO, SEL4X), so G3 stays at VSS in 1X
XP3A N3 DEC VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=2 ad=36 as=36 pd=126 ps=126
XP3B N3 VACLO VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XP3C N3 SEL4X VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN3A N3 VACLO S3A VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=2 ad=30 as=30 pd=105 ps=105
XN3B S3A DEC S3B VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=2 ad=30 as=30 pd=105 ps=105
XN3C S3B SEL4X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=2 ad=30 as=30 pd=105 ps=105

* FINAL STAGES
XP5 G1 N1 VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=60 as=60 pd=210 ps=210
XN5 G1 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=2 ad=24 as=24 pd=85 ps=85
XP6 G3 N3 VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=12 ad=180 as=180 pd=630 ps=630
XN6 G3 N3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=4 ad=72 as=72 pd=250 ps=250
.ends latrec_drv
