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

**Address and data lines switched twice a cycle.** With transparent input latches, the latched lines followed the bench's inverted inputs twice in every low phase, and the access energy was 3.85 pJ against 4 pJ. we, addr and din now pass through a latch and a second stage that takes it while clk is high, so these lines change once, after the rising edge. cs stays a latch, because it gates the access at the edge itself.

**Floating second stage.** With the second stage's keepers pulled up only through q or qb, one of its nodes floated while the first stage followed the pin in the low phase. Each keeper pull-up now has a pmos on clk beside it.

**Flop outputs late for wl_en.** Halving the q-gated keeper pmos of the second stage (0.84 to 0.42 um) left its falling outputs 29 ps ahead of wl_en at tt, and input_hold failed. Those devices stay at 0.84 um. The least lead is 70 ps at ff_hot (control bench).

**Energy margin lost in the extraction.** The flops brought the access energy to 3.54 pJ at tt on the schematic, and the extracted slices added 0.39 pJ in the access itself, which leaves 3.93 pJ and a margin of 1.7 %. The split by supply in runs/energy.md puts the flops and the pch_b, se and le drivers first.

**Decoders slowed by their own longer pmos.** Lengthening the wordline, predecoder and column select drivers' pmos to 0.18 um and widening them only by the 24 % of drive that they lose slowed the wordline at ss_cold (rise 2 %, fall 10 % after wl_en), because a 0.18 um gate carries about 1.6 times the input load for the same drive and the stages before it slowed. A sweep of the row decoder alone at ss_cold widened the predecoder's en pmos and output nmos and the row nand2 instead, which holds the wordline within 1 %.

**wsel late behind a wider gate.** Widening the en pmos of the column decoder's and3 to 1.26 um made wsel rise 45 ps later at ss_cold, because the control's minimum wr_en inverter could not drive it. It stays at 0.84 um.

**Mismatch lead samples voided.** The first 50-sample input_lead run voided every sample, because the data flops now change only in writes and the read cycle's data lines never crossed half, so a measure found nothing. The bench now runs a write, a read and a write, measures the data lines in writes only, and checks that a line moves before it measures it.

**Wider keepers cost energy.** Widening the second stage's keepers (0.84 to 1.26 um) to speed its slow edge added 30 fJ an access and did not shorten the output stage's share, which is capacitive. They are now 0.55 um, which saved 25 fJ.

**Precharge gap at ff_hot.** With starved timer stages 0.8 um long, precharge came back on only 125 ps after the wordlines fell at ff_hot. At 1.0 um the gap is 157 ps at ff_hot, and se follows wl_en by about the old 0.59 ns at tt.

**we storage node and the presets.** Gating the data flops with we needed the we latch's storage node outside its instance, and making q a port would have removed xwe.q, which every bench presets by name. A second latch on the we pin (xwrite) gives the gate instead.

**Hold window moved by the missing input buffers.** Driving the pass gates from the pins and dropping the two input inverters saved 0.29 pJ an access, and moved the latest captured change from more than 200 ps before the edge to 30 to 50 ps before it. A sweep of the change time at all five corners still captures no change at the edge, so the hold at the pin stays 0 ns.

## Column path

**Offset search slow.** alterparam with reset read the whole netlist again at each bisection step, about 1.5 s a step. The search now alters the input sources, which keeps the parsed circuit and its mismatch draw.

**Sense margin sample too slow.** With the read circuit and the offset search in one deck, every bisection step simulated the whole read circuit again, including its operating point, and one sample took 31 s of CPU against a budget of 6 s. The sample now runs two decks, the real read and the offset search on one sense amplifier alone, and takes 6.5 s.

**Hold latch slow to clear.** Reads that drove dout low took 2.22 to 2.33 ns at tt in the macro bench and reads that drove it high 1.89 to 1.97 ns. The decision took 179 ps either way, but the clear path pulls hold low and hold_b, which drives the dout buffer, then rose only through the 0.42/0.3 um keeper, 283 ps from le against 90 ps for a set. Both keeper pmos are now 0.18 um long and hold_b's is 0.84 um wide, which leaves le to dout at 219 and 198 ps on the schematic at tt (295 and 249 ps extracted, because hold_b carries its long track).

