..
   -----------------------------------------------------------------------
   design_review.rst  plan review findings and their coverage
   -----------------------------------------------------------------------

=======================
haapole design review
=======================

1. Scope
========

The plan of haapole was reviewed against the specification before any
circuit was designed. A second review of the plan followed, also by
reading only. Each finding below gives the failing case, its severity,
the fix taken and the test or run that covers it. No finding eased a
limit. Figures named here come from the schematic sign-off run of commit
77a5411 unless another source is named.

2. Findings of the first review
===============================

The eleven findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The AP quadrature frequency is not the LP pole. Both DDCC
       followers, TA1's finite gain and DDCC2's CB on x put the LP pole
       about 13 % above quadrature with 60 nA second stages.
     - blocks pole_after_trim
     - Second stages of 130 nA and 290 nA, cascoded TA1 output and 1 pF
       next-stage budget on vo1. The res_high_po resistor first put in
       series with C1 was withdrawn after the first circuit (finding 12),
       because its zero flattened the low-pass. A small copy of TA1 in
       positive feedback on x now takes its place.
     - trim bench (quadrature frequency and pole-to-quadrature ratio),
       loop bench (unity-gain frequencies)
   * - 2
     - The Miller right-half-plane zero of DDCC1 lies below crossover
       because the m = 0.75 first stage has more transconductance than
       the second stage.
     - blocks ddcc1_phase_margin
     - res_high_po nulling resistor in series with CC.
     - loop bench, ddcc1_phase_margin and ddcc2_phase_margin rows
   * - 3
     - TA2's non-tailed bulk pair sees all of vo1 on one input, so HD2
       is near -19 dBc unlinearized.
     - blocks lowpass_thd_vo2
     - 1:3 capacitor dividers on both TA2 bulks and R1 three times
       larger. Withdrawn after the first circuit (finding 14), because the
       dividers tripled TA2's noise. TA2 is now driven directly, its pair
       balanced by the crossed replica gates, with an injection device
       that cancels the body-effect curvature.
     - thd bench (HD2 and HD3 of both outputs), lowpass_thd_vo2 and its
       mismatch row
   * - 4
     - The noise budget does not close with the kit's flicker
       coefficients (54 uV at tt, 66 uV at fast_hot).
     - blocks input_noise
     - DDCC1 input stage 2 x 200 nA with 500 um2 input devices,
       800 um2 loads, CB of 15 pF on DDCC1.
     - noise bench
   * - 5
     - Power-down leaves x, vo1 and w1 undriven, so C1 drifts and the
       release starts far from the active state.
     - blocks wakeup
     - Switches hold x, vo1 and w1 at vcm, insel puts every input on
       vcm and the wells are precharged to vcm.
     - wakeup bench (settling and node levels at release)
   * - 6
     - The lvt input pairs leak 15 to 31 nA a branch in power-down at
       fast_hot when their gates relax to vcm.
     - blocks powerdown_current
     - Pair gates driven off to vdd, load gates to vss.
     - supply bench at fast_hot
   * - 7
     - The DAC range is not centred, so a slow die ends at code 31 below
       the window and is reported as trimmed.
     - blocks pole_after_trim
     - 500 Hz at code 11, DAC units sized for matching, and a search that
       reports an unbracketed die as out of range.
     - trim unit tests, trim bench codes
   * - 8
     - The inputs follow a gated preamplifier through power-down, so the
       wells charge away from their active level.
     - risks wakeup
     - insel ANDs sel with en inside the macro.
     - insel block run (every input on vcm with en low); the control
       logic's testbench (sel zero while en is low) and the whole-circuit
       bench with the logic in Icarus
   * - 9
     - The wells start from 0 V at power-on and would take minutes to
       charge through the pseudo-resistors.
     - risks wakeup
     - Well precharge whenever en is low.
     - wakeup bench, second start after a supply ramp
   * - 10
     - AP+ reads +90 degrees at the pole, and a 100 mVpp tester drive
       moves the trim.
     - minor
     - The search aims at +90 degrees and the trim drive is a small-signal
       AC analysis.
     - trim unit tests
   * - 11
     - Junction figures were quoted from the wrong model.
     - minor
     - Corrected from the kit's pfet_01v8_lvt values.
     - operating point of the wakeup bench

3. Cases of the second review
=============================

The second review added four cases. Each was checked by the shortest
simulation that shows it, as the following table records.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - TA2's second harmonic misses -40 dBc by the plan's own figures
       for a single-ended drive of the non-tailed pair.
     - blocks lowpass_thd_vo2
     - Each TA well holds a half-size diode replica whose gate drives the
       opposite pair device, so the pair's total current stays fixed, and
       the 1:3 dividers stay. The thd bench reads -56.3 dBc at vo2 at tt
       and -39.3 dBc at fast_hot, where the divider pseudo-resistors
       distort. Open and listed.
     - thd bench
   * - 2
     - The noise budget leaves out TA2 and R1, so vo2 can miss the limit
       while vo1 meets it.
     - blocks input_noise
     - The noise figure is the worse of the values referred from vo1
       and from vo2, with each block's share. The case held: 190.6 uVrms
       from vo2 against 57.9 uVrms from vo1 at tt. Open and listed.
     - noise bench
   * - 3
     - The floating wells leak to the substrate, and no model carries it.
     - risks wakeup
     - The kit's well diode (pw2dn model), sized from each well, is on
       every bulk-driven well of the DDCCs and TAs. The wake-up with
       mismatch seeds is not run yet and is listed.
     - wakeup and noise benches
   * - 4
     - The vcm rail needs a feedback regulator whose stability nothing
       checks.
     - risks every row
     - vcm_gen is a regulator with a Miller capacitor and a power-down
       tail cut to a quarter. The loop bench reads 78.9 degrees active and
       39.2 degrees in power-down at tt. Open and listed.
     - loop bench, vcm_phase_margin_active and
       vcm_phase_margin_powerdown rows

