..
   -----------------------------------------------------------------------
   design_notes.rst  design failures met while building haapole
   -----------------------------------------------------------------------

=====================
haapole design notes
=====================

1. Scope
========

Each design failure met while the first-cut circuit was built is listed
below with its cause and its fix. Every figure comes from a schematic
simulation at the corner named. Where no fix was taken, the item is open
and its row stands in the pending list of the sign-off configuration.

2. Simulator and kit
====================

2.1 gmin swamps the pseudo-resistors
------------------------------------
The anti-parallel cut-off PMOS pair conducts 7.6e-15 S at slow_cold,
4.8e-13 S at tt and 5.6e-11 S at fast_hot. ngspice's default gmin of
1e-12 S is placed across every junction, which made the pseudo-resistor
read 2.5e-12 S at tt. Every simulation now runs with ``gmin=1e-15``.

2.2 Regular-threshold devices at 0.9 V
--------------------------------------
pfet_01v8 needs about 0.9 V of Vsg for a nanoampere at slow_cold, and
nfet_01v8 barely conducts with its source at vcm. Mirrors, switches on vcm
nodes and the DAC units were moved to the lvt devices. Regular devices are
kept only where their low leakage matters and their gate sees the full
supply (logic and some power-down switches).

2.3 Model limits
----------------
pfet_01v8 at l = 20 um fails the model's parameter check at ss (negative
pclm), and the lvt devices stop at l = 8 um. Long devices are built as
stacks of l = 8 um devices.

2.4 Convergence options
-----------------------
Tighter tolerances (abstol 1e-17, vntol 1e-7) made the whole-macro
operating point fall back to a transient operating point and fail after
minutes. Only gmin is changed from the defaults.

3. Blocks
=========

3.1 DDCC
--------
- The output offset was 30 to 110 mV. At DC the well is held mainly by the
  pair's source junction, so the DC feedback is weak and any input offset
  is multiplied. A second stage that reads both first-stage drains brings
  the systematic offset to about 7 mV.
- Taking the output from one drain of the non-tailed positive-feedback
  pair weighed y- by m = 0.75 (closed-loop gain +2.6 dB). The second stage
  now reads d1 - d2 through a copy branch and a mirror.
- The diode-plus-positive-feedback load limits the first-stage gain to
  about 1.3. An NMOS cascode on the second stage raised the loop gain to
  45 dB.
- A cascode bias taken from the mirror it cascodes has a second operating
  point at zero current. The cascode now takes a quarter of the bias port
  current.
- In power-down the output PMOS leaked 4.5 to 7.8 nA at fast_hot into the
  w clamp. A wide regular-threshold supply switch removed it.
- The in-place crossover is about 15 kHz at tt, set by the capacitance of
  the first-stage drain node, against the plan's 33 kHz at slow_cold. Open.

3.2 TA and TA2
--------------
The items below describe the first circuit's TA. Its successor is in
section 5.5.

- A DC sweep through TA2's capacitor dividers reads -19 dBc, because the
  pseudo-resistors set the divider at DC. TA2's distortion and its gm are
  read in band (50 Hz transient, AC analysis).
- gm1 moved -12.6 % and +21 % from 27 C to 0 C and 70 C with a PTAT bias.
  The sinks' drain voltages differed from the reference's and the replica
  ran in triode when hot. A cascoded reference, l = 8 devices and
  replica W/L = 10 leave about +-7 %, which is the body-effect factor
  (n - 1)/n itself.
- TA1's input noise is 37 uVrms and TA2's noise referred to vo1 is about
  180 uVrms at tt. The thermal noise of the NMOS mirrors dominates, and
  the 1:3 dividers multiply TA2's. Open.
- With the replica gate switch closed in power-down, the gates could not
  go to vdd without forward-biasing the replica drains into their wells.
  The diode link now opens in power-down.

3.3 Bias and DAC
----------------
- With their gates clamped to vss in power-down, every PMOS unit of the
  bias block and of the DAC came on fully at release. The bias block put
  0.7 uA into the DDCC and TA bias diodes, and Iset1 spiked to 12 times its
  value at tt and 75 times at fast_hot. Both now pull the gates to vdd in
  power-down.
- The DAC's 200 pF of unit gate capacitance recovered through the 20 nA
  reference alone, and Iset1 was still 1 % low 1.2 ms after release at tt.
  A gate loop with a gain of about 35 now settles it to 0.3 % in 0.21 ms
  (tt) and 0.36 ms (slow_cold).
- The trapezoidal rule makes the current of a 0 V sense source ring by
  +-0.6 %. Transient testbenches of the wake-up use Gear integration.

3.4 vcm_gen
-----------
The items below describe the first circuit's regulator. Its successor is
in section 5.7.

- An open-loop follower cannot hold vcm, because the load goes from about
  1 nA in power-down to 0.8 uA active. vcm_gen is a regulator: a 5/9
  diode divider, an NMOS-input error amplifier and a PMOS pass device with
  a Miller capacitor.
- In power-down the lvt pass device leaked about 1 nA at fast_hot with its
  gate at vdd, more than the bleed sinks, and vcm rose 17 mV. The main pass
  device is parked at vdd in power-down and a small keeper carries the
  rail.
