* ------------------------------------------------------------------------
* ddcc.spice  multiple-input bulk-driven DDCC front end
* ------------------------------------------------------------------------
.subckt ddcc yp1 yp2 yn1 yn2 w bias en vdd vcm vss
+ params: cb=15 kin=10 k2=6.5 kc=5 cc=1 rz=1.5 lnm=5 lp=8 wpair=400 lpair=1.25 ppf=0.75
* cb and cc are in pF and rz in MOhm. kin and k2 are the currents of one
* input branch and of xm10 over the bias port current, kc the ratio of
* xm10 to the xm11 copy, ppf the positive-feedback ratio m. lnm is the length
* of the loads and of xm10, xm11, lp that of the PMOS mirror, wpair and
* lpair the input device size.

* ------------------------------------------------------------------------
* enable buffer
* ------------------------------------------------------------------------
* en can arrive at 1.8 V, so it only ever reaches a gate.
xen1  enb en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xen2  enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xen3  eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xen4  eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------
xb0a  bias bias vss vss sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58 ps=8.58
xb0b  bias bias vss vss sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58 ps=8.58
* replica sink at half the port current
xb1   rep  bias vss vss sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58 ps=8.58

* pair gate replica, near 1/(2 kin) of one input device; the extra width
* offsets the input wells sitting a few mV below vcm
xrep  rep  gate vcm vcm sky130_fd_pr__pfet_01v8_lvt w={0.52*wpair/kin} l={lpair}
+ ad={0.15*wpair/kin} as={0.15*wpair/kin} pd={2*(0.52*wpair/kin+0.29)} ps={2*(0.52*wpair/kin+0.29)}
xrsw  rep  eni  gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* input stage
* ------------------------------------------------------------------------
* 500 um2 for flicker noise. Size W/L for about 0.6 nA a square in one
* input device: the gate then sits near 0.1 V at slow_cold, where the
* replica sink still saturates. A wider pair leaves the diode replica with
* too little Vsd at fast_hot and the input stage runs up to 1.6 times its
* share there, a narrower one starves the sink at slow_cold.
* Junctions are those of 20 fingers of 20 um with sources outside. The drain
* junction leaks out of the well and sets its DC level below vcm, so its
* perimeter is kept to the gate edges.
xm1   d1   gate vcm wp  sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair}
+ ad={0.29*wpair} as={0.29*wpair} pd={1.03*wpair} ps={1.1325*wpair}
xm2   d2   gate vcm wn  sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair}
+ ad={0.29*wpair} as={0.29*wpair} pd={1.03*wpair} ps={1.1325*wpair}

* loads, 840 um2 a side at lnm = 5; W/L = 19 keeps the drains 100 mV below vcm.
* A short lnm is for a follower whose noise the filter loop shapes away: the
* drain nodes then carry a few hundred fF, not several pF.
xm5   d1   d1   vss vss sky130_fd_pr__nfet_01v8_lvt w={19.2*lnm} l={lnm}
+ ad={5.57*lnm} as={5.57*lnm} pd={2*(19.2*lnm+0.29)} ps={2*(19.2*lnm+0.29)}
xm6   d2   d2   vss vss sky130_fd_pr__nfet_01v8_lvt w={19.2*lnm} l={lnm}
+ ad={5.57*lnm} as={5.57*lnm} pd={2*(19.2*lnm+0.29)} ps={2*(19.2*lnm+0.29)}
* positive feedback
* ppf sets the first-stage gain 1/(1 - ppf). Above about 0.9 a few percent of
* load mismatch would take the pair close to latching.
xm7   d1   d2   vss vss sky130_fd_pr__nfet_01v8_lvt w={19.2*ppf*lnm} l={lnm}
+ ad={5.57*ppf*lnm} as={5.57*ppf*lnm} pd={2*(19.2*ppf*lnm+0.29)} ps={2*(19.2*ppf*lnm+0.29)}
xm8   d2   d1   vss vss sky130_fd_pr__nfet_01v8_lvt w={19.2*ppf*lnm} l={lnm}
+ ad={5.57*ppf*lnm} as={5.57*ppf*lnm} pd={2*(19.2*ppf*lnm+0.29)} ps={2*(19.2*ppf*lnm+0.29)}

* ------------------------------------------------------------------------
* second stage
* ------------------------------------------------------------------------
* The non-tailed pair weighs y- by m at either drain alone, so the output
* takes d1 - d2: xm11 copies d2 at one fifth scale into the xm12 mirror.
* xm10 and xm11 run at the density and length of the diode loads, so the
* stage biases itself from the input stage and its systematic offset cancels.
xm10  x10  d1   vss vss sky130_fd_pr__nfet_01v8_lvt w={33.6*lnm*k2/kin} l={lnm}
+ ad={9.74*lnm*k2/kin} as={9.74*lnm*k2/kin} pd={2*(33.6*lnm*k2/kin+0.29)} ps={2*(33.6*lnm*k2/kin+0.29)}
xm10c w    casc x10 vss sky130_fd_pr__nfet_01v8_lvt w={67*k2/kin} l=2
+ ad={19.4*k2/kin} as={19.4*k2/kin} pd={2*(67*k2/kin+0.29)} ps={2*(67*k2/kin+0.29)}
xm11  x11  d2   vss vss sky130_fd_pr__nfet_01v8_lvt w={33.6*lnm*k2/kin/kc} l={lnm}
+ ad={9.75*lnm*k2/kin/kc} as={9.75*lnm*k2/kin/kc} pd={2*(33.6*lnm*k2/kin/kc+0.29)} ps={2*(33.6*lnm*k2/kin/kc+0.29)}
xm11c mir  casc x11 vss sky130_fd_pr__nfet_01v8_lvt w={67*k2/kin/kc} l=2
+ ad={19.45*k2/kin/kc} as={19.45*k2/kin/kc} pd={2*(67*k2/kin/kc+0.29)} ps={2*(67*k2/kin/kc+0.29)}
* lp trades output resistance for the mirror pole, which sits near the crossover
xm12  mir  mir  vsw vdd sky130_fd_pr__pfet_01v8_lvt w={3.25*lp*k2/kc} l={lp}
+ ad={0.95*lp*k2/kc} as={0.95*lp*k2/kc} pd={2*(3.25*lp*k2/kc+0.29)} ps={2*(3.25*lp*k2/kc+0.29)}
xm9   w    mir  vsw vdd sky130_fd_pr__pfet_01v8_lvt w={3.25*lp*k2} l={lp}
+ ad={0.94*lp*k2} as={0.94*lp*k2} pd={2*(3.25*lp*k2+0.29)} ps={2*(3.25*lp*k2+0.29)}

