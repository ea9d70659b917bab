thd  low-pass distortion of haapole, 100 mVpp at 50 Hz
.include spice/haapole.spice
.param s1=1 s2=0 s3=0 s4=0 c0=1 c1=1 c2=0 c3=1 c4=0 supply_start=1
.include benches/fixture.spice
ven en_drv 0 {vdig}
ren en_drv en 1k
vsig pre vcm dc 0 sin(0 50m 50)

.control
set num_threads=1
tran 20u 60m
let out1 = v(vo1) - v(vcm)
let out2 = v(vo2) - v(vcm)
wrdata thd_tran.txt out1 out2
.endc
.end
