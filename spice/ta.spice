* ------------------------------------------------------------------------
* ta.spice  bulk-driven non-tailed transconductance amplifier
* ------------------------------------------------------------------------
* Each side has a half-size diode replica and a pair device in one n-well
* (the inp or inn bulk). Each pair device takes its gate from the opposite
* replica, and rlin joins the two replica drains. A common-mode step on
* both wells moves both replica gates by the same bulk shift, so the pair
* currents only see the difference of the wells. The output is
* 2 (i(inn side) - i(inp side)).

.subckt ta inp inn out iset en vdd vcm vss rlin=1600 warea=120 wperim=44

* enable buffer
xenn   enb  en   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp   enb  en   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xonn   on   enb  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xonp   on   enb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias input, five units so each sink takes exactly iset/5
xset1  iset iset vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
xset2  iset iset vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
xset3  iset iset vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
xset4  iset iset vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
xset5  iset iset vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
xbpass iset on   nb  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbgnd  nb   enb  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* replica sinks, iset/5 each
xsinkp dp   nb   vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58
xsinkn dn   nb   vss vss sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58 ps=4.58

* replicas and pair, w/l = 20 keeps the gates above 0.1 V at slow_cold
xrepp  dp   gp   vcm inp sky130_fd_pr__pfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.6 ps=40.6
xrepn  dn   gn   vcm inn sky130_fd_pr__pfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.6 ps=40.6
xpairp ap   gn   vcm inp sky130_fd_pr__pfet_01v8_lvt w=40   l=1    ad=11.6  as=11.6  pd=80.6 ps=80.6
xpairn an   gp   vcm inn sky130_fd_pr__pfet_01v8_lvt w=40   l=1    ad=11.6  as=11.6  pd=80.6 ps=80.6

* linearization resistor, near 1/gm of one replica
xrlin  dp   dn   vss sky130_fd_pr__res_high_po   w=0.35 l={rlin}

* replica gate switches, open in power-down so the gates can go to vdd
xgpass dp   on   gp  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgnass dn   on   gn  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgpoff gp   on   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgnoff gn   on   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdpoff dp   enb  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdnoff dn   enb  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode bias, 5 nA each, long diodes give about 4 Ut across each mirror
xbsink vbp  nb   vss vss sky130_fd_pr__nfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
xbpdio vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpsrc vbn  vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
xbndio vbn  vbn  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpoff vbp  on   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbnoff vbn  enb  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inp side, 1:2 to the output sink
xcasp  ap   vbn  sp  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.6 ps=20.6
xdiop  sp   ap   vss vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.6 ps=20.6
xmirp  so   ap   vss vss sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.6 ps=40.6
xcaso  out  vbn  so  vss sky130_fd_pr__nfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.6 ps=40.6

* inn side, 1:1 then 1:2 through the pmos mirror
xcasn  an   vbn  sn  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.6 ps=20.6
xdion  sn   an   vss vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.6 ps=20.6
xmirn  sm   an   vss vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.6 ps=20.6
xcasm  pm   vbn  sm  vss sky130_fd_pr__nfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.6 ps=20.6
xcpm   pm   vbp  tm  vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.6 ps=20.6
xdpm   tm   pm   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=2    ad=2.9   as=2.9   pd=20.6 ps=20.6
xmpo   to   pm   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20   l=2    ad=5.8   as=5.8   pd=40.6 ps=40.6
xcpo   out  vbp  to  vdd sky130_fd_pr__pfet_01v8_lvt w=20   l=1    ad=5.8   as=5.8   pd=40.6 ps=40.6
xpmoff pm   on   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output clamp, long devices to keep the off leakage off the output
xclmpn out  enb  vcm vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xclmpp out  on   vcm vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* well junctions and wire estimates
xwellp vss  inp  sky130_fd_pr__model__parasitic__diode_pw2dn area={warea} perim={wperim}
xwelln vss  inn  sky130_fd_pr__model__parasitic__diode_pw2dn area={warea} perim={wperim}
* wire estimate
cwirep inp  vss  5f
cwiren inn  vss  5f
cwireo out  vss  5f
.ends ta
