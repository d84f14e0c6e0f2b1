.subckt latrec_psw VAC1 VAC2 VOUT
* cross-coupled pair, n-well at VOUT
XMP1 VAC1 VAC2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4000 l=0.5 nf=40 ad=1160 as=1160 pd=4100 ps=4100  $ 4 mm, about 1.8 ohm, sets 1% reverse
XMP2 VAC2 VAC1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4000 l=0.5 nf=40 ad=1160 as=1160 pd=4100 ps=4100  $ same as MP1
.ends latrec_psw
