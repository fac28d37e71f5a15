# Access energy attempts

The access_energy row asks for 4 pJ or less an access at tt, from the macro supply, read and write averaged. Each
attempt is one macro bench run at tt, 1.8 V, 27 C. The target of the design is 3.6 pJ, which leaves 10 % for
the wiring of the extracted slice.

| Attempt | Design | energy_pj | Result | Command |
|---|---|---|---|---|
| 1 | predecoders NAND2 and inverter, row gate NAND3 on wl_en | 4.127 | missed | `signoff sim signoff/girb.toml macro --corner tt -j 1` |
| 2 | predecoders gated by wl_en (NAND3), row gate NAND2 | 3.846 | met, 4 % margin | `signoff sim signoff/girb.toml macro --corner tt -j 1` |
| 3 | as 2, with addr and din through flops (input latch and a second stage on clk), cs and we still latches | 3.775 | met, 6 % margin | `signoff sim signoff/girb.toml macro --corner tt --out build/h3/macro_tt_a3 -j 1` |
| 4 | as 3, with we through a flop as well, static keepers in the second stage, a smaller first stage and no unused output on the cs latch | 3.542 | met, 11 % margin | `signoff sim signoff/girb.toml macro --corner tt --at temp=27 --out build/h3/macro_tt_a4 -j 1` |

In attempt 1 a write cycle spent 0.89 pJ while its inputs settled before the edge, 1.08 pJ in the access, and
2.12 pJ around the falling edge, where the bitlines are restored and the latches reopen on inverted inputs. Its
idle cycle spent 1.94 pJ.

The macro bench drives every pin to the inverse of its value at the edge and at the falling edge, and to the
value 2 ns before the next edge. Up to attempt 2 the latched lines followed both changes, so the decoders and
the write drivers switched twice in every low phase. From attempt 3 on, only the first stage of each flop
follows the pin, and the decoder and data lines change once, after the rising edge. The first stage then
dominates the low phase, so attempt 4 makes it minimum (pass gate nmos 0.42 um, pmos 0.84 um, input buffer
pmos 0.42 um), which also unloads busy and open.

The supply charge of the macro bench, split by window about each edge, shows where attempt 4 gained over
attempt 3 (pJ a cycle, averaged over the 32 cycles of each kind, from the two runs above):

| Window | Write, attempt 3 | Write, attempt 4 | Read, attempt 3 | Read, attempt 4 |
|---|---|---|---|---|
| 2.5 ns to 1 ns before the edge (inputs settle) | 0.389 | 0.289 | 0.396 | 0.292 |
| edge to 1 ns after | 1.355 | 1.310 | 1.150 | 1.112 |
| 1 ns to 3 ns after (sensing, dout) | 0.051 | 0.050 | 0.594 | 0.599 |
| 10 ns to 12 ns after (falling edge, restore) | 1.808 | 1.731 | 1.730 | 1.655 |
| whole cycle | 3.641 | 3.401 | 3.910 | 3.683 |

Attempt 3 also ran at tt at -40 C and 85 C, because the read_access row sweeps temperature, and gave 3.643 pJ
and 3.966 pJ there.

The design of attempt 4 was then run once at each of the other four corners. The table lists those runs and its tt run.

| Corner | bits_ok | access_ns | energy_pj | split_mv | wrong_cells | Command |
|---|---|---|---|---|---|---|
| tt | 128 | 2.096 | 3.542 | 928 | 0 | `signoff sim signoff/girb.toml macro --corner tt --at temp=27 --out build/h3/macro_tt_a4 -j 1` |
| ss_cold | 128 | 2.954 | 2.748 | 638 | 0 | `signoff sim signoff/girb.toml macro --corner ss_cold --at temp=-40 --out build/h3/macro_ss_cold -j 1` |
| ff_hot | 128 | 1.611 | 4.928 | 1215 | 0 | `signoff sim signoff/girb.toml macro --corner ff_hot --at temp=85 --out build/h3/macro_ff_hot -j 1` |
| sf_hot | 128 | 2.726 | 2.829 | 811 | 0 | `signoff sim signoff/girb.toml macro --corner sf_hot --at temp=85 --out build/h3/macro_sf_hot -j 1` |
| fs_hot | 128 | 2.627 | 3.089 | 954 | 0 | `signoff sim signoff/girb.toml macro --corner fs_hot --at temp=85 --out build/h3/macro_fs_hot -j 1` |

Every run had no stray dout transition. The access_energy row holds at tt alone, so the 4.928 pJ at ff_hot is
not judged against it. The `--at` in each command names the corner's own temperature, so that the bench runs
once and not also at the two temperatures that the read_access row sweeps.

## On the extracted slices

With the column, the slice, the write driver and the sense amplifier drawn, the macro bench simulates their
extractions in place of the schematic leaves and of the estimated wire loads. The design of attempt 4 then gives
3.931 pJ at tt, 128 bits, 2.327 ns access and 764 mV split, so the row still holds, but with a margin of 1.7 %
and not the 10 % aimed at. The run was `signoff sim signoff/girb.toml macro --corner tt --at temp=27 -j 1`, in a
copy of the project with the drawn cells listed in signoff/girb.toml, and took 14 min 20 s of CPU. By window,
the extraction adds 0.20 pJ in the first nanosecond of a write, 0.13 pJ in the next two, and 0.12 and 0.28 pJ in
the same windows of a read, while the restore after the falling edge is unchanged.

