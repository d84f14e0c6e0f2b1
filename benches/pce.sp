* LATREC pce bench: 200 ohm, 4X, settled from 0 V holds

.param rl = 200
.param sel = 1
.param cin = 20p
.param emf0 = {vdd * (0.154 + 160 / rl) - 0.132}
.param vstart = {vdd * (0.9 + 10 / rl)}
.param fon0 = 0
.param foff0 = 0
.param tlevel = 2u
.param tfreeze = 6u
.param tstop = 7.7u
.param settle = 1

.include $ROOT/benches/include/run.sp
.end
