func  low-pass response of haapole at code 11
.include spice/haapole.spice
.param s1=1 s2=0 s3=0 s4=0 c0=1 c1=1 c2=0 c3=1 c4=0 supply_start=1
.param iset_nominal=50n
.include benches/fixture.spice
ven en_drv 0 {vdig}
ren en_drv en 1k
vsig pre vcm dc 0 ac 1

* TA2 alone, out held at its vcm, for gm2
vcm_probe cm_probe 0 {0.55*vdd}
vin_probe in_probe cm_probe dc 0 ac 1
vout_probe out_probe cm_probe dc 0
bset_probe vdd set_probe i = iset_nominal*(temper + 273.15)/300.15
xta2_probe in_probe cm_probe out_probe set_probe vdd vdd cm_probe 0 ta2

* a copy of R1
vr1_probe r1_probe 0 dc 0
xr1_probe r1_probe 0 0 haapole_r1

.control
set num_threads=1
op
ac dec 20 1 100k
let h1 = (v(vo1) - v(vcm))/(v(pre) - v(vcm))
let h2 = (v(vo2) - v(vcm))/(v(pre) - v(vcm))
let gm2 = i(vout_probe)
let hx = (v(xdut.x) - v(vcm))/(v(pre) - v(vcm))
wrdata func_ac.txt h1 h2 gm2 hx
dc vr1_probe 0 0.1 0.1
wrdata func_r1.txt i(vr1_probe)
.endc
.end