- A regular-threshold keeper held the amplifier output 70 mV lower than the
  lvt pass device needs, so at release the pass device put about 1 uA into
  an unloaded rail and vcm rose by 190 mV. The keeper is now the same lvt
  device at 1/19 of the pass device's W/L.
- A Miller capacitor switched off in power-down was left at a level set by
  junction leakage and kicked the pass gate at release. The capacitor now
  stays connected, and the amplifier's power-down tail was cut to a quarter
  so that the loop keeps 60 degrees in power-down at tt.

4. Whole filter
===============

4.1 vcm motion through C1
-------------------------
With C1's bottom plate on vss, vcm carried 27 % of the input at 10 kHz and
C1 turned that into a feedthrough that held the LP response at -11 dB
above 5 kHz. Every signal of the filter is referred to vcm, so C1's bottom
plate is now on vcm like R1's end.

4.2 LP pole against AP quadrature
---------------------------------
Without C1's series resistor the LP pole was 1.118 times the AP quadrature
frequency at tt, as the plan review found. A res_high_po lead resistor of
l = 360 um in series with C1 brings the ratio to 0.998 at tt. TA1's rlin
was lengthened from 1200 to 1860 um to put the pole back at 495 Hz for
code 11.

4.3 Single-pole roll-off
------------------------
Above about 5 kHz the LP response flattens at -20 to -25 dB. The zero of
C1's series resistor sits near 4.7 kHz, and beyond DDCC2's bandwidth its
output impedance lets DDCC1's yn2 capacitor couple the input onto vo1. The
slope from 2 kHz to 20 kHz was -6.6 dB/decade at tt against -18 to -22.
DDCC2 was then given 2 x 80 nA in its input stage and 290 nA in its second
stage, which moved its crossover from 16 to 32 kHz, and the series resistor
was shortened to l = 280 um. The slope is now -13.3 dB/decade. Reaching
-18 needs a delay correction without a resistor in series with C1 and much
faster followers. Open.

4.4 Well kick at release
------------------------
At release the pair gates come down from vdd and vcm droops while the input
stages turn on. Both couple into the floating wells. TA2's wells were left
155 mV below vcm and DDCC2's 47 mV below, for seconds, and the active
supply current read 1.80 uA in a transient against 1.60 uA at the
operating point. TA2 now holds its wells at vcm until about 0.5 ms after
its bias is up, which brings them back to vcm. DDCC2's wells still land
about 45 mV low. Open.

4.5 No operating point at 0 C
-----------------------------
At 0 C the whole macro finds no operating point: gmin and source stepping
fail, and the transient fallback leaves vo1 near 0.2 V. A DDCC alone and a
TA alone converge there, a DDTA does not. In the TA alone at slow_cold the
replica gates sit at 75 mV, so the replica sinks run out of saturation. The
drift points at 0 C of the trim search fail for the same reason at every
process corner. Open.

5. Second circuit
=================

The figures of this section come from schematic runs of `signoff sim` at
tt, slow_cold and fast_hot on the working tree between commits be733b4 and
70077c3, and from block decks where the text says so. The sign-off run of
the final commit is the one the README names.

5.1 Operating point at 0 C
--------------------------
The whole macro found no operating point at slow_cold or at tt and 0 C,
and ngspice fell back to a transient operating point. Runs on copies of
the macro at slow_cold (ngspice op alone, schematic) separated the cause:

- With vcm_gen replaced by a stiff source the op still failed, so the
  regulator was not the cause.
- With each pseudo-resistor replaced by a linear resistor of 1e-14 S,
  1e-13 S or 3e-14 S the op converged at once, with gmin at 1e-15 S.
- With the pseudo-resistor devices kept but their source and drain
  junctions removed, it converged at once as well.
- Diode-connected pseudo-resistors, devices in their own wells, .nodeset
  of the wells at vcm, pivtol of 1e-19 and the KLU solver all failed.
- With gmin at 1e-14 S the op converged at once at slow_cold, at tt and
  0 C, at ss with low R and C, and at fast_hot.

Newton's method therefore fails where a well's only DC paths are the
cut-off pseudo-resistors, whose current saturates a few Vt away from zero
bias, in parallel with their own junctions, and gmin of 1e-15 S is too
small to bound the step. gmin is now 1e-14 S in every simulation. The
shunt it puts across each junction is noiseless and, summed over the
sixteen junctions on a well, about 1.6e-13 S. That is a tenth of the
pseudo-resistors' conductance at tt and a three-hundredth at fast_hot,
and it puts the well's corner at about 0.6 mHz against a band that starts
at 0.5 Hz. At slow_cold it exceeds the pseudo-resistors (2.3e-14 S a
well), so the DC level of each well in the op is set there by the
junction shunts, equally on both wells of a pair. A release from power-down
is simulated from the precharged wells and does not depend on it.

5.2 Input selector leakage
--------------------------
At fast_hot the selector drew 37 nA in and out of power-down. Twelve
minimum-length pfet_01v8 devices in its inverters leak 2.9 nA each at
zero Vgs (0.69 nA per 0.42 um of width at l = 0.15 um, 0.08 pA at
l = 0.5 um). Every logic PMOS of the selector is now 0.5 um long, and the
selector draws 0.08 nA from vdd in power-down at fast_hot.

