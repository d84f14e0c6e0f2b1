* LATREC pce bench: 200 ohm, 4X, settled from 0 V holds

.param rl = 200
.param sel = 1
.param cin = 20p
.param emf0 = {vdd * (0.154 + 160 / rl) - 0.132}
.param vstart = {vdd * (0.9 + 10 / rl)}
.param fon0 = 0
.param foff0 = 0

* LEVELLING
* The amplitude loop runs from tlevel to tfreeze, and the 20-cycle window ends the run.
* Mismatch samples feed only row reverse, and level from 1 to 4 us in a 5.7 us run. Against
* the 2 to 6 us levelling of the nominal points, their reverse charge moved by at most 0.01
* point, while VOUT still rose by up to 0.2% over the window (amplitude errors 0.44 to 0.77%),
* which lowered their PCE by about 0.2 point. The nominal points, which give the PCE rows,
* keep the longer levelling (samples 1 to 8 at tt and 3.0 V with both levellings, the longer
* from the clean-clone CI run of commit 2852b5f, the shorter from
* `signoff sim signoff/latrec.toml pce --corner tt --at vdd=3.0 --samples 8`, 2026-12-23).
.param tlevel = {MC_MM_SWITCH > 0.5 ? 1u : 2u}
.param tfreeze = {MC_MM_SWITCH > 0.5 ? 4u : 6u}
.param tstop = {MC_MM_SWITCH > 0.5 ? 5.7u : 7.7u}
.param settle = 1

.include $ROOT/benches/include/run.sp
.end
