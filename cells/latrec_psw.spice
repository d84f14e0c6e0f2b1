.subckt latrec_psw VAC1 VAC2 VOUT
* cross-coupled pair, n-well at VOUT
XMP1 VAC1 VAC2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=3000 l=0.5 nf=30 ad=870 as=870 pd=3075 ps=3075  $ 3 mm, about 2.4 ohm; wider returns more charge from VOUT each swing
XMP2 VAC2 VAC1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=3000 l=0.5 nf=30 ad=870 as=870 pd=3075 ps=3075  $ same as MP1
.ends latrec_psw
