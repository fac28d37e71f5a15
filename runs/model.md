Made by the model bench of `signoff run signoff/girb.toml` in the CI run of 780c72c.

# Read-error model at each corner

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| margin at se, lesser polarity (sigma) | 13.32 | 13.19 | 15.42 | 12.64 | 9.71 |
| margin at se, read of 1 (sigma) | 14.55 | 13.19 | 15.42 | 13.02 | 9.71 |
| margin at se, read of 0 (sigma) | 13.32 | 13.6 | 16.49 | 12.64 | 10.77 |
| log10 failure probability at se | -40.04 | -39.31 | -53.23 | -36.18 | -21.86 |
| split at se, read of 1 (mV) | 481.1 | 408.3 | 488.1 | 416.1 | 356.1 |
| split at se, read of 0 (mV) | 435.5 | 405 | 480.8 | 408.8 | 355.7 |
| leakage droop at se (mV) | 0 | 0 | 0.0009844 | 0.002177 | 1.236e-05 |
| offset sigma, 100 seeds (mV) | 32.87 | 30.34 | 30.33 | 32.12 | 34.73 |
| offset mean (mV) | 2.598 | 7.925 | 19.92 | -2.539 | 18.72 |
| input noise, estimate (mV) | 1.096 | 0.7359 | 1.42 | 1.194 | 1.26 |
| clk to wl_en (ns) | 0.9742 | 1.556 | 0.7197 | 1.215 | 1.168 |
| clk to wordline (ns) | 1.258 | 1.976 | 0.9438 | 1.577 | 1.53 |
| clk to se (ns) | 1.475 | 2.358 | 1.092 | 1.827 | 1.777 |
| clk to decision, read of 1 (ns) | 1.716 | 2.731 | 1.265 | 2.131 | 2.113 |
| clk to le (ns) | 1.994 | 3.168 | 1.479 | 2.492 | 2.459 |
| wordline to se (ns) | 0.2178 | 0.3823 | 0.148 | 0.2502 | 0.2472 |
| wordline to se for 1e-9 (ns) | 0.1136 | 0.1801 | 0.0775 | 0.1351 | 0.1804 |
| t_sense at the split at se, read of 1 (ns) | 0.2434 | 0.3698 | 0.1769 | 0.3041 | 0.3509 |
| t_out, read of 1 (ns) | 0.5727 | 0.88 | 0.4314 | 0.7248 | 0.7625 |
| t_sense at the split at se, read of 0 (ns) | 0.2431 | 0.3656 | 0.1724 | 0.3005 | 0.341 |
| t_out, read of 0 (ns) | 0.6041 | 0.9705 | 0.4414 | 0.7467 | 0.7748 |
| transistor read of 1, se to decision (ns) | 0.2402 | 0.3726 | 0.1733 | 0.3044 | 0.3366 |
| transistor read of 1, decision to hold_b (ns) | 0.3775 | 0.5579 | 0.2979 | 0.4688 | 0.5276 |
| transistor read of 1, hold_b to dout (ns) | 0.1611 | 0.2537 | 0.1136 | 0.2098 | 0.1976 |
| transistor read of 0, se to decision (ns) | 0.2374 | 0.3699 | 0.1662 | 0.2989 | 0.3326 |
| transistor read of 0, decision to hold_b (ns) | 0.4616 | 0.7271 | 0.3474 | 0.5836 | 0.5639 |
| transistor read of 0, hold_b to dout (ns) | 0.122 | 0.187 | 0.09 | 0.1329 | 0.1753 |
| access of 1, model (ns) | 2.291 | 3.608 | 1.7 | 2.856 | 2.89 |
| access of 1, transistor read (ns) | 2.254 | 3.542 | 1.677 | 2.81 | 2.839 |
| access of 0, model (ns) | 2.312 | 3.695 | 1.706 | 2.873 | 2.893 |
| access of 0, transistor read (ns) | 2.286 | 3.643 | 1.696 | 2.842 | 2.849 |
| access error, worse polarity (%) | 1.657 | 1.853 | 1.407 | 1.631 | 1.821 |
| leakage droop rate of the high line, read of 1 (mV/ns) | 0 | 0 | 0.00655 | 0.0087 | 0 |
| leakage droop rate of the high line, read of 0 (mV/ns) | -5e-05 | 0 | 0.00665 | 0.00875 | 5e-05 |

The wordline and se times, the split and the transistor access come from two reads of the extracted slice with the control and decoders on their schematics, one of a 1 and one of a 0 on every bit. The wordline and se times in the table are those of the read of 1. The droop rate is the share of the read column's other cells: the difference of two runs of the extracted slice and columns with their sense lines left floating, those cells holding 0 in one and 1 in the other. A rate below zero counts as no droop. The offset, t_sense, t_out and the noise come from the extracted sense amplifier. The offset mean counts against the read of 1 and for the read of 0 when it is positive. The margin, the failure probability and the model access are the model's, and the failure curve takes the lesser margin of the two polarities at each delay.

The input noise is an estimate, because ngspice has no periodic noise analysis. It comes from a .noise run of the sense amplifier with se high and its sense nodes held at vdd, referred to the input and integrated from 1/period to 1/(2 t_sense) of its fastest decision.
