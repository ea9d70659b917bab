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
powers it down between bursts.

The core is the voltage-mode versatile filter of two multiple-input DDTAs,
a grounded C1 and a grounded R1 (A voltage-mode versatile first-order analog
filter using multiple-input DDTAs, Sensors, 2023, section 2.2). Every input
pair is a bulk-driven PMOS pair in subthreshold whose bulk sums its inputs
through capacitors, each shunted by an anti-parallel cut-off PMOS
pseudo-resistor. The sources of every bulk-driven device sit on the
common-mode rail vcm, which is the DC level of their wells, so no well
junction is forward-biased.

2. Pins
=======

The pins of the macro are listed in the following table.

=========== ========= =====================================================
Pin         Direction Function
=========== ========= =====================================================
vin         input     filter input, referred to vcm
vo1         output    filter output, low impedance
vo2         output    vo1 times gm2 R1, high impedance
vcm         output    common-mode rail, 0.55 vdd, for the preamplifier
iref        input     20 nA PTAT reference current at 27 C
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

4. Trim
=======

The tester trims each die at 27 C and 0.9 V. It drives AP+ at 500 Hz and
binary-searches the code for +90 degrees between vin and vo1, then keeps the
nearer of the two codes around quadrature. A die whose quadrature is not
bracketed by codes 0 and 31 is reported out of range. Iset1 is Iu (39 + code)
with Iu = Iref/20, so the DAC reaches -22 % to +40 % of the current at code
11, and the pole follows it roughly as Iset1^0.95.

The delays of the two DDCC followers put the low-pass -3 dB pole above the
all-pass quadrature frequency that the trim reads. A small copy of TA1 in
positive feedback on x takes out about 1 % of it; the rest, 9 to 13 %, is
open (section 7).

5. Power-down
=============

With en low every bias current is gated and vdd, vcm and every well stay up.
insel puts every filter input on vcm, switches hold x, vo1 and w1 at vcm, the
input pair gates are driven to vdd and the wells are precharged to vcm.
vcm_gen stays on and sinks what the core leaks into the rail. On release the
wells let go first, and insel connects the inputs 0.4 to 5 us later, so no
input step is left on a well. The filter then restarts from the same state,
and the first release after power-on settles like every other one.

6. Results
==========

The results below come from the sign-off run of commit 8ed28e0
(2026-12-25). Every figure is from the schematic netlists except the drift
row of the drawn core, which ran on its extraction. The following table
gives the main figures at tt and the range over the three corners where
the row has them.

==================================== ===================== =================
Figure                               tt (range)            Limit
==================================== ===================== =================
LP pole at code 11                   499.2 Hz              450 to 550 Hz
Pole after trim, 50 samples          548 to 563 (537-572)  485 to 515 Hz
Drift of the trimmed pole            24.1 % (24-67 %)      at most 15 %
LP slope, 2 to 20 kHz                -17.97 dB/dec         -18 to -22 dB/dec
Vo2 gain against gm2 R1              0.23 %                at most 10 %
LP THD at vo2, 100 mVpp, 50 Hz       -43.5 (-54.3, -43.5)  at most -40 dBc
Input noise, 0.5 to 500 Hz           59.7 (57.3 to 63.7)   at most 50 uVrms
Active power                         1.461 uW              at most 1.5 uW
Power-down current, fast_hot         16.6 nA               at most 20 nA
Phase margin, DDCC1 and DDCC2        70.6, 69.9 (65.7-74)  at least 45 deg
Responses of the right type and sign 6 (6 at each)         6
==================================== ===================== =================

The wake-up row gave no value: at tt three of its four starts settle in
1.89 ms, and the start after a supply ramp ends 0.9 mV off the active
level. The README holds the whole table by row and corner.


7. Layout
=========

The core (the two DDTAs with their pseudo-resistors and power-down
switches) is drawn by layout/haapole_core.tcl from the kit's device
generators. Its bounding box is 2072 by 627 um (1.29 mm2). Each bulk-driven
device has its own n-well, which holds its pseudo-resistors and precharge
switch. The DDCC input wells and the TA wells are placed ABBA, the CB
capacitors are unit MIM cells alternating between the two wells of a DDCC,
and the loads, the positive-feedback pair and the TA mirrors are
interdigitated with a dummy at each end. The core passes the kit's KLayout
DRC deck, Magic's full rules and LVS. C1, R1, the DAC, vcm_gen, the bias
block and the input selector stay schematic.

.. image:: layout.png
   :width: 100%

8. Open items
=============

Every row not yet met stands in the pending list of the sign-off
configurations with its figure and cause. The error model and the control
logic with its flow are not built yet.
