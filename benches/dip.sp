* LATREC dip bench: the reference EMF cut by 15% for 2 us and then restored, 1 kohm, 1X

.param runmode = 2

.include $ROOT/benches/include/startup.sp
.end
