modes  six responses of haapole selected by sel
.include spice/ta2.spice
.include spice/ddta.spice
.include spice/haapole_core.spice
.include spice/haapole.spice
.param s1=1 s2=0 s3=0 s4=0 c0=1 c1=1 c2=0 c3=1 c4=0 supply_start=1
.include benches/fixture.spice
ven en_drv 0 {vdig}
ren en_drv en 1k
vsig pre vcm dc 0 ac 1

.control
set num_threads=1
* LP+ 0001, LP- 0010, HP+ 0100, HP- 1000, AP+ 0110, AP- 1001
foreach mode lp_plus lp_minus hp_plus hp_minus ap_plus ap_minus
  if $mode eq 'lp_plus'
    alterparam s1=1 s2=0 s3=0 s4=0
  end
  if $mode eq 'lp_minus'
    alterparam s1=0 s2=1 s3=0 s4=0
  end
  if $mode eq 'hp_plus'
    alterparam s1=0 s2=0 s3=1 s4=0
  end
  if $mode eq 'hp_minus'
    alterparam s1=0 s2=0 s3=0 s4=1
  end
  if $mode eq 'ap_plus'
    alterparam s1=0 s2=1 s3=1 s4=0
  end
  if $mode eq 'ap_minus'
    alterparam s1=1 s2=0 s3=0 s4=1
  end
  reset
  op
  ac dec 10 1 100k
  let h = (v(vo1) - v(vcm))/(v(pre) - v(vcm))
  wrdata modes_$mode.txt h
end
.endc
.end
