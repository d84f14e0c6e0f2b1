.subckt latrec_cal VAC VSS VCTL IB SEL4X READY PON POFF ION IOFF

* BIAS
XMNB IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6   $ 5 uA diode
XMNBP PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ 2.5 uA to the PMOS diode
XMPB PB PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ wide, low drain headroom at 1.6 V
XMPTO TVO PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ off converter tail, 2.5 uA
XMPTN TVN PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ on converter tail, 2.5 uA
XMPTM TVM PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 2.5 uA more in 1X
XMPTS TVN SEL4X TVM TVM sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ closes in 1X, body on its source as the row draws it; in 4X the on converter keeps its own tail
XMPRF VREF PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ 1.25 uA into the reference
XMPOX SOX PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ 1.25 uA a side
XMPOY SOY PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPNX SNX PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPNY SNY PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPCB VCAS PB VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMNCB VCAS VCAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ cascode gate, folds the pairs at about 0.1 V

* CONVERTER REFERENCE
XRRF1 VREF VRM VSS sky130_fd_pr__res_high_po_0p35 l=71   $ 160 kohm, VREF near 0.2 V
XRRF2 VRM VSS VSS sky130_fd_pr__res_high_po_0p35 l=71

* CONTROL INVERTERS
XMPIR NRDY READY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMNIR NRDY READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMPIS NSEL SEL4X VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMNIS NSEL SEL4X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6

* SAMPLING T-SWITCHES
* VAC dives a body-diode drop below VSS while the switches are open, which would turn on
* an NMOS whose gate sits at VSS. Each path is therefore two switches in series, and the
* node between them is clamped to VSS between pulses.

* clamp gates
XMPIN PONB PON VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNIN PONB PON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPIF POFFB POFF VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNIF POFFB POFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* off pairs
XMSOA1 VAC POFF MOA VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 90% of a step in one POFF at ss, 85 C, VCTL 1.6 V
XMSOA2 MOA POFF HOFFA VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSOA3 MOA POFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ clamp
XMSOS1 VSS POFF MOS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSOS2 MOS POFF HOFFS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSOS3 MOS POFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* on pairs
XMSNA1 VAC PON MNA VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSNA2 MNA PON HONA VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSNA3 MNA PONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMSNS1 VSS PON MNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSNS2 MNS PON HONS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSNS3 MNS PONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* HOLD CAPACITORS
XCOA HOFFA VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.39 pF
XCOS HOFFS VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCNA HONA VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCNS HONS VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* OFF INTEGRATOR
* The resistor between the sources keeps the output proportional to the held error up to
* about 0.55 V of either sign. The drains are folded at about 0.1 V, so that a hold a
* diode drop below VSS still leaves its PMOS in saturation. FOFF falls while HOFFA is
* above HOFFS.
XMIOX FOX HOFFS SOX SOX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMIOY FOY HOFFA SOY SOY sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XROX SOX SOM VSS sky130_fd_pr__res_high_po_0p35 l=170   $ 380 kohm between the sources
XROY SOM SOY VSS sky130_fd_pr__res_high_po_0p35 l=170
XMSOX FOX IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 ad=0.61 as=0.61 pd=4.8 ps=4.8   $ 2.6 uA, above the most that the pair gives
XMSOY FOY IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMCOX LOX VCAS FOX VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMCOY LOY VCAS FOY VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMLOX LOX LOX VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMLOY LOY LOY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMOOX FOFF LOX VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ a quarter of the difference to the filter
XMOOY MOY LOY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMDOY MOY MOY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMFOY FOFF MOY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCFO FOFF VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27   $ 1.5 pF
XMRO FOFF NRDY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ON INTEGRATOR
* Proportional up to about 1 V of held error. FON rises while HONA is above HONS.
XMINX FNX HONA SNX SNX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMINY FNY HONS SNY SNY sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XRNX SNX SNM VSS sky130_fd_pr__res_high_po_0p35 l=333   $ 740 kohm between the sources
XRNY SNM SNY VSS sky130_fd_pr__res_high_po_0p35 l=333
XMSNX FNX IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 ad=0.61 as=0.61 pd=4.8 ps=4.8   $ 2.6 uA, above the most that the pair gives
XMSNY FNY IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.1 l=2 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMCNX LNX VCAS FNX VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMCNY LNY VCAS FNY VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMLNX LNX LNX VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMLNY LNY LNY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMONX FON LNX VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.6 ps=14.6   $ 7/24 of the difference: a gain near 0.2 against the on path's 0.4 V/ns, and a 10 mV step at 0.7 V of late error
XMONY MNY LNY VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=7 l=4 ad=2.03 as=2.03 pd=14.6 ps=14.6
XMDNY MNY MNY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMFNY FON MNY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCFN FON VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF
XMRN FON NRDY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* OFF CONVERTER
* Nearly all of the tail flows into DOF at 0 V of FOFF, which is the preset, and next to
* none once FOFF is twice VREF.
XMVOF DOF FOFF SVOF SVOF sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMVOR VSS VREF SVOR SVOR sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XRVOF TVO SVOF VSS sky130_fd_pr__res_high_po_0p35 l=35
XRVOR TVO SVOR VSS sky130_fd_pr__res_high_po_0p35 l=35
XMNDO DOF DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ half of the diode, always on
XMNDP DOP DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ the other half, on in 4X only
XMDPS DOF SEL4X DOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ opens in 1X, which doubles each unit's current
* IOFF at the preset is about 2.5 uA in 4X (two units, whole diode) and 20 uA in 1X (eight
* units, half diode), so the 1X off loop leaves its rail at slow_cold.

* IOFF MIRROR
XMOF1 IOFF DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF2 IOFF DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF3 OF1X DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF4 OF1X DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF5 OF1X DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF6 OF1X DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF7 OF1X DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOF8 OF1X DOF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMOFS IOFF NSEL OF1X VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 1X adds six units

* ON CONVERTER
XMVNF DON FON SVNF SVNF sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMVNR VSS VREF SVNR SVNR sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XRVNF TVN SVNF VSS sky130_fd_pr__res_high_po_0p35 l=35
XRVNR TVN SVNR VSS sky130_fd_pr__res_high_po_0p35 l=35
XMNDN DON DON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ sets the preset, ION in 4X is about 2.5 uA x 64/w
* ION at the preset is about 20 uA in 4X (eight units) and 10 uA in 1X (two units, with the
* tail doubled), so the 1X turn-on leads VAC at VSS before the loop moves it.

* ION MIRROR
XMON1 ION DON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON2 ION DON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON3 ON3X DON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON4 ON3X DON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON5 ON3X DON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON6 ON3X DON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON7 ON3X DON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMON8 ON3X DON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMONS ION SEL4X ON3X VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 4X adds six units

.ends