With the preamplifier parked at vdd through power-down, each off lvt PMOS
of the vin path sits at zero Vgs and leaked about 1.4 uA into its input
and from there into vcm, which pulled vcm away in the first circuit. The
vin path is now a T of two lvt PMOS switches whose middle node is tied to
vss while the path is off, so that current goes to vss; vcm then takes
0.05 nA. The NMOS halves of the transmission gates were dropped, because
at vcm and slow_cold they conduct a hundred times less than the PMOS.

5.3 Series resistor of C1 withdrawn
-----------------------------------
C1's series resistor (section 4.2) made the low-pass a pole-zero pair and is gone.
C1 is on x directly. The follower delays are now corrected by a small
copy of TA1 in positive feedback on x (xneg in DDTA1), whose conductance
of about -1 % of gm1 leaves the all-pass quadrature where it is and moves
only the low-pass pole.

5.4 TA2 driven directly
-----------------------
TA2's 1:3 capacitor dividers tripled its input noise. TA2 is now the
same circuit as TA1, driven on its wells by vo1 and vcm, and R1 is
3.2 MOhm (res_high_po, l = 3500 um). In the first integration run at tt
TA2's share of the noise referred from vo2 fell from 180 uVrms to 20 uVrms.

5.5 TA structure
----------------
The first TA had an excess noise factor of 51, 95 % of it channel noise of
its NMOS mirrors, which carried the whole branch at a gain of two. The
second TA has one tail sink shared by the two replicas through the halves
of the linearization resistor, so the sink's noise is common-mode, and
1:k mirrors degenerated by res_high_po source resistors. Measured on the
block alone at tt (Iset = 50 nA): gm 0.313 uS, exponent of gm over Iset
0.92 to 1.00 at the five process corners at 27 C, xi 12.5 (TA1) and 13.0
(TA2), 179 nA (TA1) and 208 nA (TA2) in all branches, gm Rout about 140,
1.9 nA in power-down at fast_hot.

The sweep of gm against Iset on the block alone (the first cut of this TA,
27 C and 0.9 V at every process corner, out held at vcm) is recorded in
the following table. The exponent is d ln gm / d ln Iset over 39 to 70 nA.

======== ========== ========== ========== ========
Process  39 nA (uS) 50 nA (uS) 70 nA (uS) Exponent
======== ========== ========== ========== ========
tt       0.2437     0.3137     0.4336     0.985
ss       0.2415     0.3094     0.4183     0.939
ff       0.2445     0.3150     0.4396     1.003
sf       0.2385     0.3049     0.4091     0.922
fs       0.2487     0.3170     0.4270     0.924
======== ========== ========== ========== ========

With TA1's final parameters the exponent, again on the block alone but
with Iset scaled with temperature at each corner's own supply and
temperature, is 0.98 (tt), 0.70 (slow_cold), 0.97 (fast_hot), 0.90 (sf)
and 0.92 (fs); at slow_cold the tail sink leaves saturation near 70 nA.
This sweep is not a make target yet.

Driven directly on one well, the pair's body-effect curvature gave HD2 of
-42 dBc at 50 mV, and at slow_cold the tail sink left saturation (57 mV)
and took TA2 to -32.6 dBc. A small PMOS in the inp well (xinj) now feeds
part of the tail from vcm so that gm rises with inp, and rlin was
shortened to lift the tail to 77 mV. TA2 alone then reads -43.2, -40.0 and
-53.3 dBc at tt, slow_cold and fast_hot. The injection cost TA2 29 nA.

TA1's mirrors at l = 8 um put poles near 2.5 kHz, which lagged gm1 by
12.4 degrees at 500 Hz and gave the low-pass a second-order roll-off at x.
At l = 2 um (same W/L) the lag is 0.2 degrees and TA1's output noise over
0.5 to 500 Hz is unchanged (5.73 pA rms on the block alone at tt).

5.6 DDCC currents and bandwidth
-------------------------------
The DDCCs drew 605 nA and 567 nA at tt against budgets of 520 nA and
500 nA. DDCC1's input stage now runs at 2 x 166 nA with a 114 nA second
stage, and DDCC2's second stage at 270 nA with a stronger positive
feedback (0.85), which together bring them to about 517 nA and 487 nA in
place at tt. In place, DDCC1 crosses unity near 11 to 19 kHz and DDCC2
near 21 to 37 kHz, with phase margins of 67 to 86 degrees, far below the
50 kHz and 100 kHz that the ratio of the low-pass pole to the all-pass
quadrature needs (section 5.9).

Attempts on the low-pass slope from 2 to 20 kHz at tt, func bench:

1. C1's series resistor withdrawn and TA1's mirrors shortened: -13.3 to
   -7.3 dB/decade, since the feedthrough into vo1 then dominated.
2. DDCC2 faster (unity gain 18 to 29 kHz in place): -7.3 to
   -11.4 dB/decade; its output impedance at 20 kHz fell only from 225 to
   170 kOhm.
3. 60 pF of decoupling on vcm (section 5.7), which stops the rail from
   carrying the input into vo1: -10.8 to -17.97 dB/decade, 0.03 dB/decade
   short of the row.

