* ------------------------------------------------------------------------
* vcm_gen.spice  common-mode rail regulator, on in power-down
* ------------------------------------------------------------------------

.subckt vcm_gen vcm en vdd vss

* ------------------------------------------------------------------------
* Enable buffer
* ------------------------------------------------------------------------
xen_p  en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xen_n  en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon_p  en_i en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon_n  en_i en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------
* Nine equal diodes, each with its own well tied to its source, so every
* device drops vdd/9 and the tap sits at 5/9 vdd at any corner.
xd1 vdd d1  d1  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 d1  d2  d2  d1  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 d2  d3  d3  d2  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 d3  vref vref d3 sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 vref d5 d5  vref sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 d5  d6  d6  d5  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7 d6  d7  d7  d6  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8 d7  d8  d8  d7  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9 d8  vss vss d8  sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 9 pF MIM divider on the tap, five units to vdd and four to vss
* The diodes pass picoamperes at slow_cold, where the input pair's gate
* charge pulled the bare tap 40 mV down at release and it took
* milliseconds to return. The capacitors hold it against that kick and set
* it to 5/9 vdd along a supply ramp.
xcref1 vdd  vref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcref2 vdd  vref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcref3 vdd  vref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcref4 vdd  vref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcref5 vdd  vref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcref6 vref vss  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcref7 vref vss  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcref8 vref vss  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcref9 vref vss  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
* Chain with gates on vss. It runs in weak inversion, so nb moves about
* 19 times from slow_cold to fast_hot (0.14, 0.61 and 2.7 nA at slow_cold,
* tt and fast_hot), and the active tail with it (1.9 to 30 nA).
xr1 vdd vss r1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2 r1 vss r2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3 r2 vss r3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4 r3 vss r4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr5 r4 vss r5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr6 r5 vss r6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr7 r6 vss r7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr8 r7 vss r8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr9 r8 vss r9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr10 r9 vss r10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr11 r10 vss r11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr12 r11 vss r12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr13 r12 vss r13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr14 r13 vss nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb nb  nb  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------
* The active tail adds current and the Miller capacitor only while en is
* high. In power-down the large rail capacitance (C1 through its clamp)
* is the dominant pole instead.
xtail    tail nb  tail_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtail2   tail_s nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtail_on tail_on nb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtail_sw tail en_i tail_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_a mir sense tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_b gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld_a mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld_b gate mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* loop-gain probe, 0 V
vloop vcm sense dc 0 ac 0

* ------------------------------------------------------------------------
* Pass device and compensation
* ------------------------------------------------------------------------
* The main pass device carries the input stages while active; at
* slow_cold it must source 1.5 uA with its gate near 0.25 V. In power-down
* its gate is tied to vdd and its source opened by a regular-threshold
* switch, because at fast_hot the lvt device still leaks nanoamperes at
* zero Vsg, more than the bleed sinks.
xpass_sw psrc en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpass   vcm gate_main psrc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpass_n gate en_i gate_main vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass_p gate en_b gate_main vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass_off gate_main en_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* keeper, the only source in power-down
* The same lvt device as the pass, far weaker, so that at release the pass
* starts near its load's current instead of microamperes.
xkeep   vcm gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcc   vcm gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* The bleed sinks about 3 nA at fast_hot, twice what the core leaks into
* the rail in power-down there; the keeper supplies it.
xbleed vcm nb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* rail decoupling, 60 pF
* While active the rail carries only about 24 pF of its own, since C1 hangs
* on x, which only TA1 drives. The MIM lowers the loop's crossing and takes
* the charge that the other blocks kick onto vcm at the en edge.
xcdec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdec3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* wire estimate
cwire vcm vss 50f
.ends vcm_gen
