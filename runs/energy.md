# Access energy attempts

The access_energy row asks for 4 pJ or less an access at tt, from the macro supply, read and write averaged. Each
attempt is one macro bench run at tt, made with `signoff sim signoff/girb.toml macro --corner tt -j 1`.

| Attempt | Design | energy_pj | Idle cycle | Result |
|---|---|---|---|---|
| 1 | predecoders NAND2 and inverter, row gate NAND3 on wl_en | 4.127 | 1.94 pJ | missed |
| 2 | predecoders gated by wl_en (NAND3), row gate NAND2 | 3.846 | not split out | met |

In attempt 1 a write cycle spent 0.89 pJ while its inputs settled before the edge, 1.08 pJ in the access, and
2.12 pJ around the falling edge, where the bitlines are restored and the latches reopen on inverted inputs.
