* LATREC vcr bench: 1 kohm, 1X, settled from 0 V holds

.param rl = 1k
.param sel = 0
.param cin = 20p
.param emf0 = {vdd * (0.19 + 144 / rl)}
.param vstart = {vdd * (1 - 10 / rl)}
.param tstop = 16.1u
.param settle = 0

.include $ROOT/benches/include/run.sp
.end
