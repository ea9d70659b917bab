* ------------------------------------------------------------------------
* ddta.spice  the two multiple-input DDTAs of the filter
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* DDTA1
* ------------------------------------------------------------------------
* Input stage 2 x 200 nA and 15 pF CB for the noise budget, 130 nA second
* stage so the follower stays above 33 kHz at slow_cold.

.subckt ddta1 yp1 yp2 yn1 yn2 w o ibias iset en vdd vcm vss
xddcc yp1 yp2 yn1 yn2 w ibias en vdd vcm vss ddcc cb=15 kin=10 k2=6.5 cc=1 rz=1.5
* rlin of 1860 um sets gm1 so that the pole, with the lead resistor on C1,
* sits at 500 Hz for code 11 at tt
xta   w vcm o iset en vdd vcm vss ta rlin=1860
.ends ddta1

* ------------------------------------------------------------------------
* DDTA2
* ------------------------------------------------------------------------
* Its w output is vo1, which carries DDCC1's yn2 CB, the TA2 dividers and
* the next stage, so the second stage runs at 230 nA.

.subckt ddta2 yp1 yp2 yn1 yn2 w o ibias iset en vdd vcm vss
xddcc yp1 yp2 yn1 yn2 w ibias en vdd vcm vss ddcc cb=4 kin=6 k2=11.5 cc=0.7 rz=2
xta   w vcm o iset en vdd vcm vss ta2
.ends ddta2
