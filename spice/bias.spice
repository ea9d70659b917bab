* ------------------------------------------------------------------------
* bias.spice  PTAT reference mirror and bias distribution
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Mirror units
* ------------------------------------------------------------------------
* 10 nA a unit. Outputs are whole units, so every ratio is a count.
* Each unit is a self-cascode. The wide top device holds the drain of the
* long bottom device near 3 kT/q, so every bottom device sees the same Vds
* whatever its output node does.
.subckt bias_nunit d g s b
xm1 n1 g s  b sky130_fd_pr__nfet_01v8 w=2 l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 n2 g n1 b sky130_fd_pr__nfet_01v8 w=2 l=20  ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 d  g n2 b sky130_fd_pr__nfet_01v8 w=4 l=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L of 1 against 0.05 below
.ends bias_nunit

* pfet_01v8 needs about 1 V of Vsg at 10 nA, so the PMOS side is lvt,
* stacked three high because the lvt kit stops at l = 8.
.subckt bias_punit s g d b
xm1 n1 g s  b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm2 n2 g n1 b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm3 n3 g n2 b sky130_fd_pr__pfet_01v8_lvt w=6 l=8  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm4 d  g n3 b sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9  as=2.9  pd=20.6 ps=20.6
* W/L of 5 against 0.25 below
.ends bias_punit

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
.subckt bias iref ib1 ib2 iset2 idac en vdd vcm vss

* enable buffers
xen1_p   enb      en       vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xen1_n   enb      en       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xen2_p   enable   enb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
xen2_n   enable   enb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* input diode
* The bench drives iref in power-down too, so this branch is never gated.
* Its switch is always on and only copies the drop of the output switches.
xn_in1   iref     iref     foot_in   vss bias_nunit
xn_in2   iref     iref     foot_in   vss bias_nunit
xsw_in   foot_in  vdd      vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5    ad=1.16  as=1.16  pd=8.58 ps=8.58

* DAC reference sink, 20 nA
xn_dac1  idac     iref     foot_dac  vss bias_nunit
xn_dac2  idac     iref     foot_dac  vss bias_nunit
xsw_dac  foot_dac enable   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5    ad=1.16  as=1.16  pd=8.58 ps=8.58

* PMOS feed, 10 nA
* One unit, not two, to keep the overhead inside the budget.
xn_feed  pgate    iref     foot_feed vss bias_nunit
xsw_feed foot_feed enable  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5    ad=0.58  as=0.58  pd=4.58 ps=4.58
* switch widths follow the current, so every foot sits at the same level

* PMOS supply gate
* Diode and outputs share the gated rail, so its drop cancels.
xsw_rail prail    enb      vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5   ad=5.8   as=5.8   pd=40.6 ps=40.6

* power-down clamps
* The rail goes to vss and the gate to vdd, so that nothing floats and every
* unit is off. With the gate at vss instead, every output unit came on
* fully with the rail at release and put 0.7 uA into the DDCC and TA bias
* diodes.
xpd_rail prail    enb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd_gate pgate    enable   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26

* PMOS diode
xp_diode prail    pgate    pgate  vdd bias_punit

* DDCC1 bias, 20 nA
xp_ib1a  prail    pgate    ib1    vdd bias_punit
xp_ib1b  prail    pgate    ib1    vdd bias_punit

* DDCC2 bias, 20 nA
xp_ib2a  prail    pgate    ib2    vdd bias_punit
xp_ib2b  prail    pgate    ib2    vdd bias_punit

* TA2 ISET, 50 nA
* ISET is five units. Change the count to retune it in 10 nA steps.
xp_set1  prail    pgate    iset2  vdd bias_punit
xp_set2  prail    pgate    iset2  vdd bias_punit
xp_set3  prail    pgate    iset2  vdd bias_punit
xp_set4  prail    pgate    iset2  vdd bias_punit
xp_set5  prail    pgate    iset2  vdd bias_punit

* wire estimates
cw_pgate     pgate     vss 5f
cw_prail     prail     vss 5f
cw_foot_in   foot_in   vss 5f
cw_foot_dac  foot_dac  vss 5f
cw_foot_feed foot_feed vss 5f
.ends bias
