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

The results of the first sign-off run are kept in the project's results
table (doc/results/table.md, written by ``python3 -m haapole.report``) and
repeated in the README. All of them are schematic figures.

The following table gives the main figures at tt (schematic, the sign-off
run of commit 77a5411). Over all three corners the thirty trimmed
samples lie between 493.1 and 512.1 Hz.

==================================== ================= =================
Figure                               tt                Limit
==================================== ================= =================
LP pole at code 11                   492.9 Hz          450 to 550 Hz
Pole after trim, 10 samples          499.5 to 506.6 Hz 485 to 515 Hz
LP slope, 2 to 20 kHz                -13.3 dB/dec      -18 to -22 dB/dec
Vo2 gain against gm2 R1              0.26 %            at most 10 %
LP THD, vo1 and vo2, 100 mVpp, 50 Hz -81.6, -56.3 dBc  at most -40 dBc
Input noise from vo2 and vo1         190.6, 57.9 uVrms at most 50 uVrms
Wake-up to 1 %                       2.00 ms           at most 2.5 ms
Active power                         1.61 uW           at most 1.5 uW
Responses of the right type and sign 6                 6
==================================== ================= =================


7. Open items
=============

Every row not yet met stands in the pending list of the sign-off
configuration with its figure and cause. The error model, the control logic
with its flow, the drawn core and the planted faults are not built yet.
