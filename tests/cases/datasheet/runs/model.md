<!-- written for the datasheet tests -->
| corner | t_wl_ns | t_se_ns | split_one_mv | split_zero_mv | droop_mv | offset_sigma_mv | offset_mean_mv | noise_mv | margin_one_sigma | margin_zero_sigma | margin_sigma | fail_log10 | delay_1e9_ns | access_one_ns | access_read_one_ns | access_zero_ns | access_read_zero_ns | access_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8 | 1.4 | 700 | 710 | 2 | 25 | 5 | 1 | 27.9 | 28.3 | 27.9 | -300 | 0.15 | 2.2 | 2.4 | 2.3 | 2.25 | 8.3 |
| ss_cold | 1.2 | 2 | 500 | 505 | 1 | 30 | -4 | 1.2 | 16.8 | 16.6 | 16.6 | -61.5 | 0.25 | 3.2 | not measured | 3.3 | 3.1 | not measured |
