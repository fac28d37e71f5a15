# Design notes

Each failure met while designing Girb, with its cause and the fix. Figures name the bench and corner that gave them.

## Bit cell and sizing

**Load leakage over the standby budget.** At the minimum length of 0.15 um the pfet load leaked 3.6 nA a cell at 0.42 um width and 44 nA at 0.9 um (leakage bench, ff 1.98 V 85 C), against 3.0 nA a cell for the standby row and 1.05 nA for the stretch row. The load is now 0.19 um long, the shortest length that keeps every swept cell under 1.05 nA. The chosen cell leaks 0.42 nA (leakage bench, ff_hot).

**SNM lobes found by curve crossings.** Near the metastable point the two transfer curves of a butterfly cross several times within a few millivolts, so lobes split at the crossings gave squares of 2 to 4 mV. girb/snm.py now separates the lobes by the sign of the gap between the curves at its extremes.

**Mismatch confirmations spent in area order.** The first sizing run confirmed candidate cells with 100-seed runs in order of area and used up its twelve runs on cells that could not pass. Candidates are now screened by a sigma scaled from the reference cell by device area before a confirmation run is spent. A cell with a 0.54 um pull-down may have been screened out while just passing.

**Planted fault not caught by its row.** With the pull-down drawn at the access width (0.42 um), read SNM is still 192 mV at sf_hot, its worst corner, because the access device has little overdrive at 1.8 V. read_snm (150 mV) cannot catch it, and the cell is not weakened to make it. A second fault exchanges the pull-down and access widths, which gives 138 mV at ff_hot and 147 mV at sf_hot and is caught. The first stays in the configuration and is listed as a miss.

## Control and decoders

**Input latch stuck at ss_cold.** The first latch had an always-on weak feedback inverter (0.42/1.0 um). At ss_cold it beat the minimum input buffer, the stored node stopped at 0.58 V and the latches never reopened after the first cycle. The feedback is now switched off while the latch is open.

**Slow precharge release.** pch_b rose 0.42 ns after clk at tt, because a NOR2 gave a slow edge into a 4x inverter. One large NAND2 now drives pch_b, which rises 0.30 ns after clk (control bench, tt).

**Late sense enable.** Twelve delay stages of 0.5 um length put se 2.4 ns after clk at tt. Six stages of 0.45 um give 1.36 ns (control bench, tt).

**Precharge too close behind the wordline.** With the precharge tapped at the third stage of the timer chain, precharge turned on only 68 ps after the wordline fell at ff_hot. The tap is now at the fifth stage, which leaves 355 ps (control bench, ff_hot).

**Unowned wire loads.** The wires of pch_b, se, le, wen and d0 to d3 run across the sixteen columns, and no leaf held their capacitance. They now sit in the control leaf, which drives them.

**Access energy over the row.** The macro bench gave 4.13 pJ an access at tt against 4 pJ. Its idle cycles alone cost 1.94 pJ, because the bench inverts every input outside the 2 ns setup window, so each latched address bit toggles twice a cycle and every toggle reached the predecoded lines and the row gates. The predecoders now carry wl_en, so the predecoded lines stay low in the low phase, and the row gate is a NAND2. The wordline comes 90 ps later at tt (control bench). The result of this second attempt is recorded in runs/energy.md.

## Column path

**Offset search slow.** alterparam with reset read the whole netlist again at each bisection step, about 1.5 s a step. The search now alters the input sources, which keeps the parsed circuit and its mismatch draw.

**Sense margin sample too slow.** With the read circuit and the offset search in one deck, every bisection step simulated the whole read circuit again, including its operating point, and one sample took 31 s of CPU against a budget of 6 s. The sample now runs two decks, the real read and the offset search on one sense amplifier alone, and takes 6.5 s.

## Simulation

**Time step too small.** ngspice stopped with a time step too small at clock edges, with one kit inverter driven by the clock pulse as well. Every bench now runs with the option minbreak=1e-14. gmin, rshunt and gear integration did not help.

**Subcircuit expansion of the macro.** With the levels nested (macro, core, slice, column, bit cell, half cell), ngspice spent 157 s expanding the macro's subcircuits before simulating, against 4 s with the macro typed flat down to the leaves. circuits/girb.sp is now typed flat. column.sp and slice.sp keep the nested levels for the slice.
