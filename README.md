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

Every figure below comes from the CI run of `.ci/run` on a fresh clone with an empty HOME (2026-12-25). The
column, the slice, the write driver and the sense amplifier are drawn (see Layout), and every bench that holds
them simulates their Magic extraction. The control block and the decoders are not drawn and stay schematic, so
signoff reports these rows as met on the schematic. The bit cell rows use the schematic half cell, as the
specification asks.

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
| Model access time against the slice (model_access) | at most 15 % | | | | not built |
| March C- engine rows (bist_*) | | | | | not built |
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

## Layout

`make gds` draws the core with klayout.db into build/gds, and `make layout` follows it with
`signoff run signoff/slice.toml`. girb/drawing.py holds the layers, the SKY130 logic rules and the drawing
primitives, girb/layout_column.py the bit cell and the column, girb/layout_periphery.py the write driver and the
sense amplifier, and girb/layout.py places them into the slice and the array.

| Cell | Size (um) | Contents |
|---|---|---|
| bit cell | 5.45 x 0.96 | two half cells, mirrored rows share the bitline, supply and tap contacts |
| column | 5.45 x 22.67 | 16 bit cells, precharge with its equaliser between the bitlines, read and write mux legs |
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

The CI run took 17 min 29 s on 8 cores and 131 CPU minutes. One macro bench run on one thread with the extracted
slices and columns took 14 min 20 s at tt and 14 min 25 s at ss_cold with ngspice's default solver; with the KLU
solver, which CI uses, the array bench took 1 min 16 s of CPU at tt against 3 min 26 s, with the same figures.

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
make check                    # the tests, then signoff run on each configuration in signoff/, side by side
```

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

- doc/design_review.rst: the faults found in the plan, their fixes and the runs that cover them.
- doc/design_notes.md: each design failure met, with its cause and fix.
- runs/: the results of long runs (sizing, the macro at each corner, the energy attempts).
