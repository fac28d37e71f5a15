"""Types the regular levels of Girb: column, slice and the macro top."""

import argparse
from pathlib import Path

ROWS = 16
BITS = 4
MUX = 4

GENERATED = "* typed by girb/netlist.py (python3 -m girb.netlist); do not edit by hand\n"


def wordlines():
    return " ".join(f"wl{row}" for row in range(ROWS))


def pending():
    return " ".join(f"pending{bit}" for bit in range(BITS))


# estimated wire loads of the columns that stay schematic (the bits of the sense bench that only load the
# read row): a cell height of bitline and half a cell width of wordline for each half cell, and the
# bitline's run through the precharge and mux leg
BITLINE_CELL_FF = 0.3
BITLINE_PERIPHERY_FF = 2.0
WORDLINE_HALF_CELL_FF = 0.25
# a quarter of 15 um of sense line and of write line, at 0.2 fF/um, for each mux leg
LEG_LINE_FF = 0.75


def column():
    lines = [GENERATED, f".subckt column bl blb {wordlines()} pch_b rsel_b wsel rbl rblb wbl wblb vdd vss"]
    for row in range(ROWS):
        lines.append(f"xa{row} bl wl{row} qb{row} q{row} vdd vss halfcell")
        lines.append(f"xb{row} blb wl{row} q{row} qb{row} vdd vss halfcell")
    lines.append("xpre bl blb pch_b vdd precharge")
    lines.append("xmux bl blb rbl rblb wbl wblb rsel_b wsel vdd vss colmux")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# cells of the replica column that discharge its bitline; the rest are tied off with their wordlines at vss.
# three give a split of 308 mV at se at fs_hot, the least of the five corners, where four gave 272 mV and a
# model margin of 6.2 sigma, because the offset sigma grows to 38 to 41 mV at the high common mode of an early se
REPLICA_CELLS = 3


