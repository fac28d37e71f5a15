# Girb

Girb is a 64-word by 4-bit synchronous 6T SRAM macro in SKY130 (nfet_01v8 and pfet_01v8), built as the packet
buffer of a low-power sub-GHz radio. It reads and writes at 50 MHz from one supply of 1.62 to 1.98 V over -40 to
85 C, and holds its data with under 1 uA of array standby at ff, 1.98 V and 85 C. It carries the organisation of a
published 2 Kb, 250 nm, 2.5 V SRAM (SRAM unit cell optimisation with 250 nm CMOS technology and 2 Kb SRAM design,
chapters 1 and 2) to 1.8 V. Its bit cell is sized by f(SNM), the least of the hold, read and write static noise
margins, traded against cell area.

Every circuit is hand-written SPICE under circuits/, one block a file. The regular levels (column, slice, array and
the macro) are typed by girb/netlist.py, and the macro, standby, sense, slice and array benches by
girb/stimulus.py. The column, the slice, the array and their periphery cells are drawn by girb/layout.py.

## Block diagram

```
 clk cs we addr[5:0] din[3:0]
        |
 +------v-------------+  wl_en   +--------------------+  wl[15:0]
 | control            |--------->| row decoder        |-----------+
 | input latches      |  a[5:2]  | predecoders gated  |           |
 | address replica    |          | by wl_en, drivers  |           |
 | precharge timer    |          +--------------------+           |
 +--+-------------+---+                                           |
    | a[1:0]      | pch_b wen d[3:0]                              |
    | rd_en wr_en |                                               |
 +--v-----------+ |          +------------------------------------v--+---------+
 | column       | rsel_b, wsel | 16 x 16 bit cells, precharge and     | replica |
 | decoder      |------------->| a 4:1 mux leg on every column        | column  |
 +--------------+ |          +----------------+---------------------+---------+
                  |                           | rbl rblb wbl wblb     ^      | replica_bl
                  |          +----------------v-----------------+     |      |
                  +--------->| 4 x (write driver, sense          |  +--+------v--+
                             |      amplifier with hold latch)  |<-| sense timer|<- rd_en
                             +---+--------------------------+---+  +------------+ se
                          pending|[3:0]   +------------+   ^ le
                                 +------->| completion |---+
                                          +------------+
                                             dout[3:0]
```
Bit b of every word lives in columns 4b to 4b+3, and addr[1:0] selects the column. The row is addr[5:2].

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | The rising edge starts an access. High phase: access. Low phase: precharge. |
| cs | in | Chip select, active high. When low the cycle does nothing and dout holds. |
| we | in | High for a write, low for a read |
| addr[5:0] | in | Row addr[5:2], mux position addr[1:0] |
| din[3:0] | in | Write data |
| dout[3:0] | out | Read data, held until the next read |
| vdd | supply | Periphery supply, 1.8 V nominal |
| vdd_array | supply | Supply of the 256 bit cells and the bitline precharge, 1.8 V nominal, kept apart from vdd so that array standby can be measured |
| vss | supply | Ground |

Inputs are sampled at the rising edge of clk with a setup of 2 ns and a hold of 0 ns, for clk edges of up to
400 ps (10 to 90 %). The hold is the one that the pin_hold bench shows: every pin crossing half 0 ns after clk
does so, with 40 ps input edges through 50 ohm and a 400 ps clk edge, in both directions and at every corner,
and at mean less 3 sigma of 50 mismatch seeds at ss_cold its least latch margin is 586 mV. we, addr and din pass
through a latch, transparent only while clk is low and precharge is on, and a second stage that changes once a
cycle just after the rising edge. cs has the latch alone, because it gates the access at the edge itself. The
latches are driven by the raw clk. Each pin reaches its pass gates through an always-on transmission gate
(0.42/0.3 um), whose delay outlasts the closing of the nmos side, so an input that changes at the clk edge is not
taken in.

A latched cs high starts the internal access clock, which clocks the second stages, the timer and precharge.
With cs low nothing but the input latches moves. The data flops' second stages are clocked in writes only, so
d[3:0] hold through reads. The wordline enable waits for precharge off and for a replica of the address path: a
copy of a flop's second stage that makes the slower falling edge in every access, into a wire as long as the
longest address route and copies of a0's decoder inputs. A timer of four starved stages from wl_en gives precharge
back and reopens the latches once the wordline has fallen.