* cascode bias from the port, not from xm12: a bias taken from the
* mirror it cascodes has a second, zero-current operating point.
* The lower device sits at the density of xm10, the upper one at 1/16 the
* density of xm10c, so xm10 keeps about 3 nVt less than the diode drop.
* cascode reference at a quarter of the port current
xb2   pref bias vss vss sky130_fd_pr__nfet_01v8 w=4  l=16   ad=1.16  as=1.16  pd=8.58 ps=8.58
xp0   pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16  as=1.16  pd=8.58 ps=8.58
xmcp  casc pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16  as=1.16  pd=8.58 ps=8.58
xmcb  casc casc cbot vss sky130_fd_pr__nfet_01v8_lvt w={268/kin} l=2
+ ad={77.7/kin} as={77.7/kin} pd={2*(268/kin+0.29)} ps={2*(268/kin+0.29)}
xmca  cbot cbot vss vss sky130_fd_pr__nfet_01v8_lvt w={42/kin} l=5
+ ad={12.2/kin} as={12.2/kin} pd={2*(42/kin+0.29)} ps={2*(42/kin+0.29)}

* Miller compensation
xcc   mill w   sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cc)} l={sqrt(500*cc)}
xrz   d1   mill vss sky130_fd_pr__res_high_po w=0.35 l={rz*1070}

* ------------------------------------------------------------------------
* input capacitors and well bias
* ------------------------------------------------------------------------
* The capacitors and pseudo-resistors sum onto sump and sumn, which the
* join switches tie to the pair wells wp and wn. At release the joins open
* while the wells stay precharged and the pair gates come down from vdd, so
* the gate charge goes to vcm instead of the summing node. The joins close
* once the gates have settled, and the charge of the summing node then
* spreads over the well as it would have with no switch at all.
xcp1  sump yp1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xcp2  sump yp2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xcp3  sump vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xrp1  yp1  sump wp pseudores
xrp2  yp2  sump wp pseudores
xrp3  vcm  sump wp pseudores
* about 130 kOhm at slow_cold, so its pole with the well's 1.5 pF sits
* near 0.8 MHz
xjp   sump join wp   wp  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

xcn1  sumn yn1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xcn2  sumn yn2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xcn3  sumn w   sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xrn1  yn1  sumn wn pseudores
xrn2  yn2  sumn wn pseudores
xrn3  w    sumn wn pseudores
xjn   sumn join wn   wn  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------
* power-down
* ------------------------------------------------------------------------
xsb   bias enb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The second stage and the output clamp wait for settled, not en. With the
* wells held the loop is open, and a running output sat 150 to 250 mV off
* vcm through the hold. The charge it pushed through the pseudo-resistors
* into the summing nodes left vo1 9 mV off at tt.
xsp   mir  settled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsc   casc hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr   pref eni vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pair gates go above vcm, because lvt devices at zero Vsg still conduct at fast_hot
xsg   gate eni vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5    ad=0.58  as=0.58  pd=4.58 ps=4.58
xsd1  d1   enb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd2  d2   enb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* supply header of the PMOS mirrors, because xm9 at zero Vsg leaks several
* nA into the output clamp at fast_hot
xhdr  vsw  hold vdd  vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6

* output clamp
xswn  w    hold vcm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp  w    settled vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Each precharge switch sits in the well it serves, so its junctions are
* zero-biased and draw no current from the well. They let go on settled,
* not on en.
xspp  wp   settled vcm  wp  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspn  wn   settled vcm  wn  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* well release timer
* ------------------------------------------------------------------------
* A 1/16 copy of the bias port current discharges the timer node from
* vdd. It starts with the bias, as the pair gates do, and the gates slew on
* half the port current, so the two delays track over corners. 0.8 pF
* gives 0.60 ms at tt, 0.40 ms at fast_hot and 0.90 ms at slow_cold, where
* the gates settle in 0.33 ms at tt and 0.21 ms at fast_hot.
xtpre timer eni  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtsnk timer bias vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=8   ad=0.145 as=0.145 pd=1.58 ps=1.58
xtcap timer vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Three inverters square the slow ramp, 1 um long to limit the crossing
* current of the first.
xt1n  tmid1 timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1p  tmid1 timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2n  hold tmid1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2p  hold tmid1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3n  settled hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3p  settled hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* join = en and not settled. The joins close one gate delay after the
* precharge switches open, and close at once in power-down.
xjna  join  enb     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xjnb  join  settled vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xjpa  jmid  enb     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xjpb  join  settled jmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends ddcc
