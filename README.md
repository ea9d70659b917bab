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

Figures of the sign-off run of commit 8ed28e0 (2026-12-25), configuration haapole. Each line gives one row of the specification at one corner,
its value or the range over that corner's samples, and the netlist it was simulated on.

| Row | Figure | Value | Limit | Corner | From | Status |
|---|---|---|---|---|---|---|
| pole_after_trim | trim.pole_hz | 548.4 to 563.5 Hz (10 samples) | at least 485 and at most 515 | tt | schematic | not met |
| pole_after_trim | trim.pole_hz | 563.5 to 572 Hz (10 samples) | at least 485 and at most 515 | slow_cold | schematic | not met |
| pole_after_trim | trim.pole_hz | 536.6 to 553.8 Hz (10 samples) | at least 485 and at most 515 | fast_hot | schematic | not met |
| pole_after_trim | trim.pole_hz | 548 to 558 Hz (10 samples) | at least 485 and at most 515 | sf | schematic | not met |
| pole_after_trim | trim.pole_hz | 549.8 to 569.8 Hz (10 samples) | at least 485 and at most 515 | fs | schematic | not met |
| pole_drift | trim.drift_pct | 24.13 % | at most 15 | tt | schematic | not met |
| pole_drift | trim.drift_pct | 28.29 % | at most 15 | slow_cold | schematic | not met |
| pole_drift | trim.drift_pct | 35.3 % | at most 15 | fast_hot | schematic | not met |
| pole_drift | trim.drift_pct | 49.99 % | at most 15 | sf | schematic | not met |
| pole_drift | trim.drift_pct | 67.15 % | at most 15 | fs | schematic | not met |
| active_power | supply.active_uw | 1.461 uW | at most 1.5 | tt | schematic | met |
| powerdown_current | supply.pd_na | 16.64 nA | at most 20 | fast_hot | schematic | met |
| lowpass_thd_vo1 | thd.vo1_dbc | -81.23 dBc | at most -40 | tt | schematic | met |
| lowpass_thd_vo1 | thd.vo1_dbc | -67.75 dBc | at most -40 | slow_cold | schematic | met |
| lowpass_thd_vo1 | thd.vo1_dbc | -70.15 dBc | at most -40 | fast_hot | schematic | met |
| lowpass_thd_vo2 | thd.vo2_dbc | -43.52 dBc | at most -40 | tt | schematic | met |
| lowpass_thd_vo2 | thd.vo2_dbc | -44.6 dBc | at most -40 | slow_cold | schematic | met |
| lowpass_thd_vo2 | thd.vo2_dbc | -54.34 dBc | at most -40 | fast_hot | schematic | met |
| input_noise | noise.in_uvrms | 59.74 uVrms | at most 50 | tt | schematic | not met |
| input_noise | noise.in_uvrms | 63.67 uVrms | at most 50 | slow_cold | schematic | not met |
| input_noise | noise.in_uvrms | 57.26 uVrms | at most 50 | fast_hot | schematic | not met |
| input_noise_stretch | noise.in_uvrms | 59.74 uVrms | at most 25 | tt | schematic | not met (stretch) |
| input_noise_stretch | noise.in_uvrms | 63.67 uVrms | at most 25 | slow_cold | schematic | not met (stretch) |
| input_noise_stretch | noise.in_uvrms | 57.26 uVrms | at most 25 | fast_hot | schematic | not met (stretch) |
| lowpass_pole_typical | func.lp_pole_hz | 499.2 Hz | at least 450 and at most 550 | tt | schematic | met |
| lowpass_single_pole | func.lp_slope_db_dec | -17.97 dB/dec | at least -22 and at most -18 | tt | schematic | not met |
| vo2_gain | func.vo2_gain_error_pct | 0.2315 % | at most 10 | tt | schematic | met |
| six_responses | modes.passed | 6 | at least 6 | tt | schematic | met |
| six_responses | modes.passed | 6 | at least 6 | slow_cold | schematic | met |
| six_responses | modes.passed | 6 | at least 6 | fast_hot | schematic | met |
| ddcc1_phase_margin | loop.ddcc1_pm_deg | 70.64 deg | at least 45 | tt | schematic | met |
| ddcc1_phase_margin | loop.ddcc1_pm_deg | 74.4 deg | at least 45 | slow_cold | schematic | met |
| ddcc1_phase_margin | loop.ddcc1_pm_deg | 65.77 deg | at least 45 | fast_hot | schematic | met |
| ddcc2_phase_margin | loop.ddcc2_pm_deg | 69.92 deg | at least 45 | tt | schematic | met |
| ddcc2_phase_margin | loop.ddcc2_pm_deg | 73.88 deg | at least 45 | slow_cold | schematic | met |
| ddcc2_phase_margin | loop.ddcc2_pm_deg | 65.68 deg | at least 45 | fast_hot | schematic | met |
| vcm_phase_margin_active | loop.vcm_active_pm_deg | 73.33 deg | at least 45 | tt | schematic | met |
| vcm_phase_margin_active | loop.vcm_active_pm_deg | 89.34 deg | at least 45 | slow_cold | schematic | met |
| vcm_phase_margin_active | loop.vcm_active_pm_deg | 64.7 deg | at least 45 | fast_hot | schematic | met |
| vcm_phase_margin_powerdown | loop.vcm_powerdown_pm_deg | 60.18 deg | at least 45 | tt | schematic | met |
| vcm_phase_margin_powerdown | loop.vcm_powerdown_pm_deg | 64.75 deg | at least 45 | slow_cold | schematic | met |
| vcm_phase_margin_powerdown | loop.vcm_powerdown_pm_deg | 47.63 deg | at least 45 | fast_hot | schematic | met |
| active_power_settled | supply.active_change_pct | 0.05058 % | at most 3 | tt | schematic | met |
| lowpass_thd_vo2_mismatch | thd.vo2_dbc | -57.83 to -50.67 dBc (5 samples) | at most -40 | fast_hot | schematic | met |

