Made by `make model`.

# Read-error model at each corner

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| margin at se, lesser polarity (sigma) | 28.68 | 18.5 | 37.66 | 24.83 | 32.59 |
| margin at se, read of 1 (sigma) | 28.68 | 18.5 | 37.66 | 24.83 | 32.59 |
| margin at se, read of 0 (sigma) | 29.07 | 19.12 | 38.27 | 24.9 | 33.47 |
| log10 failure probability at se | -180.5 | -76.02 | -300 | -135.7 | -232.5 |
| split at se, read of 1 (mV) | 793.2 | 547 | 1014 | 688.3 | 817.5 |
| split at se, read of 0 (mV) | 792.3 | 547.1 | 1007 | 683 | 817.1 |
| leakage droop at se (mV) | 3.171e-05 | 0 | 0.003075 | 0.007496 | 4.194e-05 |
| offset sigma, 100 seeds (mV) | 27.45 | 29.07 | 26.6 | 27.56 | 24.73 |
| offset mean (mV) | 5.738 | 8.946 | 11.99 | 3.662 | 11.2 |
| input noise, estimate (mV) | 0.7443 | 0.5853 | 0.8965 | 0.8493 | 0.7908 |
| clk to wordline (ns) | 1.253 | 1.964 | 0.9408 | 1.562 | 1.521 |
| clk to se (ns) | 1.884 | 2.995 | 1.403 | 2.415 | 2.358 |
| wordline to se (ns) | 0.6311 | 1.031 | 0.4623 | 0.8531 | 0.8371 |
| wordline to se for 1e-9 (ns) | 0.1019 | 0.1756 | 0.07002 | 0.1256 | 0.1438 |
| t_sense at the split at se, read of 1 (ns) | 0.2754 | 0.4419 | 0.194 | 0.348 | 0.3725 |
| t_out, read of 1 (ns) | 0.7377 | 1.133 | 0.5504 | 0.9191 | 0.9625 |
| t_sense at the split at se, read of 0 (ns) | 0.2706 | 0.4376 | 0.1906 | 0.3444 | 0.3645 |
| t_out, read of 0 (ns) | 0.763 | 1.208 | 0.5569 | 0.9312 | 0.9677 |
| transistor read of 1, se to decision (ns) | 0.2828 | 0.4553 | 0.2033 | 0.3589 | 0.381 |
| transistor read of 1, decision to hold_b (ns) | 0.5465 | 0.8328 | 0.4124 | 0.6687 | 0.741 |
| transistor read of 1, hold_b to dout (ns) | 0.1678 | 0.2649 | 0.1152 | 0.2194 | 0.1982 |
| transistor read of 0, se to decision (ns) | 0.2769 | 0.4489 | 0.1995 | 0.353 | 0.3716 |
| transistor read of 0, decision to hold_b (ns) | 0.6224 | 0.9848 | 0.4541 | 0.7748 | 0.7658 |
| transistor read of 0, hold_b to dout (ns) | 0.1223 | 0.1866 | 0.0902 | 0.1334 | 0.1749 |
| access of 1, model (ns) | 2.897 | 4.57 | 2.147 | 3.682 | 3.693 |
| access of 1, transistor read (ns) | 2.881 | 4.548 | 2.134 | 3.662 | 3.678 |
| access of 0, model (ns) | 2.921 | 4.645 | 2.151 | 3.692 | 3.692 |
| access of 0, transistor read (ns) | 2.909 | 4.619 | 2.147 | 3.678 | 3.672 |
| access error, worse polarity (%) | 0.5566 | 0.5584 | 0.6277 | 0.5491 | 0.5419 |
| leakage droop rate of the high line, read of 1 (mV/ns) | 5e-05 | 0 | 0.0065 | 0.0087 | 5e-05 |
| leakage droop rate of the high line, read of 0 (mV/ns) | 5e-05 | 0 | 0.00665 | 0.0088 | 5e-05 |

The wordline and se times, the split and the transistor access come from two reads of the extracted slice with the control and decoders on their schematics, one of a 1 and one of a 0 on every bit. The wordline and se times in the table are those of the read of 1. The droop rate is the share of the read column's other cells: the difference of two runs of the extracted slice and columns with their sense lines left floating, those cells holding 0 in one and 1 in the other. A rate below zero counts as no droop. The offset, t_sense, t_out and the noise come from the extracted sense amplifier. The offset mean counts against the read of 1 and for the read of 0 when it is positive. The margin, the failure probability and the model access are the model's, and the failure curve takes the lesser margin of the two polarities at each delay.

The input noise is an estimate, because ngspice has no periodic noise analysis. It comes from a .noise run of the sense amplifier with se high and its sense nodes held at vdd, referred to the input and integrated from 1/period to 1/(2 t_sense) of its fastest decision.
