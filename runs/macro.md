# Macro bench, one run a corner

Each line is one run of `signoff sim signoff/girb.toml macro --corner CORNER -j 1`, on one thread, on the schematic.
The tt line is the design with gated predecoders. The other corners ran before that change, with the row decoder
of attempt 1 in runs/energy.md.

| Corner | bits_ok | access_ns | energy_pj | split_mv | wrong_cells | CPU |
|---|---|---|---|---|---|---|
| tt | 128 | 2.103 | 3.846 | 929 | 0 | 9 min 30 s |
| ss_cold | 128 | 3.029 | 3.187 | 666 | 0 | 11 min 13 s |
| ff_hot | 128 | 1.614 | 5.763 | 1233 | 0 | 8 min 53 s |
| sf_hot | 128 | 2.730 | 3.325 | 834 | 0 | 9 min 5 s |
| fs_hot | 128 | 2.646 | 3.545 | 969 | 0 | 8 min 43 s |
