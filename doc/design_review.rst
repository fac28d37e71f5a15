Design review
=============

The plan of Girb was reviewed before design work by reviewers who had no part in it, working from the
specification and the plan alone. A second review of the plan added three cases on the macro bench and the
input latches. Each finding below has its failing case, its severity, the fix taken into the design and the
bench, row or run that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Input latches that reopen at the falling edge of clk pass the next word's address and data to the
       decoders and the write driver while the wordline is still high, so a write lands in a second word and
       a runt wordline copies one row into the next.
     - blocks the product
     - The latches are transparent only while clk is low and precharge is on, which comes after every
       wordline, wen and wsel has fallen.
     - macro bench at every corner (rows cells_kept and idle_dout_held), own row reopen_margin from the control bench
   * - 2
     - A hold of 1 ns at the pins cannot be met by a synchronous master, whose flop changes 0.17 ns after
       its clock at ff.
     - blocks the product in its system
     - Hold at the pin of 0 ns or less. The latches close from the clk pin through the least buffering and
       the data path to each latch is slower than its clock path.
     - macro bench at every corner, whose inputs are correct only from 2 ns before to 0 ns after each
       rising edge, own row input_hold from the control bench
   * - 3
     - A symmetric schematic cell starts at its metastable point and draws tens of microamperes, which
       loses the standby and energy rows.
     - loses two rows
     - Every bench presets each storage node and refuses to measure unless each is within 100 mV of a rail.
     - macro, standby, snm, write, sense and leakage benches
   * - 4
     - Without a change of data between consecutive reads, the clock-to-data measure finds no edge or a
       stale one.
     - loses read_access
     - The second pass reads in descending order, so every read flips all four outputs, and bits_ok is zero
       unless 128 output transitions were measured.
     - macro bench (bits_ok counts only with 128 transitions)
   * - 5
     - Slow NMOS is weakest hot at low supply, which lay outside the first corner list.
     - loses a row
     - The sf corner is run at 1.62 V and 85 C (sf_hot).
     - write_margin and sense_margin at sf_hot, the crossings run
   * - 6
     - The standby budget had no margin and left out the bitline junctions.
     - loses a row
     - 3.0 nA a cell with junctions (1.05 nA for the stretch row), with the lengths bounded by a one-cell
       leakage bench before the widths are swept.
     - leakage bench in make sizing and own row cell_leakage, standby and standby_low rows
   * - 7
     - Removing two inverters from the se delay chain moves no row, so that planted fault is caught by
       nothing.
     - blocks CI
     - The model's planted fault wires se from the input of its delay chain and is caught by a short bench.
     - the model's planted fault, now se_from_replica_wordline since se comes from the replica
       (finding 9 of the review of the read timed by the cells), caught by model_read_margin
   * - 8
     - The sense offset budget counted only the input pair.
     - costs margin
     - Latch devices near the input pair's area, and an offset budget of 26 mV (split target 320 mV at the
       slowest corner).
     - sense_margin at every corner
   * - 9
     - The CPU budget of CI was spent before faults and layout.
     - blocks CI on two cores
     - Sampled rows are few, no fault reruns a sampled row, and one macro run is timed at ss_cold.
     - run times recorded in the README and runs/macro.md

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With mux position r mod 4 and data set by the row's parity, a row decoder that ignores addr[5:4]
       still scores 128 bits, and a column decoder that ignores addr[1:0] writes unaddressed cells from the
       inverse pattern to the checkerboard and back, which a final comparison cannot see.
     - hides a broken decoder
     - Row r uses mux position (r + floor(r/4)) mod 4, and every cell is compared with its expected state
       after each idle cycle, after the first pass and at the end.
     - macro bench (own row cells_kept), tests of the pattern in tests/test_generated.py
   * - 2
     - In a cycle with cs low, precharge stays on, so a latch released by precharge alone reopens with clk
       still high and lets the next cycle's cs and we start a write in mid-phase.
     - corrupts a word
     - The latches are transparent only while clk is low and precharge is on. The macro bench runs an idle
       cycle before each write pass, with the inverse inputs (cs and we high) presented right after the edge.
     - macro bench (own rows cells_kept and idle_dout_held), own row idle_quiet from the control
       bench
   * - 3
     - Inputs that change 0.15 ns after the edge and hold their value until then never test the promised
       setup of 2 ns or hold of 0 ns.
     - hides a timing fault
     - The macro bench applies correct cs, we, addr and din only from 2 ns before each rising edge to the
       edge, and their inverse at all other times.
     - macro bench at every corner

