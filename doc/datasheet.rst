..
   -----------------------------------------------------------------------
   datasheet.rst  haapole filter macro datasheet
   -----------------------------------------------------------------------

===========================================
haapole first-order trimmed filter macro
===========================================

1. Description
==============

haapole is a first-order filter macro on SKY130 for a wearable ECG and EMG
sensor chip. It gives low-pass, high-pass and all-pass responses, each
non-inverting or inverting, with a pole at 500 Hz that a 5-bit current DAC
trims at test. It runs from 0.85 to 0.95 V over 0 to 70 C, and firmware
powers it down between bursts through a small control block on the 1.8 V
logic supply.

The filter is the voltage-mode versatile filter of two multiple-input
DDTAs, a grounded C1 and a grounded R1 (A voltage-mode versatile
first-order analog filter using multiple-input DDTAs, Sensors, 2023,
section 2.2)::

    Vo1 = [gm1 (in1 - in2) + s C1 (in3 - in4)] / (s C1 + gm1)      Vo2 = gm2 R1 Vo1

Every input pair is a bulk-driven PMOS pair in subthreshold whose bulk sums
its inputs through capacitors, each shunted by an anti-parallel cut-off
PMOS pseudo-resistor. The sources of every bulk-driven device sit on the
common-mode rail vcm, which is the DC level of their wells, so no well
junction is forward-biased. C1 is 100 pF of MIM capacitance and R1 is
3.2 MOhm of res_high_po.

2. Pins
=======

The pins of the analog macro are listed in the following table.

=========== ========= =====================================================
Pin         Direction Function
=========== ========= =====================================================
vin         input     filter input, referred to vcm, 100 mVpp about vcm
                      for the rows of section 4
vo1         output    filter output, low impedance
vo2         output    vo1 times gm2 R1, high impedance
vcm         output    common-mode rail, 0.55 vdd, for the preamplifier
iref        input     20 nA PTAT reference current at 27 C, not gated in
                      power-down
sel[4:1]    input     response select, up to 1.8 V levels
code[4:0]   input     trim code, up to 1.8 V levels, 11 is the centre
en          input     high for active, low for power-down
vdd, vss    supply    0.85 to 0.95 V
=========== ========= =====================================================

3. Responses
============

Each input of the core is switched to vin or to vcm by sel. The six
responses use the patterns below (sel[4:1]).

======== ======= ===============================================
Response sel     Vo1/vin
======== ======= ===============================================
LP+      0001    gm1/(s C1 + gm1)
LP-      0010    -gm1/(s C1 + gm1)
HP+      0100    s C1/(s C1 + gm1)
HP-      1000    -s C1/(s C1 + gm1)
AP+      0110    (s C1 - gm1)/(s C1 + gm1), +90 degrees at the pole
AP-      1001    (gm1 - s C1)/(s C1 + gm1)
======== ======= ===============================================

The responses at tt, simulated on the schematic, are plotted below.

.. image:: responses.png
   :width: 100%

4. Electrical characteristics
=============================

Every row of the specification is listed below with its figure at each
corner where it is judged, and the netlist it was simulated on. The macro
is simulated with the drawn core as its schematic, with estimated wire
loads and junction areas. The drift row of the drawn core is simulated on
its extraction, and the model row compares the error model with the
transistors. Rows with samples give the range over the mismatch seeds.

.. include:: results/characteristics.rst

The corners are tt (0.9 V, 27 C), slow_cold (ss, 0.85 V, 0 C, high R and
C), fast_hot (ff, 0.95 V, 70 C, low R and C), and sf and fs (0.9 V, 27 C)
for the trim and drift rows.

The rows hold for an input within 100 mVpp about vcm, the amplitude of the
THD rows. An input driven beyond that range, for example to a rail by a
saturated preamplifier, carries the DDCC wells with it through their CBs
and leaves an offset at vo1 after it returns, which only the
pseudo-resistors remove, over seconds.

5. Trim
=======

The tester trims each die at 27 C and 0.9 V. It drives AP+ at 500 Hz and
binary-searches the code for +90 degrees between vin and vo1, then keeps
the nearer of the two codes around quadrature. A die whose quadrature is
not bracketed by codes 0 and 31 is reported out of range. Iset1 is
Iu (39 + code) with Iu = Iref/20, so the DAC reaches -22 % to +40 % of the
current at code 11.

The delays of the two DDCC followers put the low-pass -3 dB pole 9 to
13 % above the all-pass quadrature that the trim reads, so the trimmed
low-pass pole lands at 538 to 572 Hz over the fifty dies of the five
process corners (section 11). The trimmed poles are plotted below, and the
pole over the codes, from the error model at tt, is on the left of the
model plot in section 8.

.. image:: trim.png
   :width: 80%

6. Power-down and wake-up
=========================

With en low every bias current drawn from iref is gated and vdd, vcm and
every well stay up. The reference current itself keeps flowing into iref
and is not counted in the power-down supply current. insel puts every
filter input on vcm, switches hold x, vo1 and w1 at vcm, the input pair
gates are driven to vdd and the wells are precharged to vcm. vcm_gen
stays on and sinks what the core leaks into the rail.
insel connects the inputs 0.4 to 5 us after release. Each DDCC keeps its
wells on vcm while its pair gates come down, with its CBs summing on a
node of their own, and joins that node to the wells when a timer started
by its bias fires (0.40 ms at fast_hot, 0.60 ms at tt and 0.90 ms at
slow_cold), so the gate swing leaves no charge on the wells.

