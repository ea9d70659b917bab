* ------------------------------------------------------------------------
* ddta.spice  the two multiple-input DDTAs of the filter
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* DDTA1
* ------------------------------------------------------------------------
* Input stage 2 x 200 nA and 15 pF CB for the noise budget, 130 nA second
* stage. The mirror is shortened to lp = 5 for phase margin; the loads keep
* l = 5 for flicker noise.

.subckt ddta1 yp1 yp2 yn1 yn2 w o ibias iset en vdd vcm vss
xddcc yp1 yp2 yn1 yn2 w ibias en vdd vcm vss ddcc cb=15 kin=10 k2=6.5 cc=0.6 rz=1.5 lp=5
* rlin of 1860 um sets gm1 so that the pole, with C1's series resistor on C1,
* sits at 500 Hz for code 11 at tt
xta   w vcm o iset en vdd vcm vss ta rlin=1860
.ends ddta1

* ------------------------------------------------------------------------
* DDTA2
* ------------------------------------------------------------------------
* Its w output is vo1, which carries DDCC1's yn2 CB, the TA2 dividers and
* the next stage, so the second stage runs at 290 nA and the input stage
* gives up current to it (2 x 80 nA). The loop around C1 shapes this
* follower's noise by (f/500 Hz)^2 in the low-pass band, so its loads and
* mirror are short and the drain nodes stay light.

.subckt ddta2 yp1 yp2 yn1 yn2 w o ibias iset en vdd vcm vss
xddcc yp1 yp2 yn1 yn2 w ibias en vdd vcm vss ddcc cb=4 kin=4 k2=14.5 cc=0.25 rz=0.5 lnm=2 lp=2
xta   w vcm o iset en vdd vcm vss ta2
.ends ddta2