## Simulation

**Time step too small.** ngspice stopped with a time step too small at clock edges, with one kit inverter driven by the clock pulse as well. Every bench now runs with the option minbreak=1e-14. gmin, rshunt and gear integration did not help.

**Probe names inside the extracted slice.** signoff maps a schematic probe name onto an extraction only where the bench instantiates the drawn cell itself, so the macro's presets of xdut.xcore.xslice0.xcol.q0 stopped the run with an .ic syntax error. The generated benches now name nodes inside a slice as its flat extraction does (xslice0.xcol_q0), and so does the read deck of the sense sample.

**Subcircuit expansion of the macro.** With the levels nested (macro, core, slice, column, bit cell, half cell), ngspice spent 157 s expanding the macro's subcircuits before simulating, against 4 s with the macro typed flat down to the leaves. circuits/girb.sp was then typed flat down to the leaves. Since the slice is drawn, the macro instantiates four slices and twelve columns, each a flat extraction, so it nests two levels only.

**Macro run killed for memory in CI.** With the three configurations started together, each on all eight cores, the macro bench run at tt was killed by the kernel's out-of-memory killer (2.0 GB resident) and seven rows of girb gave no value. A macro run holds about 2 GB, mostly the saved cell nodes of its checkpoints, and the machine has 24 GB. `make signoff` now gives girb seven cores and each drawn configuration one.

## Layout

**Poly contact too close to p diffusion.** Poly contacts placed at licon.14's 0.19 um from p diffusion passed the KLayout deck and failed Magic, which also asks for the psdm enclosure of the diffusion (licon.9 plus psdm.5a, 0.235 um). The cross-coupling pads of the bit cell and the p-side gate pads of the periphery now sit 0.235 um or more from p diffusion.

**Tapless bit cell.** A bit cell without taps failed Magic's nwell.4, LU.2 and LU.3, and a tap butted against the side of a diffusion failed nsd.5b, psd.5b and diff/tap.3. Each bit cell now has a substrate tap and a well tap on the edge it shares with its mirrored row, which widened the cell to 5.45 um (licon.14 between the far cross pad and the well tap).

**Bit cell vss rails joined only through the substrate.** The two vss rails at the cell edges met only through the p substrate, which LVS does not take as a connection. The column joins them with a met1 strap over its substrate tap.

**Well tap turned into a substrate tap.** A periphery psdm that overlapped the bit cell's well-tap nsdm made the well tap a p tap (psd.10b, licon.7). The periphery psdm now stops at the bit cell's implant edge.

**Floating equaliser in the sense amplifier.** The precharge met1 joins started at the outer drains and missed the inner ones, so the equaliser floated and LVS failed. They now run from the inner drain to the line via.

**Stray contact on hold_b.** An mcon on the hold_b lane at a pad row shorted hold_b to the set gate, which LVS reported. The lane now crosses the pad row without a contact.

**Implant slivers.** Separate implant rectangles of dummy islands, neighbouring rows and abutted cells came closer than 0.38 um (nsdm.1, psdm.1). Each device row now has one implant over it and its dummies, and rail taps run their implant to both cell edges.

**Unbalanced coupling into the sense lines.** se and pch_b came in from the left and crossed only rbl, so se coupled 0.47 fF into rbl and 0.01 fF into rblb. se now enters on both sides through a second met2 line and pch_b runs on past rblb, which matches the two within 0.02 fF. The extracted sense amplifier still has a systematic offset of 5.5 mV at tt and 14.5 mV at ff_hot (sense_offset deck without mismatch), from small imbalances of 0.1 fF on foot, sense and the drain junctions that do not cancel exactly.

**Column selects shared by abutment.** The column's rsel_b and wsel run across its full width, as pch_b and the wordlines do, so that columns join them by abutment. In the array every mux position has its own rsel_b and wsel, so abutted columns would short them. The array uses a second column cell whose selects stop 0.2 um short of both edges and reach their own met3 buses on free met2 tracks. The slice keeps the first.

**Control jog too close under the array's stacks.** The met2 jog to each sense amplifier's le stub ran 0.1 um past the stub's pad and left 0.05 um to the amplifier's own met2 line (m2.2, 4 errors in the KLayout deck and 16 in Magic). The jog now ends at the pad's edge.

