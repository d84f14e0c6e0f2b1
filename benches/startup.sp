* LATREC start-up bench: 1 kohm, 1X, a steady reference and then a run from 0 V at its EMF

.param runmode = 0

.include $ROOT/benches/include/startup.sp
.end
