* ------------------------------------------------------------------------
* ta.spice  bulk-driven non-tailed transconductance amplifier
* ------------------------------------------------------------------------
* Each pair device takes its gate from the diode replica in the opposite
* well, so the output goes as sinh of the well difference. The replicas
* share one tail sink through the two halves of rlin, which makes the
* sink's noise common-mode. Both paths to the output are 1:k degenerated
* mirrors. TA2 takes the defaults. TA1 and its copy must set winj=0.42,
* and TA1 also wsink=8 and k=1.25, to stay at their trimmed values.

.subckt ta inp inn out iset en vdd vcm vss
+ rlin=2000 wr=160 wset=8 wsink=10.8 wm=320 wq=160 lm=8 rn=3000 rp=5000 k=1.32
+ winj=52

* enable buffer
xenn   disable en      vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xenp   disable en      vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xonn   enable  disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xonp   enable  disable vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* The tail takes wsink/(2 wset) of iset, 0.68 iset in TA2.
xset1  iset    iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w={wset}  l=8  ad={0.29*wset} as={0.29*wset} pd={2*wset+0.6} ps={2*wset+0.6}
xset2  iset    iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w={wset}  l=8  ad={0.29*wset} as={0.29*wset} pd={2*wset+0.6} ps={2*wset+0.6}
xset3  iset    iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w={wset}  l=8  ad={0.29*wset} as={0.29*wset} pd={2*wset+0.6} ps={2*wset+0.6}
xset4  iset    iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w={wset}  l=8  ad={0.29*wset} as={0.29*wset} pd={2*wset+0.6} ps={2*wset+0.6}
xbpass iset    enable  nb      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xbgnd  nb      disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* tail sink
xsink1 tail    nb      vss     vss     sky130_fd_pr__nfet_01v8_lvt  w={wsink} l=8 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.6} ps={2*wsink+0.6}
xsink2 tail    nb      vss     vss     sky130_fd_pr__nfet_01v8_lvt  w={wsink} l=8 ad={0.29*wsink} as={0.29*wsink} pd={2*wsink+0.6} ps={2*wsink+0.6}

* ------------------------------------------------------------------------
* Replicas and pair
* ------------------------------------------------------------------------
* W/L = 20 is a compromise. It lifts the replica gates to 0.1 V at
* slow_cold, where the tail is short of headroom, and still leaves the
* replica 60 mV of Vsd at fast_hot.
xrepp  dp      gp      vcm     inp     sky130_fd_pr__pfet_01v8_lvt  w={wr}    l=8  ad={0.29*wr} as={0.29*wr} pd={2*wr+0.6} ps={2*wr+0.6}
xrepn  dn      gn      vcm     inn     sky130_fd_pr__pfet_01v8_lvt  w={wr}    l=8  ad={0.29*wr} as={0.29*wr} pd={2*wr+0.6} ps={2*wr+0.6}
xpairp ap      gn      vcm     inp     sky130_fd_pr__pfet_01v8_lvt  w={2*wr}  l=8  ad={0.58*wr} as={0.58*wr} pd={4*wr+0.6} ps={4*wr+0.6}
xpairn an      gp      vcm     inn     sky130_fd_pr__pfet_01v8_lvt  w={2*wr}  l=8  ad={0.58*wr} as={0.58*wr} pd={4*wr+0.6} ps={4*wr+0.6}

* second-harmonic trim
* With one well driven, the body-effect curvature of the inp devices and
* the tail sink's drop out of saturation at slow_cold both lower gm as inp
* rises. A pair-like device in the inp well supplies part of the tail
* current from vcm, so gm rises with inp instead. winj = 52 centres HD2 of
* TA2 between slow_cold and tt.
xinj   tail    gn      vcm     inp     sky130_fd_pr__pfet_01v8_lvt  w={winj}  l=8  ad={0.29*winj} as={0.29*winj} pd={2*winj+0.6} ps={2*winj+0.6}

