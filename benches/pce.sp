* LATREC pce bench: 200 ohm, 4X, levelled from 0 V holds

.param rl = 200
.param sel = 1
.param cin = 20p
.param settle = 1

.include $ROOT/benches/include/run.sp
.end
