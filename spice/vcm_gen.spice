* ------------------------------------------------------------------------
* vcm_gen.spice  common-mode rail regulator, on in power-down
* ------------------------------------------------------------------------

.subckt vcm_gen vcm en vdd vss

* ------------------------------------------------------------------------
* Enable buffer
* ------------------------------------------------------------------------
xen_p en_b en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n en_b en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* l = 1 on the p side, because at l = 0.15 it leaks 3 nA at fast_hot while
* en is low.
xon_p en_i en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_n en_i en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------
* Twenty equal diodes, each in its own well, give exactly 11/20 of vdd at
* vref and 13/20 at vcg. At slow_cold the chain carries well under a
* picoampere, so a MIM divider of the same ratios sets both taps during a
* supply ramp and the diodes only hold them at DC.
xd20 t19  t19  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd19 t18  t18  t19  t19  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd18 t17  t17  t18  t18  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd17 t16  t16  t17  t17  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd16 t15  t15  t16  t16  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd15 t14  t14  t15  t15  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd14 vcg  vcg  t14  t14  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd13 t12  t12  vcg  vcg  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12 vref vref t12  t12  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd11 t10  t10  vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd10 t9   t9   t10  t10  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9  t8   t8   t9   t9   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8  t7   t7   t8   t8   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7  t6   t6   t7   t7   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6  t5   t5   t6   t6   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5  t4   t4   t5   t5   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4  t3   t3   t4   t4   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3  t2   t2   t3   t3   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2  t1   t1   t2   t2   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1  vss  vss  t1   t1   sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap tracking
xcref_top vdd  vref sky130_fd_pr__cap_mim_m3_1 w=44 l=25
xcref_bot vref vss  sky130_fd_pr__cap_mim_m3_1 w=36 l=25
xccas_top vdd  vcg  sky130_fd_pr__cap_mim_m3_1 w=52 l=25
xccas_bot vcg  vss  sky130_fd_pr__cap_mim_m3_1 w=28 l=25

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* Thirty long regular devices with their gates on vss set nb to about
* 1.3 nA at fast_hot and 0.07 nA at slow_cold, the budget of power-down.
xr1  r1  vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2  r2  vss r1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3  r3  vss r2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4  r4  vss r3  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr5  r5  vss r4  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr6  r6  vss r5  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr7  r7  vss r6  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr8  r8  vss r7  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr9  r9  vss r8  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr10 r10 vss r9  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr11 r11 vss r10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr12 r12 vss r11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr13 r13 vss r12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr14 r14 vss r13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr15 r15 vss r14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr16 r16 vss r15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr17 r17 vss r16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr18 r18 vss r17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr19 r19 vss r18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr20 r20 vss r19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr21 r21 vss r20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr22 r22 vss r21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr23 r23 vss r22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr24 r24 vss r23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr25 r25 vss r24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr26 r26 vss r25 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr27 r27 vss r26 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr28 r28 vss r27 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr29 r29 vss r28 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr30 nb  vss r29 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* active boost, about 1.6 nA at tt
xra1 ra1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xra2 ra2 en_b ra1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xra3 ra3 en_b ra2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xra4 ra4 en_b ra3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xra5 nba en_b ra4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xnb  nb  nb  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The boost mirror uses l = 1 to keep nba under 0.1 pF. At l = 4 the
* 1.6 nA boost took about 200 us to charge its gates and release stalled.
xnba nba nba vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------
xtail    ts   nb    vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xtail_on ts   nba   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
xin_a    da   sense ts  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xin_b    gate vref  ts  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xld_a    da   da    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58  ps=2.58
xld_b    gate da    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58  ps=2.58