Figures of the sign-off run of commit 8ed28e0 (2026-12-25), configuration haapole_core. Each line gives one row of the specification at one corner,
its value or the range over that corner's samples, and the netlist it was simulated on.

| Row | Figure | Value | Limit | Corner | From | Status |
|---|---|---|---|---|---|---|
| pole_drift | trim.drift_pct | 27.23 % | at most 15 | tt | extracted layout | not met |
| pole_drift | trim.drift_pct | 33.75 % | at most 15 | slow_cold | extracted layout | not met |
| pole_drift | trim.drift_pct | 34.69 % | at most 15 | fast_hot | extracted layout | not met |

Rows that gave no value in that run:

| Row | Why | Corner |
|---|---|---|
| wakeup, wakeup_stretch | at tt the start after a supply ramp ends 0.9 mV off the active level (the other three starts settle in 1.89 ms); at slow_cold and fast_hot no start ends within 1 % of the active level | tt, slow_cold, fast_hot |
| wakeup_mismatch | no start settles at slow_cold or fast_hot, with or without mismatch | slow_cold, fast_hot |
| model_pole_agreement | the error model is not built yet | tt, slow_cold, fast_hot |
| ctrl_bench, ctrl_reset, ctrl_routed and the four slack rows | the control logic and its flow are not built yet | tt |

Every unmet row stands in `signoff/pending` with its cause. The drawn core
passes DRC (KLayout and Magic) and LVS, and both planted faults (TA1's
linearization resistor at half length, and a layout slip that shorts the CB
plates) are caught. The crossing runs outside CI are in `doc/crossings.rst`.
The tables are written by `python3 -m haapole.report`
from the `spec/values.csv` of each configuration of that run, kept in
`doc/results/`.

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

A clean-clone CI run (`bash .ci/run` with an empty HOME, commit ccdeac9)
took 20.5 minutes on 8 cores and ended SIGNOFF OPEN on both configurations.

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