Review of the first landing
---------------------------

The macro as first landed, on the schematic at all five corners, was reviewed together with the plan for the
slice layout. Its findings, and two of the layout plan's, are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Access energy was 3.85 pJ against 4 pJ at tt on the schematic, a margin of 4 % before the extracted
       wiring. The latched address and data lines followed the inverted bench inputs twice in every low
       phase, because the input latches were transparent then.
     - loses access_energy once extracted
     - we, addr and din pass through a latch and a second stage that changes once a cycle, just after the
       rising edge; cs stays a latch, because it gates the access at the edge itself. Hold at the pin is
       still 0 ns or less.
     - access_energy on the extracted slices (3.93 pJ at tt, a margin of 1.7 %, short of the 10 % aimed at),
       own row input_hold, attempts in runs/energy.md
   * - 2
     - The sense lines float while precharge is off and rise up to 77 mV above vdd at tt from the coupling
       of the precharge and select edges, in writes and idle cycles too.
     - could flip a latch
     - None needed. While se is low the sense amplifier holds sense and sense_b at vdd and its tail is off,
       and the hold latch moves only through le, in reads.
     - one macro run at tt with the sense amplifier and hold latch nodes written out (runs/sense_float.md)
   * - 3
     - The row decoder still sized and described its wordline driver for 0.6 um access gates, while the
       access device is 0.42 um.
     - misleads a reader
     - The driver's comment now gives the 0.42 um load.
     - control bench and macro bench (wordline timing)
   * - 4
     - The slice bench loads the slice's sense and write lines with three columns. If those columns are
       schematic only, the slice row fails in a configuration of kind analog with a perfect layout, and so
       does an array drawn without its periphery.
     - blocks the layout
     - The layout script draws the column (16 cells, precharge and mux leg) as a cell of its own, listed with
       its layout, and the slice bench loads the slice with three drawn columns.
     - slice_read_write at every corner (signoff run signoff/slice.toml)
   * - 5
     - A planted layout fault whose build is the whole layout target ends in a signoff run, which exits
       non-zero on the faulty copy, so the fault counts as not caught.
     - blocks CI
     - make gds only draws, and make layout is make gds followed by the signoff run. The layout fault is
       built with make gds.
     - the fault write_pulldown_narrow in signoff/slice.toml, caught by lvs

Review of the model and self-test plans
---------------------------------------

The plan for the read-error model and the March C- engine was reviewed before either was written. Three of
its findings concern them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - If the model's block benches drive sense enable from the bench, a fault in the se delay chain changes
       none of the model's inputs. The model and the transistor read then move together, model_access still
       passes, and a planted fault in the chain is caught by nothing.
     - blocks CI
     - The model takes the wordline and se times and the split at the sense lines from a read of the
       extracted slice with the control and a row driver around it, and composes the access as
       t_se + t_sense(split(t_se)) + t_out. An own row at tt holds its read margin at se.
     - own row model_read_margin, which catches the planted fault se_from_replica_wordline (se_at_chain_input
       until se came from the replica)
   * - 2
     - A command bench without samples gets the kit's models with mismatch switched off, so every offset
       sample of the model gives the same offset, the sigma is zero and the failure probability is zero or
       undefined.
     - loses model_access
     - The model's offset decks run on a copy of the header with the kit's mismatch switched on and a fixed
       seed each. The model stops with an error if two seeds give the same offset.
     - tests/test_model.py (two seeds, two offsets) and the model bench at tt
   * - 3
     - With its down elements counting up, March C- still finds stuck-at, transition and inversion coupling
       faults and a dropped address bit. It misses only the idempotent coupling faults that need a
       descending element, so a bench with one coupling fault of unstated kind can pass the slip.
     - blocks CI
     - The bench injects idempotent coupling faults for both aggressor transitions and both forced values,
       with the aggressor above and below the victim, and checks the element and address of each first
       detection against a reference of the algorithm.
     - bist_bench, which catches the planted fault march_down_counts_up

