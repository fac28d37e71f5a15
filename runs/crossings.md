# Crossings outside the five corners

Each block's shortest bench was run once at the crossings that the operating range allows outside the five
locked corners, with `signoff sim` and `--at` for supply and temperature. The macro, standby and sense benches
were not run there. The control bench ran with the row decoder of attempt 1 in runs/energy.md, before the
predecoders were gated.

| Bench | Crossing | Result |
|---|---|---|
| snm, write | ss, 1.62 V, 85 C | read SNM 349 mV, hold SNM 668 mV, write trip 523 mV |
| snm, write | sf, 1.62 V, -40 C | read SNM 262 mV, hold SNM 570 mV, write trip 734 mV |
| snm, write | fs, 1.62 V, -40 C | read SNM 401 mV, write trip 455 mV |
| column | ss and ff at 1.62 V, 85 C; sf and fs at -40 C | ok = 1 at each, split 583 to 906 mV |
| control | ss and ff at 1.62 V, 85 C; sf and fs at -40 C; ff at 1.98 V, -40 C | every figure within its row; least pch_lead 196 ps, reopen_margin 504 ps and precharge gap 294 ps, all at ff, 1.98 V, -40 C |

Every figure is within the limits of its row. No crossing has become a row yet.
