loop  loop gains of both DDCCs and the vcm regulator in place
.include spice/ta2.spice
.include spice/ddta.spice
.include spice/haapole_core.spice
.include spice/haapole.spice
.param s1=1 s2=0 s3=0 s4=0 c0=1 c1=1 c2=0 c3=1 c4=0 supply_start=1 en_level=1
.include benches/fixture.spice
ven en_drv 0 {en_level*vdig}
ren en_drv en 1k
vsig pre vcm dc 0 ac 0

.control
set num_threads=1
* Each loop is opened by the AC drive of its own 0 V probe source, which
* sits between a low-impedance output and a high-impedance input.
op
alter @v.xdut.xcore.xddta1.xddcc.vloop[acmag] = 1
ac dec 20 10 10meg
let t = -v(xdut.xcore.xddta1.xddcc.loop_out)/v(xdut.xcore.xddta1.xddcc.loop_in)
wrdata loop_ddcc1.txt t
alter @v.xdut.xcore.xddta1.xddcc.vloop[acmag] = 0
alter @v.xdut.xcore.xddta2.xddcc.vloop[acmag] = 1
ac dec 20 10 10meg
let t = -v(xdut.xcore.xddta2.xddcc.loop_out)/v(xdut.xcore.xddta2.xddcc.loop_in)
wrdata loop_ddcc2.txt t
alter @v.xdut.xcore.xddta2.xddcc.vloop[acmag] = 0
alter @v.xdut.xvcm.vloop[acmag] = 1
ac dec 20 1 10meg
let t = -v(vcm)/v(xdut.xvcm.sense)
wrdata loop_vcm_active.txt t
alterparam en_level=0
reset
op
alter @v.xdut.xvcm.vloop[acmag] = 1
ac dec 20 0.1 10meg
let t = -v(vcm)/v(xdut.xvcm.sense)
wrdata loop_vcm_powerdown.txt t
.endc
.end