Review of the specification's landing
-------------------------------------

With every row of the specification met on the extracted slices and columns, the circuits were reviewed as a
new user would run them, together with the plan for a macro that can be placed (findings 15, 17 and 18 of that
plan's review). The control and the decoders were still schematic. Each finding below was measured at the bench
and is now held by a row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The address, data and we lines settled only 70 ps before wl_en rose at ff_hot (52 ps least of 12
       seeds). They carried no wire load, and with 8 fF on each address line input_hold failed, with 60 to
       120 fF a runt of 263 mV rose on a wrong row. The control bench's lead could not go negative, and
       select_ok, wrong_row_max_mv and the lead were printed but held by no row.
     - loses the product once the control is drawn
     - Every address, data and we line carries the wire estimate of the drawn macro. wl_en waits for
       precharge off and for a replica of the flop's second stage, timed on its slower falling edge, into a
       wire as long as the longest address route and copies of a0's decoder inputs. The lead is measured at
       the decoder inputs from the last crossing of half, so a late line reads negative.
     - own rows input_lead (every corner), input_lead_mismatch (mean less 3 sigma of 50 seeds at ff_hot),
       wrong_row and select_ok, and the planted fault wl_en_from_pch_b, which input_lead catches
   * - 2
     - The replica of the plan's first draft timed the flop's rising output, 125 ps after clk at ff_hot
       against 200 ps for the falling output that releases a predecoded line, and was loaded by a capacitor,
       which the drawn control's LVS schematic cannot hold (finding 15 of the plan's review).
     - loses a row
     - The replica makes the falling edge in every access, and its load is a wire estimate with real decoder
       input gates, to be drawn as dummy wire.
     - input_lead and input_lead_mismatch
   * - 3
     - le rose 260 ps after se at tt and 380 ps at ss_cold, while the sense amplifier decided in 221 and
       343 ps, so the hold latch opened about 40 ps after the decision. Any slower decision would open it while
       one and zero were both partly high.
     - loses a read
     - Each sense amplifier drives pending, a NOR2 of its decision nodes, and le rises only once all four
       have fallen. le still falls at the clk fall, before se resets the amplifiers.
     - own row le_after_decision (macro bench, every corner)
   * - 4
     - The array drew 107 nA in standby at ff_hot, but the whole macro 7.1 uA, because every periphery pmos
       that is off in standby was 0.15 um long (a 3.36 um pfet leaks 147 nA at ff_hot). The macro tied
       vdd_array to vdd inside, so a drawn macro with one vdd strap would lose the standby row (finding 17).
     - loses a row once drawn
     - Every pmos that is off in standby is 0.18 um or longer, the access path included, with the drivers
       widened for the drive that they lose. vdd_array is a pin of its own.
     - standby through the vdd_array pin, own row macro_standby (every supply, tt and ff_hot)
   * - 5
     - A cycle with cs low cost 0.70 pJ at tt, because the flops' second stages, the timer and the drivers
       still clocked, which is 35 uW at 50 MHz against 0.2 uW of array standby.
     - costs power in the system
     - The access clock, the AND of clk and the latched cs, clocks the second stages, the timer and precharge,
       while the input latches stay on the raw clk.
     - own row idle_energy (macro bench, tt) and idle_quiet
   * - 6
     - A shorter wordline saves no access energy, because the bitlines of all 16 columns reach 0 V within
       0.2 ns of the wordline. The access energy had a margin of 1.7 %, and the replica, the longer pmos and
       the drawn wiring each add to it (finding 18).
     - loses access_energy once drawn
     - The saving is made in the access cycles of the control: pass gates driven by the pins, a shorter
       starved timer, data flops clocked in writes only and smaller drivers.
     - access_energy, attempts in runs/energy.md; the aim of 3.6 pJ is not reached and energy_margin is
       listed


Review of the reworked periphery and of the read timed by the cells
-------------------------------------------------------------------

