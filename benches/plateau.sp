* LATREC plateau bench: the start path alone from 0 V at the reference EMF, READY and CALRDY held at VSS

.param runmode = 1

.include $ROOT/benches/include/startup.sp
.end
