* ------------------------------------------------------------------------
* ta.spice  bulk-driven non-tailed transconductance amplifier
* ------------------------------------------------------------------------
* Each side has a half-size diode replica and a pair device in one n-well
* (the inp or inn bulk). Each pair device takes its gate from the opposite
* replica, and rlin joins the two replica drains. A common-mode step on
* both wells moves both replica gates by the same bulk shift, so the pair
* currents only see the difference of the wells. The output is
* 2 (i(inn side) - i(inp side)).

.subckt ta inp inn out iset en vdd vcm vss rlin=1200 warea=2400 wperim=200

* enable buffer
xenn   disable en      vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xenp   disable en      vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xonn   enable  disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xonp   enable  disable vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* bias input, five units so each sink takes exactly iset/5
* The units sit under a cascode so that their drains are near the replica
* drains. With the drains at Vgs the sinks were 6 % short at 0 C and the
* error moved gm over temperature.
xsetc  iset    vbn     sref    vss     sky130_fd_pr__nfet_01v8_lvt  w=10    l=1     ad=2.9    as=2.9    pd=20.6   ps=20.6
xset1  sref    iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
xset2  sref    iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
xset3  sref    iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
xset4  sref    iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
xset5  sref    iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
xbpass iset    enable  nb      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbgnd  nb      disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* replica sinks, iset/5 each, l = 8 for low drain sensitivity
xsinkp dp      nb      vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn dn      nb      vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58

* replicas and pair
* w/l = 10 keeps the replica saturated at fast_hot and its sink saturated
* at slow_cold. l = 8 holds the pair-to-replica ratio over temperature
* and keeps the pair flicker low (1280 um2 a pair device).
xrepp  dp      gp      vcm     inp     sky130_fd_pr__pfet_01v8_lvt  w=80    l=8     ad=23.2   as=23.2   pd=160.6  ps=160.6
xrepn  dn      gn      vcm     inn     sky130_fd_pr__pfet_01v8_lvt  w=80    l=8     ad=23.2   as=23.2   pd=160.6  ps=160.6
xpairp ap      gn      vcm     inp     sky130_fd_pr__pfet_01v8_lvt  w=160   l=8     ad=46.4   as=46.4   pd=320.6  ps=320.6
xpairn an      gp      vcm     inn     sky130_fd_pr__pfet_01v8_lvt  w=160   l=8     ad=46.4   as=46.4   pd=320.6  ps=320.6

* linearization resistor, 1.1 MOhm sets gm = 0.314 uS at iset = 50 nA
xrlin  dp      dn      vss     sky130_fd_pr__res_high_po    w=0.35  l={rlin}

* replica gate switches
* The diode link is opened in power-down so that the gates can go to vdd
* without forward-biasing a replica drain into its well. w = 2 keeps the
* thermal noise of the closed switch off the pair gates.
xgpass dp      enable  gp      vss     sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xgnass dn      enable  gn      vss     sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xgpoff gp      enable  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xgnoff gn      enable  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xdpoff dp      disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xdnoff dn      disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* cascode bias, long diodes leave about 5 Ut across each mirror device
xbsink vbp     nb      vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=1     l=8     ad=0.29   as=0.29   pd=2.58   ps=2.58
xbpdio vbp     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=20    ad=0.122  as=0.122  pd=1.42   ps=1.42
xbpsrc vbn     vbp     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=20    ad=0.122  as=0.122  pd=1.42   ps=1.42
xbndio vbn     vbn     vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=20    ad=0.122  as=0.122  pd=1.42   ps=1.42
xbpoff vbp     enable  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbnoff vbn     disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* inp side, 1:2 to the output sink
* Mirror devices of 320 um2 take their flicker below their thermal noise,
* w/l = 20 keeps the pair drains 100 mV under vcm at slow_cold.
xcasp  ap      vbn     sp      vss     sky130_fd_pr__nfet_01v8_lvt  w=10    l=1     ad=2.9    as=2.9    pd=20.6   ps=20.6
xdiop  sp      ap      vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=80    l=4     ad=23.2   as=23.2   pd=160.6  ps=160.6
xmirp  so      ap      vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=160   l=4     ad=46.4   as=46.4   pd=320.6  ps=320.6
xcaso  out     vbn     so      vss     sky130_fd_pr__nfet_01v8_lvt  w=20    l=1     ad=5.8    as=5.8    pd=40.6   ps=40.6

* inn side, 1:1 then 1:2 through the pmos mirror
xcasn  an      vbn     sn      vss     sky130_fd_pr__nfet_01v8_lvt  w=10    l=1     ad=2.9    as=2.9    pd=20.6   ps=20.6
xdion  sn      an      vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=80    l=4     ad=23.2   as=23.2   pd=160.6  ps=160.6
xmirn  sm      an      vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=80    l=4     ad=23.2   as=23.2   pd=160.6  ps=160.6
xcasm  pm      vbn     sm      vss     sky130_fd_pr__nfet_01v8_lvt  w=10    l=1     ad=2.9    as=2.9    pd=20.6   ps=20.6
xcpm   pm      vbp     tm      vdd     sky130_fd_pr__pfet_01v8_lvt  w=10    l=1     ad=2.9    as=2.9    pd=20.6   ps=20.6
xdpm   tm      pm      vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=30    l=6     ad=8.7    as=8.7    pd=60.6   ps=60.6
xmpo   to      pm      vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=60    l=6     ad=17.4   as=17.4   pd=120.6  ps=120.6
xcpo   out     vbp     to      vdd     sky130_fd_pr__pfet_01v8_lvt  w=20    l=1     ad=5.8    as=5.8    pd=40.6   ps=40.6
xpmoff pm      enable  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* output clamp, long devices to keep the off leakage off the output
xclmpn out     disable vcm     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42
xclmpp out     enable  vcm     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42

* well junctions
xwellp vss     inp     sky130_fd_pr__model__parasitic__diode_pw2dn area={warea} perim={wperim}
xwelln vss     inn     sky130_fd_pr__model__parasitic__diode_pw2dn area={warea} perim={wperim}
* wire estimate
cwirep inp     vss     5f
cwiren inn     vss     5f
cwireo out     vss     5f
.ends ta
