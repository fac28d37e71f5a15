"""Pattern and input timing of the macro bench, and the deck that applies them."""

import argparse
from dataclasses import dataclass
from pathlib import Path

from girb.netlist import BITS, MUX, ROWS, bit_lines, cell_nodes, periphery_lines, ports

PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
SETUP_NS = 2.0
EDGE_NS = 0.1875
STEP_NS = 0.025
MAX_STEP_NS = 1
PRESET_CHECK_NS = 2.5
SOURCE_OHM = 50
DOUT_LOAD_FF = 20
ADDRESS_BITS = 6


@dataclass(frozen=True)
class Cycle:
    kind: str
    row: int
    data: int

    @property
    def position(self):
        return mux_position(self.row)

    @property
    def address(self):
        return self.row * MUX + self.position

    @property
    def pins(self):
        values = {"cs": int(self.kind != "idle"), "we": int(self.kind != "read")}
        for bit in range(ADDRESS_BITS):
            values[f"addr{bit}"] = (self.address >> bit) & 1
        for bit in range(BITS):
            values[f"din{bit}"] = (self.data >> bit) & 1
        return values


def mux_position(row):
    # the row's quarter shifts the position, so that rows four apart land on other columns
    return (row + row // 4) % MUX


def word(row, inverse=False):
    value = 0b0101 if row % 2 == 0 else 0b1010
    return value ^ 0b1111 if inverse else value


def cycles():
    sequence = []
    for inverse, order in ((False, range(ROWS)), (True, reversed(range(ROWS)))):
        sequence.append(Cycle("idle", 0, word(0, inverse)))
        sequence += [Cycle("write", row, word(row, inverse)) for row in range(ROWS)]
        sequence += [Cycle("read", row, word(row, inverse) ^ 0b1111) for row in order]
    return sequence


def initial_cells():
    return [[1 - ((word(row) >> (column // MUX)) & 1) for column in range(ROWS)] for row in range(ROWS)]


def expected_cells(sequence, upto):
    """Cell states after the first `upto` cycles of the sequence."""
    cells = initial_cells()
    for cycle in sequence[:upto]:
        if cycle.kind == "write":
            for bit in range(BITS):
                cells[cycle.row][bit * MUX + cycle.position] = (cycle.data >> bit) & 1
    return cells


def expected_dout(sequence, index):
    cycle = sequence[index]
    cells = expected_cells(sequence, index)
    return sum(cells[cycle.row][bit * MUX + cycle.position] << bit for bit in range(BITS))


def edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def checkpoints(sequence):
    """Times at which every cell is compared with the pattern: after each idle cycle, after the
    first pass and at the end."""
    marks = {}
    for index, cycle in enumerate(sequence):
        if cycle.kind == "idle":
            marks[index + 1] = edge_ns(index + 1) - SETUP_NS - 0.5
    marks[len(sequence) // 2] = edge_ns(len(sequence) // 2) - SETUP_NS - 0.5
    marks[len(sequence)] = edge_ns(len(sequence)) - SETUP_NS - 0.5
    return dict(sorted(marks.items()))


def pin_levels(sequence, pin):
    """(time of change in ns, new level) for one input pin: correct only from setup before
    the edge to the edge, inverse otherwise."""
    values = [cycle.pins[pin] for cycle in sequence]
    changes = [(0.0, 1 - values[0])]
    for index, value in enumerate(values):
        edge = edge_ns(index)
        changes.append((edge - SETUP_NS, value))
        changes.append((edge, 1 - value))
        if index + 1 < len(values):
            changes.append((edge + PERIOD_NS / 2, 1 - values[index + 1]))
    return changes


def pwl(changes, high="{vdd}"):
    points = []
    level = changes[0][1]
    points.append(f"0 {high if level else 0}")
    for time, new in changes[1:]:
        if new == level:
            continue
        start = time - EDGE_NS / 2
        points.append(f"{start:.4f}n {high if level else 0}")
        points.append(f"{start + EDGE_NS:.4f}n {high if new else 0}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def clock_levels(count):
    changes = [(0.0, 0)]
    for index in range(count):
        changes.append((edge_ns(index), 1))
        changes.append((edge_ns(index) + PERIOD_NS / 2, 0))
    return changes


def storage_nodes(prefix="xdut.xcore."):
    """Every preset cell node with its level, as (probe, level)."""
    nodes = []
    cells = initial_cells()
    for row in range(ROWS):
        for column in range(ROWS):
            q, qb = cell_nodes(row, column)
            nodes.append((f"{prefix}{q}", cells[row][column]))
            nodes.append((f"{prefix}{qb}", 1 - cells[row][column]))
    return nodes


def periphery_nodes(sequence, dout=word(0) ^ 0b1111, prefix="xdut.xcore."):
    """Preset latch nodes of the control and the sense amplifiers, as (probe, level). The input
    latches start transparent, holding the inverse of the first cycle's inputs."""
    first = sequence[0].pins
    nodes = []
    for pin, value in first.items():
        nodes.append((f"{prefix}xctl.x{pin}.q", 1 - value))
        nodes.append((f"{prefix}xctl.x{pin}.qb", value))
    for bit in range(BITS):
        level = (dout >> bit) & 1
        nodes.append((f"{prefix}xsa{bit}.hold", level))
        nodes.append((f"{prefix}xsa{bit}.hold_b", 1 - level))
    return nodes


def output_loads():
    """Each dout loaded by its wire and the next stage's inverter."""
    lines = []
    for bit in range(BITS):
        lines.append(f"cload{bit} dout{bit} 0 {DOUT_LOAD_FF}f")
        lines.append(f"xload{bit} dout{bit} 0 0 vdd vdd dout{bit}_next sky130_fd_sc_hd__inv_2")
    return lines


def input_lines(sequence):
    lines = [
        "* inputs through the source impedance",
        f"vclk clk_src 0 {pwl(clock_levels(len(sequence)))}",
        f"rclk clk_src clk {SOURCE_OHM}",
    ]
    for pin in sequence[0].pins:
        lines.append(f"v{pin} {pin}_src 0 {pwl(pin_levels(sequence, pin))}")
        lines.append(f"r{pin} {pin}_src {pin} {SOURCE_OHM}")
    return lines


def deck():
    sequence = cycles()
    stop_ns = edge_ns(len(sequence))
    presets = storage_nodes() + periphery_nodes(sequence)
    lines = [
        "girb macro bench: checkerboard and inverse with idle cycles",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        ".include circuits/girb.sp",
        "",
        "* supply, with the macro's charge integrated for energy",
        "vsupply vdd 0 {vdd}",
        "vmacro vdd vdd_macro 0",
        "bcharge 0 charge i=i(vmacro)",
        "ccharge charge 0 1n",
        "rcharge charge 0 1e12",
        "",
        *input_lines(sequence),
    ]

    lines += ["", f"xdut {ports()} vdd_macro 0 girb", "", "* output loads"]
    lines += output_loads()

    lines += ["", "* presets"]
    for probe, level in presets:
        lines.append(f".ic v({probe})={'{vdd}' if level else '0'}")
    lines.append(".ic v(charge)=0")

    probes = ["clk", "charge", "vdd", "xdut.xcore.se"] + [f"dout{b}" for b in range(BITS)]
    probes += [f"xdut.xcore.rbl{b}" for b in range(BITS)] + [f"xdut.xcore.rblb{b}" for b in range(BITS)]
    lines += [
        "",
        f".save {' '.join(f'v({p})' for p in probes)}",
    ]
    for index in range(0, len(presets), 8):
        lines.append(".save " + " ".join(f"v({probe})" for probe, _ in presets[index:index + 8]))
    lines += [f".tran {STEP_NS * 1000:.0f}p {stop_ns:.1f}n 0 {MAX_STEP_NS:g}n", "", ".control", "run", "set wr_singlescale"]
    lines.append(f"wrdata macro_io.txt {' '.join(f'v({p})' for p in probes)}")
    lines.append('echo "supply vdd" > macro_cells.txt')

    marks = {"preset": PRESET_CHECK_NS, **{f"after{k}": t for k, t in checkpoints(sequence).items()}}
    for name, time in marks.items():
        probes_here = presets if name == "preset" else storage_nodes()
        for probe in ["vdd"] + [probe for probe, _ in probes_here]:
            lines.append(f"meas tran level find v({probe}) at={time:g}n")
            lines.append(f'echo "{name} {probe} $&level" >> macro_cells.txt')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


STANDBY_SETTLE_NS = 20
STANDBY_WINDOW_NS = 10


def rail_check(presets, index, supply="v(vdd)"):
    """Control lines that count the preset nodes more than 100 mV from both rails."""
    lines = [f"let supply = {supply}[{index}]", "let off_rail = 0"]
    for probe, _ in presets:
        lines.append(
            f"let off_rail = off_rail + (abs(v({probe})[{index}]) gt 0.1) * (abs(v({probe})[{index}] - supply) gt 0.1)"
        )
    return lines


def standby_deck():
    """Array standby: clk and cs low, every wordline low, bitlines precharged; the array supply
    alone is measured, the periphery has its own."""
    sequence = cycles()
    presets = storage_nodes(prefix="xdut.") + periphery_nodes(sequence, prefix="xdut.")
    pins = sequence[0].pins
    pins["cs"] = 0
    stop_ns = STANDBY_SETTLE_NS + STANDBY_WINDOW_NS
    lines = [
        "girb array standby bench",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        ".include circuits/girb.sp",
        "",
        "vsupply vdd 0 {vdd}",
        "varray vdd vdd_array 0",
        "",
        "* held inputs through the source impedance",
        f"vclk clk_src 0 0",
        f"rclk clk_src clk {SOURCE_OHM}",
    ]
    for pin, value in pins.items():
        lines.append(f"v{pin} {pin}_src 0 {'{vdd}' if value else 0}")
        lines.append(f"r{pin} {pin}_src {pin} {SOURCE_OHM}")
    lines += ["", f"xdut {ports()} vdd_array vdd 0 girb_core", ""]
    lines += output_loads()
    lines.append("")
    for probe, level in presets:
        lines.append(f".ic v({probe})={'{vdd}' if level else '0'}")
    lines += ["", ".options interp", ".save v(vdd) i(varray)"]
    for index in range(0, len(presets), 8):
        lines.append(".save " + " ".join(f"v({probe})" for probe, _ in presets[index:index + 8]))
    lines += [f".tran 0.1n {stop_ns}n", "", ".control", "run"]
    lines += rail_check(presets, STANDBY_SETTLE_NS * 10)
    lines += [
        f"meas tran array_current avg i(varray) from={STANDBY_SETTLE_NS}n to={stop_ns}n",
        "let array_na = array_current * 1e9",
        'echo "preset_off_rail = $&off_rail"',
        "if off_rail = 0",
        '  echo "array_na = $&array_na"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SENSE_ROW = 5
SENSE_STOP_NS = FIRST_EDGE_NS + 4.5
SEARCH_STEPS = 9
SEARCH_SPAN_MV = 256


def sense_read_deck():
    """Split at the sense lines of bit 0 at the se edge of a real read, with its common mode."""
    read = Cycle("read", SENSE_ROW, 0b1111)
    sequence = [read]
    read_columns = {bit * MUX + read.position for bit in range(BITS)}
    presets = []
    for column in range(ROWS):
        for row in range(ROWS) if column < MUX else [SENSE_ROW]:
            level = int(row == SENSE_ROW and column in read_columns)
            q, qb = cell_nodes(row, column)
            presets += [(f"xdut.{q}", level), (f"xdut.{qb}", 1 - level)]
    presets += periphery_nodes(sequence, dout=0, prefix="xdut.")
    probes = ["xdut.se", "xdut.rbl0", "xdut.rblb0"] + [f"dout{bit}" for bit in range(BITS)]
    probes += [probe for probe, _ in presets]

    lines = [
        "girb sense read: split at the sense lines at the se edge",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        "* control, row driver and the columns of bit 0; the other bits keep their periphery,",
        "* columns and the cells of the read row, which load the wordline and the selects",
        f".subckt sense_read {ports()} vdd_array vdd vss",
        *periphery_lines(),
        *bit_lines(0),
    ]
    for bit in range(1, BITS):
        lines += bit_lines(bit, rows=[SENSE_ROW])
    lines += [
        ".ends",
        "",
        "vsupply vdd 0 {vdd}",
        *input_lines(sequence),
        f"xdut {ports()} vdd vdd 0 sense_read",
    ]
    lines += output_loads()
    lines.append("")
    for probe, level in presets:
        lines.append(f".ic v({probe})={'{vdd}' if level else '0'}")
    lines += [
        "",
        ".csparam vdd_v={vdd}",
        ".csparam half={vdd/2}",
        "",
        ".control",
    ]
    for index in range(0, len(probes), 8):
        lines.append("save " + " ".join(f"v({probe})" for probe in probes[index:index + 8]))
    lines += [
        f"tran {STEP_NS * 1000:.0f}p {SENSE_STOP_NS:g}n 0 {MAX_STEP_NS:g}n",
        "let bad_presets = 0",
    ]
    for probe, _ in presets:
        lines += [
            f"meas tran level find v({probe}) at={PRESET_CHECK_NS:g}n",
            "let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)",
        ]
    lines += [
        "meas tran rbl_se find v(xdut.rbl0) when v(xdut.se)=half rise=1",
        "meas tran rblb_se find v(xdut.rblb0) when v(xdut.se)=half rise=1",
        "let read_ok = 1",
    ]
    for bit in range(BITS):
        expected = (read.data >> bit) & 1
        lines += [
            f"meas tran level find v(dout{bit}) at={SENSE_STOP_NS - 0.1:g}n",
            f"let read_ok = read_ok * ((level gt half) eq {expected})",
        ]
    lines += [
        "let split_mv = (rbl_se - rblb_se)*1000",
        "let common_mv = (rbl_se + rblb_se)*500",
        'echo "bad_presets = $&bad_presets"',
        'echo "read_ok = $&read_ok"',
        'echo "split_mv = $&split_mv"',
        'echo "common_mv = $&common_mv"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sense_offset_deck():
    """Input offset of a sense amplifier at the common mode given by .param common_mv, found by
    bisection of the input difference."""
    lines = [
        "girb sense offset: bisection of the input difference of one sense amplifier",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        "vsupply vdd 0 {vdd}",
        "xoffset rbl rblb pch_b se le dout vdd 0 sense_amp",
        f"cdout dout 0 {DOUT_LOAD_FF}f",
        "xload dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__inv_2",
        "vtest rbl_src 0 {common_mv/1000}",
        "vtest_b rblb_src 0 {common_mv/1000}",
        f"rtest rbl_src rbl {SOURCE_OHM}",
        f"rtest_b rblb_src rblb {SOURCE_OHM}",
        "",
        "* precharge off, se and le with the read's edges, compressed to keep each step short",
        f"vpch pch_src 0 pwl(0 0 {0.3 - EDGE_NS / 2:.4f}n 0 {0.3 + EDGE_NS / 2:.4f}n {{vdd}})",
        f"vse se_src 0 pwl(0 0 {0.6 - EDGE_NS / 2:.4f}n 0 {0.6 + EDGE_NS / 2:.4f}n {{vdd}})",
        f"vle le_src 0 pwl(0 0 {0.8 - EDGE_NS / 2:.4f}n 0 {0.8 + EDGE_NS / 2:.4f}n {{vdd}})",
        f"rpch pch_src pch_b {SOURCE_OHM}",
        f"rse se_src se {SOURCE_OHM}",
        f"rle le_src le {SOURCE_OHM}",
        ".ic v(xoffset.hold)=0 v(xoffset.hold_b)={vdd}",
        "",
        ".csparam vdd_v={vdd}",
        ".csparam common_v={common_mv/1000}",
        "",
        ".control",
        "save v(xoffset.sense) v(xoffset.sense_b) v(xoffset.hold) v(xoffset.hold_b)",
        "setplot const",
        "let bad_presets = 0",
        f"let low = -{SEARCH_SPAN_MV / 1000:g}",
        f"let high = {SEARCH_SPAN_MV / 1000:g}",
        "let step = 0",
        f"while step lt {SEARCH_STEPS}",
        "  let middle = (low + high)/2",
        "  let level = common_v + middle/2",
        "  let level_b = common_v - middle/2",
        "  alter vtest dc = $&level",
        "  alter vtest_b dc = $&level_b",
        "  tran 5p 1.5n 0 50p",
        "  meas tran hold_start find v(xoffset.hold) at=0.2n",
        "  meas tran hold_b_start find v(xoffset.hold_b) at=0.2n",
        "  meas tran decided_one find v(xoffset.sense_b) at=1.4n",
        "  meas tran decided_zero find v(xoffset.sense) at=1.4n",
        '  set bad = "$&hold_start"',
        '  set bad_b = "$&hold_b_start"',
        "  let one = decided_one gt decided_zero",
        '  set one = "$&one"',
        "  setplot const",
        "  let bad_presets = bad_presets + (abs($bad) gt 0.1) + (abs($bad_b - vdd_v) gt 0.1)",
        "  if $one",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let step = step + 1",
        "end",
        "let offset_mv = (low + high)*500",
        'echo "bad_presets = $&bad_presets"',
        'echo "offset_mv = $&offset_mv"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches", type=Path)
    args = parser.parse_args()
    (args.out / "macro.sp").write_text(deck())
    (args.out / "standby.sp").write_text(standby_deck())
    (args.out / "sense_read.sp").write_text(sense_read_deck())
    (args.out / "sense_offset.sp").write_text(sense_offset_deck())


if __name__ == "__main__":
    main()
