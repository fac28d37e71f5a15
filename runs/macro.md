# Macro bench, one run a corner

The figures come from the CI run of `signoff run signoff/girb.toml` on 2026-12-24, with the row decoder whose
predecoders are gated by wl_en. The CPU times come from separate runs of
`signoff sim signoff/girb.toml macro --corner CORNER -j 1`, on one thread. The tt run used the same design. The
other four ran before the predecoder change, with the row decoder of attempt 1 in runs/energy.md, and gave
128 bits at each corner as well.

| Corner | bits_ok | access_ns | energy_pj | split_mv | wrong_cells | CPU of one run |
|---|---|---|---|---|---|---|
| tt | 128 | 2.103 | 3.846 | 929 | 0 | 9 min 30 s |
| ss_cold | 128 | 2.972 | 2.992 | 636 | 0 | 11 min 13 s |
| ff_hot | 128 | 1.606 | 5.445 | 1216 | 0 | 8 min 53 s |
| sf_hot | 128 | 2.733 | 3.099 | 818 | 0 | 9 min 5 s |
| fs_hot | 128 | 2.593 | 3.357 | 951 | 0 | 8 min 43 s |