5.7 vcm_gen
-----------
The first regulator could only source: in the present macro it let vcm sag
to 0.432 V at slow_cold while active (0.472 V wanted) and rise to 0.609 V in
power-down at fast_hot (0.522 V wanted).

Three redesigns were tried, measured alone with 130 pF on the rail: a
twenty-diode reference (11/20), an NMOS error amplifier with a current
buffer for its compensation capacitor, a w = 24 um pass device parked on a
replica level in power-down, a keeper, and a sink that took over when the
keeper's replica current fell below a small bias, with compensation
switched between 0.4 pF and 0.85 pF. In place its margins reached 58 to 66
degrees and its release excursion +17/-23 mV at tt, but in the sign-off
run's trim with mismatch vcm collapsed to 0.058 V at tt (seed 5), where the
sink's replica comparison fought the source, and three of ten tt dies could
not be trimmed. The redesign was withdrawn.

The regulator is again the first circuit's, with three changes, each from
a run of the macro's operating point (schematic):

- The pass device is an lvt PMOS of w = 8 um, l = 1 um (it was 2 by 2 um),
  so it sources 1.4 uA at slow_cold: vcm 0.4703 V active against 0.4722 V.
- In power-down its source is opened by a regular PMOS switch, because the
  larger lvt device leaks nanoamperes at zero Vsg at fast_hot.
- The bleed sink is six times wider, about 3 nA at fast_hot. The core puts
  1.7 nA into vcm in power-down there, which the old bleed (0.5 nA) could
  not take: vcm rose to 0.601 V. Now it sits at 0.5222 V, 5.9 mV under its
  active level, and the macro draws 16.6 nA in power-down.

60 pF of MIM decoupling is on the rail, as the last redesign showed that
the active rail carries only about 24 pF of its own (C1 hangs on x, which
only TA1 drives) and that the other blocks kick about 3 pC onto vcm at the
en edge.

5.8 Release order
-----------------
From the power-down operating point and from inputs parked at vss or vdd,
the filter settled to three different values, 0.4 to 1.5 mV apart at tt,
because the selector connected the inputs while the DDCC well precharge
was still letting go, so part of each input's step stayed on its CB. The
selector now connects the inputs only after a delay of 0.4 us (fast_hot)
to 5 us (slow_cold) from en, set by an lvt PMOS charging 1 pF; the three
starts then end within 0.01 mV of each other at tt.

Attempts on the wake-up row (wakeup bench, four starts):

1. Delayed input release in the selector (above): at tt the starts from
   the power-down operating point and from inputs parked at vss and vdd
   now settle in 1.89 ms.
2. The regulator redesign with switched compensation and a matched buffer
   dummy: vcm's excursion at release fell from +87/-52 mV to +17/-23 mV at
   tt, but slow_cold and fast_hot still did not settle, and the design was
   withdrawn for its mismatch failure (section 5.7).
3. The first circuit's regulator without decoupling, with a 1 pF Miller
   capacitor, and with the pass gate left on the amplifier output in
   power-down: none settled at slow_cold or fast_hot, and the last broke
   the active operating point at slow_cold. At slow_cold vcm sags to
   0.32 V after release and recovers over milliseconds, because the pass
   gate parked at vdd comes down through the 5 pF Miller capacitor on a
   nanoampere tail. At fast_hot vo1 ends 3.2 mV off its active level; the
   cause is not yet known.

5.9 Ratio of the low-pass pole to the all-pass quadrature
---------------------------------------------------------
The trim bench reads the ratio of the trimmed low-pass pole to the
all-pass quadrature. Without C1's series resistor it is 1.108 at tt with
the first DDCCs, and 1.115 (tt), 1.131 (slow_cold) and 1.091 (fast_hot)
with the present ones, so the trimmed pole lands at 541 to 568 Hz. The
sum of the plan's terms (w0/wu1 + 1.5 w0/wu2 + 1/A_TA1 + CB2/6 C1) with the
measured unity-gain frequencies comes to about 9 %, so the follower delays
are the cause. Attempts, each at tt on the trim bench:

1. TA1's mirrors shortened to l = 2 um (section 5.5): 1.108 before, and
   1.115 after together with the DDCC current cut, which slowed DDCC1.
2. Negative-conductance copy raised from k = 0.5 to k = 4: ratio 1.115 to
   1.095, trimmed pole 561 to 550 Hz; AP+ and AP- then peak more than 1 dB
   and the six-response row fails (4 of 6).
3. k = 6: ratio 1.082, trimmed pole 537 Hz, AP again fails. Each unit of k
   takes out only about 0.6 %, and the AP peaking grows with it.

The copy stays at k = 0.5. The row needs followers of 50 kHz and 100 kHz,
which the DDCC runs of section 5.6 did not reach within their current
budget.

5.10 Drift of the trimmed pole
------------------------------
With the trimmed pole already 9 to 13 % high, the drift row reads 26 %
(tt), 30 % (slow_cold) and 35 % (fast_hot), all at 70 C. Apart from the
ratio, gm1 itself rises with temperature: the DAC and TA1 together give
-7.9 % at 0 C and +10.0 % at 70 C at tt on a block run with the PTAT
reference, and the untrimmed low-pass pole at code 11 moves from 454 Hz
(0 C) to 498 Hz (27 C) and 552 Hz (70 C). The body factor (n - 1)/n of the
bulk-driven pair grows with temperature, which a purely PTAT bias does not
cancel.

