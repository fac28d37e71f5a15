"""Types the regular levels of Girb: column, slice and the macro top."""

import argparse
from pathlib import Path

ROWS = 16
BITS = 4
MUX = 4

GENERATED = "* typed by girb/netlist.py (python3 -m girb.netlist); do not edit by hand\n"


def wordlines():
    return " ".join(f"wl{row}" for row in range(ROWS))


def column():
    lines = [GENERATED, f".subckt column bl blb {wordlines()} pch_b rsel_b wsel rbl rblb wbl wblb vdd vss"]
    for row in range(ROWS):
        lines.append(f"xr{row} bl blb wl{row} vdd vss bitcell")
    lines.append("xpre bl blb pch_b vdd precharge")
    lines.append("xmux bl blb rbl rblb wbl wblb rsel_b wsel vdd vss colmux")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def slice_():
    lines = [
        GENERATED,
        f".subckt slice {wordlines()} pch_b rsel_b wsel din wen se le dout rbl rblb wbl wblb vdd_array vdd vss",
        f"xcol bl blb {wordlines()} pch_b rsel_b wsel rbl rblb wbl wblb vdd_array vss column",
        "xwd din wen wbl wblb vdd vss write_driver",
        "xsa rbl rblb pch_b se le dout vdd vss sense_amp",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def cell_nodes(row, column_index):
    """Storage nodes (q, qb) of a bit cell inside girb_core, for probes and presets."""
    return f"q_r{row}_c{column_index}", f"qb_r{row}_c{column_index}"


def periphery_lines():
    address = " ".join(f"addr{i}" for i in range(6))
    data_in = " ".join(f"din{i}" for i in range(BITS))
    latched = " ".join(f"a{i}" for i in range(6))
    latched_b = " ".join(f"a{i}_b" for i in range(6))
    data = " ".join(f"d{i}" for i in range(BITS))
    rsel = " ".join(f"rsel_b{m}" for m in range(MUX))
    wsel = " ".join(f"wsel{m}" for m in range(MUX))
    return [
        f"xctl clk cs we {address} {data_in} {latched} {latched_b} {data} "
        "pch_b wl_en rd_en wr_en wen se le vdd vss control",
        f"xrow a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en {wordlines()} vdd vss row_decoder",
        f"xcdec a0 a1 a0_b a1_b rd_en wr_en {rsel} {wsel} vdd vss column_decoder",
    ]


def bit_lines(bit, rows=range(ROWS)):
    """Write driver, sense amplifier and the four columns of one bit, with the cells of the given rows."""
    lines = [
        f"xwd{bit} d{bit} wen wbl{bit} wblb{bit} vdd vss write_driver",
        f"xsa{bit} rbl{bit} rblb{bit} pch_b se le dout{bit} vdd vss sense_amp",
    ]
    for position in range(MUX):
        column = bit * MUX + position
        lines += [
            f"xpre{column} bl{column} blb{column} pch_b vdd_array precharge",
            f"xmux{column} bl{column} blb{column} rbl{bit} rblb{bit} wbl{bit} wblb{bit} "
            f"rsel_b{position} wsel{position} vdd_array vss colmux",
        ]
        for row in rows:
            q, qb = cell_nodes(row, column)
            lines += [
                f"xa_r{row}_c{column} bl{column} wl{row} {qb} {q} vdd_array vss halfcell",
                f"xb_r{row}_c{column} blb{column} wl{row} {q} {qb} vdd_array vss halfcell",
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
        "* The macro is typed flat down to the leaves. Nested levels made ngspice's subcircuit",
        "* expansion of the macro take 157 s against 4 s flat. The bit cells repeat bitcell.sp.",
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
        "* the array supply is split out inside only, so that a bench can measure array standby",
        f".subckt girb {ports()} vdd vss",
        f"xcore {ports()} vdd vdd vss girb_core",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="circuits", type=Path)
    args = parser.parse_args()
    for name, text in (("column", column()), ("slice", slice_()), ("girb", top())):
        (args.out / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
