* LATREC vcr bench: 1 kohm, 1X, levelled from estimates of the calibrated state

.param rl = 1k
.param sel = 0
.param cin = 20p
* VOUT and the EMF at the levels that 1X reaches at 1 kohm and 3.0 V (2.82 V and 0.83 V at tt,
* `signoff sim signoff/latrec.toml vcr` at each corner on the cells of commit 0714134, 2026-12-23).
.param emf0 = {vdd * (0.154 + 167 / rl) - 0.132}
.param vstart = {vdd * 0.94}
* In 1X the loops settle far from their presets (on filters near 0.2 V, off filters 0.04 to
* 0.12 V at 3.0 V), so the filters start there and the loops have less to move while the
* fixture levels. They still find their own levels, and the window's drift check holds them.
.param fon0 = 0.2
.param foff0 = 0.08
* The amplitude loop lifts the EMF while the tank rings up and the loops move, and VOUT then
* stands above its level until 1 kohm and 10 nF let it go. With the loop frozen at 8 us VOUT
* still drifted 0.7 to 0.9% over the window; frozen at 10 us it drifts at most 0.3% (same runs).
.param tlevel = 2u
.param tfreeze = 10u
.param tstop = 11.7u
.param settle = 0

.include $ROOT/benches/include/run.sp
.end
