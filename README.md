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

RESULTS_TABLE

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
make macro PATTERN=checker    # the macro bench at every corner, recorded in runs/macro.log and runs/macro.md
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
