<!-- written for the datasheet tests -->
| corner | t_wl_ns | t_se_ns | split_at_se_mv | droop_mv | offset_sigma_mv | noise_mv | margin_sigma | fail_log10 | delay_1e9_ns | access_model_ns | access_read_ns | access_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8 | 1.4 | 700 | 2 | 25 | 1 | 27.9 | -300 | 0.15 | 2.2 | 2.4 | 8.3 |
| ss_cold | 1.2 | 2 | 500 | 1 | 30 | 1.2 | 16.6 | -61.5 | 0.25 | 3.2 | not measured | not measured |
