# Girb

Girb is a 64-word by 4-bit synchronous 6T SRAM macro in SKY130 (nfet_01v8 and pfet_01v8), built as the packet
buffer of a low-power sub-GHz radio. It reads and writes at 50 MHz from one supply of 1.62 to 1.98 V over -40 to
85 C, and holds its data with under 1 uA of array standby at ff, 1.98 V and 85 C. It carries the organisation of a
published 2 Kb, 250 nm, 2.5 V SRAM (SRAM unit cell optimisation with 250 nm CMOS technology and 2 Kb SRAM design,
chapters 1 and 2) to 1.8 V. Its bit cell is sized by f(SNM), the least of the hold, read and write static noise
margins, traded against cell area.

Every circuit is hand-written SPICE under circuits/, one block a file. The regular levels (column, slice and the
macro) are typed by girb/netlist.py, and the macro, standby and sense benches by girb/stimulus.py.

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

Inputs are sampled at the rising edge of clk with a setup of 2 ns and a hold of 0 ns. The input latches are
transparent only while clk is low and precharge is on.

## Results

Every figure below comes from the CI run of `signoff run signoff/girb.toml` on a fresh clone (2026-12-24), on
the schematic with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an
extraction, and the rows that the specification holds on the extracted slice are met on the schematic only.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Checkerboard and inverse at 50 MHz, typical (macro_typical) | at least 128 bits | 128 | tt | met, schematic |
| Checkerboard and inverse at 50 MHz, every corner (macro_corners) | at least 128 bits | 128 | every corner | met, schematic |
| Clock-to-data read access (read_access) | at most 6 ns | 2.97 ns | ss_cold | met, schematic |
| Read SNM (read_snm) | at least 150 mV | 237 mV | sf_hot | met, schematic |
| Read SNM, mean minus 3 sigma of 100 seeds (read_snm_mismatch) | at least 50 mV | 232 mV | tt | met, schematic |
| Write margin (write_margin) | at least 300 mV | 454 mV | fs_hot | met, schematic |
| Sense offset over split, sigma of 50 seeds (sense_margin) | at most 0.167 | 0.029 | ss_cold | met, schematic |
| Array standby (standby) | at most 1000 nA | 108 nA | ff_hot | met, schematic |
| Energy per access (access_energy) | at most 4 pJ | 3.85 pJ | tt | met, schematic |
| Model access time against the slice (model_access) | at most 15 % | | | not built |
| March C- engine rows (bist_*) | | | | not built |
| Stretch: read SNM, mean minus 3 sigma at fs_hot | at least 30 mV | 270 mV | fs_hot | met, schematic |
| Stretch: array standby (standby_low) | at most 300 nA | 108 nA | ff_hot | met, schematic |

The project's own rows hold the cycle order and the checks of the pattern: every cell matches the pattern after
each idle cycle, after the first pass and at the end (0 cells wrong at every corner), dout never moves outside a
read, a cycle with cs low moves nothing, the input latches reopen 601 ps after the last wordline, wen and wsel
fall (ff_hot), precharge turns off 285 ps before any wordline rises (ff_hot), and one cell leaks 0.42 nA at
ff_hot against its 3.0 nA share of the standby budget.

| Corner | access_ns | energy_pj | split at se (mV) |
|---|---|---|---|
| tt | 2.10 | 3.85 | 929 |
| ss_cold | 2.97 | 2.99 | 636 |
| ff_hot | 1.61 | 5.44 | 1216 |
| sf_hot | 2.73 | 3.10 | 818 |
| fs_hot | 2.59 | 3.36 | 951 |

signoff/pending lists what is still open, and CI prints it.

## Run times

The whole CI run took 12 min 49 s on 8 cores and 89 CPU minutes. One macro bench run on one thread took 9 min 30 s
at tt and 11 min 13 s at ss_cold (runs/macro.md), against the plan's 15 minutes a run.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, with ngspice 45 and the sky130A PDK under
$PDK_ROOT. `signoff run signoff/girb.toml` runs every bench at the five corners, the mismatch samples and the
planted faults, and holds each figure to the specification's limits, which are locked in
signoff/girb.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which also lists the parts of the specification that are not
built yet.

## Commands

On a fresh machine, with ngspice, signoff and the PDK in place:

```
python3 -m pip install numpy scipy matplotlib pytest
make macro PATTERN=checker    # the macro bench at every corner, recorded in runs/macro.log and runs/macro_table.md
make check                    # the tests, then signoff run on each configuration in signoff/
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
