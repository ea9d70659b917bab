noise  input-referred noise of haapole, low-pass, 0.5 to 500 Hz
.include spice/haapole.spice
.param s1=1 s2=0 s3=0 s4=0 c0=1 c1=1 c2=0 c3=1 c4=0 supply_start=1
.include benches/fixture.spice
ven en_drv 0 {vdig}
ren en_drv en 1k
vsig pre vcm dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* KLU breaks .noise, so the default solver stays
noise v(vo1, vcm) vsig dec 20 0.5 500 1
setplot noise2
wrdata noise_vo1.txt all
noise v(vo2, vcm) vsig dec 20 0.5 500 1
setplot noise4
wrdata noise_vo2.txt all
.endc
.end
