* LATREC supply-ready thresholds: latrec_bias on a slow VCTL ramp up and down

.param vtop = 2.0

* SUPPLY AND BIAS
* VCTL ramps at 0.1 V/us, about the rate of VOUT in a start-up.
* The top is reached at 20 us, where the falling measures start.
Vctl vctl 0 pwl(0 0 20u {vtop} 40u 0)
Bibias vctl ibias i = 10u * min(1, max(0, (v(vctl) - v(ibias)) / 0.3))

xdut ibias vctl 0 ready calrdy ibc1 ibc2 ibl1 ibl2 latrec_bias

* LOADS
* The bias outputs feed 4/2 NMOS diodes in the comparators and the calibration loops.
* CALRDY drives four gate pairs of the comparators and drivers and one inverter a side of the
* calibration loops, READY three gates of each start switch.
XL1 ibc1 ibc1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XL2 ibc2 ibc2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XL3 ibl1 ibl1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XL4 ibl2 ibl2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XCR ready 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCC calrdy 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Bhalf half 0 v = 0.5 * v(vctl)

.tran 5n 40u

.control
run
meas tran ready_rise_v find v(vctl) when v(ready) = v(half) rise = 1
meas tran ready_fall_v find v(vctl) when v(ready) = v(half) td = 20u fall = 1
meas tran calrdy_rise_v find v(vctl) when v(calrdy) = v(half) rise = 1
meas tran calrdy_fall_v find v(vctl) when v(calrdy) = v(half) td = 20u fall = 1
.endc
.end
