modes  six responses of haapole selected by sel
.include spice/haapole.spice
.param s1=1 s2=0 s3=0 s4=0 c0=1 c1=1 c2=0 c3=1 c4=0 supply_start=1
.include benches/fixture.spice
ven en_drv 0 {vdig}
ren en_drv en 1k
vsig pre vcm dc 0 ac 1

.control
set num_threads=1
* LP+, sel 0001
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=0
reset
op
ac dec 10 1 100k
let h = (v(vo1) - v(vcm))/(v(pre) - v(vcm))
wrdata modes_lp_plus.txt h
* LP-, sel 0010
alterparam s1=0
alterparam s2=1
alterparam s3=0
alterparam s4=0
reset
op
ac dec 10 1 100k
let h = (v(vo1) - v(vcm))/(v(pre) - v(vcm))
wrdata modes_lp_minus.txt h
* HP+, sel 0100
alterparam s1=0
alterparam s2=0
alterparam s3=1
alterparam s4=0
reset
op
ac dec 10 1 100k
let h = (v(vo1) - v(vcm))/(v(pre) - v(vcm))
wrdata modes_hp_plus.txt h
* HP-, sel 1000
alterparam s1=0
alterparam s2=0
alterparam s3=0
alterparam s4=1
reset
op
ac dec 10 1 100k
let h = (v(vo1) - v(vcm))/(v(pre) - v(vcm))
wrdata modes_hp_minus.txt h
* AP+, sel 0110
alterparam s1=0
alterparam s2=1
alterparam s3=1
alterparam s4=0
reset
op
ac dec 10 1 100k
let h = (v(vo1) - v(vcm))/(v(pre) - v(vcm))
wrdata modes_ap_plus.txt h
* AP-, sel 1001
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=1
reset
op
ac dec 10 1 100k
let h = (v(vo1) - v(vcm))/(v(pre) - v(vcm))
wrdata modes_ap_minus.txt h
.endc
.end
