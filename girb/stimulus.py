"""Pattern and input timing of the macro bench, and the deck that applies them."""

import argparse
from dataclasses import dataclass
from pathlib import Path

from girb.netlist import (BITS, MUX, ROWS, bit_lines, bit_row_lines, cell_nodes, decision_nodes, hold_nodes, pending,
                          periphery_lines, ports, row_cell_nodes)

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


def source_lines(sources):
    """A source and its series resistor for each {net: source value}."""
    lines = []
    for net, value in sources.items():
        lines += [f"v{net} {net}_src 0 {value}", f"r{net} {net}_src {net} {SOURCE_OHM}"]
    return lines


def preset_lines(presets, overrides=None):
    """.ic of each preset node at a rail, or at its value in overrides."""
    overrides = overrides or {}
    return [f".ic v({probe})={overrides.get(probe, '{vdd}' if level else '0')}" for probe, level in presets]


def save_lines(probes, command="save"):
    return [f"{command} " + " ".join(f"v({probe})" for probe in probes[index:index + 8])
            for index in range(0, len(probes), 8)]


def clock_levels(count):
    return strobe([(edge_ns(index), edge_ns(index) + PERIOD_NS / 2) for index in range(count)])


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


def periphery_nodes(sequence, dout=word(0) ^ 0b1111, prefix="xdut.xcore.", sliced=range(BITS)):
    """Preset latch nodes of the control and the sense amplifiers, as (probe, level). The input
    latches start transparent, holding the inverse of the first cycle's inputs, and the second stages
    of the flops (all inputs but cs) hold the same."""
    first = sequence[0].pins
    nodes = []
    for pin, value in first.items():
        nodes.append((f"{prefix}xctl.x{pin}.q", 1 - value))
        nodes.append((f"{prefix}xctl.x{pin}.qb", value))
        if pin != "cs":
            nodes.append((f"{prefix}xctl.x{pin}.hold", 1 - value))
            nodes.append((f"{prefix}xctl.x{pin}.hold_b", value))
    for bit in range(BITS):
        level = (dout >> bit) & 1
        hold, hold_b = hold_nodes(bit) if bit in sliced else (f"xsa{bit}.hold", f"xsa{bit}.hold_b")
        nodes.append((f"{prefix}{hold}", level))
        nodes.append((f"{prefix}{hold_b}", 1 - level))
    return nodes


def output_loads():
    """Each dout loaded by its wire and the next stage's inverter."""
    lines = []
    for bit in range(BITS):
        lines.append(f"cload{bit} dout{bit} 0 {DOUT_LOAD_FF}f")
        lines.append(f"xload{bit} dout{bit} 0 0 vdd vdd dout{bit}_next sky130_fd_sc_hd__inv_2")
    return lines


def input_lines(sequence):
    sources = {"clk": pwl(clock_levels(len(sequence)))}
    sources |= {pin: pwl(pin_levels(sequence, pin)) for pin in sequence[0].pins}
    return ["* inputs through the source impedance", *source_lines(sources)]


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

    lines += ["", f"xdut {ports()} vdd_macro vdd_macro 0 girb", "", "* output loads"]
    lines += output_loads()

    lines += ["", "* presets", *preset_lines(presets), ".ic v(charge)=0"]

    probes = ["clk", "charge", "vdd", "xdut.xcore.se", "xdut.xcore.le"] + [f"dout{b}" for b in range(BITS)]
    probes += [f"xdut.xcore.rbl{b}" for b in range(BITS)] + [f"xdut.xcore.rblb{b}" for b in range(BITS)]
    probes += [f"xdut.xcore.{decision_nodes(b)[0]}" for b in range(BITS)]
    probes += [f"xdut.xcore.{decision_nodes(b)[1]}" for b in range(BITS)]
    lines += [
        "",
        f".save {' '.join(f'v({p})' for p in probes)}",
    ]
    lines += save_lines([probe for probe, _ in presets], ".save")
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
STANDBY_TAIL_NS = 1


def rail_check(presets, index, supply="v(vdd)"):
    """Control lines that count the preset nodes more than 100 mV from both rails."""
    lines = [f"let supply = {supply}[{index}]", "let off_rail = 0"]
    for probe, _ in presets:
        lines.append(
            f"let off_rail = off_rail + (abs(v({probe})[{index}]) gt 0.1) * (abs(v({probe})[{index}] - supply) gt 0.1)"
        )
    return lines


