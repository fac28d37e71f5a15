<!-- written by make macro PATTERN=checker (signoff sim, every corner) on 2026-12-24 -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read back at 50 MHz, typical (correct bits of 128) | at least 128 | 128 |  | tt | 128 | 128 | met on the schematic |
| Checkerboard and inverse written and read back at 50 MHz, every corner, slice extracted (correct bits of 128) | at least 128 | 128 |  | tt | 128 | 128 | met on the schematic |
| Clock-to-data read access, worst corner, extracted | at most 6 | 2.9716 | ns | ss_cold | 1.6059 | 2.9716 | met on the schematic |
| Energy per access from the macro supply, read and write averaged, typical 1.8 V 27 C | at most 4 | 3.8455 | pJ | tt | 3.8455 | 3.8455 | met on the schematic |
| Cells of the macro bench that differ from the pattern after each idle cycle, after the first pass and at the end | at least 0, at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| dout edges outside the read cycles of the macro bench, idle cycles included | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
