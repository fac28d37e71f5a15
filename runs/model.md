Made by `make model`.

# Read-error model at each corner

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| margin at se (sigma) | 27.53 | 17.65 | 37.58 | 24.11 | 31.53 |
| log10 failure probability at se | -166.4 | -69.3 | -300 | -128 | -217.8 |
| split at se (mV) | 805.8 | 547.2 | 1057 | 709.3 | 832 |
| leakage droop at se (mV) | 3.205e-05 | 0 | 0.003379 | 0.007856 | 8.385e-05 |
| offset sigma, 100 seeds (mV) | 29.26 | 30.99 | 28.11 | 29.4 | 26.37 |
| offset mean (mV) | 2.745 | 7.499 | 8.754 | 0.5466 | 8.863 |
| input noise, estimate (mV) | 0.8304 | 0.6644 | 0.9989 | 0.9619 | 0.8812 |
| clk to wordline (ns) | 0.7487 | 1.096 | 0.5907 | 0.8904 | 0.9145 |
| clk to se (ns) | 1.39 | 1.999 | 1.111 | 1.793 | 1.753 |
| wordline to se (ns) | 0.6409 | 0.9029 | 0.5198 | 0.903 | 0.8385 |
| wordline to se for 1e-9 (ns) | 0.1052 | 0.1819 | 0.06849 | 0.1285 | 0.1485 |
| t_sense at the split at se (ns) | 0.2206 | 0.3429 | 0.1582 | 0.2806 | 0.2979 |
| t_out (ns) | 0.2348 | 0.3337 | 0.1947 | 0.3051 | 0.2819 |
| access, model (ns) | 1.845 | 2.676 | 1.463 | 2.379 | 2.333 |
| access, transistor read (ns) | 1.848 | 2.682 | 1.463 | 2.38 | 2.337 |
| access error (%) | 0.182 | 0.2496 | 0.05033 | 0.03634 | 0.1799 |
| leakage droop rate of the high line (mV/ns) | 5e-05 | -5e-05 | 0.0065 | 0.0087 | 0.0001 |

The wordline and se times, the split and the transistor access come from one read of the extracted slice with the control and decoders on their schematics. The droop rate is the share of the read column's other cells: the difference of two runs of the extracted slice and columns with their sense lines left floating, those cells holding the opposite of the read cell in one and the same value in the other. A rate below zero counts as no droop. The offset, t_sense, t_out and the noise come from the extracted sense amplifier. The margin, the failure probability and the model access are the model's.

The input noise is an estimate, because ngspice has no periodic noise analysis. It comes from a .noise run of the sense amplifier with se high and its sense nodes held at vdd, referred to the input and integrated from 1/period to 1/(2 t_sense) of its fastest decision.
