.subckt latrec_bias IBIAS VCTL VSS READY CALRDY IBC1 IBC2 IBL1 IBL2

* REFERENCE AND SINKS
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ 10 uA, wide to keep IBIAS low for the source compliance
XMN1 PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ 5 uA, saturated down to 0.3 V
XMN2 SENSER IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ 1.5 uA
XMN3 HYSTR IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=3 ps=3  $ 0.3 uA, about 75 mV of hysteresis
XMN4 SENSEC IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.8 l=4 ad=1.97 as=1.97 pd=14.2 ps=14.2  $ 1.7 uA
XMN5 HYSTC IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=3 ps=3  $ 0.3 uA, about 50 mV of hysteresis
XMN6 NOBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ 1 uA, beats the leaker and the coupling of XC1

* OUTPUT MIRROR
XMP0 PBIAS PBIAS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ wide for a low VSG, leaves headroom for MN1 at 1.6 V
XMP1 IBC1 PBIAS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ 5 uA, long against the drain swing
XMP2 IBC2 PBIAS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ same as MP1
XMP3 IBL1 PBIAS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ same as MP1
XMP4 IBL2 PBIAS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ same as MP1

* BIAS PRESENT
* Without a reference, NOBIAS rises with VCTL and clamps both sense nodes low.
* The leaker alone is too slow below 1.3 V, so XC1 couples NOBIAS up on a
* ramp. With the reference present, MN6 holds NOBIAS at VSS.
XMPA1 NOBIASA IBIAS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ leaker, under 1 uA at 3.3 V with bias
XMPA2 NOBIAS IBIAS NOBIASA VCTL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ leaker, second half
XC1 NOBIAS VCTL sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, 0.33 uA at 3.3 V/us
XMN7 SENSER NOBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ clamp, stronger than MPR
XMN8 SENSEC NOBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ clamp, stronger than MPC

* READY DETECTOR
XMPR SENSER VSS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5.0 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ rises at 1.76 V, ss -40 C, after CALRDY
XMN9 SENSER READYB HYSTR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ hysteresis switch
XMN10 READYB SENSER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ minimum inverter
XMP10 READYB SENSER VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ minimum inverter
XMN11 READY READYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ output buffer
XMP11 READY READYB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ output buffer

* CALIBRATION READY DETECTOR
XMPC SENSEC VSS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3.7 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ 1.7 uA at 1.63 V, ss -40 C
XMN12 SENSEC CALRDYB HYSTC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ hysteresis switch
XMN13 CALRDYB SENSEC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ minimum inverter
XMP13 CALRDYB SENSEC VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6  $ minimum inverter
XMN14 CALRDY CALRDYB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ output buffer
XMP14 CALRDY CALRDYB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6  $ output buffer
.ends latrec_bias