**Array bench at a 50 ps step.** The array bench took 10 min 41 s of CPU at tt with its time step held to 50 ps, as the slice bench has it. With the macro bench's 1 ns limit it takes 3 min 27 s and gives the same 8 bits.

**Abutted rails off by a wider sense amplifier.** With the completion gate drawn, the sense amplifier grew to 8.86 um while the write driver stayed 8.0 um wide, so the tap contacts of the abutted vdd rail no longer lined up (licon.2) and the vss strap beside the stack missed the driver's rail, which LVS reported as a device joined through the substrate. Both cells now share one outline, with their mirrored halves still centred at 4.0 um.

**Column moved onto the sense lines' jogs.** The column was centred on the periphery's width, so the wider periphery moved it 0.43 um and its vss drops met the sense-line jogs in the channel (met2.2). The column is now centred on the midpoint of rbl and rblb.

**Layout fault patch out of date.** The write driver's unit() changed, so the patch of the planted layout fault no longer applied and the faults check errored. Its context was taken again, for the same slip.

**Edge tap without psdm beyond the cell.** The bit cell's substrate tap lies on the cell edge that a mirrored column shares, and its psdm stopped at that edge. Where no column abuts (the column and the replica column alone, the column in the slice, and both ends of the array), the tap then had no psdm enclosure at all against psd.5a's 0.125 um, 17 edges in each cell, which the KLayout deck that signoff runs does not check. The psdm over the tap now reaches 0.125 um past the cell edge, where it merges with an abutted neighbour's, and tests/test_layout.py checks the enclosure of each implant in every drawn cell.

## Read-error model

**Noise at the latch's balanced point.** With se high and the latch at its own balanced point, the input pair sits in triode, and the .noise run referred 38 mV to the input at tt. The noise deck now holds the sense nodes at vdd through noiseless fixture resistors, the state at the start of a decision, which gives 0.83 mV at tt, near a hand estimate of 0.74 mV.

**Offsets rounded to 10 uV.** Altering the whole 1.3 V input level passes six digits through `$&`, so every offset came out a multiple of 10 uV, and with 100 seeds two tied about every other run, which the model refuses. The offset deck now keeps a fixed common-mode source and alters only the two half differences, takes 24 bisection steps and prints with numdgt=12.

**Droop not from the cells.** A floating bitline rises by itself through the other devices on it (-0.49 mV/ns at ff_hot), which hid the cells' leakage. The droop is now the difference of two runs, with the read column's other cells holding the opposite of the read cell in one and the same value in the other. That gives 0.0065 mV/ns at ff_hot, which agrees with 15 cells at 15.4 pA on about 35 fF.

**The model must finish under a fault.** A bench that crashes does not catch a fault, so a wrong transistor read is printed as read_ok = 0 with its access figures left out, and the model still exits 0. A failed measure, a missing value, an ngspice error or two seeds with the same offset exit non-zero.

**Model unable to run on schematics.** The model's read decks preset nodes by their extracted names (xslice0.xcol_q0), which the schematic hierarchy does not have, so `--schematic` runs of the model stop at the first .ic. The model runs on the drawn cells only.

**Read of a 0 past the end of the window.** With le waiting for the completion of all four bits, the transistor read of a 0 at ss_cold put dout0 through half at 4.44 ns after clk, after the read check at 4.4 ns. The model left its access error out, as it should, and the read decks now run to 6 ns after the edge, the read access limit.

## Read timed by the replica

**se set by gate delay, not by the cells.** The first sense timer detected the replica bitline with three inverters. At tt they took 250 ps from the replica bitline at half to se at half, and the split at se (540 to 720 mV over the corners, sense bench without mismatch) did not move when the replica cells went from four to eight. One inverter on the replica bitline now drives se itself, with a wide 0.18 um pmos that puts its trip above half of vdd.

**Replica wordline late at ss_cold.** rd_en came from a minimum NAND2 and inverter into the column decoder and 90 um of wire, so the replica wordline rose 111 ps after a real wordline at ss_cold and 5 ps before it at tt. rd_en now comes from the 2x NAND2 and a 3x inverter, and the replica driver is 0.84/1.68 um, which puts the replica wordline 12 to 65 ps ahead of a real one at every corner (sense bench).

