* LATREC pce bench: 200 ohm, 4X, settled from 0 V holds

.param rl = 200
.param sel = 1
.param cin = 20p
.param emf0 = {vdd * (0.19 + 144 / rl)}
.param vstart = {vdd * (1 - 10 / rl)}
.param tstop = 16.1u
.param settle = 1

.include $ROOT/benches/include/run.sp
.end
