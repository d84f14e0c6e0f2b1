.subckt latrec VAC1 VAC2 VOUT VCTL VSS IBIAS SEL4X

* POWER STAGE
xpsw VAC1 VAC2 VOUT latrec_psw
xnsw1 VAC1 G1A G3A VSS latrec_nsw
xnsw2 VAC2 G1B G3B VSS latrec_nsw
xstart1 VAC1 VAC2 VOUT READY VSS latrec_start
xstart2 VAC2 VAC1 VOUT READY VSS latrec_start

* BIAS AND SUPPLY READY
xbias IBIAS VCTL VSS READY CALRDY IBC1 IBC2 IBL1 IBL2 latrec_bias

* SIDE 1
xcmp1 VAC1 VSS VCTL IBC1 ION1 IOFF1 CALRDY ND1 DEC2 DEC1 GUARD1 RAMPB1 GTH1 latrec_cmp
xdrv1 DEC1 GUARD1 SEL4X VCTL VSS G1A G3A latrec_drv
xpulse1 RAMPB1 GUARD1 G1A G3A VCTL VSS PON1 POFF1 GTH1 latrec_pulse
xcal1 VAC1 VSS VCTL IBL1 SEL4X CALRDY PON1 POFF1 ION1 IOFF1 latrec_cal

* SIDE 2
xcmp2 VAC2 VSS VCTL IBC2 ION2 IOFF2 CALRDY ND2 DEC1 DEC2 GUARD2 RAMPB2 GTH2 latrec_cmp
xdrv2 DEC2 GUARD2 SEL4X VCTL VSS G1B G3B latrec_drv
xpulse2 RAMPB2 GUARD2 G1B G3B VCTL VSS PON2 POFF2 GTH2 latrec_pulse
xcal2 VAC2 VSS VCTL IBL2 SEL4X CALRDY PON2 POFF2 ION2 IOFF2 latrec_cal

* ESTIMATED WIRE LOADS
* Gate nets run about 300 um over the switch array, the decision nets about 100 um between the sides,
* GUARD and RAMPB about 50 um from the comparator to the driver and pulse.
Cw_g1a G1A VSS 60f
Cw_g3a G3A VSS 60f
Cw_g1b G1B VSS 60f
Cw_g3b G3B VSS 60f
Cw_dec1 DEC1 VSS 20f
Cw_dec2 DEC2 VSS 20f
Cw_guard1 GUARD1 VSS 10f
Cw_guard2 GUARD2 VSS 10f
Cw_rampb1 RAMPB1 VSS 10f
Cw_rampb2 RAMPB2 VSS 10f
Cw_vac1 VAC1 VSS 30f
Cw_vac2 VAC2 VSS 30f
.ends latrec
