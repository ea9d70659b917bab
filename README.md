# haapole

haapole is a duty-cycled, production-trimmed first-order filter macro for a
wearable ECG and EMG sensor chip on SKY130. It takes the preamplifier output
and gives low-pass, high-pass or all-pass responses, each non-inverting or
inverting, selected by pins. Its 500 Hz pole is trimmed by a 5-bit current
DAC, and it runs from 0.85 to 0.95 V.

The filter is the voltage-mode versatile first-order filter built from two
multiple-input differential difference transconductance amplifiers (DDTAs),
one grounded C1 and one grounded R1 (A voltage-mode versatile first-order
analog filter using multiple-input DDTAs, Sensors, 2023, section 2.2). Every
input pair is a bulk-driven PMOS pair in subthreshold whose inputs are summed
on its n-well by capacitors, each shunted by a pseudo-resistor. Every
bulk-driven source sits on the common-mode rail vcm, so the wells are at zero
bias. A small SystemVerilog block on the 1.8 V logic supply registers the
mode and the trim, sequences the selector and raises ready after wake-up.

    Vo1 = [gm1 (in1 - in2) + s C1 (in3 - in4)] / (s C1 + gm1)      Vo2 = gm2 R1 Vo1

## Block diagram

```
   clk, rst_n, en_req, mode, trim
                |
        [ haapole_ctrl ]  (1.8 V logic)  -> ready
          | sel[4:1]  | en            | code[4:0]    iref (PTAT)
          v           v               v                |
   vin -> [ insel ] in1..in4    [ idac5 ]<-- idac --[ bias ]-- ib1, ib2, iset2
                |                   | iset1
                v                   v
          +-----------------------------------------------------------+
          | haapole_core (drawn)                                      |
          |  DDTA1: ddcc (in1, vcm | in2, vo1) -> w1 -> ta -> x ------+--C1--vcm
          |         ta copy in positive feedback on x (xneg)          |
          |  DDTA2: ddcc (x, in3 | in4, vcm)  -> vo1 -> ta -> vo2 ----+--R1--vcm
          +-----------------------------------------------------------+
                                    vo1, vo2 out
   [ vcm_gen ] -> vcm rail (11/20 vdd), on in power-down
```

## Results

Figures of the clean-clone CI run of commit f0d2cef (configurations haapole and haapole_core). Each line gives one row of the specification at one corner,
its value or the range over that corner's samples, and the netlist it was simulated on.