se is timed by the cells. A replica column at the far end of the wordlines from the row drivers holds 16 cells
whose qb is tied to vdd in the drawing, so each holds 0 whatever its power-up state. The first three open on a
replica wordline that spans only them, driven from rd_en in reads only by a driver scaled to a real wordline's
delay, and discharge the replica bitline, which carries a column's precharge, mux leg and wire. One inverter on
the replica bitline drives se once it has fallen below its trip point, a little above half of vdd. The other 13
cells are tied off with their wordlines at vss. se falls when precharge restores the replica bitline after the
clk fall. Each sense amplifier reports its decision on pending (a NOR2 of its decision nodes), and the completion
gate beside the four amplifiers raises le only once all four bits have decided, so the hold latch never opens on
an undecided amplifier. le falls at the clk fall, before se resets the amplifiers.

## Results

Every figure of girb's rows below comes from `signoff run signoff/girb.toml` in the CI run of commit 780c72c
(2026-12-25, `.ci/run` on a fresh clone), and those of the slice and the array from `signoff run
signoff/slice.toml` and `signoff run signoff/array.toml` in the same run. The column, the replica column, the
slice, the write driver and the sense amplifier are drawn (see Layout), and every bench that holds them simulates
their Magic extraction. The control, the decoders, the sense timer and the completion gate are not drawn and stay
schematic, with estimated wire loads for the drawn macro, so signoff reports these rows as met on the schematic.
The bit cell rows use the schematic half cell, as the specification asks. The next commit splits
model_read_margin into its tt row and a row for the other four corners, with the same figures.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Checkerboard and inverse at 50 MHz, typical (macro_typical) | at least 128 bits | 128 | tt | extracted slices and columns | met |
| Checkerboard and inverse at 50 MHz, every corner (macro_corners) | at least 128 bits | 128 | every corner | extracted slices and columns | met |
| Clock-to-data read access (read_access) | at most 6 ns | 3.84 ns | ss_cold at -40 C | extracted slices and columns | met |
| Read SNM (read_snm) | at least 150 mV | 237 mV | sf_hot | schematic bit cell | met |
| Read SNM, mean minus 3 sigma of 100 seeds (read_snm_mismatch) | at least 50 mV | 232 mV | tt | schematic bit cell | met |
| Write margin (write_margin) | at least 300 mV | 454 mV | fs_hot | schematic bit cell | met |
| Sense offset over split, sigma of 50 seeds (sense_margin) | at most 0.167 | 0.120 | fs_hot | extracted slice and sense amplifier | met |
| Array standby, vdd_array pin (standby) | at most 1000 nA | 114 nA | ff_hot | extracted slices and columns | met |
| Energy per access (access_energy) | at most 4 pJ | 3.87 pJ | tt | extracted slices and columns | met, 3 % margin |
| Drawn slice alone (slice_read_write) | at least 4 bits | 4 | every corner | extracted slice and columns | met |
| Drawn 16 by 16 array (array_read_write) | at least 8 bits | 8 | every corner | extracted array | met |
| Model access time against the slice (model_access) | at most 15 % | 1.66 % | tt | model against extracted reads of both polarities | met |
| March C- bench, failed checks (bist_bench) | 0 | 0 of 37 cases | | logic (Icarus) | met |
| March C- reset test, unknown outputs (bist_reset) | 0 | 0 | | logic (Icarus) | met |
| March C- engine routed, violations (bist_route) | 0 | 0 | | stock OpenROAD flow, sky130hd | met |
| March C- slack with 5 % derate, slow and fast (bist_slack_slow, bist_slack_fast) | at least 0 ns | 0.81 and 0.26 ns | | routed engine | met |
| Stretch: read SNM, mean minus 3 sigma at sf_hot and fs_hot | at least 30 mV | 134 mV | sf_hot | schematic bit cell | met |
| Stretch: array standby (standby_low) | at most 300 nA | 114 nA | ff_hot | extracted slices and columns | met |

