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