def replica_column():
    """The column with every cell's qb tied to vdd, so that q holds 0 whatever the power-up state. Rows 0 to
    REPLICA_CELLS - 1 open on replica_wl and pull replica_bl low; the mux leg stays off and only loads it."""
    lines = [GENERATED, ".subckt replica_column replica_bl replica_wl pch_b vdd vss"]
    for row in range(ROWS):
        wordline = "replica_wl" if row < REPLICA_CELLS else "vss"
        lines.append(f"xa{row} replica_bl {wordline} vdd q{row} vdd vss halfcell")
        lines.append(f"xb{row} blb {wordline} q{row} vdd vdd vss halfcell")
    lines.append("xpre replica_bl blb pch_b vdd precharge")
    lines.append("xmux replica_bl blb rbl rblb wbl wblb vdd vss vdd vss colmux")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def slice_():
    lines = [
        GENERATED,
        f".subckt slice {wordlines()} pch_b rsel_b wsel din wen se le dout pending rbl rblb wbl wblb vdd_array vdd vss",
        f"xcol bl blb {wordlines()} pch_b rsel_b wsel rbl rblb wbl wblb vdd_array vss column",
        "xwd din wen wbl wblb vdd vss write_driver",
        "xsa rbl rblb pch_b se le dout pending vdd vss sense_amp",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def column_line(bit, position):
    index = bit * MUX + position
    return (
        f"xcol{index} bl{index} blb{index} {wordlines()} pch_b rsel_b{position} wsel{position} "
        f"rbl{bit} rblb{bit} wbl{bit} wblb{bit} vdd_array vss column"
    )


def row_cell_nodes(row, column_index):
    """Storage nodes of a bit cell that bit_row_lines places as two half cells."""
    return f"q_r{row}_c{column_index}", f"qb_r{row}_c{column_index}"


def array():
    rsel = " ".join(f"rsel_b{m}" for m in range(MUX))
    wsel = " ".join(f"wsel{m}" for m in range(MUX))
    data_in = " ".join(f"din{b}" for b in range(BITS))
    data_out = " ".join(f"dout{b}" for b in range(BITS))
    lines = [GENERATED, f".subckt array {wordlines()} pch_b {rsel} {wsel} {data_in} wen se le {data_out} {pending()} "
                        "replica_bl replica_wl vdd_array vdd vss"]
    for bit in range(BITS):
        lines += [
            f"xwd{bit} din{bit} wen wbl{bit} wblb{bit} vdd vss write_driver",
            f"xsa{bit} rbl{bit} rblb{bit} pch_b se le dout{bit} pending{bit} vdd vss sense_amp",
        ]
        lines += [column_line(bit, position) for position in range(MUX)]
    lines.append("xreplica replica_bl replica_wl pch_b vdd_array vss replica_column")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# signoff maps schematic probe names onto an extraction only where the drawn cell is instantiated by the
# bench itself, so nodes inside a slice of the macro are named as in the slice's flat extraction (x1/n
# as x1_n), and benches that use these names run on the extracted slice only
def cell_nodes(row, column_index):
    """Storage nodes (q, qb) of a bit cell inside girb_core, for probes and presets. The first column
    of each bit is the one inside its slice."""
    bit, position = divmod(column_index, MUX)
    if position == 0:
        return f"xslice{bit}.xcol_q{row}", f"xslice{bit}.xcol_qb{row}"
    return f"xcol{column_index}.q{row}", f"xcol{column_index}.qb{row}"


def hold_nodes(bit):
    """The sense amplifier's hold latch of one bit, inside girb_core."""
    return f"xslice{bit}.xsa_hold", f"xslice{bit}.xsa_hold_b"


def decision_nodes(bit):
    """The sense amplifier's decision nodes (one, zero) of one bit, inside girb_core."""
    return f"xslice{bit}.xsa_one", f"xslice{bit}.xsa_zero"


def periphery_lines():
    address = " ".join(f"addr{i}" for i in range(6))
    data_in = " ".join(f"din{i}" for i in range(BITS))
    latched = " ".join(f"a{i}" for i in range(6))
    latched_b = " ".join(f"a{i}_b" for i in range(6))
    data = " ".join(f"d{i}" for i in range(BITS))
    rsel = " ".join(f"rsel_b{m}" for m in range(MUX))
    wsel = " ".join(f"wsel{m}" for m in range(MUX))
    return [
        f"xctl clk cs we {address} {data_in} {latched} {latched_b} {data} pch_b wl_en rd_en wr_en wen vdd vss control",
        f"xrow a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en {wordlines()} vdd vss row_decoder",
        f"xcdec a0 a1 a0_b a1_b rd_en wr_en {rsel} {wsel} vdd vss column_decoder",
        "xreplica replica_bl replica_wl pch_b vdd_array vss replica_column",
        "xtimer rd_en replica_bl replica_wl se vdd vss sense_timer",
        f"xdone clk {pending()} le vdd vss completion",
    ]


def bit_lines(bit):
    """The slice of one bit, with its other three columns on its sense and write lines."""
    lines = [
        f"xslice{bit} {wordlines()} pch_b rsel_b0 wsel0 d{bit} wen se le dout{bit} pending{bit} "
        f"rbl{bit} rblb{bit} wbl{bit} wblb{bit} vdd_array vdd vss slice",
    ]
    # the slice holds its own leg's run of these lines
    for line in ("rbl", "rblb", "wbl", "wblb"):
        lines.append(f"c{line}{bit} {line}{bit} vss {(MUX - 1) * LEG_LINE_FF:g}f")
    lines += [column_line(bit, position) for position in range(1, MUX)]
    return lines


def bit_row_lines(bit, row):
    """One bit as leaves, with the cells of one row only and estimated wire loads: a load on the
    wordline and selects where the whole array would cost too much time."""
    lines = [
        f"xwd{bit} d{bit} wen wbl{bit} wblb{bit} vdd vss write_driver",
        f"xsa{bit} rbl{bit} rblb{bit} pch_b se le dout{bit} pending{bit} vdd vss sense_amp",
    ]
    for line in ("rbl", "rblb", "wbl", "wblb"):
        lines.append(f"c{line}{bit} {line}{bit} vss {MUX * LEG_LINE_FF:g}f")
    for position in range(MUX):
        column = bit * MUX + position
        q, qb = row_cell_nodes(row, column)
        bitline_ff = ROWS * BITLINE_CELL_FF + BITLINE_PERIPHERY_FF
        lines += [
            f"xpre{column} bl{column} blb{column} pch_b vdd_array precharge",
            f"xmux{column} bl{column} blb{column} rbl{bit} rblb{bit} wbl{bit} wblb{bit} "
            f"rsel_b{position} wsel{position} vdd_array vss colmux",
            f"cbl{column} bl{column} vss {bitline_ff:g}f",
            f"cblb{column} blb{column} vss {bitline_ff:g}f",
            f"xa_r{row}_c{column} bl{column} wl{row} {qb} {q} vdd_array vss halfcell",
            f"xb_r{row}_c{column} blb{column} wl{row} {q} {qb} vdd_array vss halfcell",
            f"cwl_c{column} wl{row} vss {2 * WORDLINE_HALF_CELL_FF:g}f",
        ]
    return lines


def ports():
    address = " ".join(f"addr{i}" for i in range(6))
    data_in = " ".join(f"din{i}" for i in range(BITS))
    data_out = " ".join(f"dout{i}" for i in range(BITS))
    return f"clk cs we {address} {data_in} {data_out}"


def top():
    lines = [
        GENERATED,
        "* The macro is four slices, one a bit, each with three more columns on its sense and",
        "* write lines. Both are drawn cells, whose wiring comes from their extraction.",
        f".subckt girb_core {ports()} vdd_array vdd vss",
        "",
        "* control and decoders",
        *periphery_lines(),
    ]
    for bit in range(BITS):
        lines += ["", f"* bit {bit}", *bit_lines(bit)]
    lines += [
        ".ends",
        "",
        "* the array keeps its own supply pin, so that array standby stays measurable",
        f".subckt girb {ports()} vdd_array vdd vss",
        f"xcore {ports()} vdd_array vdd vss girb_core",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="circuits", type=Path)
    args = parser.parse_args()
    for name, text in (("column", column()), ("replica_column", replica_column()), ("slice", slice_()), ("array", array()), ("girb", top())):
        (args.out / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
