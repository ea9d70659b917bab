* ------------------------------------------------------------------------
* ddta.spice  the two multiple-input DDTAs of the filter
* ------------------------------------------------------------------------

.include pseudores.spice
.include ddcc.spice
.include ta.spice

* ------------------------------------------------------------------------
* DDTA1
* ------------------------------------------------------------------------
* Input stage 2 x 166 nA and 15 pF CB for the noise budget, 114 nA second
* stage. The mirror is shortened to lp = 5 for phase margin; the loads keep
* l = 5 for flicker noise.
* xneg is a small copy of TA1 in positive feedback on x. Its conductance,
* about -1 % of gm1 per unit of k, takes the follower delays out of the
* ratio of the low-pass pole to the all-pass quadrature. Its iset diode
* shares TA1's, so it follows the trim code.
* TA1's mirrors are 2 um long, a quarter of TA2's. At l = 8 um their poles
* near 2.5 kHz lagged gm1 by 12 degrees at 500 Hz, which the pole loop
* turned into a second-order roll-off; at l = 2 um the lag is 0.2 degrees
* and the in-band noise of TA1 is the same.

.subckt ddta1 yp1 yp2 yn1 yn2 w o ibias iset en vdd vcm vss
xddcc yp1 yp2 yn1 yn2 w ibias en vdd vcm vss ddcc cb=15 kin=8.3 k2=5.7 kc=6 cc=0.6 rz=1.5 lp=5
xta   w vcm o iset en vdd vcm vss ta rlin=8200 wsink=8 k=1.25 winj=0.42 lm=2 wm=80 wq=40
xneg  o vcm o iset en vdd vcm vss ta rlin=100000 wr=8 wset=0.42 wsink=0.42 wm=2 wq=2 lm=2 rn=1 rp=1 k=0.5 winj=0.42
.ends ddta1

* ------------------------------------------------------------------------
* DDTA2
* ------------------------------------------------------------------------
* Its w output is vo1, which carries DDCC1's yn2 CB, TA2's well and the
* next stage, so the second stage runs at 270 nA and the input stage gives
* up current to it (2 x 80 nA). The stronger positive feedback (0.85)
* raises the first-stage gain, which the light drain nodes allow. The loop around C1 shapes this follower's
* noise by (f/500 Hz)^2 in the low-pass band, so its loads and mirror are
* short and the drain nodes stay light.

.subckt ddta2 yp1 yp2 yn1 yn2 w o ibias iset en vdd vcm vss
xddcc yp1 yp2 yn1 yn2 w ibias en vdd vcm vss ddcc cb=4 kin=4 k2=13.5 kc=8 ppf=0.85 cc=0.25 rz=0.5 lnm=1.5 lp=2 wpair=224 lpair=2.24
xta   w vcm o iset en vdd vcm vss ta2
.ends ddta2

* ------------------------------------------------------------------------
* TA2
* ------------------------------------------------------------------------
* TA1's circuit, driven directly on its wells by vo1 and vcm. A subcircuit
* of its own, so the func testbench measures the same transconductor.

.subckt ta2 inp inn out iset en vdd vcm vss
xta inp inn out iset en vdd vcm vss ta
.ends ta2
