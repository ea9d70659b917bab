* ------------------------------------------------------------------------
* fixture.spice  bench surroundings of the haapole macro
* ------------------------------------------------------------------------
* Needs .param s1 s2 s3 s4 (sel levels, 0 or 1), c0 .. c4 (code bits) and
* supply_start (1, or 0 for a supply ramp over the first 100 us),
* and the deck's own en and signal sources (ven en_drv, vsig pre vcm).

vdd vdd 0 dc {vdd} pwl(0 {vdd*supply_start} 100u {vdd})

* PTAT reference, fed from its own supply so vdd carries the macro alone
vref_sup ref_sup 0 dc {vdd} pwl(0 {vdd*supply_start} 100u {vdd})
bref ref_sup iref i = 20n*(temper + 273.15)/300.15
rref ref_sup iref 10g

* preamplifier stand-in
rpre pre vin 20k

* pins at 1.8 V levels through their drivers' resistance
vsel1 sel1_drv 0 {s1*vdig}
vsel2 sel2_drv 0 {s2*vdig}
vsel3 sel3_drv 0 {s3*vdig}
vsel4 sel4_drv 0 {s4*vdig}
rsel1 sel1_drv sel1 1k
rsel2 sel2_drv sel2 1k
rsel3 sel3_drv sel3 1k
rsel4 sel4_drv sel4 1k
vcode0 code0_drv 0 {c0*vdig}
vcode1 code1_drv 0 {c1*vdig}
vcode2 code2_drv 0 {c2*vdig}
vcode3 code3_drv 0 {c3*vdig}
vcode4 code4_drv 0 {c4*vdig}
rcode0 code0_drv code0 1k
rcode1 code1_drv code1 1k
rcode2 code2_drv code2 1k
rcode3 code3_drv code3 1k
rcode4 code4_drv code4 1k

* next stages
cload1 vo1 0 1p
cload2 vo2 0 1p

xdut vin vo1 vo2 vcm iref sel4 sel3 sel2 sel1 code4 code3 code2 code1 code0 en vdd 0 haapole
