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
