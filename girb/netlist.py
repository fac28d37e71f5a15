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


def cell_path(row, column_index):
    """Hierarchical path of a bit cell inside girb_core, for probes and presets."""
    bit, position = divmod(column_index, MUX)
    if position == 0:
        return f"xs{bit}.xcol.xr{row}"
    return f"xc{column_index}.xr{row}"


def top():
    address = " ".join(f"addr{i}" for i in range(6))
    data_in = " ".join(f"din{i}" for i in range(BITS))
    data_out = " ".join(f"dout{i}" for i in range(BITS))
    latched = " ".join(f"a{i}" for i in range(6))
    latched_b = " ".join(f"a{i}_b" for i in range(6))
    data = " ".join(f"d{i}" for i in range(BITS))
    rsel = " ".join(f"rsel_b{m}" for m in range(MUX))
    wsel = " ".join(f"wsel{m}" for m in range(MUX))

    lines = [
        GENERATED,
        f".subckt girb_core clk cs we {address} {data_in} {data_out} vdd_array vdd vss",
        "",
        "* control and decoders",
        f"xctl clk cs we {address} {data_in} {latched} {latched_b} {data} "
        "pch_b wl_en rd_en wr_en wen se le vdd vss control",
        f"xrow a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en {wordlines()} vdd vss row_decoder",
        f"xcdec a0 a1 a0_b a1_b rd_en wr_en {rsel} {wsel} vdd vss column_decoder",
    ]
    for bit in range(BITS):
        lines += [
            "",
            f"* bit {bit}",
            f"xs{bit} {wordlines()} pch_b rsel_b0 wsel0 d{bit} wen se le dout{bit} "
            f"rbl{bit} rblb{bit} wbl{bit} wblb{bit} vdd_array vdd vss slice",
        ]
        for position in range(1, MUX):
            index = bit * MUX + position
            lines.append(
                f"xc{index} bl{index} blb{index} {wordlines()} pch_b rsel_b{position} wsel{position} "
                f"rbl{bit} rblb{bit} wbl{bit} wblb{bit} vdd_array vss column"
            )
    lines += [
        ".ends",
        "",
        "* the array supply is split out inside only, so that a bench can measure array standby",
        f".subckt girb clk cs we {address} {data_in} {data_out} vdd vss",
        f"xcore clk cs we {address} {data_in} {data_out} vdd vdd vss girb_core",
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
