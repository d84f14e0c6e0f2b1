* LATREC vcr bench: 1 kohm, 1X, levelled from 0 V holds

.param rl = 1k
.param sel = 0
.param cin = 20p
.param settle = 0

.include $ROOT/benches/include/run.sp
.end