def standby_deck():
    """Standby: clk and cs low, every wordline low, bitlines precharged. The array pin and the periphery
    pin are measured apart, and the macro is their sum; the dout loads have the bench's own supply."""
    sequence = cycles()
    presets = storage_nodes(prefix="xdut.") + periphery_nodes(sequence, prefix="xdut.")
    pins = sequence[0].pins
    pins["cs"] = 0
    window_end = STANDBY_SETTLE_NS + STANDBY_WINDOW_NS
    # the run goes on past the window, because its last time step gave a spike of -1.5 uA at tt that
    # swung the window's mean negative
    stop_ns = window_end + STANDBY_TAIL_NS
    lines = [
        "girb standby bench",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        ".include circuits/girb.sp",
        "",
        "vsupply vdd 0 {vdd}",
        "varray vdd vdd_array 0",
        "vperiphery vdd vdd_periphery 0",
        "",
        "* held inputs through the source impedance",
        *source_lines({"clk": "0", **{pin: "{vdd}" if value else "0" for pin, value in pins.items()}}),
    ]
    lines += ["", f"xdut {ports()} vdd_array vdd_periphery 0 girb_core", ""]
    lines += output_loads()
    lines += ["", *preset_lines(presets)]
    lines += ["", ".options interp", ".save v(vdd) i(varray) i(vperiphery)"]
    lines += save_lines([probe for probe, _ in presets], ".save")
    lines += [f".tran 0.1n {stop_ns}n", "", ".control", "run"]
    lines += rail_check(presets, STANDBY_SETTLE_NS * 10)
    lines += [
        f"meas tran array_current avg i(varray) from={STANDBY_SETTLE_NS}n to={window_end}n",
        f"meas tran periphery_current avg i(vperiphery) from={STANDBY_SETTLE_NS}n to={window_end}n",
        "let array_na = array_current * 1e9",
        "let periphery_na = periphery_current * 1e9",
        "let macro_na = array_na + periphery_na",
        'echo "preset_off_rail = $&off_rail"',
        "if off_rail = 0",
        '  echo "array_na = $&array_na"',
        '  echo "periphery_na = $&periphery_na"',
        '  echo "macro_na = $&macro_na"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SENSE_ROW = 5
# reads of one cycle run to the read access limit, 6 ns after the edge
SENSE_STOP_NS = FIRST_EDGE_NS + 6.0
SEARCH_STEPS = 9
SEARCH_SPAN_MV = 256


def sense_read_deck():
    """Split at the sense lines of bit 0 at the se edge of a real read, with its common mode."""
    read = Cycle("read", SENSE_ROW, 0b1111)
    sequence = [read]
    presets = read_presets(read) + periphery_nodes(sequence, dout=0, prefix="xdut.", sliced=[0])
    probes = ["clk", "xdut.se", "xdut.rbl0", "xdut.rblb0"] + [f"dout{bit}" for bit in range(BITS)]
    probes += [probe for probe, _ in presets]

    lines = ["girb sense read: split at the sense lines at the se edge", *read_circuit("sense_read", sequence, presets)]
    lines += save_lines(probes)
    lines += [f"tran {STEP_NS * 1000:.0f}p {SENSE_STOP_NS:g}n 0 {MAX_STEP_NS:g}n"]
    lines += preset_check(presets, PRESET_CHECK_NS)
    lines += [
        "meas tran rbl_se find v(xdut.rbl0) when v(xdut.se)=half rise=1",
        "meas tran rblb_se find v(xdut.rblb0) when v(xdut.se)=half rise=1",
        "meas tran clk_half when v(clk)=half rise=1",
        "meas tran se_half when v(xdut.se)=half rise=1",
    ]
    lines += read_ok_lines(read)
    lines += [
        "let split_mv = (rbl_se - rblb_se)*1000",
        "let common_mv = (rbl_se + rblb_se)*500",
        "let se_ns = (se_half - clk_half)*1e9",
        'echo "bad_presets = $&bad_presets"',
        'echo "read_ok = $&read_ok"',
        'echo "split_mv = $&split_mv"',
        'echo "common_mv = $&common_mv"',
        'echo "se_ns = $&se_ns"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offset_strobes():
    return [
        "* precharge off, se and le with the read's edges, compressed to keep each step short",
        f"vpch pch_src 0 pwl(0 0 {0.3 - EDGE_NS / 2:.4f}n 0 {0.3 + EDGE_NS / 2:.4f}n {{vdd}})",
        f"vse se_src 0 pwl(0 0 {0.6 - EDGE_NS / 2:.4f}n 0 {0.6 + EDGE_NS / 2:.4f}n {{vdd}})",
        f"vle le_src 0 pwl(0 0 {0.8 - EDGE_NS / 2:.4f}n 0 {0.8 + EDGE_NS / 2:.4f}n {{vdd}})",
        f"rpch pch_src pch_b {SOURCE_OHM}",
        f"rse se_src se {SOURCE_OHM}",
        f"rle le_src le {SOURCE_OHM}",
        ".ic v(xoffset.hold)=0 v(xoffset.hold_b)={vdd}",
    ]


def bisection(steps, alters):
    """A while loop that halves the input difference `middle` of the offset sense amplifier on each
    decision, with the given lines setting its inputs."""
    return [
        f"while step lt {steps}",
        "  let middle = (low + high)/2",
        *alters,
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
    ]


def sense_offset_deck():
    """Input offset of a sense amplifier at the common mode given by .param common_mv, found by
    bisection of the input difference."""
    lines = [
        "girb sense offset: bisection of the input difference of one sense amplifier",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        *sense_amp_lines("offset"),
        "vtest rbl_src 0 {common_mv/1000}",
        "vtest_b rblb_src 0 {common_mv/1000}",
        f"rtest rbl_src rbl {SOURCE_OHM}",
        f"rtest_b rblb_src rblb {SOURCE_OHM}",
        "",
        *offset_strobes(),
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
        *bisection(SEARCH_STEPS, [
            "  let level = common_v + middle/2",
            "  let level_b = common_v - middle/2",
            "  alter vtest dc = $&level",
            "  alter vtest_b dc = $&level_b",
        ]),
        "let offset_mv = (low + high)*500",
        'echo "bad_presets = $&bad_presets"',
        'echo "offset_mv = $&offset_mv"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SLICE_ROWS = (0, ROWS - 1)
SLICE_LOAD_COLUMNS = 3
SLICE_FIRST_NS = 1.0


def slice_cycles():
    """Both values written and read back in the nearest and farthest rows; every read flips dout."""
    near, far = SLICE_ROWS
    return [
        ("write", near, 1), ("write", far, 0), ("read", near, 1), ("read", far, 0),
        ("write", near, 0), ("write", far, 1), ("read", far, 1), ("read", near, 0),
    ]


def strobe(windows):
    """Levels of a strobe that is high in the given (start, stop) windows, in ns."""
    changes = [(0.0, 0)]
    for start, stop in windows:
        changes += [(start, 1), (stop, 0)]
    return changes


# strobe windows after each edge (ns), on the control's cycle timing
PRECHARGE_OFF = (0.3, 10.6)
READ_SELECT = (0.6, 10.3)
ACCESS = (0.8, 10.3)
SENSE = (1.3, 10.7)
LATCH = (1.5, 10.3)


def windows(edges, window):
    start, stop = window
    return strobe([(edge + start, edge + stop) for edge in edges])


def inverted(changes):
    return [(time, 1 - level) for time, level in changes]


def data_changes(writes):
    """Write data from (edge, value) pairs: the first value from the start, each next one a setup time
    ahead of its edge."""
    return [(0.0, writes[0][1])] + [(edge - SETUP_NS, value) for edge, value in writes[1:]]


def read_back_checks(presets, latch, written, stop_ns, strobes):
    """Measures of a read-back bench: presets near a rail before the first edge, cells not written
    unchanged at the end, and each (dout node, edge, value) of strobes at the end of the read's high phase."""
    lines = ["* presets near a rail before the first edge; cells not written unchanged at the end"]
    lines += ["let bad_presets = 0", "let wrong_cells = 0"]
    for probe, level in presets + latch:
        lines += [
            f"meas tran level find v({probe}) at={SLICE_FIRST_NS / 2:g}n",
            "let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))",
        ]
        if probe in written or probe in dict(latch):
            continue
        lines += [
            f"meas tran level find v({probe}) at={stop_ns - 0.5:g}n",
            f"let wrong_cells = wrong_cells + (abs(level - {'vdd_v' if level else '0'}) gt 0.1)",
        ]
    lines += ["", "* dout at the end of each read's high phase", "let bits_ok = 0"]
    for node, edge, value in strobes:
        lines += [
            f"meas tran level find v({node}) at={edge + 9.0:g}n",
            f"let bits_ok = bits_ok + ((level gt vdd_v/2) eq {value})",
        ]
    lines += [
        "if (bad_presets gt 0) | (wrong_cells gt 0)",
        "  let bits_ok = 0",
        "end",
        'echo "bad_presets = $&bad_presets"',
        'echo "wrong_cells = $&wrong_cells"',
        'echo "bits_ok = $&bits_ok"',
        ".endc",
        ".end",
    ]
    return lines


def slice_deck():
    """Drawn slice with three drawn columns on its sense and write lines, driven on the control's cycle
    timing (pch_b 0.3 ns, wordline and selects 0.8 ns, read select 0.6 ns, se 1.3 ns, le 1.5 ns after the
    edge, all back by 10.3 to 10.7 ns) through the source impedance."""
    sequence = slice_cycles()
    edges = [SLICE_FIRST_NS + PERIOD_NS * index for index in range(len(sequence))]
    stop_ns = SLICE_FIRST_NS + PERIOD_NS * len(sequence)
    reads = [(edge, kind, row, value) for edge, (kind, row, value) in zip(edges, sequence) if kind == "read"]
    writes = [(edge, row, value) for edge, (kind, row, value) in zip(edges, sequence) if kind == "write"]
    read_edges = [edge for edge, *_ in reads]
    write_edges = [edge for edge, *_ in writes]
    drives = {
        "pch_b": windows(edges, PRECHARGE_OFF),
        "rsel_b": inverted(windows(read_edges, READ_SELECT)),
        "wsel": windows(write_edges, ACCESS),
        "wen": windows(write_edges, ACCESS),
        "se": windows(read_edges, SENSE),
        "le": windows(read_edges, LATCH),
    }
    for row in SLICE_ROWS:
        drives[f"wl{row}"] = windows([edge for edge, (_, at, _) in zip(edges, sequence) if at == row], ACCESS)
    drives["din"] = data_changes([(edge, value) for edge, _, value in writes])

    # cell q levels: the slice's column holds the inverse of what each row gets first, the load
    # columns a checkerboard
    columns = ["xslice.xcol"] + [f"xload{index}" for index in range(1, SLICE_LOAD_COLUMNS + 1)]
    presets = []
    for number, column in enumerate(columns):
        for row in range(ROWS):
            if number == 0 and row in SLICE_ROWS:
                level = 1 - next(value for kind, cell_row, value in sequence if cell_row == row)
            else:
                level = (row + number) % 2
            presets += [(f"{column}.q{row}", level), (f"{column}.qb{row}", 1 - level)]
    latch = [("xslice.xsa.hold", 1 - reads[0][3]), ("xslice.xsa.hold_b", reads[0][3])]
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))

    lines = [
        "girb slice bench: the drawn slice writes and reads back both values in rows 0 and 15",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        "vsupply vdd 0 {vdd}",
        "vidle_rsel idle_rsel_src 0 {vdd}",
        f"ridle_rsel idle_rsel_src idle_rsel_b {SOURCE_OHM}",
        "vidle_wsel idle_wsel_src 0 0",
        f"ridle_wsel idle_wsel_src idle_wsel {SOURCE_OHM}",
        "vwl_off wl_off_src 0 0",
        f"rwl_off wl_off_src wl_off {SOURCE_OHM}",
        "",
        "* strobes and data through the source impedance",
    ]
    lines += source_lines({name: pwl(changes) for name, changes in drives.items()})
    held = " ".join(f"wl{row}" if row in SLICE_ROWS else "wl_off" for row in range(ROWS))
    lines += [
        "",
        f"xslice {held} pch_b rsel_b wsel din wen se le dout pending rbl rblb wbl wblb vdd vdd 0 slice",
    ]
    for index in range(1, SLICE_LOAD_COLUMNS + 1):
        lines.append(f"xload{index} bl{index} blb{index} {held} pch_b idle_rsel_b idle_wsel "
                     "rbl rblb wbl wblb vdd 0 column")
    lines += [
        "",
        "* dout load",
        f"cdout dout 0 {DOUT_LOAD_FF}f",
        "xnext dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__inv_2",
        "",
    ]
    lines += preset_lines(presets + latch)
    lines += [
        "",
        ".csparam vdd_v={vdd}",
        f".tran {STEP_NS * 1000:.0f}p {stop_ns:g}n 0 50p",
        "",
        ".control",
        "save v(dout) v(rbl) v(rblb) v(se) " + " ".join(f"v({probe})" for probe, _ in latch),
    ]
    lines += save_lines([probe for probe, _ in presets])
    written = {f"{columns[0]}.q{row}" for row in SLICE_ROWS} | {f"{columns[0]}.qb{row}" for row in SLICE_ROWS}
    lines += ["run", ""]
    lines += read_back_checks(presets, latch, written, stop_ns, [("dout", edge, value) for edge, _, _, value in reads])
    return "\n".join(lines) + "\n"

ARRAY_POSITIONS = (0, MUX - 1)


def array_cycles():
    """The slice's pattern at the first mux position and then at the last, so that the cells of the
    array's first and last columns are written and read in rows 0 and 15."""
    return [(kind, row, value, position) for position in ARRAY_POSITIONS for kind, row, value in slice_cycles()]


def array_deck():
    """Drawn array on the slice bench's drive and strobe timing. Every bit is written with the same
    data, and dout0 and dout3 are judged at mux positions 0 and 3, which read the corner columns."""
    sequence = array_cycles()
    edges = [SLICE_FIRST_NS + PERIOD_NS * index for index in range(len(sequence))]
    stop_ns = SLICE_FIRST_NS + PERIOD_NS * len(sequence)
    reads = [(edge, row, value, position) for edge, (kind, row, value, position) in zip(edges, sequence)
             if kind == "read"]
    writes = [(edge, row, value, position) for edge, (kind, row, value, position) in zip(edges, sequence)
              if kind == "write"]
    drives = {
        "pch_b": windows(edges, PRECHARGE_OFF),
        "wen": windows([edge for edge, *_ in writes], ACCESS),
        "se": windows([edge for edge, *_ in reads], SENSE),
        "le": windows([edge for edge, *_ in reads], LATCH),
    }
    for position in range(MUX):
        drives[f"rsel_b{position}"] = inverted(windows([edge for edge, _, _, at in reads if at == position], READ_SELECT))
        drives[f"wsel{position}"] = windows([edge for edge, _, _, at in writes if at == position], ACCESS)
    for row in SLICE_ROWS:
        drives[f"wl{row}"] = windows([edge for edge, (_, at, *_) in zip(edges, sequence) if at == row], ACCESS)
    read_edges = [edge for edge, *_ in reads]
    drives["replica_wl"] = windows(read_edges, ACCESS)
    din = data_changes([(edge, value) for edge, _, value, _ in writes])
    for bit in range(BITS):
        drives[f"din{bit}"] = din

    # written cells hold the inverse of what they get first, the others a checkerboard
    first = {}
    for _, row, value, position in writes:
        first.setdefault((row, position), value)
    presets, written = [], set()
    for index in range(BITS * MUX):
        for row in range(ROWS):
            key = (row, index % MUX)
            level = 1 - first[key] if key in first else (row + index) % 2
            cell = [(f"xarray.xcol{index}.q{row}", level), (f"xarray.xcol{index}.qb{row}", 1 - level)]
            presets += cell
            if key in first:
                written |= {probe for probe, _ in cell}
    latch = []
    for bit in range(BITS):
        latch += [(f"xarray.xsa{bit}.hold", 1 - reads[0][2]), (f"xarray.xsa{bit}.hold_b", reads[0][2])]

    lines = [
        "girb array bench: the drawn array writes and reads back both values in its four corner cells",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        "vsupply vdd 0 {vdd}",
        "vwl_off wl_off_src 0 0",
        f"rwl_off wl_off_src wl_off {SOURCE_OHM}",
        "",
        "* strobes and data through the source impedance",
    ]
    lines += source_lines({name: pwl(changes) for name, changes in drives.items()})
    held = " ".join(f"wl{row}" if row in SLICE_ROWS else "wl_off" for row in range(ROWS))
    selects = " ".join([f"rsel_b{m}" for m in range(MUX)] + [f"wsel{m}" for m in range(MUX)])
    data_in = " ".join(f"din{bit}" for bit in range(BITS))
    data_out = " ".join(f"dout{bit}" for bit in range(BITS))
    lines += ["", f"xarray {held} pch_b {selects} {data_in} wen se le {data_out} {pending()} replica_bl replica_wl "
                  "vdd vdd 0 array", "", "* dout loads"]
    for bit in range(BITS):
        lines += [
            f"cdout{bit} dout{bit} 0 {DOUT_LOAD_FF}f",
            f"xnext{bit} dout{bit} 0 0 vdd vdd dout_next{bit} sky130_fd_sc_hd__inv_2",
        ]
    lines.append("")
    lines += preset_lines(presets + latch)
    lines += [
        "",
        ".csparam vdd_v={vdd}",
        f".tran {STEP_NS * 1000:.0f}p {stop_ns:g}n 0 {MAX_STEP_NS:g}n",
        "",
        ".control",
        f"save {' '.join(f'v(dout{bit})' for bit in range(BITS))} v(rbl0) v(rblb0) v(se) v(replica_bl) v(replica_wl)",
    ]
    lines += save_lines([probe for probe, _ in presets + latch])
    # the corner columns are the first of bit 0 and the last of bit 3
    strobes = [(f"dout{0 if position == 0 else BITS - 1}", edge, value) for edge, _, value, position in reads]
    lines += ["run", ""]
    checks = read_back_checks(presets, latch, written, stop_ns, strobes)
    end = checks.index(".endc")
    lines += checks[:end] + replica_check_lines(read_edges, edges, stop_ns) + checks[end:]
    return "\n".join(lines) + "\n"


def replica_check_lines(read_edges, edges, stop_ns):
    """replica_ok is 1 when replica_bl falls below half in every read and is back within 10 % of vdd
    before the next edge. replica_fall_ps is the longest time from replica_wl to replica_bl, each at half."""
    lines = ["", "* replica bitline: down past half in each read, precharged again before the next edge",
             "let replica_ok = 1", "let replica_fall_ps = 0", "let half = vdd_v/2"]
    for edge in read_edges:
        following = [later for later in edges if later > edge]
        next_edge = following[0] if following else stop_ns
        # a failed measure keeps its old value, so each starts from a failing one
        lines += [
            "let low = vdd_v",
            "let back = 0",
            f"meas tran low min v(replica_bl) from={edge:g}n to={edge + PERIOD_NS / 2:g}n",
            f"meas tran back find v(replica_bl) at={next_edge - 0.1:g}n",
            "let replica_ok = replica_ok * (low lt vdd_v/2) * (back gt 0.9*vdd_v)",
            "let fall = 1",
            f"meas tran fall trig v(replica_wl) val=$&half td={edge:g}n rise=1 "
            f"targ v(replica_bl) val=$&half td={edge:g}n fall=1",
            "if fall * 1e12 gt replica_fall_ps",
            "  let replica_fall_ps = fall * 1e12",
            "end",
        ]
    lines += ['echo "replica_ok = $&replica_ok"', 'echo "replica_fall_ps = $&replica_fall_ps"']
    return lines


MODEL_MAX_STEP_NS = 0.05
MODEL_SEARCH_STEPS = 24
DROOP_START_NS = 0.5
DROOP_WINDOW_NS = (2.0, 22.0)
SENSE_SE_NS = 0.6
SENSE_AMP_STOP_NS = 4.0


def read_ok_lines(read):
    """read_ok is 1 when every dout holds the read word before the end of the run."""
    lines = ["let read_ok = 1"]
    for bit in range(BITS):
        expected = (read.data >> bit) & 1
        lines += [
            f"meas tran level find v(dout{bit}) at={SENSE_STOP_NS - 0.1:g}n",
            f"let read_ok = read_ok * ((level gt half) eq {expected})",
        ]
    return lines


def read_circuit(name, sequence, presets):
    """Deck text from the generator line to .control of a read of bit 0 with the control and a row driver."""
    lines = [
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        "* control, row driver and bit 0 as in the macro; the other bits keep their periphery,",
        "* columns and the cells of the read row as leaves, which load the wordline and the selects",
        f".subckt {name} {ports()} vdd_array vdd vss",
        *periphery_lines(),
        *bit_lines(0),
    ]
    for bit in range(1, BITS):
        lines += bit_row_lines(bit, SENSE_ROW)
    lines += [
        ".ends",
        "",
        "vsupply vdd 0 {vdd}",
        *input_lines(sequence),
        f"xdut {ports()} vdd vdd 0 {name}",
    ]
    lines += output_loads()
    lines += ["", *preset_lines(presets)]
    lines += [
        "",
        ".csparam vdd_v={vdd}",
        ".csparam half={vdd/2}",
        "",
        ".control",
    ]
    return lines


def read_presets(read):
    """Cells of bit 0 and of the read row, for a read of the word read.data in the sense row: every other
    cell holds the opposite of its bit's read cell."""
    read_columns = {bit * MUX + read.position for bit in range(BITS)}
    presets = []
    for column in range(ROWS):
        value = (read.data >> (column // MUX)) & 1
        for row in range(ROWS) if column < MUX else [SENSE_ROW]:
            level = value if row == SENSE_ROW and column in read_columns else 1 - value
            q, qb = cell_nodes(row, column) if column < MUX else row_cell_nodes(row, column)
            presets += [(f"xdut.{q}", level), (f"xdut.{qb}", 1 - level)]
    return presets


def preset_check(presets, at_ns):
    lines = ["let bad_presets = 0"]
    for probe, _ in presets:
        lines += [
            f"meas tran level find v({probe}) at={at_ns:g}n",
            "let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)",
        ]
    return lines


MODEL_READ_NAMES = {1: "model_read", 0: "model_read_zero"}


def model_read_deck(value=1):
    """The sense bench's read of the word of all `value`, with dout at the other value before it, and the
    clock, the wordline, se, le, the sense lines and dout of bit 0 written out as waveforms, and bit 0's
    decision and hold latch nodes in a second file."""
    name = MODEL_READ_NAMES[value]
    read = Cycle("read", SENSE_ROW, 0b1111 * value)
    sequence = [read]
    presets = read_presets(read) + periphery_nodes(sequence, dout=read.data ^ 0b1111, prefix="xdut.", sliced=[0])
    waves = ["clk", "xdut.wl_en", f"xdut.wl{SENSE_ROW}", "xdut.se", "xdut.le", "xdut.rbl0", "xdut.rblb0", "dout0"]
    stages = [f"xdut.{node}" for node in decision_nodes(0) + hold_nodes(0)]
    probes = waves + stages + [f"dout{bit}" for bit in range(1, BITS)] + [probe for probe, _ in presets]

    lines = [f"girb model read: wordline, sense enable, sense lines and dout of one read of {value}",
             *read_circuit(name, sequence, presets)]
    lines += save_lines(probes)
    lines += [f"tran {STEP_NS * 1000:.0f}p {SENSE_STOP_NS:g}n 0 {MODEL_MAX_STEP_NS * 1000:.0f}p"]
    lines += preset_check(presets, PRESET_CHECK_NS)
    lines += read_ok_lines(read)
    lines += [
        "set wr_singlescale",
        f"wrdata {name}.txt {' '.join(f'v({probe})' for probe in waves)}",
        f"wrdata {name}_stages.txt {' '.join(f'v({probe})' for probe in stages)}",
        'echo "bad_presets = $&bad_presets"',
        'echo "read_ok = $&read_ok"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_droop_deck():
    """Bit 0's sense lines left floating high with the read column's leg on and every wordline low. The
    read column's other cells hold q at .param unselected_q (0 for the opposite of a read cell holding 1,
    which loads rbl, and 1 for the opposite of one holding 0, which loads rblb), so that two runs tell
    their leakage from that of the rest of each line."""
    read = Cycle("read", SENSE_ROW, 0b1111)
    presets = [(probe, level) for probe, level in read_presets(read)
               if probe.startswith(("xdut.xslice0.", "xdut.xcol1.", "xdut.xcol2.", "xdut.xcol3."))]
    presets += [("xdut.xslice0.xsa_hold", 0), ("xdut.xslice0.xsa_hold_b", 1)]
    unselected = {}
    for row in range(ROWS):
        if row != SENSE_ROW:
            q, qb = cell_nodes(row, read.position)
            unselected[f"xdut.{q}"], unselected[f"xdut.{qb}"] = "{vdd*unselected_q}", "{vdd*(1-unselected_q)}"
    rsel = " ".join(f"rsel_b{m}" for m in range(MUX))
    wsel = " ".join(f"wsel{m}" for m in range(MUX))
    start = DROOP_START_NS - EDGE_NS / 2
    held = {
        "pch_b": f"pwl(0 0 {start:.4f}n 0 {start + EDGE_NS:.4f}n {{vdd}})",
        "wen": "0", "se": "0", "le": "0", "d0": "0", "wl_off": "0",
    }
    for position in range(MUX):
        held[f"rsel_b{position}"] = (f"pwl(0 {{vdd}} {start:.4f}n {{vdd}} {start + EDGE_NS:.4f}n 0)"
                                     if position == read.position else "{vdd}")
        held[f"wsel{position}"] = "0"
    first, last = DROOP_WINDOW_NS

    lines = [
        "girb model droop: leakage of the unselected cells of the read column onto the high sense line",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        f".subckt model_droop {' '.join(f'wl{row}' for row in range(ROWS))} pch_b {rsel} {wsel} d0 wen se le "
        "dout0 rbl0 rblb0 vdd_array vdd vss",
        *bit_lines(0),
        ".ends",
        "",
        "vsupply vdd 0 {vdd}",
        "* strobes and held inputs through the source impedance",
    ]
    lines += source_lines(held)
    lines += [
        "",
        f"xdut {' '.join(['wl_off'] * ROWS)} pch_b {rsel} {wsel} d0 wen se le dout0 rbl0 rblb0 vdd vdd 0 model_droop",
        f"cload0 dout0 0 {DOUT_LOAD_FF}f",
        "xload0 dout0 0 0 vdd vdd dout0_next sky130_fd_sc_hd__inv_2",
        "",
    ]
    lines += preset_lines(presets, unselected)
    lines += [
        "",
        ".csparam vdd_v={vdd}",
        "",
        ".control",
        "save v(rbl0) v(rblb0)",
    ]
    lines += save_lines([probe for probe, _ in presets])
    lines += [f"tran {STEP_NS * 1000:.0f}p {last:g}n 0 {MODEL_MAX_STEP_NS * 1000:.0f}p"]
    lines += preset_check(presets, DROOP_START_NS / 2)
    lines += [
        f"meas tran high_first find v(rbl0) at={first:g}n",
        f"meas tran high_last find v(rbl0) at={last:g}n",
        f"let droop_mv_per_ns = (high_first - high_last) * 1000 / {last - first:g}",
        'echo "bad_presets = $&bad_presets"',
        "let high_mv = high_first * 1000",
        'echo "high_mv = $&high_mv"',
        'echo "droop_mv_per_ns = $&droop_mv_per_ns"',
        f"meas tran high_b_first find v(rblb0) at={first:g}n",
        f"meas tran high_b_last find v(rblb0) at={last:g}n",
        f"let droop_b_mv_per_ns = (high_b_first - high_b_last) * 1000 / {last - first:g}",
        'echo "droop_b_mv_per_ns = $&droop_b_mv_per_ns"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sense_amp_lines(instance):
    """One sense amplifier with its dout load, for the decks that drive it directly."""
    return [
        "vsupply vdd 0 {vdd}",
        f"x{instance} rbl rblb pch_b se le dout pending vdd 0 sense_amp",
        f"cdout dout 0 {DOUT_LOAD_FF}f",
        "xload dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__inv_2",
    ]


def model_offset_deck():
    """Input offset of a sense amplifier at the common mode given by .param common_mv, found by
    bisection of the input difference to about 0.03 uV, so that two seeds do not tie by rounding."""
    lines = [
        "girb model offset: fine bisection of the input difference of one sense amplifier",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        *sense_amp_lines("offset"),
        "* the search alters only the two half differences, because $& passes six digits, which on the",
        "* whole input level would round it to 10 uV",
        "vcommon common 0 {common_mv/1000}",
        "vtest rbl_src common 0",
        "vtest_b common rblb_src 0",
        f"rtest rbl_src rbl {SOURCE_OHM}",
        f"rtest_b rblb_src rblb {SOURCE_OHM}",
        "",
        *offset_strobes(),
        "",
        ".csparam vdd_v={vdd}",
        "",
        ".control",
        "save v(xoffset.sense) v(xoffset.sense_b) v(xoffset.hold) v(xoffset.hold_b)",
        "setplot const",
        "let bad_presets = 0",
        f"let low = -{SEARCH_SPAN_MV / 1000:g}",
        f"let high = {SEARCH_SPAN_MV / 1000:g}",
        "let step = 0",
        *bisection(MODEL_SEARCH_STEPS, [
            "  let half_difference = middle/2",
            "  alter vtest dc = $&half_difference",
            "  alter vtest_b dc = $&half_difference",
        ]),
        "let offset_uv = (low + high)*500000",
        'echo "bad_presets = $&bad_presets"',
        "* echo keeps six digits, too few to tell seeds apart",
        "set numdgt=12",
        "print offset_uv",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_sense_deck():
    """Decision and dout times of a sense amplifier reading .param read_one (1 or 0): the line that stays
    high is held at .param high_mv and the other split_mv below it, with se's edge (se_edge_ns) and its lead
    on le (le_delay_ns) from the read, and dout starting at the other value."""
    def rise(at, edge):
        return f"pwl(0 0 {{({at} - {edge}/2)*1e-9}} 0 {{({at} + {edge}/2)*1e-9}} {{vdd}})"

    lines = [
        "girb model sense: decision time of one sense amplifier at a known split",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        *sense_amp_lines("sense"),
        "vtest rbl_src 0 {(high_mv - (1 - read_one)*split_mv)/1000}",
        "vtest_b rblb_src 0 {(high_mv - read_one*split_mv)/1000}",
        f"rtest rbl_src rbl {SOURCE_OHM}",
        f"rtest_b rblb_src rblb {SOURCE_OHM}",
        "",
        f"vpch pch_src 0 pwl(0 0 {0.3 - EDGE_NS / 2:.4f}n 0 {0.3 + EDGE_NS / 2:.4f}n {{vdd}})",
        f"vse se_src 0 {rise(SENSE_SE_NS, 'se_edge_ns')}",
        f"vle le_src 0 {rise(f'{SENSE_SE_NS} + le_delay_ns', 'se_edge_ns')}",
        f"rpch pch_src pch_b {SOURCE_OHM}",
        f"rse se_src se {SOURCE_OHM}",
        f"rle le_src le {SOURCE_OHM}",
        ".ic v(xsense.hold)={vdd*(1 - read_one)} v(xsense.hold_b)={vdd*read_one}",
        "",
        ".csparam vdd_v={vdd}",
        ".csparam half={vdd/2}",
        ".csparam read_one={read_one}",
        "",
        ".control",
        "save v(se) v(dout) v(xsense.one) v(xsense.zero) v(xsense.hold) v(xsense.hold_b)",
        f"tran 5p {SENSE_AMP_STOP_NS:g}n 0 20p",
        "* the decision node and dout of the value read, with dout turned so that both rise",
        "let decided = read_one*v(xsense.one) + (1 - read_one)*v(xsense.zero)",
        "let undecided = (1 - read_one)*v(xsense.one) + read_one*v(xsense.zero)",
        "let output = read_one*v(dout) + (1 - read_one)*(vdd_v - v(dout))",
        f"meas tran hold_start find v(xsense.hold) at={SENSE_SE_NS / 2:g}n",
        f"meas tran hold_b_start find v(xsense.hold_b) at={SENSE_SE_NS / 2:g}n",
        "let bad_presets = (abs(hold_start - vdd_v*(1 - read_one)) gt 0.1) + (abs(hold_b_start - vdd_v*read_one) gt 0.1)",
        f"meas tran decided_peak max decided from={SENSE_SE_NS / 2:g}n",
        f"meas tran undecided_peak max undecided from={SENSE_SE_NS / 2:g}n",
        f"meas tran output_end find output at={SENSE_AMP_STOP_NS - 0.05:g}n",
        "let resolved = (decided_peak gt half) * (undecided_peak lt half) * (output_end gt half)",
        'echo "bad_presets = $&bad_presets"',
        'echo "resolved = $&resolved"',
        "if resolved",
        "  meas tran se_at when v(se)=half rise=1",
        "  meas tran decided_at when decided=half rise=1",
        "  meas tran dout_at when output=half rise=1",
        "  let t_sense_ns = (decided_at - se_at) * 1e9",
        "  let t_out_ns = (dout_at - decided_at) * 1e9",
        '  echo "t_sense_ns = $&t_sense_ns"',
        '  echo "t_out_ns = $&t_out_ns"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_noise_deck():
    """Input-referred noise of a sense amplifier in the first moment of a decision: se high, both inputs at
    .param common_mv and the sense nodes still at vdd, integrated from f_low to f_high."""
    lines = [
        "girb model noise: input-referred noise of one sense amplifier as it starts to decide",
        "* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand",
        "",
        *sense_amp_lines("noise"),
        "vtest rbl_src 0 dc {common_mv/1000} ac 1",
        "vtest_b rblb_src 0 dc {common_mv/1000}",
        f"rtest rbl_src rbl {SOURCE_OHM}",
        f"rtest_b rblb_src rblb {SOURCE_OHM}",
        "vpch pch_src 0 {vdd}",
        "vse se_src 0 {vdd}",
        "vle le_src 0 0",
        f"rpch pch_src pch_b {SOURCE_OHM}",
        f"rse se_src se {SOURCE_OHM}",
        f"rle le_src le {SOURCE_OHM}",
        "",
        "* the sense nodes are held at vdd by noiseless fixture resistors, so that the input pair's",
        "* differential current is read out while it is still in saturation; at the latch's own balanced",
        "* point the pair is in triode and its noise referred to the input is many times too high",
        "rhold xnoise.sense vdd 100 noisy=0",
        "rhold_b xnoise.sense_b vdd 100 noisy=0",
        "",
        ".csparam vdd_v={vdd}",
        ".csparam f_low={f_low}",
        ".csparam f_high={f_high}",
        "",
        ".control",
        "op",
        "let balance_mv = (v(xnoise.sense) - v(xnoise.sense_b)) * 1000",
        "let sense_drop_mv = (vdd_v - v(xnoise.sense)) * 1000",
        'echo "balance_mv = $&balance_mv"',
        'echo "sense_drop_mv = $&sense_drop_mv"',
        "noise v(xnoise.sense, xnoise.sense_b) vtest dec 20 $&f_low $&f_high",
        "setplot noise2",
        "let noise_uv = inoise_total * 1e6",
        'echo "noise_uv = $&noise_uv"',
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
    (args.out / "slice.sp").write_text(slice_deck())
    (args.out / "array.sp").write_text(array_deck())
    (args.out / "model_read.sp").write_text(model_read_deck())
    (args.out / "model_read_zero.sp").write_text(model_read_deck(0))
    (args.out / "model_droop.sp").write_text(model_droop_deck())
    (args.out / "model_offset.sp").write_text(model_offset_deck())
    (args.out / "model_sense.sp").write_text(model_sense_deck())
    (args.out / "model_noise.sp").write_text(model_noise_deck())


if __name__ == "__main__":
    main()