The project's own rows hold the timing of the periphery, its power and the checks of the pattern.

| Own row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Read access, typical (access_typical) | at most 2.5 ns | 2.42 ns | tt | extracted slices and columns |
| Read access, every corner (access_slow) | at most 4.0 ns | 3.84 ns | ss_cold | extracted slices and columns |
| Model read margin at se, the lesser polarity (model_read_margin) | at least 6 sigma | 9.71 sigma | fs_hot (13.3 at tt) | model |
| Every latched input as presented before the edge, pins moving at a hold of 0 ns (pin_hold) | 1 | 1 | every corner | schematic control |
| Least latch margin in that closing, mean less 3 sigma of 50 seeds (pin_hold_mismatch) | at least 162 mV | 569 mV | ss_cold | schematic control |
| Address, data and we lines settled before wl_en, with the drawn macro's wire estimates (input_lead) | at least 100 ps | 196 ps | ff_hot | schematic control and decoders |
| The same lead, mean less 3 sigma of 50 seeds (input_lead_mismatch) | at least 100 ps | 155 ps | ff_hot | schematic control and decoders |
| Highest wordline outside its own access (wrong_row) | at most 162 mV | 0.56 mV | ff_hot | schematic control and decoders |
| Each access fires its own row, select and strobes only (select_ok) | 1 | 1 | every corner | schematic control and decoders |
| le after the last bit's decision, one or zero at 90 % to le at 10 % (le_after_decision) | at least 50 ps | 55 ps | ff_hot | extracted slices and columns |
| Whole macro in standby, every supply (macro_standby) | at most 1000 nA | 264 nA, see below | ff_hot | extracted slices and columns |
| Energy of a cycle with cs low (idle_energy) | at most 0.3 pJ | 0.252 pJ | tt | extracted slices and columns |
| Input latches reopen after the last wordline, wen and wsel (reopen_margin) | at least 100 ps | 491 ps | ff_hot | schematic control and decoders |
| Precharge off before any wordline (precharge_lead) | at least 100 ps | 555 ps | ff_hot | schematic control and decoders |
| One cell's leakage (cell_leakage) | at most 3.0 nA | 0.42 nA | ff_hot | schematic bit cell |

Every cell matches the pattern after each idle cycle, after the first pass and at the end (cells_kept, 0 cells
wrong at every corner), dout never moves outside a read (idle_dout_held), a cycle with cs low moves nothing
(idle_quiet), every latched input equals the value presented 0.15 ns before (input_hold), and one column writes
and reads both values (column_read_write). The standby bench of that run gave 450 nA for the whole macro at
ff_hot and -284 nA at tt, because the last time step of its transient, at the end of the averaging window, gave a
spike of -1.5 uA. The bench now runs 1 ns past its window, and the run of
`signoff sim signoff/girb.toml standby --corner tt,ff_hot -j 2` on the next commit gives the figures below.

In standby the array draws 114 nA from vdd_array and the periphery 150 nA from vdd at ff_hot (264 nA in all),
and 3.6 and 10.9 nA at tt (14.5 nA in all).

| Corner | access_ns | energy_pj | idle cycle (pJ) | split at se (mV) | le after the decision (ps) | decision to le (ns) |
|---|---|---|---|---|---|---|
| tt | 2.42 | 3.87 | 0.252 | 327 | 76 | 0.333 |
| ss_cold | 3.84 | 3.04 | 0.191 | 296 | 145 | 0.547 |
| ss_cold at 85 C | 3.60 | 3.17 | 0.208 | 267 | 123 | 0.471 |
| ff_hot | 1.78 | 5.01 | 0.374 | 327 | 55 | 0.227 |
| sf_hot | 3.03 | 3.10 | 0.207 | 314 | 96 | 0.409 |
| fs_hot | 3.01 | 3.29 | 0.229 | 243 | 107 | 0.395 |

