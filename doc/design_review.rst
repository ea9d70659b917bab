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
     - Second stages of 130 nA and 290 nA, cascoded TA1 output, 1 pF
       next-stage budget on vo1, and a res_high_po resistor in series with
       C1. The LP pole lies within 0.984 to 1.014 times the quadrature over
       the thirty trimmed samples, and every trimmed pole is within
       493.1 to 512.1 Hz.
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
       larger.
     - thd bench (HD2 and HD3 of both outputs)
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
       logic check is not built yet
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