Block decks of bias, DAC and TA1 with its ratio copy at code 11 showed the
further causes at the skewed corners. At sf, 0 C and 0.85 V TA1's tail sink
leaves saturation (tail at 25 mV) and gm1 falls from 281 to 198 nS, and the
bias block's regular-Vt rail switch drops 0.19 V, so ib1, ib2 and iset2 fall
40 %. At fs and 70 C the DAC's reference units sit 80 mV below their rail,
out of saturation, so Iset1 reads 11 % high, and TA1's replicas are in
triode, so gm1 moves from 336 to 425 nS between 0.85 and 0.95 V. At
fast_hot the ratio of the low-pass pole to the quadrature rises from 1.10
to 1.22 at 70 C, so the follower delays, not the DAC, move the pole there.

Attempts on the drift, each changing only the DAC's reference sink in the
bias block (deviation of the pole from its 27 C, 0.9 V value at 0 C and
70 C, 0.85 V and 0.95 V, block deck, then the trim bench in place):

1. Half of the sink PTAT, half from 35 lvt devices (w = 2, l = 8) in
   series on the regular-Vt input diode's gate, whose current falls with
   temperature. Block deck worst drift 10.9 to 2.8 % at tt, 15.0 to 9.7 %
   at slow_cold, 13.6 to 2.5 % at fast_hot. Trim bench: tt 24.1 to 13.8 %,
   slow_cold 28.3 to 19.1 %, fast_hot 35.3 to 25.9 %.
2. The falling share raised to 0.59 of the sink and the PTAT share drawn
   wider, so that their process shifts cancel. Trim bench: tt 13.8 %,
   slow_cold 15.6 %, fast_hot 24.8 %, fs 67.1 to 68.2 %; the trimmed pole
   stays within -4.0 % to +1.4 % of its own 27 C value at tt. At sf the
   trim bench's operating point at 0 C and 0.95 V fell back to a transient
   one and gave no figure. In the macro the 30-device stack floats in
   power-down, and the wake-up bench's first 5 ms transient at tt did not
   reach the release in 5 minutes, where the present bias takes 68 s for
   it. The modes bench at slow_cold also fell back to a transient
   operating point.
3. Attempt 2 with the bias block's rail switch widened from 20 to 100 um,
   which cures the sf collapse on the block deck (ib1 11.0 to 18.2 nA).
   The trim bench at sf then fell back to a transient operating point at
   both 0 C points.

None was taken, because each broke a plain operating point or the
transient run time that the other rows need. The drift row stays open with
the present bias, and what remains at tt even with attempt 2 is the 9 to
13 % start of the trimmed pole (section 5.9) and TA1's supply dependence
(the quadrature moves 6 % between 0.85 and 0.95 V at 0 C).

5.11 Input noise
----------------
The noise referred to the input is 60.3 uVrms at tt, 72.8 at slow_cold and
57.6 at fast_hot (schematic noise bench, the worse of vo1 and vo2). The
shares referred from vo2 at tt are DDCC1 39.5, DDCC2 33.3, TA2 22.0,
TA1 19.0, vcm_gen 8.3 and R1 5.8 uVrms; at slow_cold vcm_gen gives
32.8 uVrms. Channel thermal noise of the DDCC loads dominates both DDCCs,
not flicker. Attempts:

1. TA2 driven directly with R1 of 3.2 MOhm: 190.6 uVrms to 56.5 uVrms at tt
   (TA2's share 180 to 20 uVrms).
2. TA mirrors degenerated and the tail noise made common-mode: TA1's share
   37 to 19 uVrms.
3. DDCC current cut for the power row (section 5.6): 57.4 to 60.3 uVrms at
   tt, because DDCC2's shorter loads add noise. Source resistors on the
   DDCC loads halved their noise on a block bench but also halved both
   unity-gain frequencies, so they were not taken.

5.12 Drawn core
---------------
layout/haapole_core.tcl draws the core from the kit's generators and
reads every size from the netlists. Tcl divides two integers to an
integer, which first turned 26.8 um into 26 um and a 78.845 um resistor
segment into 78 um, and split an injection device into fingers over the
20 um limit, whose taps then broke Magic's latch-up rule LU.3. Sizes are
now read as decimals. The core's own netlist holds only drawable devices:
its wire estimates and well junctions sit at the top level, and the DDCC
loop probe was removed, so the loop bench reads each DDCC's loop from its
closed-loop gain.

6. Extracted core, logic and model
==================================

The figures of this section come from ``signoff sim`` runs of single
benches on the working tree after commit 39d2047. Those of sections 6.1
and 6.2 were simulated with the core from its extraction.

6.1 The macro on the extracted core
-----------------------------------
The macro's benches were moved onto the extracted core (capacitance only)
and moved back, so only the core's drift row runs on the extraction. On
the extraction the power-down operating point at slow_cold needs true gmin
stepping: plain Newton and dynamic gmin stepping fail, and the true gmin
steps took 15 to 17 minutes for each wake-up run (the first transient of
the wake-up bench had not started after 15 minutes, where the schematic's
whole bench takes 5). Source stepping failed and fell back to a transient
operating point, and spice3 gmin stepping with 20 steps had not converged
after 7 minutes. With the wake-up row's five samples at slow_cold, CI
would then take far more than 30 minutes. The cause inside the extracted
netlist is not yet known.

The runs on the extraction gave these figures at tt: the low-pass slope
from 2 to 20 kHz moved from -17.97 dB/decade (schematic) to
-15.9 dB/decade, since vo1 reads -37.6 dB at 10 kHz but -28.8 dB at
20 kHz, so the stopband feedthrough grows with the wiring capacitance
between the input nets and DDCC1's wells. The trimmed pole (564 Hz, ratio
1.126), the noise (59.3 uVrms), the loop margins (69 to 72 degrees) and
the active power (1.444 uW) moved by about 1 %. At slow_cold LP- once gave
no response; the run used a bias block that was being changed at the
time, and LP- was right in the rerun, so the cause is not known.

