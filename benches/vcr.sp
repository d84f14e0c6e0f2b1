* LATREC vcr bench: 1 kohm, 1X, settled from 0 V holds

.param rl = 1k
.param sel = 0
.param cin = 20p
.param emf0 = {vdd * (0.154 + 160 / rl) - 0.132}
.param vstart = {vdd * (0.9 + 10 / rl)}
.param tlevel = 2u
.param tfreeze = 8u
.param tstop = 9.7u
.param settle = 0

.include $ROOT/benches/include/run.sp
.end
