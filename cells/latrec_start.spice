.subckt latrec_start VAC OTHER VOUT READY VSS
* Junction areas assume 0.5 um of source and drain beside each finger.

* START SWITCH
* Closes from the opposite terminal while READY is low, so the passive start reaches
* the ready threshold at 2.0 V amplitude instead of stalling a diode drop lower.
XMS VAC GS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=3 ad=87 as=87 pd=306 ps=306  $ about 25 ohm at 1.8 V of gate, ss -40 C

* GATE
* The pass PMOS copies OTHER onto GS while READY is low. GS is emptied once the own VAC
* rises past a threshold, which ends the switch's backward conduction after its half cycle.
XMP OTHER READY GS VOUT sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=4 ad=60 as=60 pd=210 ps=210  $ wide, since OTHER is barely a threshold above VSS at the start
XMD GS VAC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81  $ empties GS within a few ns as VAC rises
XMR GS READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5  $ holds GS at VSS once ready
.ends latrec_start