| Row | Figure | Value | Limit | Corner | From | Status |
|---|---|---|---|---|---|---|
| pole_after_trim | trim.pole_hz | 546 to 562.9 Hz (10 samples) | at least 485 and at most 515 | tt | schematic | not met |
| pole_after_trim | trim.pole_hz | 557.9 to 569.5 Hz (10 samples) | at least 485 and at most 515 | slow_cold | schematic | not met |
| pole_after_trim | trim.pole_hz | 537.8 to 553.6 Hz (10 samples) | at least 485 and at most 515 | fast_hot | schematic | not met |
| pole_after_trim | trim.pole_hz | 541.8 to 557.4 Hz (10 samples) | at least 485 and at most 515 | sf | schematic | not met |
| pole_after_trim | trim.pole_hz | 548.1 to 571.7 Hz (10 samples) | at least 485 and at most 515 | fs | schematic | not met |
| pole_drift | trim.drift_pct | 24.13 % | at most 15 | tt | schematic | not met |
| pole_drift | trim.drift_pct | 28.27 % | at most 15 | slow_cold | schematic | not met |
| pole_drift | trim.drift_pct | 35.3 % | at most 15 | fast_hot | schematic | not met |
| pole_drift | trim.drift_pct | 49.9 % | at most 15 | sf | schematic | not met |
| pole_drift | trim.drift_pct | 67.15 % | at most 15 | fs | schematic | not met |
| active_power | supply.active_uw | 1.264 uW | at most 1.5 | tt | schematic | met |
| powerdown_current | supply.pd_na | 16.64 nA | at most 20 | fast_hot | schematic | met |
| lowpass_thd_vo1 | thd.vo1_dbc | -81.16 dBc | at most -40 | tt | schematic | met |
| lowpass_thd_vo1 | thd.vo1_dbc | -73.56 dBc | at most -40 | slow_cold | schematic | met |
| lowpass_thd_vo1 | thd.vo1_dbc | -70.15 dBc | at most -40 | fast_hot | schematic | met |
| lowpass_thd_vo2 | thd.vo2_dbc | -43.48 dBc | at most -40 | tt | schematic | met |
| lowpass_thd_vo2 | thd.vo2_dbc | -42.25 dBc | at most -40 | slow_cold | schematic | met |
| lowpass_thd_vo2 | thd.vo2_dbc | -54.34 dBc | at most -40 | fast_hot | schematic | met |
| input_noise | noise.in_uvrms | 59.64 uVrms | at most 50 | tt | schematic | not met |
| input_noise | noise.in_uvrms | 63.76 uVrms | at most 50 | slow_cold | schematic | not met |
| input_noise | noise.in_uvrms | 57.3 uVrms | at most 50 | fast_hot | schematic | not met |
| input_noise_stretch | noise.in_uvrms | 59.64 uVrms | at most 25 | tt | schematic | not met (stretch) |
| input_noise_stretch | noise.in_uvrms | 63.76 uVrms | at most 25 | slow_cold | schematic | not met (stretch) |
| input_noise_stretch | noise.in_uvrms | 57.3 uVrms | at most 25 | fast_hot | schematic | not met (stretch) |
| lowpass_pole_typical | func.lp_pole_hz | 499.1 Hz | at least 450 and at most 550 | tt | schematic | met |
| lowpass_single_pole | func.lp_slope_db_dec | -17.99 dB/dec | at least -22 and at most -18 | tt | schematic | not met |
| vo2_gain | func.vo2_gain_error_pct | 0.2287 % | at most 10 | tt | schematic | met |
| six_responses | modes.passed | 6 | at least 6 | tt | schematic | met |
| six_responses | modes.passed | 6 | at least 6 | slow_cold | schematic | met |
| six_responses | modes.passed | 6 | at least 6 | fast_hot | schematic | met |
| ddcc1_phase_margin | loop.ddcc1_pm_deg | 70.07 deg | at least 45 | tt | schematic | met |
| ddcc1_phase_margin | loop.ddcc1_pm_deg | 72.65 deg | at least 45 | slow_cold | schematic | met |
| ddcc1_phase_margin | loop.ddcc1_pm_deg | 65.84 deg | at least 45 | fast_hot | schematic | met |
| ddcc2_phase_margin | loop.ddcc2_pm_deg | 69.38 deg | at least 45 | tt | schematic | met |
| ddcc2_phase_margin | loop.ddcc2_pm_deg | 71.93 deg | at least 45 | slow_cold | schematic | met |
| ddcc2_phase_margin | loop.ddcc2_pm_deg | 65.69 deg | at least 45 | fast_hot | schematic | met |
| model_pole_agreement | model.pole_error_pct | 0.4808 % | at most 5 | tt | model against the schematic | met |
| model_pole_agreement | model.pole_error_pct | 1.236 % | at most 5 | slow_cold | model against the schematic | met |
| model_pole_agreement | model.pole_error_pct | 1.65 % | at most 5 | fast_hot | model against the schematic | met |
| ctrl_bench | ctrl.failures | 0 | at most 0 | tt | logic bench and flow | met |
| ctrl_reset | ctrl.reset_unknowns | 0 | at most 0 | tt | logic bench and flow | met |
| ctrl_routed | flow.route_violations | 0 | at most 0 | tt | logic bench and flow | met |
| ctrl_setup_slow | flow.setup_slack_slow_ns | 2.441e+04 ns | at least 0 | tt | logic bench and flow | met |
| ctrl_hold_fast | flow.hold_slack_fast_ns | 0.1315 ns | at least 0 | tt | logic bench and flow | met |
| ctrl_setup_fast | flow.setup_slack_fast_ns | 2.441e+04 ns | at least 0 | tt | logic bench and flow | met |
| ctrl_hold_slow | flow.hold_slack_slow_ns | 0.6808 ns | at least 0 | tt | logic bench and flow | met |
| vcm_phase_margin_active | loop.vcm_active_pm_deg | 81.11 deg | at least 45 | tt | schematic | met |
| vcm_phase_margin_active | loop.vcm_active_pm_deg | 87.77 deg | at least 45 | slow_cold | schematic | met |
| vcm_phase_margin_active | loop.vcm_active_pm_deg | 67.67 deg | at least 45 | fast_hot | schematic | met |
| vcm_phase_margin_powerdown | loop.vcm_powerdown_pm_deg | 60.34 deg | at least 45 | tt | schematic | met |
| vcm_phase_margin_powerdown | loop.vcm_powerdown_pm_deg | 66.7 deg | at least 45 | slow_cold | schematic | met |
| vcm_phase_margin_powerdown | loop.vcm_powerdown_pm_deg | 47.63 deg | at least 45 | fast_hot | schematic | met |
| active_power_settled | supply.active_change_pct | 0.008856 % | at most 3 | tt | schematic | met |
| lowpass_thd_vo2_mismatch | thd.vo2_dbc | -58 to -48.75 dBc (5 samples) | at most -40 | fast_hot | schematic | met |
| system_function | system.failures | 0 | at most 0 | tt | schematic | met |
| system_function | system.failures | 3 | at most 0 | slow_cold | schematic | not met |
| system_function | system.failures | 0 | at most 0 | fast_hot | schematic | met |
| pole_drift | trim.drift_pct | 27.02 % | at most 15 | tt | extracted layout | not met |
| pole_drift | trim.drift_pct | 31.53 % | at most 15 | slow_cold | extracted layout | not met |
| pole_drift | trim.drift_pct | 39.99 % | at most 15 | fast_hot | extracted layout | not met |

