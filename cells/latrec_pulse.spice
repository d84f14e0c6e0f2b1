.subckt latrec_pulse RAMPB GUARD G1 G3 VCTL VSS PON POFF GTH

* SWITCH THRESHOLD REPLICA
* Same device type as the switch against a weak pull-up, so GTHB falls about 0.1 V above the switch's threshold.
XNT GTHB G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XPT GTHB VSS VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3 ad=0.21 as=0.21 pd=1.8 ps=1.8  $ about 8 uA, recovers within 5 ns of the gate falling
XPG GTH GTHB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5  $ to the comparator's blank
XNG GTH GTHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* PON = NOR(RAMPB, GUARD, G1)
* PON tracks VAC once the own ramp runs and VAC is below the guard level, so the hold swings
* by less than a volt and the window does not shrink with the on path. G1 drives the
* pull-down itself, a switch-type NMOS, so PON starts to fall where the channel forms.
XP1A P1 RAMPB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XP1B P2 G1 P1 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XP1C PON GUARD P2 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25  $ last to arrive, next to PON
XN1A PON RAMPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN1B PON G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
XN1C PON GUARD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* BOTH GATES DOWN
* GOFF = NOR(G1, G3) rises after the later falling edge.
XP3A P3 G1 VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XP3B GOFF G3 P3 VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN3A GOFF G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XN3B GOFF G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* POFF WIDTH
* Three slow inverters give GOFFD about 1.5 ns after GOFF.
XP5 D1 GOFF VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XN5 D1 GOFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2
XC5 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ about 20 fF
XP6 D2 D1 VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XN6 D2 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2
XC6 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XP7 GOFFDB D2 VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XN7 GOFFDB D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.25 as=0.25 pd=2 ps=2
* POFF = GOFF and not yet GOFFD
XP8A POFFB GOFF VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP8B POFFB GOFFDB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN8A POFFB GOFF S8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XN8B S8 GOFFDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XP9 POFF POFFB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XN9 POFF POFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
.ends latrec_pulse
