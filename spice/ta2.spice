* ------------------------------------------------------------------------
* ta2.spice  ta behind matched 1:3 bulk capacitor dividers
* ------------------------------------------------------------------------
* Every CB is shunted by its own pseudores, so the wells divide by three
* at DC as well as in band.

.subckt ta2 inp inn out iset en vdd vcm vss cb=22.4

* enable buffer
xenn   enb  en   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp   enb  en   vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xonn   on   enb  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xonp   on   enb  vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inp divider, 1 pF units
xcbp1  wellp inp sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xcbp2  wellp vcm sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xcbp3  wellp vcm sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xrbp1  inp  wellp wellp pseudores
xrbp2  vcm  wellp wellp pseudores
xrbp3  vcm  wellp wellp pseudores

* inn divider
xcbn1  welln inn sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xcbn2  welln vcm sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xcbn3  welln vcm sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
xrbn1  inn  welln welln pseudores
xrbn2  vcm  welln welln pseudores
xrbn3  vcm  welln welln pseudores

* well precharge in power-down
xprpn  wellp enb  vcm vss sky130_fd_pr__nfet_01v8   w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xprpp  wellp on   vcm vdd sky130_fd_pr__pfet_01v8   w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xprnn  welln enb  vcm vss sky130_fd_pr__nfet_01v8   w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
xprnp  welln on   vcm vdd sky130_fd_pr__pfet_01v8   w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* transconductor, wells widened for six pseudores devices
xta    wellp welln out iset en vdd vcm vss ta warea=160 wperim=52
.ends ta2