The n-well junctions of the bulk nodes sit at the top level on the core's
inner nets, because neither the schematic nor the extraction carries
them. The sign-off tool renames those element nodes for the flat
extraction (``xcore.xddta1.xddcc.wp`` becomes ``xcore.xddta1_xddcc_wp``),
and the core's trim bench, which builds its own deck, renames the
junctions the same way, drops the wire estimates of inner nets and fails
on a net that the extraction does not hold. The drift row on the extracted
core therefore now carries the well junctions. The tool does not rename
vectors in a deck's control block, so a wake-up deck that probes DDCC1's
wells by their schematic names stops with "no such vector" on the
extraction.

6.2 Supply current by block
---------------------------
The supply bench now writes one operating point active and one in
power-down with every device's current, and its post script sums them by
block from the netlist that the bench ran. A block's figure counts what its
devices draw from vdd and from every net it shares with another block, so
an input stage's current through vcm_gen and each bias line count with the
block that uses them (architecture, section 4). The kit's MOS model gives
the channel current as a magnitude in its own sense of drain and source,
and an extraction does not keep drain and source apart, so the current is
taken to enter at the higher of the two nets. The blocks then add up to the
supply current within 0.01 % active and 0.3 % in power-down; the script
fails beyond 1 %.

The figures by function at the active operating point at tt are given
below, against the budget of architecture section 4.

======================================== ========== ==========
Function                                 tt (nA)    Budget (nA)
======================================== ========== ==========
DDCC1, both stages and its bias          558        520
DDCC2, both stages and its bias          506        500
TA1 at code 11, with the ratio copy      179        150
TA2                                      209        150
vcm_gen, bias, DAC reference, insel      68         130
total                                    1520       1450
======================================== ========== ==========

The TAs hold 29 and 59 nA over their budget, because the shared tail,
the degenerated mirrors and TA2's injection device (section 5.5) cost
more than the plan's estimate. The total is 70 nA over the plan and still
within the limit, since the plan keeps 13 % in reserve. In power-down at
fast_hot the blocks draw: vcm_gen 13.5 nA (budget 7), the DDCCs 1.0 nA
(3), the TAs 1.4 nA (4), bias, DAC and insel 0.3 nA (2), 16.5 nA in all
(budget 16). vcm_gen's bleed sink (section 5.7) is what puts it over.

6.3 Active power after release
------------------------------
At tt the transient reads 1.623 uA 20 ms after release against 1.463 uA
at the active operating point (schematic core). At 21.5 ms DDCC1's wells
sit 5 mV and DDCC2's 42 mV below their operating-point level. This is the
release kick of section 4.4: the pair gates come down from vdd and couple
into the wells through the pairs' gate-to-bulk capacitance, and DDCC2 has
the larger pair (224 by 2.24 um) on the smaller CB (4 pF). The wells then
return over seconds, so the readings 3 ms and 20 ms after release agree
within 0.04 % and the row active_power_settled passes, although the
plan's aim (no well more than 5 mV from vcm after release) is not met.
Holding the wells' precharge until the gates have settled would cure it,
but needs new devices in the drawn core and was not done.

6.4 TA1's gm against Iset1
--------------------------
``make gm-sweep`` runs the model bench at the five process corners and
prints the exponent of TA1's gm law, fitted on a block run of the DAC and
TA1 over the codes at 27 C and 0.9 V (run of commit 068f1cd, schematic).
The untrimmed low-pass pole at code 11 comes from the same model.

======== ======== ================ ===========
Process  Exponent Pole, code 11    Iu (nA)
======== ======== ================ ===========
tt       0.947    503 Hz           1.004
ss       0.861    442 Hz           1.009
ff       0.983    563 Hz           0.998
sf       0.885    476 Hz           1.005
fs       0.831    503 Hz           1.007
======== ======== ================ ===========

The exponent is below the plan's 0.9 at ss, sf and fs, so a code step
moves the pole less than the plan assumed there. The untrimmed pole stays
within the plan's +-25 % and every die of the trim row is bracketed by
codes 0 to 31, so the trim still reaches every corner. The earlier sweep
of section 5.5, on TA1 alone with its output held at vcm, read 0.92 to
1.00; the model fits TA1 driven on x with its ratio copy, which loads the
output.

