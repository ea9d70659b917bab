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
bias.

    Vo1 = [gm1 (in1 - in2) + s C1 (in3 - in4)] / (s C1 + gm1)      Vo2 = gm2 R1 Vo1

## Block diagram

```
                 sel[4:1]  en                      code[4:0]   iref (PTAT)
                    |       |                          |          |
   vin ------> [ insel ] in1..in4            [ idac5 ]<-- idac --[ bias ]-- ib1, ib2, iset2
                    |                           | iset1
                    v                           v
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

Figures of the clean-clone CI sign-off run of commit 77a5411 (2026-12-25, schematic netlists). Each line gives one row of the specification at one corner,
its value or the range over that corner's samples, and the netlist it was simulated on.

| Row | Figure | Value | Limit | Corner | From | Status |
|---|---|---|---|---|---|---|
| pole_after_trim | trim.pole_hz | 499.5 to 506.6 Hz (10 samples) | at least 485 and at most 515 | tt | schematic | met |
| pole_after_trim | trim.pole_hz | 493.1 to 500.8 Hz (10 samples) | at least 485 and at most 515 | slow_cold | schematic | met |
| pole_after_trim | trim.pole_hz | 496.9 to 512.1 Hz (10 samples) | at least 485 and at most 515 | fast_hot | schematic | met |
| active_power | supply.active_uw | 1.606 uW | at most 1.5 | tt | schematic | not met |
| powerdown_current | supply.pd_na | 53.87 nA | at most 20 | fast_hot | schematic | not met |
| lowpass_thd_vo1 | thd.vo1_dbc | -81.64 dBc | at most -40 | tt | schematic | met |
| lowpass_thd_vo1 | thd.vo1_dbc | -48.27 dBc | at most -40 | slow_cold | schematic | met |
| lowpass_thd_vo1 | thd.vo1_dbc | -68.21 dBc | at most -40 | fast_hot | schematic | met |
| lowpass_thd_vo2 | thd.vo2_dbc | -56.34 dBc | at most -40 | tt | schematic | met |
| lowpass_thd_vo2 | thd.vo2_dbc | -34.43 dBc | at most -40 | slow_cold | schematic | not met |
| lowpass_thd_vo2 | thd.vo2_dbc | -39.26 dBc | at most -40 | fast_hot | schematic | not met |
| input_noise | noise.in_uvrms | 190.6 uVrms | at most 50 | tt | schematic | not met |
| input_noise | noise.in_uvrms | 9.903e+05 uVrms | at most 50 | slow_cold | schematic | not met |
| input_noise | noise.in_uvrms | 216.4 uVrms | at most 50 | fast_hot | schematic | not met |
| input_noise_stretch | noise.in_uvrms | 190.6 uVrms | at most 25 | tt | schematic | not met (stretch) |
| input_noise_stretch | noise.in_uvrms | 9.903e+05 uVrms | at most 25 | slow_cold | schematic | not met (stretch) |
| input_noise_stretch | noise.in_uvrms | 216.4 uVrms | at most 25 | fast_hot | schematic | not met (stretch) |
| lowpass_pole_typical | func.lp_pole_hz | 492.9 Hz | at least 450 and at most 550 | tt | schematic | met |
| lowpass_single_pole | func.lp_slope_db_dec | -13.34 dB/dec | at least -22 and at most -18 | tt | schematic | not met |
| vo2_gain | func.vo2_gain_error_pct | 0.2613 % | at most 10 | tt | schematic | met |
| six_responses | modes.passed | 6 | at least 6 | tt | schematic | met |
| six_responses | modes.passed | 0 | at least 6 | slow_cold | schematic | not met |
| six_responses | modes.passed | 6 | at least 6 | fast_hot | schematic | met |

Rows that gave no value at some corner in the same run are listed below with
the figures the runs did print (schematic netlists). At 0 C the macro has no
valid operating point yet, which voids every slow_cold figure except the
trim's, since the trim runs at 27 C at every process corner.

| Row | Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| pole_drift | trim.drift_pct | no operating point at 0 C | no operating point at 0 C | 13.0 % | at most 15 % |
| wakeup | wakeup.settle_ms | 2.00 ms | not settled (no operating point) | 1.39 ms | at most 2.5 ms |
| ddcc1_phase_margin | loop.ddcc1_pm_deg | 57.6 deg | no operating point | no unity crossing found | at least 45 deg |
| ddcc2_phase_margin | loop.ddcc2_pm_deg | 69.5 deg | no operating point | no unity crossing found | at least 45 deg |
| vcm_phase_margin_active | loop.vcm_active_pm_deg | 78.9 deg | no operating point | no unity crossing found | at least 45 deg |
| vcm_phase_margin_powerdown | loop.vcm_powerdown_pm_deg | 39.2 deg | no operating point | no unity crossing found | at least 45 deg |

The error model, the control logic with its flow, the drawn core and the
planted faults are not built yet; their rows stand in `signoff/pending`.
The table above is written by `python3 -m haapole.report` from
`doc/results/values.csv`, the `spec/values.csv` of that run.


## Sign-off

`signoff` is a tool the project needs: it judges every figure of the benches
against the locked limits of the specification, and the drawn core's DRC and
LVS. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which CI prints.

Two configurations are run. `signoff/haapole.toml` (kind models) holds the
whole macro on its schematic transistors; `signoff/haapole_core.toml` (kind
analog) holds the drawn core, its DRC, LVS and extraction, and the drift row
simulated with the extracted core.

The tools used are those of the machine image: signoff, ngspice 45 with
libngspice, Magic and KLayout, and the SKY130 kit under `$PDK_ROOT`.
Python 3.11 with numpy and pytest runs the trim search, the measurements
and their tests.

| Command | What it does |
|---|---|
| `make check` | the tests, the layout, both sign-off runs and the pending list (the test command of CI) |
| `make test` | the tests of the trim search, the deck assembly and the measurements |
| `make layout` | the drawn core, `build/layout/haapole_core.gds` |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=func CORNER=tt` | one testbench at one corner, `signoff sim` |
| `make crossings` | outside CI: every bench once at sf, fs, ss with low passives at 0 C and ff with high passives at 70 C and 0.85 V |

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file: pseudores, ddcc, ta, ddta, haapole_core, idac5, bias, vcm_gen, insel, haapole |
| `benches/` | one ngspice testbench a set of figures (func, modes, wakeup, supply, thd, noise, loop) and the shared fixture |
| `layout/` | the Magic script of the drawn core and the plot script of its GDS |
| `haapole/` | trim search (`trim.py`), libngspice session and deck assembly, measurements and result table |
| `tests/` | pytest tests; `tests/faults/` holds the planted faults |
| `signoff/` | the two sign-off configurations, their copies of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs |
| `doc/` | datasheet, design review, design notes and the results of the named run |
