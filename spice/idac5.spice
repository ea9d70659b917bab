* ------------------------------------------------------------------------
* idac5.spice  5-bit binary-weighted PMOS current DAC for Iset1
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Unit current source
* ------------------------------------------------------------------------
* pfet_01v8 needs 0.84 V of Vsg for 1 nA at tt, so the units are
* pfet_01v8_lvt. The lvt kit stops at l = 8, so each unit is a stack of eight.
* The low W/L keeps the reference diode at 0.18 V of Vsg at fast_hot, enough
* to saturate it. A unit of W/L = 0.4 leaves 0.12 V there and lifts the gain 2 %.
.subckt idac5_unit s g d b
xm1 n1 g s  b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
* 384 um2 a unit: lvt Avt of 10.9 mV um gives 1.5 % a unit, 0.25 LSB DNL at 3 sigma
xm2 n2 g n1 b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm3 n3 g n2 b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm4 n4 g n3 b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm5 n5 g n4 b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm6 n6 g n5 b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm7 n7 g n6 b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm8 d  g n7 b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
.ends idac5_unit

.subckt idac5_half s g d b
xm1 n1 g s  b sky130_fd_pr__pfet_01v8_lvt w=3 l=8  ad=0.87 as=0.87 pd=6.58 ps=6.58
* half the width of a unit, for the reference
xm2 n2 g n1 b sky130_fd_pr__pfet_01v8_lvt w=3 l=8  ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 n3 g n2 b sky130_fd_pr__pfet_01v8_lvt w=3 l=8  ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 n4 g n3 b sky130_fd_pr__pfet_01v8_lvt w=3 l=8  ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 n5 g n4 b sky130_fd_pr__pfet_01v8_lvt w=3 l=8  ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 n6 g n5 b sky130_fd_pr__pfet_01v8_lvt w=3 l=8  ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 n7 g n6 b sky130_fd_pr__pfet_01v8_lvt w=3 l=8  ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8 d  g n7 b sky130_fd_pr__pfet_01v8_lvt w=3 l=8  ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends idac5_half

* ------------------------------------------------------------------------
* DAC
* ------------------------------------------------------------------------
.subckt idac5 code4 code3 code2 code1 code0 iref iset1 en vdd vss

* input buffers
xen_p    enb      en       vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xen_n    enb      en       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xc0_p    code0_n  code0    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xc0_n    code0_n  code0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1_p    code1_n  code1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xc1_n    code1_n  code1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2_p    code2_n  code2    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xc2_n    code2_n  code2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xc3_p    code3_n  code3    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xc3_n    code3_n  code3    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xc4_p    code4_n  code4    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xc4_n    code4_n  code4    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* second inverters for the dump switches
xb0_p    code0_buf code0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xb0_n    code0_buf code0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_p    code1_buf code1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xb1_n    code1_buf code1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2_p    code2_buf code2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2_n    code2_buf code2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3_p    code3_buf code3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3_n    code3_buf code3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4_p    code4_buf code4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xb4_n    code4_buf code4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

xen2_p   enable   enb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xen2_n   enable   enb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* supply gate
xrail    rail     enb      vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5    ad=23.2  as=23.2  pd=160.6 ps=160.6
* standard Vt: 0.3 nA off at fast_hot for the whole DAC, 10 mV drop at slow_cold

* power-down clamps
* The unit gates are held at vdd, not vss, so that every unit is off when the
* rail returns and the gate comes down onto its level from above. Pulling it
* to vss would push several times ISET into iset1 on release.
xpd_gate gate     enable   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_copy copy     enb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate loop
* The 200 pF or so of unit gates settles in 6 ms behind a plain reference
* diode. Here the reference units feed iref and a sense diode takes the
* difference to Iref, which is mirrored 16 times onto the gate. The loop gain
* of about 35 cuts the gate time constant to about 20 us and the slew current
* to 16 Iref. The load stack balances the 8 nA standing pull-down, so the
* sense diode carries half a unit and the reference totals 20 units.
xsense   iref     iref     rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8  ad=0.122 as=0.122 pd=1.42 ps=1.42
* unit current density at half a unit, small to keep the iref pole near 10 us
xcopy    copy     iref     rail vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=8  ad=0.487 as=0.487 pd=3.94 ps=3.94
* 4 times the sense diode
xmirror  copy     copy     vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=4  ad=0.29  as=0.29  pd=2.58 ps=2.58
xdrive   gate     copy     vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=4  ad=1.16  as=1.16  pd=8.58 ps=8.58
* 4 times the mirror diode, up to 300 nA of slew
xload1   load     gate     rail vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=8  ad=3.48  as=3.48  pd=24.6 ps=24.6
xload2   gate     gate     load vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=8  ad=3.48  as=3.48  pd=24.6 ps=24.6
* eight units of W/L, in 1/16 of their area to spare gate capacitance

* reference, 19.5 units
* With the half unit of the sense diode they set Iu = Iref/20. Change the
* count to retune ISET.
xr01 rail gate iref vdd idac5_unit
xr02 rail gate iref vdd idac5_unit
xr03 rail gate iref vdd idac5_unit
xr04 rail gate iref vdd idac5_unit
xr05 rail gate iref vdd idac5_unit
xr06 rail gate iref vdd idac5_unit
xr07 rail gate iref vdd idac5_unit
xr08 rail gate iref vdd idac5_unit
xr09 rail gate iref vdd idac5_unit
xr10 rail gate iref vdd idac5_unit
xr11 rail gate iref vdd idac5_unit
xr12 rail gate iref vdd idac5_unit
xr13 rail gate iref vdd idac5_unit
xr14 rail gate iref vdd idac5_unit
xr15 rail gate iref vdd idac5_unit
xr16 rail gate iref vdd idac5_unit
xr17 rail gate iref vdd idac5_unit
xr18 rail gate iref vdd idac5_unit
xr19 rail gate iref vdd idac5_unit
xr20 rail gate iref vdd idac5_half