6.5 Whole circuit with its logic
--------------------------------
The system bench runs haapole_ctrl in Icarus through d_cosim and the
transistor macro in ngspice, with the logic's outputs bridged at vdig
through 1 kOhm. Two choices were forced by the simulators. With d_cosim's
default output delay of 1 ns, an output edge inside a time step made
ngspice retake the step in parts that Icarus had already passed, and the
bridge stopped on a time reversal; the logic's outputs now leave 12 us
after each clock edge, more than the largest time step, so every output
lags equally. The run starts at power-on from a 100 us supply ramp with
the logic in reset, because the macro's power-down operating point at
slow_cold needed true gmin stepping for 17 minutes under the sign-off
settings.

At tt and fast_hot the logic takes the macro from reset through LP+, AP+,
power-down and LP+, and every check passes. At slow_cold the logic's checks
pass but the three responses fail: vcm reaches only 0.40 V in power-down
1.5 ms after the power-on ramp, sags to 0.24 V after release and is still
0.26 V when the LP+ step arrives (clean-clone CI run of 6493bbe). This is
the slow recovery of vcm_gen at slow_cold that holds the wake-up row open
(section 5.8), so the wake-up row's three attempts stand for this row too.
At tt the bench also showed vcm rising to about 0.63 V in a short
power-down that follows activity, because the core's clamps and well
precharge switches dump their charge onto the rail while only the bleed
sink holds it; a release from the power-down operating point does not see
this.

6.6 Error model
---------------
The model states the pole as gm1/C1 with gm1 from TA1's fitted power law
at Iset1 = Iu (39 + code), the ratio of the low-pass pole to the all-pass
quadrature from the two follower delays read in place, TA1's gain and
DDCC2's CB, and the drift, noise and wake-up from block runs at the same
corner. It first predicted the trimmed pole after its own trim search,
which agreed with the transistors within 0.2 to 2.4 % at the five process
corners. A DAC drawn with 29 offset units then went unnoticed in the pole:
the trim absorbs any offset, and the fault only stopped the model's own
search at tt and slow_cold, which the sign-off tool reads as no value, not
as a failure (clean-clone CI run of 6493bbe). The model now predicts the
pole at the code that the transistors' trim reached, so its DAC law is
tested, and prints its own search beside it. With the fault the
transistors' trim at slow_cold is out of range too, and the tool again
read no value (clean-clone CI run of b2b8c54). A die that the trim reports
out of range is now compared at the end code nearer quadrature, where the
tester leaves it. On a copy with the fault the row then reads 12.1 % at tt
and 13.9 % at slow_cold (code 31, transistors 533 Hz, model 459 Hz), and
without it 0.47 % at tt, 1.28 % at slow_cold and 1.63 % at fast_hot.

7. Release hold and regulator
=============================

The figures of this section come from block decks and ``signoff sim``
runs of single benches on the working tree after commit 983a52a
(schematic core), unless a run is named.

7.1 Release hold of the DDCC wells
----------------------------------
The release kick of sections 4.4 and 6.3 came from the pair gates, which
fall from vdd at release while the precharge switches open at the same
moment, so the gate swing reached the floating wells through the pairs'
gate-to-bulk capacitance. Holding the precharge alone for 2 ms did not
help. The inputs are connected a few microseconds after en, so their step
stayed stored on the CBs and vo1 ran to +257 mV.

Each DDCC now sums its CBs and pseudo-resistors onto a node of its own
(sump, sumn), which a join switch ties to the pair well. From en until a
timer fires, the joins are open, the summing nodes follow the inputs by
charge and the wells stay on vcm while the gates come down. The timer is
a 1/16 copy of the bias port current discharging 0.8 pF, so it starts
with the bias as the gates do. It fires after 0.60 ms at tt (gates settled
by 0.33 ms), 0.40 ms at fast_hot and 0.90 ms at slow_cold. The precharge
then opens and the joins close one gate later. The second stage and the
output clamps wait for the same timer, because an output running open
loop during the hold sat 150 to 250 mV off vcm and pushed charge through
the pseudo-resistors into the summing nodes (vo1 9 mV off at tt).

With the kick gone the wells come to rest at vcm, 9.9 mV above their
operating-point level at tt, because the pair drain and the n-well leak
out of the input well. A cut-off lvt PMOS in a well on vdd, with its
drain and source on the input well and twice the drain junction of the
pair, returned that current and brought the wells within 3.8 mV of their
level at tt. It was drawn and then withdrawn after a full sign-off run of
8779d7a. At slow_cold, where the pseudo-resistors conduct less than the
simulator's gmin across the junctions, the return device's junctions
moved the wells' operating point from 40 mV below vcm to 8 to 10 mV
above it. The DDCC currents there fell from 1.38 to 1.10 uA in all, the
input noise at slow_cold rose from 63.8 to 72.2 uVrms, the drift of the
extracted core at slow_cold from 31.9 to 80.3 %, and the operating point
of one trim die at slow_cold (sample 5) failed even in its transient
fallback. Without it the wake-up at tt settles in 1.93 ms, and the ten
trim dies at slow_cold all run.

