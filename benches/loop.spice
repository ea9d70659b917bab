loop  loop gains of both DDCCs and the vcm regulator in place
.include spice/haapole.spice
.param s1=1 s2=0 s3=0 s4=0 c0=1 c1=1 c2=0 c3=1 c4=0 supply_start=1 en_level=1
.include benches/fixture.spice
ven en_drv 0 {en_level*vdig}
ren en_drv en 1k
vsig pre vcm dc 0 ac 1

* Current injection beside the regulator's 0 V probe source, for
* Middlebrook's double injection.
iinj_vcm   0 xdut.xvcm.sense dc 0 ac 0

.control
set num_threads=1

* DDCC loops from their closed-loop gains
* Each DDCC is a unity-gain sum, w = H (sum of its inputs), with
* H = T/(1 + T). The core's netlist has no break point, so that it can be
* matched by a layout, and T is found from H. DDCC1 is read in LP+ from
* in1 - vo1 to w1, DDCC2 in HP+ from in3 to vo1 - x.
op
ac dec 20 100 10meg
let h = (v(xdut.xcore.w1) - v(vcm))/(v(xdut.in1) - v(vo1))
wrdata loop_ddcc1.txt h
alterparam s1=0
alterparam s3=1
reset
op
ac dec 20 100 10meg
let h = (v(vo1) - v(xdut.x))/(v(xdut.in3) - v(vcm))
wrdata loop_ddcc2.txt h
alterparam s1=1
alterparam s3=0
reset
alter vsig acmag=0
op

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
alter vsig acmag=0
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
