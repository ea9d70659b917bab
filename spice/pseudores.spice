* ------------------------------------------------------------------------
* pseudores.spice  anti-parallel cut-off PMOS pseudo-resistor
* ------------------------------------------------------------------------
* Both devices sit in the well of the bulk-driven device they bias. Each
* gate is tied to its own source, so either polarity of a-b leaves one
* device at Vgs = 0 and the other reverse-driven.
* Simulated conductance at a = b = vcm (well tied to b): 7.6e-15 S at
* slow_cold, 4.8e-13 S at tt, 5.6e-11 S at fast_hot, with gmin = 1e-15.

.subckt pseudores a b well
xm1 b a a well sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
* l = 0.3: 5e-11 S at 70 C holds a 1000 um2 well against its junction leakage
xm2 a b b well sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pseudores