* linearization resistor, split around the tail
* A short rlin (rho near 0.5) keeps the tail 20 mV higher at slow_cold.
* The third harmonic then comes from the compressive side and stays below
* -48 dBc at 50 mV.
xrlinp dp      tail    vss     sky130_fd_pr__res_high_po    w=0.35  l={rlin/2}
xrlinn dn      tail    vss     sky130_fd_pr__res_high_po    w=0.35  l={rlin/2}

* replica gate switches
* The diode link is opened in power-down so that the gates can go to vdd
* without forward-biasing a replica drain into its well. The link is lvt,
* because a regular device passing 0.4 V at fs was nearly off and its
* noise reached the pair gates.
xgpass dp      enable  gp      vss     sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xgnass dn      enable  gn      vss     sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58
xgpoff gp      enable  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xgnoff gn      enable  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xdpoff dp      disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xdnoff dn      disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------
* Source resistors of about 65 mV (NMOS) and 105 mV (PMOS) at slow_cold
* bring each mirror device's noise to about a third of its weak-inversion
* value and raise the output resistance. The NMOS drop is what the pair
* drains leave at slow_cold.

* inp side, 1:k sink
xdiop  ap      ap      sdp     vss     sky130_fd_pr__nfet_01v8_lvt  w={wm}    l={lm} ad={0.29*wm} as={0.29*wm} pd={2*wm+0.6} ps={2*wm+0.6}
xrdp   sdp     ntop     vss     sky130_fd_pr__res_high_po    w=0.35  l={rn}
xmirp  out     ap      smp     vss     sky130_fd_pr__nfet_01v8_lvt  w={k*wm}  l={lm} ad={0.29*k*wm} as={0.29*k*wm} pd={2*k*wm+0.6} ps={2*k*wm+0.6}
xrmp   smp     ntop     vss     sky130_fd_pr__res_high_po    w=0.35  l={rn/k}

* inn side, 1:1 then 1:k through the pmos mirror
xdion  an      an      sdn     vss     sky130_fd_pr__nfet_01v8_lvt  w={wm}    l={lm} ad={0.29*wm} as={0.29*wm} pd={2*wm+0.6} ps={2*wm+0.6}
xrdn   sdn     ntop     vss     sky130_fd_pr__res_high_po    w=0.35  l={rn}
xmirn  pm      an      smn     vss     sky130_fd_pr__nfet_01v8_lvt  w={wm}    l={lm} ad={0.29*wm} as={0.29*wm} pd={2*wm+0.6} ps={2*wm+0.6}
xrmn   smn     ntop     vss     sky130_fd_pr__res_high_po    w=0.35  l={rn}
xdpm   pm      pm      spm     vdd     sky130_fd_pr__pfet_01v8_lvt  w={wq}    l={lm} ad={0.29*wq} as={0.29*wq} pd={2*wq+0.6} ps={2*wq+0.6}
xrdpm  qtop    spm     vss     sky130_fd_pr__res_high_po    w=0.35  l={rp}
xmpo   out     pm      spo     vdd     sky130_fd_pr__pfet_01v8_lvt  w={k*wq}  l={lm} ad={0.29*k*wq} as={0.29*k*wq} pd={2*k*wq+0.6} ps={2*k*wq+0.6}
xrmpo  qtop    spo     vss     sky130_fd_pr__res_high_po    w=0.35  l={rp/k}

* mirror rails and gates off in power-down
* The lvt mirror devices still conduct a few nA at zero Vgs at fast_hot,
* so their resistors are switched from the rails by regular devices. The
* pmos gates are left to float with their rail, because a gate pulled to
* vdd drew about 2 nA from the output drain into vcm at fast_hot.
xqsw   qtop    disable vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xnsw   ntop    enable  vss     vss     sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xapoff ap      disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xanoff an      disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* output clamp, long devices to keep the off leakage off the output
xclmpn out     disable vcm     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42
xclmpp out     enable  vcm     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.122  as=0.122  pd=1.42   ps=1.42

.ends ta
