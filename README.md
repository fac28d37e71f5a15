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
 | clocked NAND gates |          | by wl_en, drivers  |           |
 | se delay chain     |          +--------------------+           |
 +--+-------------+---+                                           |
    | a[1:0]      | pch_b se le wen d[3:0]                        |
    | rd_en wr_en |                                               |
 +--v-----------+ |          +------------------------------------v--+
 | column       | rsel_b, wsel | 16 x 16 bit cells, precharge and     |
 | decoder      |------------->| a 4:1 mux leg on every column        |
 +--------------+ |          +----------------+---------------------+
                  |                           | rbl rblb wbl wblb, per bit
                  |          +----------------v---------------------+
                  +--------->| 4 x (write driver, sense amplifier   |
                             |      with hold latch)                 |
                             +----------------+---------------------+
                                              v dout[3:0]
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
| vdd, vss | supply | 1.8 V nominal |

Inputs are sampled at the rising edge of clk with a setup of 2 ns and a hold of 0 ns. we, addr and din pass
through a latch, transparent only while clk is low and precharge is on, and a second stage that changes once a
cycle just after the rising edge. cs has the latch alone, because it gates the access at the edge itself.

## Results

Every figure below comes from the CI run of `.ci/run` on a fresh clone of commit 5eb351a with an empty HOME
(2026-12-25). The column, the slice, the write driver and the sense amplifier are drawn (see Layout), and every
bench that holds them simulates their Magic extraction. The control block and the decoders are not drawn and stay
schematic, so signoff reports these rows as met on the schematic. The bit cell rows use the schematic half cell, as
the specification asks.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Checkerboard and inverse at 50 MHz, typical (macro_typical) | at least 128 bits | 128 | tt | extracted slices and columns | met |
| Checkerboard and inverse at 50 MHz, every corner (macro_corners) | at least 128 bits | 128 | every corner | extracted slices and columns | met |
| Clock-to-data read access (read_access) | at most 6 ns | 3.44 ns | ss_cold at 85 C | extracted slices and columns | met |
| Read SNM (read_snm) | at least 150 mV | 237 mV | sf_hot | schematic bit cell | met |
| Read SNM, mean minus 3 sigma of 100 seeds (read_snm_mismatch) | at least 50 mV | 232 mV | tt | schematic bit cell | met |
| Write margin (write_margin) | at least 300 mV | 454 mV | fs_hot | schematic bit cell | met |
| Sense offset over split, sigma of 50 seeds (sense_margin) | at most 0.167 | 0.058 | ss_cold | extracted slice and sense amplifier | met |
| Array standby (standby) | at most 1000 nA | 107 nA | ff_hot | extracted slices and columns | met |
| Energy per access (access_energy) | at most 4 pJ | 3.93 pJ | tt | extracted slices and columns | met, 1.7 % margin |
| Drawn slice alone (slice_read_write) | at least 4 bits | 4 | every corner | extracted slice and columns | met |
| Drawn 16 by 16 array (array_read_write) | at least 8 bits | 8 | every corner | extracted array | met |
| Model access time against the slice (model_access) | at most 15 % | 0.18 % | tt | model against an extracted read | met |
| Own row: model read margin at se (model_read_margin) | at least 6 sigma | 27.5 sigma | tt | model | met |
| March C- bench, failed checks (bist_bench) | 0 | 0 of 37 cases | | logic (Icarus) | met |
| March C- reset test, unknown outputs (bist_reset) | 0 | 0 | | logic (Icarus) | met |
| March C- engine routed, violations (bist_route) | 0 | 0 | | stock OpenROAD flow, sky130hd | met |
| March C- slack with 5 % derate, slow and fast (bist_slack_slow, bist_slack_fast) | at least 0 ns | 0.81 and 0.26 ns | | routed engine | met |
| Stretch: read SNM, mean minus 3 sigma at sf_hot and fs_hot | at least 30 mV | 134 mV | sf_hot | schematic bit cell | met |
| Stretch: array standby (standby_low) | at most 300 nA | 107 nA | ff_hot | extracted slices and columns | met |