4. Findings from the first whole circuit
========================================

The first whole circuit ran on transistors, and its runs and a read of
its netlists showed the plan faults below, together with those of a
review of the revised plan by hand calculation. Each is fixed in the plan,
and none eased a limit. The following table gives them in order.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The resistor in series with C1 makes the low-pass a pole-zero pair:
       the slope from 2 to 20 kHz read -13.3 dB/decade at tt, and at fs
       the trimmed pole fell to 362 to 487 Hz.
     - blocks lowpass_single_pole, pole_after_trim, pole_drift
     - Resistor withdrawn, C1 on x directly.
     - lowpass_single_pole; trim bench ratio at all five corners
   * - 13
     - vo1 does not follow x above 5 kHz: DDCC1's wn well couples the
       input through its yn2 CB into vo1, where DDCC2's output impedance
       has risen.
     - blocks lowpass_single_pole
     - DDCC2's closed-loop output impedance held to 22 kOhm at 20 kHz.
     - func bench (vo1 and x at 5, 10 and 20 kHz)
   * - 14
     - TA2's 1:3 dividers make vo2 four times too noisy (190.6 uVrms).
     - blocks input_noise
     - TA2 driven directly, R1 of 3.2 MOhm.
     - noise bench (worse of vo1 and vo2, with block shares)
   * - 15
     - The TA structure has an excess noise factor near 51, 95 % of it
       from its NMOS mirrors.
     - blocks input_noise
     - One tail sink shared through the split linearization resistor, so
       its noise is common-mode; degenerated 1:k mirrors; no mirror gain
       above 1.3.
     - noise bench; TA block runs of xi
   * - 16
     - No operating point at 0 C: the wells' only DC paths are cut-off
       pseudo-resistors and junctions.
     - blocks every slow_cold row
     - The cause was shown to be Newton's method with gmin of 1e-15 S
       (design notes, section 5.1); gmin is 1e-14 S.
     - every bench at slow_cold, with no transient-fallback note
   * - 17
     - vcm_gen loses regulation in power-down at fast_hot (0.748 V) and at
       ss, 27 C and 0.85 V (21 mV low).
     - blocks powerdown_current, risks wakeup
     - The pass device is larger and opened from vdd in power-down, and
       the bleed sink is six times stronger, so vcm holds within 6 mV of
       its active level in power-down at fast_hot and within 2 mV of its
       target active at slow_cold. A full redesign that also sank actively
       collapsed under mismatch and was withdrawn (design notes, 5.7).
     - loop bench (both margins); wakeup bench (vcm at release)
   * - 18
     - insel leaks 37 nA at fast_hot.
     - blocks powerdown_current
     - 0.5 um logic PMOS; vin path a T tied to vss when off.
     - supply bench at fast_hot
   * - 19
     - The DAC cannot reach the sf die: 65.3 to 84.6 degrees over the
       codes.
     - blocks pole_after_trim at sf
     - TA1's gm follows Iset1 with an exponent of 0.92 to 1.00 at the five
       process corners (TA block sweep).
     - pole_after_trim and pole_drift at sf and fs
   * - 20
     - The release kick leaves DDCC2's wells 45 mV low, and active power
       reads 1.61 uW against 1.44 uW at the operating point.
     - blocks active_power
     - Each DDCC's wells stay on vcm until a timer started by its bias
       has let the pair gates settle, with the CBs summed on a node of
       their own that joins the well then, and a leakage return on each
       input well. At tt every well is within 3.8 mV of its level 3 ms
       after release and active power reads 1.263 uW 3 ms and 20 ms
       after release (design notes, 7.1).
     - active_power_settled row (3 ms against 20 ms after release)
   * - 21
     - The fixed terms of the pole-to-quadrature ratio fill its budget.
     - blocks pole_after_trim
     - Negative conductance on x from a small copy of TA1 biased from
       Iset1.
     - trim bench ratio at all five corners and ten seeds
   * - 22
     - The DDCC noise lines were below the first circuit's readings with
       no change named.
     - blocks input_noise
     - Each noise line names its change.
     - noise bench block shares
   * - 23
     - DDCC2's current is set by the stopband feedthrough.
     - blocks lowpass_single_pole, risks active_power
     - DDCC2's share is set first, from |Z(vo1)| of 22 kOhm at 20 kHz.
     - func bench stopband figures; supply bench
   * - 24
     - A diode-connected replica conducts when its gate line is raised.
     - risks powerdown_current
     - Each replica's diode link opens in power-down before its line is
       pulled off.
     - supply bench at fast_hot
   * - 25
     - The DAC's reach at sf depends on TA1's gm law (exponent near 0.6
       there).
     - blocks pole_after_trim at sf
     - Light degeneration; exponent 0.92 to 1.00 at the five process
       corners in the TA block sweep.
     - pole_after_trim at sf
   * - 26
     - An input at vdd during power-down left vcm at 0.892 V and the
       filter unsettled for seconds, while the bench read 2.86 ms from
       its own record's end.
     - blocks wakeup
     - vcm_gen sinks; the input selector sends the parked input's leakage
       to vss; the bench starts from vss and from vdd as well and judges
       settling against the active operating value.
     - wakeup bench, all four starts; wakeup_mismatch
   * - 27
     - The datasheet called every bias current gated in power-down, though
       iref keeps flowing, and gave no input range.
     - risks integration
     - Datasheet, sections 2, 4 and 6, state both.
     - No bench; documents only.