After the periphery rework landed, its netlists and the macro bench's waveforms were reviewed for circuit faults
and split by stage, and the plan for a read timed by the cells was then reviewed before it was built. The read
was 3.07 ns at tt and 4.86 ns at ss_cold, against 2.33 and 3.44 ns before the rework.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inputs crossing half at the clk edge with 50 ps ramps at sf_hot with mismatch latched the value presented
       after the edge in 5 of 6 seeds, because the pass gates' nmos side closed on a NOR of clk and busy about
       95 ps after clk. Every bench changed its inputs 0.15 ns after the edge, so the published 0 ns hold was
       never shown.
     - loses data in the system
     - Each pin reaches its pass gates through an always-on 0.42/0.3 um transmission gate, which outlasts the
       closing and switches nothing on clk. The latch is typed once.
     - own rows pin_hold (every corner, 0 ns hold, 40 ps input edges, 400 ps clk edge) and pin_hold_mismatch
       (mean less 3 sigma of 50 seeds at ss_cold), and the planted fault pins_around_delay
   * - 2
     - se came from a starved timer 0.55 ns after the split reached 200 mV at tt (0.78 ns at ss_cold), at 826 mV
       where the read leg had already clamped the low line, and the split at se ran from 526 to 993 mV over the
       corners because the timer tracks gate delay, not cell current.
     - costs 0.45 ns at tt and 0.7 ns at ss_cold
     - se comes from a replica column of tied cells at the far end of the wordlines. Three cells on a short
       replica wordline, driven from rd_en in reads only, discharge a drawn replica bitline, and one inverter on it
       drives se.
     - own rows access_typical and access_slow, model_read_margin at every corner, sense_margin
   * - 3
     - A self-timed wordline pulse saves about 0.01 pJ, because the columns are 90 % discharged 0.30 ns after the
       wordline and the row decoder takes 0.30 ns to drop it.
     - misdirects the energy work
     - No pulse is built. The wordline stays high for the high phase.
     - runs/energy.md
   * - 4
     - The last decision reached le through 90 um of pending line, two NOR2, a NAND3 and an inverter in the
       control, 0.46 ns at tt and 0.71 ns at ss_cold.
     - costs 0.3 ns at tt
     - The completion gate is its own block beside the four sense amplifiers, with short pending lines.
     - le_after_decision (every corner), le_path_ns of the macro bench
   * - 5
     - A replica wordline driven like a real one costs 0.28 pJ an access, and local clk gates for the input
       latches 0.07 pJ every cycle, which would put access energy near 4.1 pJ and the idle cycle over 0.3 pJ.
     - loses a row
     - The replica wordline spans only the replica cells and fires in reads only, and the hold fix switches
       nothing on clk.
     - access_energy, idle_energy, attempts in runs/energy.md
   * - 6
     - le_after_decision runs from the decision node at 90 % to le at 10 %, and that node takes 157 ps from half to
       90 % at tt, so le at half within 150 ps of the decision at half would leave it negative.
     - blocks CI once met
     - The decision-to-le aim is 0.30 ns at tt, with le_after_decision still at least 50 ps.
     - le_after_decision, le_path_ns
   * - 7
     - Replica cells that are only preset to hold 0 can power up holding 1 on silicon, which keeps the replica
       bitline high, so se never fires and no read completes.
     - loses data
     - Every replica cell has qb tied to vdd in the drawing, and the column's other cells are tied off with their
       wordlines at vss. No bench presets a replica node.
     - LVS of the array and of replica_column, macro and sense benches with the replica nodes left free
   * - 8
     - Closing the pass nmos from a local inverter of clk alone reopens the latch at the clk fall, while the
       flops' second stages, wl_en and wen are still high, which is the race of the first review.
     - loses data
     - The pin delay leaves the latch enables as they were: the nmos side still closes on the NOR of clk and
       busy, and the latch reopens only once busy falls. reopen_margin is measured on that node.
     - reopen_margin, pin_hold
   * - 9
     - se_at_chain_input patches the timer's last gate, which the replica takes away, and a patch that no longer
       applies counts as not caught.
     - blocks CI
     - The planted fault se_from_replica_wordline wires the se gate to the replica wordline driver's input, so
       se rises with the replica wordline.
     - model_read_margin, which gives 2.85 sigma at tt under the fault
