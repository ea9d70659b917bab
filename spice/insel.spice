* ------------------------------------------------------------------------
* insel.spice  input selector with break-before-make drivers
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------
* Regular-threshold devices throughout. The PMOS are 0.5 um long because a
* 0.15 um pfet_01v8 leaks 0.7 nA per 0.42 um of width at fast_hot, and the
* first circuit's selector drew 37 nA that way. The first inverter of each
* pin takes a gate level up to 1.8 V.

.subckt insel_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends insel_inv

.subckt insel_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends insel_nand2

.subckt insel_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends insel_nor2

* ------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------
* lvt PMOS only: at ss, 0 C and 0.85 V an nfet_01v8_lvt of the same size
* conducts a hundred times less at vcm, and a regular pfet not at all.
* 80 um gives about 22 kOhm, so two in series add under 0.2 degrees of
* phase to a 15 pF CB at 500 Hz.

.subckt insel_switch a b off vdd
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
.ends insel_switch

* ------------------------------------------------------------------------
* One input
* ------------------------------------------------------------------------
* The cross-coupled NOR pair makes the two switch drives non-overlapping:
* each side can rise only after the other has fallen.
* The vin path is a T: while it is off its middle node is tied to vss.
* With the preamplifier parked at vdd through power-down, a single lvt
* PMOS at zero Vgs leaks about 1.4 uA at fast_hot, which vcm_gen would have
* to sink; the T sends that to vss instead, and its inner switch then sees
* vcm against vss with its gate at vdd. The tie follows to_vcm, which
* rises only once the vin path is off.

.subckt insel_channel vin s sb out vdd vcm vss
xnor_vin sb to_vcm  to_vin vdd vss insel_nor2
xnor_vcm s  to_vin  to_vcm vdd vss insel_nor2
xinv_vin to_vin to_vin_b vdd vss insel_inv
xinv_vcm to_vcm to_vcm_b vdd vss insel_inv
xsw_vin  vin mid to_vin_b vdd insel_switch
xsw_mid  mid out to_vin_b vdd insel_switch
xtie     mid to_vcm   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_vcm  vcm out to_vcm_b vdd insel_switch
* wire estimates
cwire out vss 20f
cmid  mid vss 10f
.ends insel_channel

* ------------------------------------------------------------------------
* Selector
* ------------------------------------------------------------------------

.subckt insel vin sel4 sel3 sel2 sel1 en in1 in2 in3 in4 vdd vcm vss

* pin buffers
xbuf_en en en_b vdd vss insel_inv
xbuf_1 sel1 sel1_b vdd vss insel_inv
xbuf_2 sel2 sel2_b vdd vss insel_inv
xbuf_3 sel3 sel3_b vdd vss insel_inv
xbuf_4 sel4 sel4_b vdd vss insel_inv

* delayed release
* The inputs reach the wells only some microseconds after en rises, once
* the DDCC well precharge has let go. An input that moved while a well was
* still held would leave its step as charge on that CB, an offset that the
* pseudo-resistors take seconds to remove. Power-down is not delayed.
* lvt, because a regular PMOS this long barely conducts at slow_cold
xdl_p  ramp     en_b vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl_n  ramp     en_b vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdl_c  ramp     vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdl_i1 ramp ramp_b vdd vss insel_inv
xdl_i2 ramp_b en_i vdd vss insel_inv

* sel and en
* s_b = not (sel and en), so every input falls back to vcm in power-down
xand_1 sel1_i en_i s1_b vdd vss insel_nand2
xand_2 sel2_i en_i s2_b vdd vss insel_nand2
xand_3 sel3_i en_i s3_b vdd vss insel_nand2
xand_4 sel4_i en_i s4_b vdd vss insel_nand2
xinv_1 sel1_b sel1_i vdd vss insel_inv
xinv_2 sel2_b sel2_i vdd vss insel_inv
xinv_3 sel3_b sel3_i vdd vss insel_inv
xinv_4 sel4_b sel4_i vdd vss insel_inv
xs_1 s1_b s1 vdd vss insel_inv
xs_2 s2_b s2 vdd vss insel_inv
xs_3 s3_b s3 vdd vss insel_inv
xs_4 s4_b s4 vdd vss insel_inv

* switches
xch_1 vin s1 s1_b in1 vdd vcm vss insel_channel
xch_2 vin s2 s2_b in2 vdd vcm vss insel_channel
xch_3 vin s3 s3_b in3 vdd vcm vss insel_channel
xch_4 vin s4 s4_b in4 vdd vcm vss insel_channel
.ends insel