* current buffer for the compensation capacitor
* The capacitor feeds the source of a common-gate device with its own
* bias, so the pass gate follows the rail at high frequency while the
* amplifier output swings from 0.2 V to near vdd. The copy on the diode
* side keeps the two mirror branches equal.
* The active tail (1:4 of the buffer bias) keeps the amplifier zero below
* the crossing. A larger tail or a smaller buffer bias cost 10 to 20
* degrees at fs and fast_hot.
xcas_a   da   vcg cxd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xcas_b   gate vcg cx  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xcb_a    cxd  nb  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xcb_a_on cxd  nba vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xcb_b    cx   nb  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xcb_b_on cx   nba vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
* The active loop at fs and fast_hot wants 0.4 pF, the power-down sink
* path about 0.8 pF, so a second 0.45 pF is switched in while en is low.
xcc      sense cx  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccp     sense cxp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccp_sw  cxp   en_b cx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Dummy of xcc and xccp on the diode side. Both buffer sources must see
* the same capacitance in both states. At release a 0.8 pF dummy against
* the 0.4 pF left on cx let the boost pull the pass gate down first, and
* vcm overshot by 65 to 100 mV in place.
xccd     cxd   vss  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xccdp    cxd   cxdp sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xccdp_sw cxdp  en_b cxd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loop-gain probe, 0 V
vloop vcm sense dc 0 ac 0

* ------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------
* l = 2 limits the current of the pass at fast_hot with its gate near the
* top of the amplifier swing, and w = 24 still gives 1 uA at slow_cold with
* the gate at 0.22 V.
* In power-down its source is opened by two regular devices in series,
* which hold its fast_hot leakage near 0.8 nA, and its gate is parked on
* rdy, off the amplifier output, to keep 0.4 pF out of the power-down loop.
* rdy sits near the gate level of light active load, so release neither
* kicks the amplifier output up nor has to pull the pass gate down from
* vdd. A park at vdd drooped vcm by 150 mV at tt on release.
* The p sides of the gate switches are regular devices, because an lvt
* one leaks into the amplifier output at fast_hot and pins it.
xsw_1 ps1       en_b      vdd       vdd sky130_fd_pr__pfet_01v8     w=20   l=0.15 ad=5.8    as=5.8    pd=40.58 ps=40.58
xsw_2 ps        en_b      ps1       vdd sky130_fd_pr__pfet_01v8     w=20   l=0.15 ad=5.8    as=5.8    pd=40.58 ps=40.58
xtg_n gate      en_i      gate_main vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtg_p gate      en_b      gate_main vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpk_n gate_main en_b      rdy       vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpk_p gate_main en_i      rdy       vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrdy  rdy       rdy       vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
xrdy_b rdy      nb        vss       vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpass vcm       gate_main ps        vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=2    ad=6.96   as=6.96   pd=48.58 ps=48.58

* keeper, the only source in power-down
* Strong enough for 2 nA at sf with the gate at 0.39 V, weak enough that
* at fast_hot its zero-load current falls below the sink threshold before
* the amplifier output reaches the top of its swing.
xkeep vcm gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* Sink
* ------------------------------------------------------------------------
* The replica of the keeper is compared with xq. Once the pass and keeper
* fall below that threshold (about four times the xq current), m drops
* and the follower sinks from the rail, so source and sink never conduct
* together beyond the threshold current.
* The follower is wide so that it sinks 10 nA at slow_cold with m near vss.
* m is the dominant pole of the sink path. The replica stack and the
* 20 pF of xcm set its crossing below the rail pole of the follower,
* which gave 3 degrees at tt with 8 pF and an unscaled replica.
* A weaker xq (l = 8 in two) let the keeper hold vcm 20 mV high at
* ff_highrc_hot_lowv in power-down.
xrep1 m   gate p1  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep2 p1  gate p2  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep3 p2  gate p3  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep4 p3  gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq    m   nb   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4   ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsink vss m    vcm vcm sky130_fd_pr__pfet_01v8_lvt w=32   l=0.5 ad=9.28   as=9.28   pd=64.58 ps=64.58
xcm   m   vss  sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ------------------------------------------------------------------------
* Rail capacitance
* ------------------------------------------------------------------------
* 60 pF on the rail. In place the rail carries only about 24 pF while
* active (C1 hangs on x), so the active crossing sat near 200 kHz with
* 40 degrees, and the release kick of the other blocks dipped vcm by
* 52 mV. With it the kick is 10 mV and the crossing near 60 kHz.
xcdec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdec3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* wire estimates
cwire      vcm  vss 50f
cwire_gate gate vss 5f
cwire_m    m    vss 5f
.ends vcm_gen
