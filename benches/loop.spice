loop  loop gains of both DDCCs and the vcm regulator in place
.include spice/haapole.spice
.param s1=1 s2=0 s3=0 s4=0 c0=1 c1=1 c2=0 c3=1 c4=0 supply_start=1 en_level=1
.include benches/fixture.spice
ven en_drv 0 {en_level*vdig}
ren en_drv en 1k
vsig pre vcm dc 0 ac 0

* Current injection beside each 0 V probe source, for Middlebrook's
* double injection: the voltage run alone misreads a loop whose break
* point has no low-impedance side.
iinj_ddcc1 0 xdut.xcore.xddta1.xddcc.loop_in dc 0 ac 0
iinj_ddcc2 0 xdut.xcore.xddta2.xddcc.loop_in dc 0 ac 0
iinj_vcm   0 xdut.xvcm.sense dc 0 ac 0

.control
set num_threads=1
op
* ddcc1
alter @v.xdut.xcore.xddta1.xddcc.vloop[acmag] = 1
ac dec 20 10 10meg
let tv_ddcc1 = -v(xdut.xcore.w1)/v(xdut.xcore.xddta1.xddcc.loop_in)
set vplot = $curplot
alter @v.xdut.xcore.xddta1.xddcc.vloop[acmag] = 0
alter iinj_ddcc1 acmag = 1
ac dec 20 10 10meg
let ti = -i(v.xdut.xcore.xddta1.xddcc.vloop)/(i(v.xdut.xcore.xddta1.xddcc.vloop) + 1)
let t = ({$vplot}.tv_ddcc1*ti - 1)/({$vplot}.tv_ddcc1 + ti + 2)
wrdata loop_ddcc1.txt t
alter iinj_ddcc1 acmag = 0
* ddcc2
alter @v.xdut.xcore.xddta2.xddcc.vloop[acmag] = 1
ac dec 20 10 10meg
let tv_ddcc2 = -v(vo1)/v(xdut.xcore.xddta2.xddcc.loop_in)
set vplot = $curplot
alter @v.xdut.xcore.xddta2.xddcc.vloop[acmag] = 0
alter iinj_ddcc2 acmag = 1
ac dec 20 10 10meg
let ti = -i(v.xdut.xcore.xddta2.xddcc.vloop)/(i(v.xdut.xcore.xddta2.xddcc.vloop) + 1)
let t = ({$vplot}.tv_ddcc2*ti - 1)/({$vplot}.tv_ddcc2 + ti + 2)
wrdata loop_ddcc2.txt t
alter iinj_ddcc2 acmag = 0
* vcm_active
alter @v.xdut.xvcm.vloop[acmag] = 1
ac dec 20 1 10meg
let tv_vcm_active = -v(vcm)/v(xdut.xvcm.sense)
set vplot = $curplot
alter @v.xdut.xvcm.vloop[acmag] = 0
alter iinj_vcm acmag = 1
ac dec 20 1 10meg
let ti = -i(v.xdut.xvcm.vloop)/(i(v.xdut.xvcm.vloop) + 1)
let t = ({$vplot}.tv_vcm_active*ti - 1)/({$vplot}.tv_vcm_active + ti + 2)
wrdata loop_vcm_active.txt t
alter iinj_vcm acmag = 0
* vcm regulator in power-down, every CB held on the rail by insel and the
* clamps
alterparam en_level=0
reset
op
* vcm_powerdown
alter @v.xdut.xvcm.vloop[acmag] = 1
ac dec 20 0.1 10meg
let tv_vcm_powerdown = -v(vcm)/v(xdut.xvcm.sense)
set vplot = $curplot
alter @v.xdut.xvcm.vloop[acmag] = 0
alter iinj_vcm acmag = 1
ac dec 20 0.1 10meg
let ti = -i(v.xdut.xvcm.vloop)/(i(v.xdut.xvcm.vloop) + 1)
let t = ({$vplot}.tv_vcm_powerdown*ti - 1)/({$vplot}.tv_vcm_powerdown + ti + 2)
wrdata loop_vcm_powerdown.txt t
alter iinj_vcm acmag = 0
.endc
.end
