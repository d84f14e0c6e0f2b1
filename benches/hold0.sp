* LATREC hold0 bench: every calibration filter held at 0 V, levelled at the corner's amplitude
* Shows where the uncalibrated rectifier leaves VOUT, which must clear CALRDY's rising
* threshold for the loops to start. Rows give rl, 200 ohm (4X) or 1 kohm (1X).

.param sel = {rl < 500 ? 1 : 0}
.param cin = 20p
.param settle = 0

* FILTERS HELD
* The four filters are driven from the top level through their hierarchical names, as the
* onforce bench drives the on filters, so the cells stay untouched.
Vhfona xdut.xcal1.fon 0 0
Vhfonb xdut.xcal2.fon 0 0
Vhfoffa xdut.xcal1.foff 0 0
Vhfoffb xdut.xcal2.foff 0 0

.include $ROOT/benches/include/run.sp

* The held filters start where they are held.
.param fon0 = 0
.param foff0 = 0
.end