A copy of that run's deck, cut after the first read pass and with one supply for each block, splits the energy
of a cycle as below (pJ a cycle, averaged over the 16 writes and the 16 reads of the first pass).

| Block | Write | Read |
|---|---|---|
| control: eleven flops (we, addr, din) | 0.845 | 0.858 |
| control: pch_b, wl_en, wen, se and le drivers and their gates | 0.697 | 0.920 |
| control: latch enables busy and open | 0.200 | 0.197 |
| control: clock buffer, timer chain, cs latch | 0.324 | 0.324 |
| row decoder | 0.313 | 0.312 |
| column decoder | 0.113 | 0.078 |
| write drivers and sense amplifiers (slice vdd) | 0.446 | 0.767 |
| columns (array vdd) | 0.763 | 0.659 |

The flops cost most. Their first stages follow the pins, which the bench changes twice in every low phase, and
their outputs drive the decoder and data lines once a cycle. The next step toward the 10 % is in the control,
since the columns' full bitline swing within 0.4 ns of the wordline leaves little to gain in the array.

## Periphery timing and leakage

The wordline enable now waits for a replica of the address path, le for the sense amplifiers' completion, every
pmos that is off in standby is 0.18 um long, and the address, data and we lines carry the wire estimates of the
drawn macro. Each of these costs energy, so the control was reworked for its access cycles at the same time.
The control bench gives the control's own supply energy, averaged over its two writes and two reads at tt
(`signoff sim signoff/girb.toml control --corner tt -j 1`), after each step:

| Step | Design | Control, pJ an access |
|---|---|---|
| before | the committed control, without wire estimates | 2.134 |
| before | the committed control, with the wire estimates | 2.312 |
| 1 | replica, completion le, second stages, timer and pch_b on the access clock, 0.18 um pmos, wire estimates | 2.475 |
| 2 | pass gates of the input latches driven by the pins, input buffers removed | 2.182 |
| 3 | cs latch without buffer, timer of four stages, smaller busy inverter and open nor | 2.105 |
| 4 | data flops with one output, smaller pch_b nand and completion nor, wl_en and se inverters 3x | 2.030 |
| 5 | flop output pmos 1.26 um, smaller cs latch output, access inverter 3x | 1.985 |
| 6 | data flops' second stages clocked in writes only | 1.919 |
| 7 | starved timer stages | 1.878 |
| 8 | latch feedback without its busy nmos | 1.856 |
| 9 | wl_en and le nands on clk | 1.836 |
| 10 | flop output pmos 0.84 um | 1.810 |
| 11 | keeper cross pmos 0.55 um | 1.785 |
| 12 | final | 1.775 (write 1.671, read 1.880) |

| Attempt | Design | energy_pj | Result | Command |
|---|---|---|---|---|
| 5 | the control of step 12, decoders and slices with 0.18 um pmos, completion lines | 3.790 | met, 5 % margin, 3.6 pJ missed | `signoff sim signoff/girb.toml macro --corner tt --at temp=27 -j 1 --out build/lead/macro_tt1` |

A copy of the macro deck of attempt 5 with one supply for each block splits an access as below (pJ an access,
tt).

| Block | Attempt 5 | On the extracted slices before |
|---|---|---|
| control | 1.79 | 2.18 |
| row and column decoders | 0.51 | 0.41 |
| slices and columns | 1.48 | 1.32 |

The control saved 0.39 pJ. The decoders gained 0.10 pJ from their wider drivers, whose 0.18 um pmos carry more
gate for the same drive, and the slices 0.16 pJ from the completion gate and its 90 um line in every read and
from the longer pmos of the decision inverters and the dout buffer. The idle cycles of the same run cost
0.257 pJ each, against 0.70 pJ before the access clock stopped with cs.

## Read timed by the replica

The replica column, the sense timer and the completion gate beside the sense amplifiers moved the access energy as
below (macro bench, tt, 27 C, `signoff sim signoff/girb.toml macro --corner tt --at temp=27 -j 1`). A read of the
same run splits into its read and write cycles as given, from the bench's charge waveform.

| Attempt | Design | energy_pj | read, write (pJ) | Result |
|---|---|---|---|---|
| 6 | se from the drawn replica column (three cells) through the sense timer, completion gate moved as it was | 3.916 | 4.268, 3.564 | 3.79 missed |
| 7 | completion gate beside the amplifiers with short pending lines, decision pmos 1.1 um | 3.905 | 4.270, 3.539 | 3.79 missed |
| 8 | se gate halved (0.6/3.6 um), completion NOR2 pull-ups 1.2 um and le driver 5 um | 3.874 | 4.209, 3.539 | 3.79 missed |

Attempt 8 is `signoff sim signoff/girb.toml macro --corner tt --at temp=27 -j 1 --out build/lead/m11_tt`. A copy of
the control bench's deck at tt with one supply for each of the new blocks (attempt 7's cells) gave, for one read:
sense timer 0.159 pJ, replica column 0.074 pJ, completion gate 0.244 pJ, against 0.129 pJ for the completion gate
as it was in the control. The reads of the macro bench cost 0.20 to 0.26 pJ more than before the replica (4.21 to 4.27
against 4.01 pJ, the writes 3.54 against 3.55 pJ): the replica wordline and bitline swing in every read, rd_en and se run
90 um to the far end of the array, and the shorter pending lines (0.13 pJ a read) were spent again on wider
completion gates. access_energy stays under its 4 pJ row, and the 3.79 pJ of the periphery rework and the 3.6 pJ
aim are missed after attempts 6 to 8.
