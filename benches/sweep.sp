* LATREC sweep bench: one levelled point, the load rl and the width sel (1 = 4X) given by the run

.param cin = 20p
.param settle = 0

.include $ROOT/benches/include/run.sp
.end
