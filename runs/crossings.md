# Crossings outside the five corners

Each block's shortest bench was run once at the crossings that the operating range allows outside the five
locked corners, with `signoff sim` and `--at` for supply and temperature. `--at` changes only the named supply or
temperature and keeps the corner's process and its res and cap setting (the deck of
`--corner ff_hot --at vdd=1.62 --at temp=85` is headed "run at ff, 1.62 V, 85 C, res low, cap low"). The snm,
write and column rows below ran with the row decoder of attempt 1 in the access energy attempts, before the
predecoders were gated. The macro, standby, sense and control rows ran with the final control design of
attempt 4 there, as
`signoff sim signoff/girb.toml BENCH --corner C --at ... --out build/h3/x_... -j 1`. The macro and standby runs were made
before the macro took in the drawn slice, on the schematic leaves with estimated wire loads. The sense runs read through the
extracted slice, write driver and sense amplifier.

| Bench | Crossing | Result |
|---|---|---|
| snm, write | ss, 1.62 V, 85 C | read SNM 349 mV, hold SNM 668 mV, write trip 523 mV |
| snm, write | sf, 1.62 V, -40 C | read SNM 262 mV, hold SNM 570 mV, write trip 734 mV |
| snm, write | fs, 1.62 V, -40 C | read SNM 401 mV, write trip 455 mV |
| column | ss and ff at 1.62 V, 85 C; sf and fs at -40 C | ok = 1 at each, split 583 to 906 mV |
| macro | ss, 1.62 V, 85 C | 128 bits, access 3.074 ns, 2.921 pJ, split 829 mV, no stray transition |
| macro | ff, 1.62 V, 85 C | 128 bits, access 2.238 ns, 3.055 pJ, split 948 mV, no stray transition |
| macro | sf, 1.62 V, -40 C | 128 bits, access 2.805 ns, 2.642 pJ, split 622 mV, no stray transition |
| macro | fs, 1.62 V, -40 C | 128 bits, access 2.462 ns, 2.821 pJ, split 766 mV, no stray transition |
| standby | ss, 1.62 V, 85 C | 6.87 nA |
| standby | ff, 1.62 V, 85 C | 78.5 nA |
| standby | sf, 1.62 V, -40 C | 2.48 nA |
| standby | fs, 1.62 V, -40 C | 2.79 nA |
| standby | ff, 1.98 V, -40 C | 3.20 nA |
| control | ss at 1.62 V, 85 C | every figure within its row; pch_lead 559 ps, reopen_margin 1182 ps, input lead 106 ps |
| control | ff at 1.62 V, 85 C | every figure within its row; pch_lead 400 ps, reopen_margin 930 ps, input lead 122 ps |
| control | sf and fs at 1.62 V, -40 C | every figure within its row; least pch_lead 484 ps, reopen_margin 984 ps, input lead 142 ps |
| control | ff at 1.98 V, -40 C | every figure within its row; pch_lead 265 ps, reopen_margin 530 ps, precharge gap 318 ps, input lead 88 ps |
| sense, 50 samples | ss, 1.62 V, 85 C | offset_per_split sigma 0.0416, split 688 to 743 mV, offset sigma 29.9 mV |
| sense, 50 samples | ff, 1.62 V, 85 C | offset_per_split sigma 0.0329, split 799 to 837 mV, offset sigma 27.0 mV |
| sense, 50 samples | sf, 1.62 V, -40 C | offset_per_split sigma 0.0621, split 503 to 552 mV, offset sigma 32.6 mV |
| sense, 50 samples | fs, 1.62 V, -40 C | offset_per_split sigma 0.0440, split 629 to 684 mV, offset sigma 29.0 mV |

Every figure is within the limits of its row. The least input lead (address, data and we settled before wl_en
rises) is 70 ps, at ff_hot itself.

The five locked corners stay. Every row of the specification is worst on one of them, except read access, which
is slowest at the slow corner at 85 C (3.074 ns against 2.954 ns at ss_cold), and that row now runs ss_cold at
both -40 C and 85 C. The hold and write SNM peak outside the five corners (hold at sf, 1.62 V, -40 C and write
at ss, 1.62 V, 85 C in make sizing), but they are sizing figures with about three times the read margin, and
the sizing grid (runs/sizing.csv) covers those points.