**Replica wordline heavier than estimated.** The drawn strap of the replica wordline runs 0.215 um from the vdd rail through the column periphery and carries 8 fF (extraction of the array), against 1.2 fF estimated, so the 0.84 um driver left se 107 ps late at ss_cold. The driver was sized again on the extraction, and the sense timer's own estimate now holds only the route to the foot of the strap.

**Split least at fs_hot.** The replica bitline is pulled by nmos alone, while the read split reaches the sense amplifier through the pmos read leg, so the replica runs ahead of the read at fs and the split at se was least there: 272 mV with four replica cells, a model margin of 6.2 sigma, because the offset sigma grows from 27 mV to 38 to 41 mV at the higher common mode of an early se. Three cells give 308 mV and 7.5 sigma at fs_hot, for 8 ps more at tt. Detecting the replica through a pmos leg of its own, to track the read leg, was tried on the schematic and failed: the leg cannot pull the detector's input below about |Vtp|, and se came 1.3 ns late at tt.

**Input latches that took the value after the edge.** With inputs crossing half at the clk edge, 40 ps input edges and a 400 ps clk edge, held-1 latches flipped at tt, ss_cold, sf_hot and fs_hot (pin_hold bench), because a falling pin passed the nmos side while the NOR of clk and busy was still high. A minimum NOR of clk and busy beside each latch, in place of the shared one, held only at tt, sf_hot and ff_hot: a slow clk gives its nmos little overdrive as it passes threshold, so the gate still trailed clk by about 130 ps at ss_cold, and it added 16 fJ to every idle cycle. Each pin now reaches its latch through an always-on transmission gate. At 1 um long it was too slow for setup (the write latch reached 1.19 V 1.5 ns after its pin at tt), and 0.3 um gives 909 mV of latch margin at ss_cold with setup to spare.

**le falling late at the clk fall.** With minimum pmos in the completion NAND3, the clk pmos alone raised the le driver's gate at the clk fall, and le fell only 352 ps before se at tt, against 1070 ps before. The clk pmos is 1.26 um wide (le_lead_ps 813 ps at tt, control bench).

**Decision edge too slow for the new completion gate.** With the completion gate beside the amplifiers, le rose 40 ps after the decision node reached 90 % at tt, because the node's upper half took 115 ps through the 0.5 um pmos of the decision inverter. That pmos is now 1.1 um (upper half about 65 ps at tt).

**le too close behind the decision at ff_hot.** Completion NOR2 pull-ups of 1.7 um and a 9 um le driver gave le_path_ns 0.279 ns at tt but le_after_decision 44.9 ps at ff_hot, under its 50 ps row (macro bench). Pull-ups of 0.84 um and a 5 um driver gave 85.7 ps at ff_hot and 0.385 ns at tt. The macro bench's own time points also make le_after_decision read low and le_path_ns high: the solver puts a point only every 60 to 100 ps through these edges, and the same decks with a point forced every 20 ps gave 94 ps at ff_hot and 0.246 ns at tt for the fast sizing. Forced points make a macro run 2.3 times as long, so the bench was left as it is, which errs on the safe side of le_after_decision.

## Self-test engine

**Unregistered start.** start fed the enables of most flops directly and left 1.26 ns of setup slack at the slow corner under the 6 ns input budget. start is now registered on entry.

**Bench sampled a stale done.** With start registered, the bench read the previous run's done and ended at once (36 false failures). The bench now holds start until busy rises and then waits for busy to fall.

**Icarus traps in the bench.** `.len()` on an element of a string array returned the size of the array, so the reference ran the wrong elements, and `$isunknown` of a concatenation with a constant returned 1 for known values. The bench copies the element into a local string first and tests each signal alone.

**Slow corner of the flow.** The first slow Liberty view (ss_100C_1v60) was not the slowest. At 1.60 V the -40 C view is 0.22 ns slower on setup, because of temperature inversion, so SLOW_LIB_FILES is ss_n40C_1v60, which also matches ss_cold.