The core grows to 2095 by 637 um (1.34 mm2, from 2072 by 627 um) for
the hold, and DRC and LVS pass. The DDCC margins stay at 66 to 74 degrees at tt, slow_cold
and fast_hot, and power-down at fast_hot is unchanged (16.64 nA).

7.2 Wake-up offset at fast_hot
------------------------------
At fast_hot vo1 ended 3.17 mV off its active level in all four starts,
six times the 1 % band. With the input at vcm in place of 50 mV above it,
the offset falls to 0.34 mV, and with the pseudo-resistors replaced by
linear resistors of the same small-signal value the release settles in
1.57 ms. The cause is therefore the difference between the DC division of
the 50 mV input through the nonlinear pseudo-resistors and its division
by charge through the CBs. The operating point is the state that the
wells reach only after their time constant, about 0.27 s at fast_hot.
Two pseudo-resistors in series in every branch reduced the offset only to
2.64 mV, and the release hold of section 7.1 to 2.89 mV. Neither was
enough, and the series pair was not taken.

7.3 Regulator recovery at slow_cold
-----------------------------------
At slow_cold vcm sagged from 0.469 V to 0.338 V about 0.6 ms after
release and came back at about 40 V/s, so vo1 never settled in the wake-up
bench's 5 ms. Two causes showed in the operating points and the
transients. The reference tap is fed by the nine-diode divider, which
passes picoamperes at slow_cold, so the input pair's gate charge pulled
vref from 0.472 V to 0.430 V at release and the sag took it to 0.394 V,
from where it crept back at about 7 V/s. The error amplifier's tail is a
copy of nb, whose chain runs in weak inversion and gives 0.14 nA at
slow_cold, 0.61 nA at tt and 2.66 nA at fast_hot (active tail 1.9, 7.5
and 30 nA).

Attempts on the wake-up row, continued from section 5.8:

4. The release hold of section 7.1: the starts at tt settle in 1.93 ms
   (1.89 ms before, 2.09 ms with the leakage return), and slow_cold and
   fast_hot still do not settle.
5. A 9 pF MIM divider on the reference tap (five units to vdd, four to
   vss), which holds it at 5/9 vdd against the kick and along a supply
   ramp. vcm at slow_cold is now 0.3 mV from its level 5 ms after
   release (about 50 mV low before), and the operating points are
   unchanged. Taken. The whole-circuit bench at slow_cold now fails 3 of
   its 11 checks, against 5 before.
6. An active tail mirrored from the bias block's iref diode (20 nA) and a
   keeper eight times wider: vcm returns within 0.9 mV 1 ms after release
   at slow_cold and the loop keeps 52 to 72 degrees, but the plain active
   operating point at slow_cold fell back to a transient operating point,
   and with a 10 nA tail so did the low-RC cold crossing and the loop
   bench at slow_cold. Not taken.

What still holds the row open at slow_cold is the timing of the core.
DDCC1's output is released by its timer about 0.9 ms after en, and x then
waits until about 2.8 ms before it starts to integrate. In addition, the
active operating point that settling is judged against is set at
slow_cold by the simulator's gmin across the well junctions (1e-14 S
against 7.6e-15 S of the pseudo-resistors): it puts DDCC1's wells 21 mV
above vcm, where the transient leaves them at 15 mV, and vo1 heads for
47 mV against the operating point's 49.3 mV.

The wait of x comes from TA1. Its replica gates gp and gn are parked at
vdd in power-down, and at slow_cold they come down to their 0.11 V level
only about 2.75 ms into the run, 1.65 ms after release, because each
carries about 3800 um2 of pair and replica gate (roughly 30 pF) and is
discharged by the replica branch alone. Until then TA1 gives almost no
current, although DDCC1 has driven w1 46 mV above vcm since 2.2 ms (one
start of the wake-up deck with TA1's nodes probed, slow_cold). A faster
release of these gates needs new devices in the drawn core and was not
done.

7.4 The macro on the extracted core, continued
----------------------------------------------
The operating point of section 6.1 was traced on the power-down macro at
slow_cold. Plain Newton and dynamic gmin stepping fail on the schematic
core too, and true gmin stepping converges on both after about 900
iterations. Nodesets on vcm_gen's divider and bias chain let plain Newton
converge in 76 iterations, so the stall lies there and not in the core.
The extraction costs 35 times more per iteration, because its 547 fingers
(245 devices in the schematic) make Sparse 1.3 fill 324 k matrix entries
against 49 k. Every device, net, well and MIM plate of the extraction
matches the schematic, so the layout has no fault here.

Merging each device's parallel fingers brings the wake-up bench at
slow_cold to the schematic's time (8.0 min against 7.7 min). The merge
does not give the finger-by-finger answers, though. At tt the untrimmed
low-pass pole reads 551.4 Hz on the extraction as drawn, 508.9 Hz with
fingers merged into one device of the summed width, and 526.3 Hz with
fingers merged into one device of the finger width and m equal to their
count, against 501.3 Hz on the schematic. The cause is not yet known. One
candidate is the gmin of 1e-14 S that ngspice puts across every junction,
since the 40 junctions of a 20-finger input device then conduct about
4e-13 S, as much as the pseudo-resistors at tt. Until the difference is
traced the macro's rows stay on the schematic.