The macro bench's split is the least of its 32 reads at the sense lines at the se edge. The sense bench gives, over
50 mismatch seeds, a mean split of 375 mV (sigma 29.5 mV, least 314 mV) with se 2.41 ns after clk (sigma 39 ps)
at ss_cold, and 351 mV (sigma 44 mV, least 276 mV) with se at 1.84 ns (sigma 29 ps) at fs_hot, where the split
is least because the replica bitline is pulled by nmos alone while the read reaches the sense lines through the
pmos read leg. The sense bench takes each seed's offset as the model does, about the common mode of that seed's
own read at the se edge, and sense_margin divides the offset by the split of the same read, which is larger than
the macro bench's least split. The read is split into stages below by the model's transistor read of a 1 (ns from
clk at half).

| Stage | tt | ss_cold |
|---|---|---|
| wl_en | 0.97 | 1.56 |
| wordline at half | 1.26 | 1.98 |
| se | 1.48 | 2.36 |
| decision (one at half) | 1.72 | 2.73 |
| le | 1.99 | 3.17 |
| dout0 (read of 1, read of 0) | 2.25, 2.29 | 3.54, 3.64 |

The read access fell from 3.07 to 2.42 ns at tt and from 4.86 to 3.84 ns at ss_cold. The access energy rose from
3.79 to 3.87 pJ, because the replica wordline and bitline swing in every read and rd_en and se run to the far end
of the array (runs/energy.md), and the decision-to-le path is 0.333 ns at tt against the 0.30 ns aimed at.
signoff/pending keeps both open. The macro bench's own time points make le_after_decision read low and the
decision-to-le path long (design notes). The macro, standby and sense benches were run at the crossings outside
the five corners on the periphery before the rework of the read (runs/crossings.md), and have not been run there
again.

signoff/pending lists what is still open, and CI prints it.

## Read-error model

girb/model.py predicts a read of each polarity from block simulations at the corner that signoff gives it, and is
the command bench `model` of signoff/girb.toml. Two reads of the extracted slice with the control, the column
decoder and one row driver around it, one of a 1 and one of a 0 on every bit, give the wordline and se times
from clk and the split at the sense-amplifier inputs against time, so a change in the control reaches the model.
The extracted sense amplifier, driven with known splits of either sign, gives t_sense(split) and t_out for each
polarity, and a .noise run of it gives the input-referred noise. Two runs of the extracted slice and columns with
floating sense lines, the read column's other fifteen cells holding 0 in one and 1 in the other, give the leakage
droop of the line that should stay high.

| Quantity | Equation |
|---|---|
| Access of a 1 or a 0 | t_access = t_se + t_sense(split(t_se)) + t_out, each from its own read |
| Margin, read of a 1 | m1 = (split(t_se) - droop(t_se) - mu_offset) / sqrt(sigma_offset^2 + sigma_noise^2) |
| Margin, read of a 0 | m0 = (split(t_se) - droop(t_se) + mu_offset) / sqrt(sigma_offset^2 + sigma_noise^2) |
| Read-failure probability | P = Q(min(m1, m0)), the Gaussian upper tail |

The offset is the input difference rbl - rblb above which the amplifier decides 1, and its mean mu_offset is
taken with its sign, so a positive mean counts against the read of a 1 and for the read of a 0. The search moves
rbl and rblb apart symmetrically, each through 50 ohm, about their common mode at the se edge of the model's two
reads (the mean of the two), rather than holding one line at vdd, which gives a larger sigma. margin_sigma is the
lesser of m1 and m0.

A command bench without samples gets the kit's models with mismatch switched off. The model therefore writes a
copy of $SIGNOFF_HEADER for each offset sample with `.param MC_MM_SWITCH=1` and `.option seed=N`, for the fixed
seeds 1001 to 1100, and searches the offset of the extracted sense amplifier by bisection. It stops with an error
if two seeds give the same offset, and tests/test_model.py checks that two seeds give two offsets. The noise is an
estimate, because ngspice has no periodic noise analysis: the .noise run holds the sense nodes at vdd with se
high, the state at the start of a decision, and integrates from 1/period to 1/(2 t_sense). Its deck runs without
the KLU solver, which breaks .noise.

