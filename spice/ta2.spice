* ------------------------------------------------------------------------
* ta2.spice  ta behind matched 1:3 bulk capacitor dividers
* ------------------------------------------------------------------------
* Every CB is shunted by two pseudores in series, so the wells divide by
* three at DC as well as in band. The series pair halves the voltage on
* each device and its conductance. At 70 C a single pseudores conducts
* about a fifth of the 50 Hz current of a 1 pF CB and its nonlinearity
* set HD2 at fast_hot.

.subckt ta2 inp inn out iset en vdd vcm vss cb=44.7

* enable buffer
xenn   disable en      vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xenp   disable en      vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xonn   enable  disable vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xonp   enable  disable vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* inp divider, 4 pF units
xcbp1  wellp   inp     sky130_fd_pr__cap_mim_m3_1   w={cb}  l={cb}
xcbp2  wellp   vcm     sky130_fd_pr__cap_mim_m3_1   w={cb}  l={cb}
xcbp3  wellp   vcm     sky130_fd_pr__cap_mim_m3_1   w={cb}  l={cb}
xrbp1  inp     mp1     wellp   pseudores
xrbp4  mp1     wellp   wellp   pseudores
xrbp2  vcm     mp2     wellp   pseudores
xrbp5  mp2     wellp   wellp   pseudores
xrbp3  vcm     mp3     wellp   pseudores
xrbp6  mp3     wellp   wellp   pseudores

* inn divider
xcbn1  welln   inn     sky130_fd_pr__cap_mim_m3_1   w={cb}  l={cb}
xcbn2  welln   vcm     sky130_fd_pr__cap_mim_m3_1   w={cb}  l={cb}
xcbn3  welln   vcm     sky130_fd_pr__cap_mim_m3_1   w={cb}  l={cb}
xrbn1  inn     mn1     welln   pseudores
xrbn4  mn1     welln   welln   pseudores
xrbn2  vcm     mn2     welln   pseudores
xrbn5  mn2     welln   welln   pseudores
xrbn3  vcm     mn3     welln   pseudores
xrbn6  mn3     welln   welln   pseudores

* ------------------------------------------------------------------------
* Well precharge
* ------------------------------------------------------------------------
* The wells are held at vcm in power-down and let go only after the pair
* gates have come down from vdd to their working level. Released together
* with en, the gate step couples through the gate-to-bulk capacitance and
* leaves both wells about 150 mV below vcm for seconds.
* hold is pulled to vdd in power-down and discharged by about 1 nA taken
* from the iset diode once the bias is up.
xhold_up hold    enable  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
xhold_d1 hold    iset    hold_1  vss     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xhold_d2 hold_1  iset    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
* 2 pF: the wells are let go about 0.5 ms after the bias is up at tt, once
* vcm has recovered from the load step of the input stages
xhold_c  hold    vss     sky130_fd_pr__cap_mim_m3_1   w=31.6  l=31.6
* long inverters, so the slow ramp on hold draws little through current
xrel_p   release hold    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=4  ad=0.122  as=0.122  pd=1.42  ps=1.42
xrel_n   release hold    vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=4  ad=0.122  as=0.122  pd=1.42  ps=1.42
xprc_p   precharge release vdd   vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xprc_n   precharge release vss   vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

* lvt switches: regular-threshold ones barely conduct at vcm with a 0.9 V
* gate drive and let the wells follow the vcm step at release
xprpn  wellp   precharge vcm     vss     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xprpp  wellp   release   vcm     vdd     sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xprnn  welln   precharge vcm     vss     sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xprnp  welln   release   vcm     vdd     sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* transconductor, wells widened for twelve pseudores devices
xta    wellp   welln   out     iset    en      vdd     vcm     vss     ta  warea=2500  wperim=210
.ends ta2