The project's own rows hold the cycle order and the checks of the pattern: every cell matches the pattern after
each idle cycle, after the first pass and at the end (0 cells wrong at every corner), dout never moves outside a
read, a cycle with cs low moves nothing, the input latches reopen 550 ps after the last wordline, wen and wsel
fall (ff_hot), precharge turns off 294 ps before any wordline rises (ff_hot), and one cell leaks 0.42 nA at
ff_hot against its 3.0 nA share of the standby budget.

| Corner | access_ns | energy_pj | split at se (mV) |
|---|---|---|---|
| tt | 2.33 | 3.93 | 764 |
| ss_cold | 3.44 | 3.03 | 522 |
| ss_cold at 85 C | 3.44 | 3.21 | 680 |
| ff_hot | 1.75 | 5.43 | 1011 |
| sf_hot | 2.97 | 3.15 | 682 |
| fs_hot | 2.93 | 3.38 | 777 |

The access energy holds, but with less margin than the 10 % aimed at: the flops of the control and its pch_b, se
and le drivers take most of it (runs/energy.md), and signoff/pending keeps this open. The macro, standby and
sense benches were also run at the crossings outside the five corners (runs/crossings.md).

signoff/pending lists what is still open, and CI prints it.

## Read-error model

girb/model.py predicts one read from block simulations at the corner that signoff gives it, and is the command
bench `model` of signoff/girb.toml. A read of the extracted slice with the control, the column decoder and one row
driver around it gives the wordline and se times from clk and the split at the sense-amplifier inputs against
time, so a change in the control reaches the model. The extracted sense amplifier, driven with known splits,
gives t_sense(split) and t_out, and a .noise run of it gives the input-referred noise. Two runs of the extracted
slice and columns with floating sense lines, the read column's other fifteen cells holding the opposite and then
the same value as the read cell, give the leakage droop of the line that should stay high.

| Quantity | Equation |
|---|---|
| Access | t_access = t_se + t_sense(split(t_se)) + t_out |
| Margin | m = (split(t_se) - droop(t_se)) / sqrt(sigma_offset^2 + sigma_noise^2) |
| Read-failure probability | P = Q(m), the Gaussian upper tail |

A command bench without samples gets the kit's models with mismatch switched off. The model therefore writes a
copy of $SIGNOFF_HEADER for each offset sample with `.param MC_MM_SWITCH=1` and `.option seed=N`, for the fixed
seeds 1001 to 1100, and searches the offset of the extracted sense amplifier by bisection. It stops with an error
if two seeds give the same offset, and tests/test_model.py checks that two seeds give two offsets. The noise is an
estimate, because ngspice has no periodic noise analysis: the .noise run holds the sense nodes at vdd with se
high, the state at the start of a decision, and integrates from 1/period to 1/(2 t_sense). Its deck runs without
the KLU solver, which breaks .noise.

The model also simulates one read of the extracted slice on transistors (clk to dout0 at 50 %) and prints its
error against it for model_access. Its own row model_read_margin holds m at 6 or more at tt, one failure in 1e9
reads, and catches the planted fault se_at_chain_input (se taken from the input of its delay chain), under which
the split at se is 1.4 mV. `make model` runs it at every corner into runs/model.md and plots
doc/plots/read_failure.png and doc/plots/split.png.