The model compares each polarity's access with its own transistor read of the extracted slice (clk to dout0 at
50 %), and model_access holds the worse of the two errors. Its own rows model_read_margin (tt) and
model_read_margin_corners (the other four corners) hold the lesser margin at 6 or more, one failure in 1e9 reads.
The planted fault se_from_replica_wordline wires the se gate to the replica wordline driver's input, so se rises
with the replica wordline, and model_read_margin gives 2.85 sigma at tt under it (`signoff sim` of the model on a
patched copy). `make model` runs the model at every corner into runs/model.md and plots
doc/plots/read_failure.png and doc/plots/split.png.

| Corner | Split at se (mV) | Offset mean (mV) | Offset sigma (mV) | Noise (mV) | Margin, 1 and 0 (sigma) | wl to se (ns) | wl to se for 1e-9 (ns) | Access of 1, model and read (ns) | Access of 0, model and read (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 435 | 2.6 | 32.9 | 1.10 | 14.5, 13.3 | 0.22 | 0.114 | 2.291, 2.254 | 2.312, 2.286 |
| ss_cold | 405 | 7.9 | 30.3 | 0.74 | 13.2, 13.6 | 0.38 | 0.180 | 3.608, 3.542 | 3.695, 3.643 |
| ff_hot | 481 | 19.9 | 30.3 | 1.42 | 15.4, 16.5 | 0.15 | 0.078 | 1.700, 1.677 | 1.706, 1.696 |
| sf_hot | 409 | -2.5 | 32.1 | 1.19 | 13.0, 12.6 | 0.25 | 0.135 | 2.856, 2.810 | 2.873, 2.842 |
| fs_hot | 356 | 18.7 | 34.7 | 1.26 | 9.7, 10.8 | 0.25 | 0.180 | 2.890, 2.839 | 2.893, 2.849 |

These figures are from the model bench of the CI run of 780c72c (runs/model.md, written from that run's model
folder by `python3 -m girb.model --plot`), and the split is the lesser of the two reads. The model's reads carry
the other bits as one row of cells and estimated loads, so their split is larger than the macro bench's least. The
offset sigma is 30 to 35 mV, against 25 to 29 mV with the starved timer, because an earlier se meets the sense
lines at a higher common mode. The leakage droop is below 10 uV at every corner.

## Self-test engine

rtl/march_bist.sv is a March C- engine in synthesisable SystemVerilog that drives the macro's cs, we, addr and
din and compares dout. It runs the elements w0 up, r0 w1 up, r1 w0 up, r0 w1 down, r1 w0 down and r0 over the
64 words, once with the background 0000 and once with 0101. Every flop works on the falling edge of clk, so the
macro samples the engine's outputs half a cycle after they change and dout is compared at the next falling
edge, 10 ns after the macro's rising edge.

| Port | Direction | Function |
|---|---|---|
| clk | in | The macro's clock |
| rst_n | in | Asynchronous reset, active low |
| start | in | Starts a test, registered on entry |
| busy | out | High while the test runs |
| done | out | The test has ended |
| fail | out | A compare has failed |
| fail_element[2:0], fail_addr[5:0], fail_background | out | Element, word and background of the first failure |
| cs, we, addr[5:0], din[3:0] | out | To the macro |
| dout[3:0] | in | From the macro |

tb/march_bist_tb.sv runs the engine against tb/macro_model.sv, a model of the macro with injectable faults:
stuck-at cells, transition faults, idempotent coupling faults for both aggressor transitions and both forced
values with the aggressor above and below the victim, inversion coupling, a decoder that ignores one address bit
and two bridged bits of a word. It checks each fault's first detection against a behavioural reference of the
algorithm. tb/march_bist_reset_tb.sv counts outputs that are unknown while reset is held and after it is
released. `make bist` runs both in Icarus. `make flow` takes the engine through the stock OpenROAD flow on
sky130hd (flow/config.mk) and times the routed design with one Liberty corner loaded at a time
(ss_n40C_1v60 and ff_n40C_1v95) and a derate of 0.95 early and 1.05 late. The engine is 250 cells with 49 flops.
The planted fault march_down_counts_up makes the down elements count up, which misses exactly the eight
idempotent coupling cases that need a descending element, and bist_bench catches it.

![Routed March C- engine](doc/plots/bist_layout.png)

## Layout

`make gds` draws the core with klayout.db into build/gds, and `make layout` follows it with
`signoff run signoff/slice.toml`. girb/drawing.py holds the layers, the SKY130 logic rules and the drawing
primitives, girb/layout_column.py the bit cell, the column and the replica column, girb/layout_periphery.py the write driver and the
sense amplifier, and girb/layout.py places them into the slice and the array.

| Cell | Size (um) | Contents |
|---|---|---|
| bit cell | 5.45 x 0.96 | two half cells, mirrored rows share the bitline, supply and tap contacts |
| column | 5.70 x 23.00 | 16 bit cells on a 5.45 um pitch, precharge with its equaliser between the bitlines, read and write mux legs; the psdm of the edge taps reaches 0.125 um past both sides |
| write driver | 8.86 x 6.30 | data inverter, enable NAND2 gates, line drivers |
| sense amplifier | 8.86 x 17.15 | sense line precharge, reset, latch, input pair, tail, completion NOR2, hold latch, dout buffer |
| slice | 10.33 x 46.80 | write driver, sense amplifier on it sharing vdd, one column above a 1 um channel |
| replica column | 5.70 x 23.00 | the column with every qb tied to vdd by an li strap, wordline bands cut 0.14 um short of both edges, three rows on a met2 replica wordline strap and the others on vss, mux leg tied off |
| array | 94.02 x 52.33 | 16 columns with separate selects for each mux position, the replica column beyond column 15, four write drivers and sense amplifiers |

The drawn bit cell covers 5.23 um2 against the 3.62 um2 of the rewritten area equations. It lies along the
wordline, with both inverters side by side and the bitlines on met2. Its width is the sum of the two cross-coupling
pad centres, 2.405 um from the substrate tap side (licon.2 to the neighbour's tap contact, difftap.3, the 0.58 um
pull-down, difftap.9 with diff/tap.8, the 0.42 um load and licon.9 with psdm.5a) and 3.045 um on the well side,
where licon.14 keeps the far pad from the well tap. Its height of 0.96 um is set both by the n diffusion (poly.5
from the edge tap, the pull-down gate, poly.7 to the diffusion step, the access gate and licon.11) and by the
cross pad (poly.2 on each side of a 0.27 um pad). The equations leave the taps out, while Magic's latch-up rules
refuse a bit cell without them.

The sense amplifier's input pair and nmos latch are one common-centroid diffusion of eight gates with shorted
dummies at its ends, and its pmos latch a common-centroid row of four fingers with dummies. se and pch_b cross
both sense lines alike. The two halves are not yet mirror images. In the extraction of the drawn sense amplifier
(`signoff extract signoff/slice.toml sense_amp`) foot carries 1.24 fF of coupling and foot_b 0.77 fF, foot
couples 0.55 fF to sense against 0.07 fF from foot_b to sense_b, and rbl couples 0.44 fF to sense against
0.61 fF from rblb to sense_b. In the extracted array (`signoff extract signoff/array.toml array`) rbl carries
13.2 fF and rblb 11.2 fF in every bit, because the buses run in the order wbl, wblb, rbl, rblb and rbl couples
1.62 fF to wbl. The completion gate takes its inputs from one and zero alike.

signoff/slice.toml passes Magic's DRC and the KLayout deck, netgen LVS (152 devices and 32 ports for the slice) and
extraction, slice_read_write at every corner, and the planted layout fault (the wbl pull-down of the write driver
drawn at its pull-up's width), which LVS catches. The kit's KLayout deck that signoff runs (sky130A_mr.drc) has no
rule for the implant's enclosure of diffusion and tap, so tests/test_layout.py checks the 0.125 um of nsd.5a,
nsd.5b, psd.5a and psd.5b, butting edges aside, in every drawn cell. slice.toml also plants the psdm of the bit
cell's edge tap cut off at the cell edge, which that test catches. signoff/array.toml passes the same checks for
the array (1947 devices and 45 ports) and array_read_write at every corner, and LVS of the replica column (103
devices and 5 ports) sees the ties of its cells. In the extraction of the array the replica bitline carries 7.00 fF
of wiring against 6.69 fF for a real bitline, and the replica wordline 8.05 fF, most of it from its strap beside
the vdd rail through the column periphery.

The decision inverters' pmos is 1.1 um wide (0.5 um before) for a sharper edge into the completion NOR2 and the
hold latch, drawn over the vdd track with a source contact of its own. The cell's size is unchanged.

![Column slice layout](doc/plots/slice.png)

## Run times

The CI run of 780c72c (`.ci/run` on a fresh clone, 8 cores, girb on 7 of them) took 39 min. Its girb
configuration spent 1600 s on the rows and 680 s on the planted faults, 9 min of which went to the replica fault,
which then reran the model at all five corners one after the other. model_read_margin is therefore held at tt in
a row of its own, which the fault reruns alone, and `make signoff` gives girb all 8 cores. The CI run of 3047532
then took 28 min 30 s, 1524 s on girb's rows and 180 s on its faults, with the same verdicts. One macro bench run at
tt on one thread with the extracted slices, columns and replica column and the KLU solver takes about 9 min
(`signoff sim signoff/girb.toml macro --corner tt --at temp=27 -j 1`, run by hand while designing), against
7 min 32 s before the replica. The 50 samples of pin_hold_mismatch take about 14 CPU minutes, those of
input_lead_mismatch about 5.6, and one model corner about 2 minutes. The stock flow on the March C- engine takes
about 80 s on two cores.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45 and the sky130A PDK under
$PDK_ROOT. `signoff run signoff/girb.toml` runs every bench at the five corners, the mismatch samples and the
planted faults, and holds each figure to the specification's limits, which are locked in
signoff/girb.limits.toml. signoff/slice.toml and signoff/array.toml judge the drawn slice and array the same way
(their limits in signoff/slice.limits.toml and signoff/array.limits.toml), with DRC, LVS and extraction. signoff/macro.limits.toml,
locked ahead of the drawn macro, is copied with the rest of the lock and is included by no configuration until
the macro is drawn. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which also lists the parts of the specification that are not
built yet.

## Commands

On a fresh machine, with ngspice, signoff and the PDK in place:

```
python3 -m pip install numpy scipy matplotlib pytest klayout
make macro PATTERN=checker    # the macro bench at every corner, recorded in runs/macro.log and runs/macro_table.md
make gds                      # draws the core into build/gds
make layout                   # make gds, then signoff run signoff/slice.toml
make model                    # the read-error model at every corner, recorded in runs/model.md, plots in doc/plots
make bist                     # the March C- bench and reset test in Icarus
make flow                     # the March C- engine through the stock OpenROAD flow
make check                    # the tests, then signoff run on each configuration in signoff/, side by side
make datasheet                # doc/datasheet.md from the last signoff run and runs/model.md
```

`make butterfly` redraws doc/plots/butterfly.png from snm runs at sf_hot and fs_hot.

`make sizing` reruns the f(SNM) sizing (about 8 minutes on two cores) and rewrites runs/sizing.csv and
doc/plots/sizing.png. `make netlists` types the generated levels and benches again. `make test` runs the pytest
tests alone.

## Cell sizing by f(SNM)

make sizing bounds the lengths with a one-cell leakage bench at ff, 1.98 V and 85 C, finds where each margin of a
reference cell is worst on a grid of five processes, three supplies and three temperatures, and sweeps 2197
combinations of pull-down, load and access width at those three points. The chosen cell is the smallest whose
f(SNM) keeps its read margin 3 sigma of mismatch above 150 mV.

| Device | W/L (um) |
|---|---|
| pull-down | 0.58/0.15 |
| load | 0.42/0.19 |
| access | 0.42/0.15 |

Its f(SNM) is 237 mV and its area 3.62 um2 by the rewritten area equations, where the contact width (licon.1)
dominates. runs/sizing.log and runs/sizing.csv hold the run, and doc/plots/sizing.png plots f(SNM) against area.

![f(SNM) against cell area](doc/plots/sizing.png)

## Documents

- doc/datasheet.md: the reference manual of the macro, generated by girb/datasheet.py.
- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.md: each design failure met, with its cause and fix.
- runs/: the results of long runs (sizing, the macro at each corner, the energy attempts).
