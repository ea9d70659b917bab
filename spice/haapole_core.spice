* ------------------------------------------------------------------------
* haapole_core.spice  two DDTAs with their power-down switches
* ------------------------------------------------------------------------
* DDTA1 sums in1 - in2 - vo1 into w1 and drives C1 at x. DDTA2 gives
* vo1 = x + in3 - in4 and drives R1 at vo2.

.include ddta.spice

.subckt haapole_core in1 in2 in3 in4 x vo1 vo2 ib1 ib2 iset1 iset2 en vdd vcm vss
xddta1 in1 vcm in2 vo1 w1  x   ib1 iset1 en vdd vcm vss ddta1
xddta2 x   in3 in4 vcm vo1 vo2 ib2 iset2 en vdd vcm vss ddta2

.ends haapole_core