Every unmet row stands in `signoff/pending` with its best figure and cause,
and the design notes (`doc/design_notes.rst`) record three attempts at each.
The tables are written by `python3 -m haapole.report` from the
`spec/values.csv` of each configuration of that run, kept in `doc/results/`.
The datasheet is `doc/datasheet.rst`.

## Sign-off

`signoff` is a tool the project needs: it judges every figure of the benches
against the locked limits of the specification, the drawn core's DRC and
LVS, and the planted faults. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which CI prints.

Two configurations are run. `signoff/haapole.toml` (kind models) holds the
whole macro on its schematic transistors, the error model, the control
logic's bench, reset test and flow, and the whole circuit with the logic in
the loop. `signoff/haapole_core.toml` (kind analog) holds the drawn core, its
DRC, LVS and extraction, and the drift row simulated with the extracted
core. Four planted faults are caught: TA1's linearization resistor at half
length, the DAC's unit offset drawn as 29, a CB plate short in the layout,
and the control logic without its all-zero cycle between patterns.

The figures above come from the clean-clone CI run of commit f0d2cef (`bash .ci/run` with an empty HOME and `../shared` beside the clone), which took 30.8 minutes on 8 cores, against the 30 minutes that CI aims at. It passed its 216 tests and ended SIGNOFF OPEN on both configurations, with all four faults caught. The commit after it changes only the documents, the plots and the reasons in `signoff/pending`.

The tools used are those of the machine image: signoff, ngspice 45 with
libngspice and its d_cosim bridge to Icarus Verilog, Icarus Verilog, Yosys
with its built-in slang front end, the OpenROAD flow scripts, Magic and
KLayout, and the SKY130 kit under `$PDK_ROOT`. Python 3.11 with numpy and
pytest runs the trim search, the error model, the measurements and their
tests; matplotlib (`pip install matplotlib`, needed by `make plots` only,
not by CI) draws the datasheet's curves. scipy is not installed on
the machine, and the model needs only numpy.

| Command | What it does |
|---|---|
| `make check` | the tests, the layout, the logic, both sign-off runs and the pending list (the test command of CI) |
| `make test` | the pytest tests |
| `make layout` | the drawn core, `build/layout/haapole_core.gds` |
| `make ctrl` | the control logic compiled for the whole-circuit bench |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=func CORNER=tt` | one testbench at one corner, `signoff sim` |
| `make crossings` | outside CI: every bench once at sf, fs, ss with low passives at 0 C and ff with high passives at 70 C and 0.85 V |
| `make gm-sweep` | outside CI: TA1's gm law against Iset1 at the five process corners |
| `make plots` | the datasheet's curves from the sign-off run in `build/signoff/haapole` |

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: pseudores, ddcc, ta, ddta, haapole_core, idac5, bias, vcm_gen, insel, haapole |
| `benches/` | one ngspice testbench a set of figures (func, modes, wakeup, supply, thd, noise, loop, system) and the shared fixture |
| `rtl/` | the control logic haapole_ctrl, its self-checking testbench and its reset test |
| `flow/` | the OpenROAD flow settings and constraints of haapole_ctrl |
| `layout/` | the Magic script of the drawn core and the plot script of its GDS |
| `haapole/` | trim search, error model and its block runs, logic and flow benches, measurements, netlist reading, result tables and plots |
| `tests/` | pytest tests; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `signoff/` | the two sign-off configurations, their copies of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs |
| `doc/` | datasheet, design review, design notes, crossing results and the results of the named run |
