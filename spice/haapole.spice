* ------------------------------------------------------------------------
* haapole.spice  first-order versatile filter macro, top level
* ------------------------------------------------------------------------

.include haapole_core.spice
.include vcm_gen.spice
.include bias.spice
.include idac5.spice
.include insel.spice

.subckt haapole vin vo1 vo2 vcm iref sel4 sel3 sel2 sel1 code4 code3 code2 code1 code0 en vdd vss

* ------------------------------------------------------------------------
* Rail, bias and trim
* ------------------------------------------------------------------------
xvcm  vcm en vdd vss vcm_gen
xbias iref ib1 ib2 iset2 idac en vdd vcm vss bias
xdac  code4 code3 code2 code1 code0 idac iset1 en vdd vss idac5

* ------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------
xsel  vin sel4 sel3 sel2 sel1 en in1 in2 in3 in4 vdd vcm vss insel
xcore in1 in2 in3 in4 x vo1 vo2 ib1 ib2 iset1 iset2 en vdd vcm vss haapole_core

* C1, 100 pF in ten 10 pF units, bottom plate on vcm like every other
* signal reference
xc1_0 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc1_1 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc1_2 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc1_3 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc1_4 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc1_5 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc1_6 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc1_7 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc1_8 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xc1_9 x vcm sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* R1, gm2 R1 = 1
xr1 vo2 vcm vss haapole_r1

* ------------------------------------------------------------------------
* Estimates for the core's schematic
* ------------------------------------------------------------------------
* Wire loads and n-well junctions of the drawn core sit here, on its inner
* nets, so that the core's own netlist holds only what its layout can
* match. The trim bench of the drawn core keeps the junctions, which its
* extraction does not carry, and drops the wire loads on inner nets.

* TA wells, each a net of the signal path, about 4300 um2 of pair,
* replica and injection gate in TA1 and TA2
cw_ta1_well   xcore.w1   vss 5f
cw_ta2_well   vo1        vss 5f
cw_neg_well   x          vss 5f
xj_ta1_inp    vss xcore.w1 sky130_fd_pr__model__parasitic__diode_pw2dn area=5000 perim=300
xj_ta2_inp    vss vo1      sky130_fd_pr__model__parasitic__diode_pw2dn area=5000 perim=300
xj_neg_inp    vss x        sky130_fd_pr__model__parasitic__diode_pw2dn area=300  perim=70
xj_ta1_inn    vss vcm      sky130_fd_pr__model__parasitic__diode_pw2dn area=5000 perim=300
xj_ta2_inn    vss vcm      sky130_fd_pr__model__parasitic__diode_pw2dn area=5000 perim=300
xj_neg_inn    vss vcm      sky130_fd_pr__model__parasitic__diode_pw2dn area=300  perim=70

* DDCC input wells, twice the pair's gate area
cw_ddcc1_wp   xcore.xddta1.xddcc.wp vss 5f
cw_ddcc1_wn   xcore.xddta1.xddcc.wn vss 5f
cw_ddcc2_wp   xcore.xddta2.xddcc.wp vss 5f
cw_ddcc2_wn   xcore.xddta2.xddcc.wn vss 5f
xj_ddcc1_wp   vss xcore.xddta1.xddcc.wp sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130
xj_ddcc1_wn   vss xcore.xddta1.xddcc.wn sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130
xj_ddcc2_wp   vss xcore.xddta2.xddcc.wp sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130
xj_ddcc2_wn   vss xcore.xddta2.xddcc.wn sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130

* DDCC summing nodes, the CB plates' wiring to the join switches
cw_ddcc1_sump xcore.xddta1.xddcc.sump vss 5f
cw_ddcc1_sumn xcore.xddta1.xddcc.sumn vss 5f
cw_ddcc2_sump xcore.xddta2.xddcc.sump vss 5f
cw_ddcc2_sumn xcore.xddta2.xddcc.sumn vss 5f

* signal nets
cw_x          x          vss 20f
cw_vo1        vo1        vss 25f
cw_vo2        vo2        vss 10f
cw_w1         xcore.w1   vss 10f
cw_ta_out1    x          vss 5f
cw_ta_out2    vo2        vss 5f
.ends haapole

* ------------------------------------------------------------------------
* R1
* ------------------------------------------------------------------------
* A subcircuit of its own, so the func testbench measures the same resistor.

.subckt haapole_r1 a b sub
xr a b sub sky130_fd_pr__res_high_po w=0.35 l=3500
.ends haapole_r1
