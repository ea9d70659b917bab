wakeup  power-down release of haapole in low-pass mode
.include spice/ta2.spice
.include spice/ddta.spice
.include spice/haapole_core.spice
.include spice/haapole.spice
.param s1=1 s2=0 s3=0 s4=0 c0=1 c1=1 c2=0 c3=1 c4=0 supply_start=1
.include benches/fixture.spice
ven en_drv 0 pwl(0 0 1.1m 0 1.10001m {vdig})
ren en_drv en 1k
* input held 50 mV above vcm
vsig pre vcm dc 50m

.control
set num_threads=1
* Gear integration: the trapezoidal rule rings on the gated bias mirrors
option method=gear
* from the power-down operating point
tran 2u 5m
wrdata wakeup_op.txt v(vo1) v(vcm) v(xdut.x) v(xdut.xcore.w1) v(xdut.xcore.xddta1.xddcc.wp) v(xdut.xcore.xddta1.xddcc.wn)
* first release after a 100 us supply ramp and 1 ms in power-down
alterparam supply_start=0
reset
option method=gear
tran 2u 5m uic
wrdata wakeup_ramp.txt v(vo1) v(vcm) v(xdut.x) v(xdut.xcore.w1) v(xdut.xcore.xddta1.xddcc.wp) v(xdut.xcore.xddta1.xddcc.wn)
.endc
.end
