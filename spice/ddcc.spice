* ------------------------------------------------------------------------
* ddcc.spice  multiple-input bulk-driven DDCC front end
* ------------------------------------------------------------------------
* w = yp1 + yp2 - yn1 - yn2 about vcm. Parameters:
*   cb   CB of each of the six input capacitors (pF)
*   kin  current of each input branch over the bias port current
*   k2   second-stage current over the bias port current
*   cc   Miller capacitor (pF)
*   rz   nulling resistor (MOhm)

.subckt ddcc yp1 yp2 yn1 yn2 w bias en vdd vcm vss
+ params: cb=15 kin=10 k2=6.5 cc=1.5 rz=1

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
* half-size copies: each internal branch runs at half the port current
xb1   rep  bias vss vss sky130_fd_pr__nfet_01v8 w=4  l=8    ad=1.16  as=1.16  pd=8.58 ps=8.58

* pair gate replica, 1/(2 kin) of one input device
xrep  rep  gate vcm vcm sky130_fd_pr__pfet_01v8_lvt w={208/kin} l=1.25
+ ad={60/kin} as={60/kin} pd={2*(208/kin+0.29)} ps={2*(208/kin+0.29)}
xrsw  rep  eni  gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

* second-stage reference, 1/40 of one input branch and its load, so the
* second-stage current tracks the input stage at every corner
xmd   dd   gate vcm vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmdn  dd   dd   vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=5 ad=1.22 as=1.22 pd=8.98 ps=8.98
xb3   pbias dd  vss vss sky130_fd_pr__nfet_01v8_lvt w={84/kin} l=5
+ ad={24.4/kin} as={24.4/kin} pd={2*(84/kin+0.29)} ps={2*(84/kin+0.29)}
xp0   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ------------------------------------------------------------------------
* input stage
* ------------------------------------------------------------------------
* 500 um2 for flicker noise; W/L = 320 keeps the gate 50 mV above vss at slow_cold.
* Junctions are those of 20 fingers of 20 um with sources outside. The drain
* junction leaks out of the well and sets its DC level below vcm, so its
* perimeter is kept to the gate edges.
xm1   d1   gate vcm wp  sky130_fd_pr__pfet_01v8_lvt w=400 l=1.25 ad=116 as=116 pd=412 ps=453
xm2   d2   gate vcm wn  sky130_fd_pr__pfet_01v8_lvt w=400 l=1.25 ad=116 as=116 pd=412 ps=453

* loads, 840 um2 a side; W/L = 19 keeps the drains 100 mV below vcm
xm5   d1   d1   vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=5  ad=27.8 as=27.8 pd=192.6 ps=192.6
xm6   d2   d2   vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=5  ad=27.8 as=27.8 pd=192.6 ps=192.6
* positive feedback, m = 0.75
xm7   d1   d2   vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=5  ad=20.9 as=20.9 pd=144.6 ps=144.6
xm8   d2   d1   vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=5  ad=20.9 as=20.9 pd=144.6 ps=144.6

* ------------------------------------------------------------------------
* second stage
* ------------------------------------------------------------------------
* same density as the diode loads, so the systematic offset cancels
xm10  w    d1   vss vss sky130_fd_pr__nfet_01v8_lvt w={153*k2/kin} l=5
+ ad={44.4*k2/kin} as={44.4*k2/kin} pd={2*(153*k2/kin+0.29)} ps={2*(153*k2/kin+0.29)}
xm9   w    pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={12.9*k2} l=4
+ ad={3.74*k2} as={3.74*k2} pd={2*(12.9*k2+0.29)} ps={2*(12.9*k2+0.29)}

* Miller compensation
xcc   mill w   sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cc)} l={sqrt(500*cc)}
xrz   d1   mill vss sky130_fd_pr__res_high_po w=0.35 l={rz*1070}

* ------------------------------------------------------------------------
* input capacitors and well bias
* ------------------------------------------------------------------------
xcp1  wp   yp1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xcp2  wp   yp2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xcp3  wp   vcm sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xrp1  yp1  wp  wp pseudores
xrp2  yp2  wp  wp pseudores
xrp3  vcm  wp  wp pseudores

xcn1  wn   yn1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xcn2  wn   yn2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xcn3  wn   w   sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cb)} l={sqrt(500*cb)}
xrn1  yn1  wn  wn pseudores
xrn2  yn2  wn  wn pseudores
xrn3  w    wn  wn pseudores

* well to substrate, about 1000 um2 around the device and its pseudo-resistors
xdp   vss  wp  sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130
xdn   vss  wn  sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130

* ------------------------------------------------------------------------
* power-down
* ------------------------------------------------------------------------
xsb   bias enb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp   pbias eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pair gates go above vcm, because lvt devices at zero Vsg still conduct at fast_hot
xsg   gate eni vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5    ad=0.58  as=0.58  pd=4.58 ps=4.58
xsd1  d1   enb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd2  d2   enb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output clamp
xswn  w    enb vcm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp  w    eni vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Each precharge switch sits in the well it serves, so its junctions are
* zero-biased and draw no current from the well.
xspp  wp   eni vcm  wp  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspn  wn   eni vcm  wn  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------
cwp   wp   vss 5f
cwn   wn   vss 5f
cw    w    vss 5f

.ends ddcc