The wake-up bench releases the macro in LP+ with the input 50 mV above vcm
from four starts: the power-down operating point, the first release after
a supply ramp, and the input parked at vss or at vdd through the
power-down. Settling is judged against the active operating value within
1 % of the step. The curves at tt are plotted below.

.. image:: wakeup.png
   :width: 80%

At tt the three starts from power-down settle in about 1.9 ms and the
supply reads the same 3 ms and 20 ms after release. The wells then come
to rest near vcm, about 10 mV from their operating-point level, which
leakage sets only after seconds. At
slow_cold and fast_hot no start settles within 5 ms (section 11). At
slow_cold TA1's replica gates, parked at vdd, take about 1.65 ms to come
down. At fast_hot the wells' DC level through the nonlinear
pseudo-resistors differs from their charge division by a few millivolts,
which the wells reach only after about 0.27 s.

7. Supply current by block
==========================

The supply bench reads each block's current at the active operating point
and in power-down, counted by function: an input stage's current through
vcm_gen and every bias line count with the block that uses them. The
figures below come from the supply bench of the clean-clone CI run of
commit f0d2cef (schematic core).

======================================== ============ ===============
Block                                    Active, tt   Power-down,
                                         (nA)         fast_hot (nA)
======================================== ============ ===============
DDCC1, both stages and its bias          519          0.3
DDCC2, both stages and its bias          488          0.7
TA1 at code 11, with the ratio copy      179          0.7
TA2                                      209          0.7
vcm_gen                                  10           13.5
bias, DAC reference and insel            58           0.3
total                                    1463         16.6
======================================== ============ ===============

After release the supply reads 1.404 uA (1.264 uW) 3 ms and 20 ms later,
4 % below the operating point, because the released wells rest near vcm
and reach the level that leakage sets only after seconds.

8. Noise
========

The noise referred to the input over 0.5 to 500 Hz is read from a .noise
analysis in LP+ mode, the worse of the values referred from vo1 and from
vo2. ngspice gives the zero-biased source junctions no shot noise, so the
error model adds 4 q Is for each of them; it changes the total by less
than 1 % at tt and by 5 % at fast_hot. The shares at tt referred from vo2
are DDCC1 39.5, DDCC2 33.2, TA2 22.0, TA1 19.0, R1 5.8 and vcm_gen
0.9 uVrms, 59.6 uVrms in all (clean-clone CI run of commit f0d2cef).
Channel thermal noise of the DDCC loads dominates both DDCCs. The excess
noise factor of TA1 is 12.4 and that of TA2 13.1 (model, from block runs
at tt). The spectrum by block below and the pole and THD records beside
it come from the error model at tt, fitted on block runs of that corner.
The curves of this datasheet were drawn by ``make plots`` from the
clean-clone CI run of commit f0d2cef.

.. image:: noise.png
   :width: 80%

.. image:: model.png
   :width: 100%

9. Control logic
================

haapole_ctrl is synthesisable SystemVerilog on sky130_fd_sc_hd at
vdig = 1.8 V, clocked at 32.768 kHz. It registers mode and trim, decodes
mode into sel with one all-zero cycle between two patterns, synchronises
en_req into en, and raises ready once the filter has settled. Its ports are
listed in the following table.

=========== ========= ====================================================
Port        Direction Function
=========== ========= ====================================================
clk         input     32.768 kHz clock
rst_n       input     asynchronous reset, active low
en_req      input     power request from firmware, any phase
mode[2:0]   input     mode[1:0]: 0 LP, 1 HP, 2 AP, 3 mute; mode[2] inverts
trim[4:0]   input     trim code from the tester's fuse
sel[4:1]    output    response pattern to the macro
code[4:0]   output    registered trim to the macro's DAC
en          output    enable to the macro, en_req after two flops
ready       output    high 82 cycles (2.5 ms) after en rises
=========== ========= ====================================================

Reset gives en = 0, sel = 0, code = 11 and ready = 0. sel is zero while en
is low, takes its pattern on the edge at which en rises, and clears on the
edge at which en falls. The reserved mode 3 mutes the filter (sel = 0).
The self-checking testbench compares every cycle with a reference model
over all 64 mode changes, en dropped at each cycle of a change, every trim
code and reset mid-sequence. The Icarus reset test drives reset with the
inputs at X and Z. The kit's stock OpenROAD flow places and routes the
block (83 cells, 22 of them flip-flops), which is timed at ss 100 C 1.60 V
and ff -40 C 1.95 V with a 5 % derate. The whole-circuit bench runs the
logic in Icarus through d_cosim, driving the transistor macro from reset
through LP+, AP+, power-down and LP+ again.

10. Layout
==========

The core (the two DDTAs with their pseudo-resistors and power-down
switches) is drawn by layout/haapole_core.tcl from the kit's device
generators. Its bounding box is 2095 by 637 um (1.34 mm2). Each
bulk-driven device has its own n-well, which holds its pseudo-resistors,
precharge switch and join switch, and each DDCC has its release timer on
its own rails. The DDCC input wells and the TA wells are placed
ABBA, the CB capacitors are unit MIM cells alternating between the two
wells of a DDCC, and the loads, the positive-feedback pair and the TA
mirrors are interdigitated with a dummy at each end. The core passes the
kit's KLayout DRC deck, Magic's full rules and LVS. C1, R1, the DAC,
vcm_gen, the bias block and the input selector stay schematic.

.. image:: layout.png
   :width: 100%

11. Limits not met
==================

The rows below miss their limits. Each stands in the pending list of the
sign-off configurations with its best figure and cause, and the design
notes record three attempts at each.

.. include:: results/unmet.rst