* always-on group, 39 units
xa01 rail gate base vdd idac5_unit
xa02 rail gate base vdd idac5_unit
xa03 rail gate base vdd idac5_unit
xa04 rail gate base vdd idac5_unit
xa05 rail gate base vdd idac5_unit
xa06 rail gate base vdd idac5_unit
xa07 rail gate base vdd idac5_unit
xa08 rail gate base vdd idac5_unit
xa09 rail gate base vdd idac5_unit
xa10 rail gate base vdd idac5_unit
xa11 rail gate base vdd idac5_unit
xa12 rail gate base vdd idac5_unit
xa13 rail gate base vdd idac5_unit
xa14 rail gate base vdd idac5_unit
xa15 rail gate base vdd idac5_unit
xa16 rail gate base vdd idac5_unit
xa17 rail gate base vdd idac5_unit
xa18 rail gate base vdd idac5_unit
xa19 rail gate base vdd idac5_unit
xa20 rail gate base vdd idac5_unit
xa21 rail gate base vdd idac5_unit
xa22 rail gate base vdd idac5_unit
xa23 rail gate base vdd idac5_unit
xa24 rail gate base vdd idac5_unit
xa25 rail gate base vdd idac5_unit
xa26 rail gate base vdd idac5_unit
xa27 rail gate base vdd idac5_unit
xa28 rail gate base vdd idac5_unit
xa29 rail gate base vdd idac5_unit
xa30 rail gate base vdd idac5_unit
xa31 rail gate base vdd idac5_unit
xa32 rail gate base vdd idac5_unit
xa33 rail gate base vdd idac5_unit
xa34 rail gate base vdd idac5_unit
xa35 rail gate base vdd idac5_unit
xa36 rail gate base vdd idac5_unit
xa37 rail gate base vdd idac5_unit
xa38 rail gate base vdd idac5_unit
xa39 rail gate base vdd idac5_unit

* bit 0, 1 unit
xg0_01 rail gate group0 vdd idac5_unit

* bit 1, 2 units
xg1_01 rail gate group1 vdd idac5_unit
xg1_02 rail gate group1 vdd idac5_unit

* bit 2, 4 units
xg2_01 rail gate group2 vdd idac5_unit
xg2_02 rail gate group2 vdd idac5_unit
xg2_03 rail gate group2 vdd idac5_unit
xg2_04 rail gate group2 vdd idac5_unit

* bit 3, 8 units
xg3_01 rail gate group3 vdd idac5_unit
xg3_02 rail gate group3 vdd idac5_unit
xg3_03 rail gate group3 vdd idac5_unit
xg3_04 rail gate group3 vdd idac5_unit
xg3_05 rail gate group3 vdd idac5_unit
xg3_06 rail gate group3 vdd idac5_unit
xg3_07 rail gate group3 vdd idac5_unit
xg3_08 rail gate group3 vdd idac5_unit

* bit 4, 16 units
xg4_01 rail gate group4 vdd idac5_unit
xg4_02 rail gate group4 vdd idac5_unit
xg4_03 rail gate group4 vdd idac5_unit
xg4_04 rail gate group4 vdd idac5_unit
xg4_05 rail gate group4 vdd idac5_unit
xg4_06 rail gate group4 vdd idac5_unit
xg4_07 rail gate group4 vdd idac5_unit
xg4_08 rail gate group4 vdd idac5_unit
xg4_09 rail gate group4 vdd idac5_unit
xg4_10 rail gate group4 vdd idac5_unit
xg4_11 rail gate group4 vdd idac5_unit
xg4_12 rail gate group4 vdd idac5_unit
xg4_13 rail gate group4 vdd idac5_unit
xg4_14 rail gate group4 vdd idac5_unit
xg4_15 rail gate group4 vdd idac5_unit
xg4_16 rail gate group4 vdd idac5_unit

* steering switches
* Each group is steered to iset1 or dumped to vss, so the units never
* turn off. The base switch stays on in power-down so that its drain is
* never left floating up to the rail, which would dump into iset1 on release.
* Widths of 0.5 um a unit keep every group drain at the same level.
xs_base  iset1    vss       base   vdd sky130_fd_pr__pfet_01v8_lvt w=19.5 l=0.5 ad=5.66  as=5.66  pd=39.6 ps=39.6
xs0_on   iset1    code0_n   group0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0_dump vss      code0_buf group0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1_on   iset1    code1_n   group1 vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
xs1_dump vss      code1_buf group1 vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
xs2_on   iset1    code2_n   group2 vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
xs2_dump vss      code2_buf group2 vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
xs3_on   iset1    code3_n   group3 vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
xs3_dump vss      code3_buf group3 vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
xs4_on   iset1    code4_n   group4 vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32  as=2.32  pd=16.6 ps=16.6
xs4_dump vss      code4_buf group4 vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  ad=2.32  as=2.32  pd=16.6 ps=16.6

* wire estimates
cw_gate   gate   vss 5f
cw_rail   rail   vss 5f
cw_copy   copy   vss 5f
cw_load   load   vss 5f
cw_iref   iref   vss 5f
cw_base   base   vss 5f
cw_group0 group0 vss 5f
cw_group1 group1 vss 5f
cw_group2 group2 vss 5f
cw_group3 group3 vss 5f
cw_group4 group4 vss 5f
cw_iset1  iset1  vss 5f
.ends idac5