| Corner | Split at se (mV) | Offset sigma (mV) | Noise (mV) | Margin (sigma) | wl to se (ns) | wl to se for 1e-9 (ns) | Access, model (ns) | Access, read (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 806 | 29.3 | 0.83 | 27.5 | 0.64 | 0.105 | 1.845 | 1.848 |
| ss_cold | 547 | 31.0 | 0.66 | 17.7 | 0.90 | 0.182 | 2.676 | 2.682 |
| ff_hot | 1057 | 28.1 | 1.00 | 37.6 | 0.52 | 0.068 | 1.463 | 1.463 |
| sf_hot | 709 | 29.4 | 0.96 | 24.1 | 0.90 | 0.128 | 2.379 | 2.380 |
| fs_hot | 832 | 26.4 | 0.88 | 31.5 | 0.84 | 0.149 | 2.333 | 2.337 |

These figures are from `make model` (runs/model.md). The leakage droop is below 10 uV at every corner. The
model's read is a single read of a 1 on bit 0, with the other bits as one row of cells and estimated loads, and
is faster than the slowest of the macro bench's 32 reads (2.33 ns at tt).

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
primitives, girb/layout_column.py the bit cell and the column, girb/layout_periphery.py the write driver and the
sense amplifier, and girb/layout.py places them into the slice and the array.

| Cell | Size (um) | Contents |
|---|---|---|
| bit cell | 5.45 x 0.96 | two half cells, mirrored rows share the bitline, supply and tap contacts |
| column | 5.45 x 23.00 | 16 bit cells, precharge with its equaliser between the bitlines, read and write mux legs |
| write driver | 8.00 x 5.98 | data inverter, enable NAND2 gates, line drivers |
| sense amplifier | 8.00 x 16.70 | sense line precharge, reset, latch, input pair, tail, hold latch, dout buffer |
| slice | 9.47 x 46.03 | write driver, sense amplifier on it sharing vdd, one column above a 1 um channel |
| array | 88.57 x 51.56 | 16 columns with separate selects for each mux position, four write drivers and sense amplifiers |

The drawn bit cell covers 5.23 um2 against the 3.62 um2 of the rewritten area equations. It lies along the
wordline, with both inverters side by side and the bitlines on met2. Its width is the sum of the two cross-coupling
pad centres, 2.405 um from the substrate tap side (licon.2 to the neighbour's tap contact, difftap.3, the 0.58 um
pull-down, difftap.9 with diff/tap.8, the 0.42 um load and licon.9 with psdm.5a) and 3.045 um on the well side,
where licon.14 keeps the far pad from the well tap. Its height of 0.96 um is set both by the n diffusion (poly.5
from the edge tap, the pull-down gate, poly.7 to the diffusion step, the access gate and licon.11) and by the
cross pad (poly.2 on each side of a 0.27 um pad). The equations leave the taps out, while Magic's latch-up rules
refuse a bit cell without them.

The sense amplifier's input pair and nmos latch are one common-centroid diffusion of eight gates with shorted
dummies at its ends, and its pmos latch a common-centroid row of four fingers with dummies. rbl and rblb, and
sense and sense_b, run as mirror images, and se and pch_b cross both lines alike.

signoff/slice.toml passes Magic's DRC and the KLayout deck, netgen LVS (148 devices and 31 ports for the slice)
and extraction, slice_read_write at every corner, and the planted layout fault (the wbl pull-down of the write
driver drawn at its pull-up's width), which LVS catches. signoff/array.toml passes the same checks for the array
(1828 devices) and array_read_write at every corner.

![Column slice layout](doc/plots/slice.png)

## Run times

The CI run on commit 5eb351a took 24 min 42 s on 8 cores and 165 CPU minutes of user time. One macro bench run on
one thread with the extracted slices and columns took 14 min 20 s at tt and 14 min 25 s at ss_cold with ngspice's
default solver; with the KLU solver, which CI uses, the array bench took 1 min 16 s of CPU at tt against 3 min 26
s, with the same figures. One model run at tt takes about 90 s of one thread, and the stock flow on the March C-
engine about 80 s on two cores. `make model` took 3 min 32 s with three corners at a time.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45 and the sky130A PDK under
$PDK_ROOT. `signoff run signoff/girb.toml` runs every bench at the five corners, the mismatch samples and the
planted faults, and holds each figure to the specification's limits, which are locked in
signoff/girb.limits.toml. signoff/slice.toml and signoff/array.toml judge the drawn slice and array the same way
(their limits in signoff/slice.limits.toml and signoff/array.limits.toml), with DRC, LVS and extraction. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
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
