.subckt latrec_cal VAC VSS VCTL IB SEL4X READY PON POFF ION IOFF

* BIAS
XMNB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6   $ 5 uA diode
XMNBP PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ 2.5 uA to the PMOS diode
XMPB PB PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=41.2 ps=82.4   $ wide, low drain headroom at 1.6 V
XMPTO TVO PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=41.2 ps=82.4   $ off converter tail, 2.5 uA
XMPTN TVN PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=41.2 ps=82.4   $ on converter tail, 2.5 uA
XMPAO TAO PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7 ps=7   $ off integrator tail 0.2 uA, sets the off step
XMPAN TAN PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2.5 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ on integrator tail 80 nA, sets the on dither

* CONTROL INVERTERS
XMPIR NRDY READY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMNIR NRDY READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMPIS NSEL SEL4X VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMNIS NSEL SEL4X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6

* SAMPLING PAIRS
XMSOA VAC POFF HOFFA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 90% in 1.5 ns at slow_cold
XMSOS VSS POFF HOFFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSNA VAC PON HONA VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSNS VSS PON HONS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* HOLD CAPACITORS
XCOA HOFFA VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.39 pF, tail coupling sets the droop
XCOS HOFFS VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCNA HONA VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCNS HONS VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* OFF INTEGRATOR
XMPO1 NO1 HOFFA TAO TAO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6   $ weak inversion, steers fully at 100 mV
XMPO2 FOFF HOFFS TAO TAO sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMNO1 NO1 NO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ long against DIBL offset, weak inversion for a low drain
XMNO2 FOFF NO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCFO FOFF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27   $ 1.5 pF
XMRO FOFF NRDY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ON INTEGRATOR
XMPN1 NN1 HONS TAN TAN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMPN2 FON HONA TAN TAN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMNN1 NN1 NN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMNN2 FON NN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCFN FON VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32   $ 2 pF
XMRN FON NRDY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* OFF CONVERTER
XRO1 TVO SO1 VSS sky130_fd_pr__res_high_po_0p35 l=80   $ about 100 kohm, full scale near 0.35 V
XRO2 TVO SO2 VSS sky130_fd_pr__res_high_po_0p35 l=80
XMPVO1 DO1 VSS SO1 SO1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ reference side at VSS, wells at own sources
XMPVO2 DO2 FOFF SO2 SO2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMNVO2 DO2 DO2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNVO3 DO1 DO2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=1 ad=2.67 as=2.67 pd=19 ps=19   $ 15% wide, so a 20 mV floor of the filter gives no current
XMNVO1 DO1 DO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* IOFF MIRROR
XMOF1 IOFF DO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF2 IOFF DO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF3 OF1X DO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF4 OF1X DO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF5 OF1X DO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF6 OF1X DO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF7 OF1X DO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF8 OF1X DO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOFS IOFF NSEL OF1X VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 1X adds six units

* ON CONVERTER
XRN1 TVN SN1 VSS sky130_fd_pr__res_high_po_0p35 l=80
XRN2 TVN SN2 VSS sky130_fd_pr__res_high_po_0p35 l=80
XMPVN1 DN1 VSS SN1 SN1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPVN2 DN2 FON SN2 SN2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMNVN2 DN2 DN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNVN3 DN1 DN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=1 ad=2.67 as=2.67 pd=19 ps=19
XMNVN1 DN1 DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ION MIRROR
XMON1 ION DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON2 ION DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON3 ON3X DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON4 ON3X DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON5 ON3X DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON6 ON3X DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON7 ON3X DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON8 ON3X DN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMONS ION SEL4X ON3X VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 4X adds six units, so the 1X ramp runs four times longer

.ends
