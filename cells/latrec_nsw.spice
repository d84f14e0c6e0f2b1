.subckt latrec_nsw VAC G1 G3 VSS
* shared drain and source, body at VSS
XMN1 VAC G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=900 l=0.5 nf=10 ad=261 as=261 pd=920 ps=920  $ 1X, light load
XMN3 VAC G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2700 l=0.5 nf=30 ad=783 as=783 pd=2760 ps=2760  $ 3X, added in 4X
.ends latrec_nsw
