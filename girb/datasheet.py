"""Writes doc/datasheet.md from the last sign-off run, the read-error model, the sizing run and the layout.

Run from the project root as ``python3 -m girb.datasheet`` (make datasheet).
"""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from girb import area as cell_area
from girb.layout_column import CELL_HEIGHT, CELL_WIDTH, CROSS_PAD
from girb.model import TABLE_FIGURES

COMMAND = "make datasheet (python3 -m girb.datasheet)"

# what each bench simulates; signoff's own netlist column says "schematic" for every row of a
# configuration of kind models, although the drawn cells are simulated from their extraction there
MACRO_NETLIST = "extracted slices, columns and replica column, schematic control, decoders, sense timer and completion"
NETLISTS = {
    "macro": MACRO_NETLIST,
    "standby": MACRO_NETLIST,
    "sense": "extracted slice, sense amplifier and replica column, schematic control and decoders",
    "snm": "schematic bit cell",
    "write": "schematic bit cell",
    "leakage": "schematic bit cell",
    "control": "schematic control and decoders",
    "input_lead": "schematic control and decoders",
    "pin_hold": "schematic control and decoders",
    "column": "extracted columns, write driver and sense amplifier",
    "slice": "extracted slice and columns",
    "array": "extracted array",
    "model": "model against extracted reads of both polarities",
    "bist_sim": "logic",
    "bist_flow": "logic",
}

MACRO_FIGURES = ("access_ns", "energy_pj", "split_mv")

MODEL_COLUMNS = ["corner", "t_wl_ns", "t_se_ns", "split_one_mv", "split_zero_mv", "droop_mv", "offset_sigma_mv",
                 "offset_mean_mv", "noise_mv", "margin_one_sigma", "margin_zero_sigma", "margin_sigma", "fail_log10",
                 "delay_1e9_ns", "access_one_ns", "access_read_one_ns", "access_zero_ns", "access_read_zero_ns",
                 "access_error_pct"]
FAIL_FLOOR = -300

LAYOUT_ORDER = ["column", "column_cut", "write_driver", "sense_amp", "slice", "array"]
LAYOUT_NAMES = {"column": "column", "column_cut": "column with cut selects", "write_driver": "write driver",
                "sense_amp": "sense amplifier", "slice": "slice", "array": "16 by 16 array"}
AREA_TOLERANCE = 0.005

PLOTS = [
    ("butterfly.png", "Butterfly curves", "Butterfly curves of the schematic bit cell with their largest squares, "
     "hold and read at the worst corner of the read margin and write at that of the write margin (make butterfly)"),
    ("sizing.png", "f(SNM) against cell area", "f(SNM) against cell area of the schematic cells swept by make sizing"),
    ("split.png", "Split against time", "Split at the sense-amplifier inputs against time with the se edge, from "
     "the model (make model)"),
    ("read_failure.png", "Read-failure probability", "Read-failure probability against the delay from wordline to "
     "se, from the model (make model)"),
    ("slice.png", "Column slice layout", "Drawn layout of the column slice"),
]

CONDITION_UNITS = {"temp": "C", "vdd": "V"}


class DatasheetError(Exception):
    """An input that is missing, garbled or at odds with another."""


# inputs

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def load_config(path):
    """The configuration with its includes, as (settings, [(row, locked)])."""
    path = Path(path)
    try:
        settings = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows = [(row, False) for row in settings.get("spec", [])]
    corners = list(settings.get("corner", []))
    includes = settings.get("include", [])
    # include paths are relative to the project root, the folder above the configurations
    for name in [includes] if isinstance(includes, str) else includes:
        included, included_rows = load_config(path.parent.parent / name)
        rows = [(row, True) for row, _ in included_rows] + rows
        corners += included.get("corner", [])
        settings.setdefault("kind", included.get("kind"))
    settings["corner"] = corners
    return settings, rows


def configurations(folder):
    names = sorted(path for path in Path(folder).glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not names:
        raise DatasheetError(f"no configuration in {folder}")
    return names


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("name", "verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    if report["verdict"] == "PARTIAL":
        raise DatasheetError(f"{path}: a partial run, which leaves checks out")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def parse_where(where, corners, source):
    """(corner, conditions, statistic) of a values.csv place such as 'ss_cold temp=85' or 'tt, 3sigma of 100 samples'."""
    match = re.fullmatch(r"(\w+)((?: \w+=\S+)*)(?:, (.+))?", where)
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"{source}: unknown place {where!r}")
    conditions = tuple(match.group(2).split())
    return match.group(1), conditions, match.group(3) or ""


def read_values(path, rows, corners):
    """{row: [(corner, conditions, value)]} from a values.csv."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {header}")
    values = {}
    for line, fields in enumerate(reader, start=2):
        if not fields:
            continue
        source = f"{path}:{line}"
        if len(fields) != 5:
            raise DatasheetError(f"{source}: expected 5 fields, found {len(fields)}")
        name, where, value, unit, _ = fields
        if name not in rows:
            raise DatasheetError(f"{source}: row {name!r} is not in the configuration")
        if unit != rows[name].get("unit", ""):
            raise DatasheetError(f"{source}: unit {unit!r} where the row gives {rows[name].get('unit', '')!r}")
        corner, conditions, _ = parse_where(where, corners, source)
        values.setdefault(name, []).append((corner, conditions, number(value, source)))
    return values


def read_figures(path):
    """name = number lines of a bench log."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return figures


def model_labels():
    """{label: figure name} of the model's own table."""
    return {label.lower(): name for name, label in TABLE_FIGURES}


def first_table(lines, path):
    """Rows of cells of the first markdown table, header first, separator checked and dropped."""
    start = next((index for index, line in enumerate(lines) if line.strip().startswith("|")), None)
    if start is None:
        raise DatasheetError(f"{path}: no table")
    block = []
    for line in lines[start:]:
        if not line.strip().startswith("|"):
            break
        block.append(line.strip())
    if len(block) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", block[1]):
        raise DatasheetError(f"{path}: the table has no separator line or no rows")
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in [block[0], *block[2:]]]
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise DatasheetError(f"{path}: a line has {len(row)} cells, the header {len(rows[0])}")
    return rows


def read_model(path, corners):
    """(first line, {corner: {figure: value or None}}) from the model's markdown table.

    The table has either one line for each corner under figure names, or one line for each figure, named or
    labelled as girb.model labels it, under the corners.
    """
    lines = read_text(path).splitlines()
    if not lines or not lines[0].strip():
        raise DatasheetError(f"{path}: no first line naming the command that wrote it")
    heading = re.sub(r"^(<!--|#+)\s*|\s*-->$", "", lines[0].strip()).rstrip(".")
    heading = heading[:1].lower() + heading[1:]

    rows = first_table(lines, path)
    header = [cell.lower() for cell in rows[0]]
    columns = {}
    if header[0] == "corner":
        for row in rows[1:]:
            if row[0] in columns:
                raise DatasheetError(f"{path}: corner {row[0]} appears twice")
            columns[row[0]] = dict(zip(header[1:], row[1:]))
    else:
        labels = model_labels()
        for row in rows[1:]:
            name = labels.get(row[0].lower(), row[0])
            for corner, cell in zip(rows[0][1:], row[1:]):
                columns.setdefault(corner, {})[name] = cell

    model = {}
    for corner, cells in columns.items():
        if corner not in corners:
            raise DatasheetError(f"{path}: unknown corner {corner!r}")
        missing = [name for name in MODEL_COLUMNS[1:] if name not in cells]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)} at {corner}")
        model[corner] = {name: None if cells[name].lower() in ("", "none", "not measured")
                         else number(cells[name], f"{path}: {corner} {name}") for name in MODEL_COLUMNS[1:]}
    if not model:
        raise DatasheetError(f"{path}: the table has no corner")
    return heading, model


def read_sizing(path):
    """The chosen cell, the square-law bounds and the worst points of runs/sizing.csv."""
    lines = [line for line in read_text(path).splitlines() if not line.startswith("#")]
    records = list(csv.DictReader(lines))
    chosen = [record for record in records if record.get("kind") == "chosen"]
    if len(chosen) != 1:
        raise DatasheetError(f"{path}: {len(chosen)} chosen cells")
    bounds = {record["name"]: record for record in records if record.get("kind") == "bound"}
    worst = {record["name"]: record for record in records if record.get("kind") == "worst"}
    for name in ("access_over_pulldown_max", "access_over_load_min"):
        if name not in bounds:
            raise DatasheetError(f"{path}: no bound {name}")
    for name in ("hold", "read", "write"):
        if name not in worst:
            raise DatasheetError(f"{path}: no worst point for {name}")

    swept = [record for record in records if record.get("kind") == "cell"]
    outside = [record for record in swept if "outside" in record.get("note", "")]
    cell = {key: number(chosen[0][key], f"{path}: chosen {key}")
            for key in ("w_pd", "w_pu", "w_pg", "l_pd", "l_pu", "l_pg", "hold_mv", "read_mv", "write_mv",
                        "fsnm_mv", "area_um2")}
    return {"cell": cell,
            "bounds": {name: number(bounds[name]["value"], f"{path}: bound {name}") for name in bounds},
            "bound_notes": {name: bounds[name]["note"] for name in bounds},
            "worst": {name: (worst[name]["process"], worst[name]["vdd"], worst[name]["temp"]) for name in worst},
            "swept": len(swept), "outside": len(outside)}


def layout_size(path):
    """Width and height in um of the one top cell of a GDS file."""
    import klayout.db as db

    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width(), box.height()


def project_commit(root, out):
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    generated = {os.path.relpath(out, root)}
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if line[3:] not in generated]
    return commit, changed


def changed_inputs(report, root):
    """Source inputs of a run (outside build/) whose content differs from the checkout, and their count."""
    inputs = {path: digest for path, digest in report.get("inputs", {}).items() if not path.startswith("build/")}
    changed = []
    for path, digest in sorted(inputs.items()):
        file = Path(root) / path
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(path)
    return changed, len(inputs)


# figures

def fmt(value):
    if value is None:
        return "not measured"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def size_text(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def condition_text(conditions):
    parts = []
    for condition in conditions:
        key, _, value = condition.partition("=")
        parts.append(f"{value} {CONDITION_UNITS[key]}" if key in CONDITION_UNITS else condition)
    return ", ".join(parts)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"{fmt(low)}{unit}"
        return f"{fmt(low)} to {fmt(high)}{unit}"
    if low is not None:
        return f"at least {fmt(low)}{unit}"
    if high is not None:
        return f"at most {fmt(high)}{unit}"
    raise DatasheetError(f"row {row['name']} has no limit")


def worst(row, entries):
    """The entry that lies worst against the row's limit."""
    if row.get("max") is not None:
        return max(entries, key=lambda entry: entry[2])
    return min(entries, key=lambda entry: entry[2])


def corner_cells(row, entries, corners):
    """One cell for each corner: the worst figure there, blank where the row is not set."""
    set_at = row.get("corners", corners)
    cells = []
    for corner in corners:
        if corner not in set_at:
            cells.append("")
            continue
        here = [entry for entry in entries if entry[0] == corner]
        if not here:
            cells.append("not measured")
            continue
        _, conditions, value = worst(row, here)
        varied = len({entry[1] for entry in here}) > 1
        cells.append(f"{fmt(value)} ({condition_text(conditions)})" if varied and conditions else fmt(value))
    return cells


def statuses(report):
    """{row: status} from a report: met, not met, not measured, with any pending reason."""
    result = {}
    for item in report["checks"]["spec"].get("items", []):
        status = item.get("status")
        if status == "pass":
            text = "met"
        elif status == "fail":
            text = "not met"
        else:
            raise DatasheetError(f"{report['name']}: row {item.get('name')} has status {status!r}")
        result[item.get("name")] = (text, item.get("pending", ""))
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\w+), ([^:]+):", note)
        if match:
            result[match.group(1)] = (match.group(2).split(" on the ")[0], "")
    return result


def status_cell(name, entries, status, stretch):
    if name not in status:
        text = "not run"
    else:
        text, pending = status[name]
        if not entries:
            text = "not measured"
        if pending:
            text = f"{text} (pending: {pending})"
    return f"{text}, stretch" if stretch else text


def bench_netlist(row):
    bench = row["figure"].split(".")[0]
    if bench not in NETLISTS:
        raise DatasheetError(f"row {row['name']}: no netlist is known for bench {bench!r}")
    return NETLISTS[bench]


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return out


# collection

class Run:
    """One configuration and its last run."""

    def __init__(self, config_path, values_folder, root):
        self.config_path = Path(config_path)
        self.name = self.config_path.stem
        self.settings, rows = load_config(config_path)
        self.rows = {row["name"]: row for row, _ in rows}
        self.locked = {row["name"] for row, locked in rows if locked}
        self.corners = [corner["name"] for corner in self.settings["corner"]]
        if not self.corners:
            raise DatasheetError(f"{config_path}: no corner")
        self.folder = Path(values_folder) / self.name
        self.report = read_report(self.folder / "report.json")
        if self.report["name"] != self.name:
            raise DatasheetError(f"{self.folder}/report.json is the run of {self.report['name']!r}")
        self.values = read_values(self.folder / "spec" / "values.csv", self.rows, self.corners)
        self.status = statuses(self.report)
        for name in self.status:
            if name not in self.rows and name != "corners":
                raise DatasheetError(f"{self.name}: the report has row {name!r}, which the configuration lacks")
        self.changed, self.inputs = changed_inputs(self.report, root)
        self.benches = {bench["name"] for bench in self.settings.get("bench", [])}

    def label(self):
        version = self.report.get("version", "unknown")
        return f"`signoff run {self.config_path.parent.name}/{self.config_path.name}` (signoff {version})"

    def lines(self, names):
        out = []
        for name in names:
            row = self.rows[name]
            entries = self.values.get(name, [])
            about = row.get("about", name)
            out.append([f"{about} ({name})", limit_text(row), *corner_cells(row, entries, self.corners),
                        bench_netlist(row), status_cell(name, entries, self.status, row.get("stretch", False))])
        return out


def macro_corners(run):
    """[(label, conditions text, {figure: value})] from the macro bench's post.log at each place it ran."""
    corners = {corner["name"]: corner for corner in run.settings["corner"]}
    places = []
    for corner in run.corners:
        places.append((corner, ()))
    for name, row in run.rows.items():
        if not row["figure"].startswith("macro."):
            continue
        for corner, conditions, _ in run.values.get(name, []):
            own = tuple(f"{key}={corners[corner][key]}" for key in CONDITION_UNITS if key in corners[corner])
            extra = tuple(condition for condition in conditions if condition not in own)
            if extra and (corner, extra) not in places:
                places.append((corner, extra))
    places.sort(key=lambda place: run.corners.index(place[0]))

    result = []
    for corner, conditions in places:
        folder = "_".join([corner, *(condition.replace("=", "_") for condition in conditions)])
        figures = read_figures(run.folder / "spec" / "macro" / folder / "post.log")
        missing = [name for name in MACRO_FIGURES if name not in figures]
        if missing:
            raise DatasheetError(f"{run.folder}/spec/macro/{folder}/post.log: no {', '.join(missing)}")
        settings = dict(corners[corner])
        for condition in conditions:
            key, _, value = condition.partition("=")
            settings[key] = number(value, f"{corner} {condition}")
        label = f"{corner} at {condition_text(conditions)}" if conditions else corner
        result.append((label, corner_text(settings), figures))
    return result


def corner_text(corner):
    text = f"{corner['process']}, {fmt(corner['vdd'])} V, {fmt(corner['temp'])} C"
    if corner.get("res"):
        text += f", res and cap {corner['res']}"
    return text


def area_cells(runs, gds):
    """[(cell, width, height, area, run)] of every drawn cell whose area a run reports."""
    found = {}
    for run in runs:
        for key, value in run.report["figures"].items():
            match = re.fullmatch(r"(\w+)\.area_um2", key)
            if match and match.group(1) not in found:
                found[match.group(1)] = (value, run)
    cells = []
    for cell in sorted(found, key=lambda name: (LAYOUT_ORDER.index(name) if name in LAYOUT_ORDER else 99, name)):
        reported, run = found[cell]
        width, height = layout_size(Path(gds) / f"{cell}.gds")
        if abs(width * height - reported) > AREA_TOLERANCE * reported:
            raise DatasheetError(f"{gds}/{cell}.gds covers {width * height:.3f} um2, the run of {run.name} "
                                 f"reports {reported:.3f} um2: the layout has changed since the run")
        cells.append((cell, width, height, reported, run))
    return cells


# the document

def ports_section():
    return [
        "## Ports", "",
        *table(["Port", "Direction", "Function"], [
            ["clk", "in", "The rising edge starts an access. High phase: access. Low phase: precharge."],
            ["cs", "in", "Chip select, active high. A cycle with cs low does nothing and dout holds."],
            ["we", "in", "High for a write, low for a read"],
            ["addr[5:0]", "in", "Row addr[5:2], mux position addr[1:0]"],
            ["din[3:0]", "in", "Write data"],
            ["dout[3:0]", "out", "Read data, held until the next read"],
            ["vdd", "supply", "Periphery supply, 1.8 V nominal, 1.62 to 1.98 V"],
            ["vdd_array", "supply", "Supply of the bit cells and the bitline precharge, at the level of vdd, kept "
             "apart so that array standby can be measured"],
            ["vss", "supply", "Ground"],
        ]), ""]


def operation_section():
    return [
        "## Operation", "",
        "Every access starts at the rising edge of clk, where cs, we, addr and din are sampled. we, addr and din "
        "pass through a latch, transparent only while clk is low and precharge is on, and a second stage that "
        "changes once a cycle just after the rising edge. cs has the latch alone, because it gates the access at "
        "the edge itself. Each pin reaches its latch through an always-on transmission gate whose delay outlasts "
        "the latch's closing, so an input that changes at the clk edge is not taken in.", "",
        "In the high phase the addressed wordline is high. In a write the write driver pulls one bitline of the "
        "addressed column low through the NMOS write leg of the mux. In a read the cell discharges one bitline, "
        "the PMOS read leg passes the split to the sense lines, and se fires the current-controlled latch. se is "
        "timed by the cells: in a read a short replica wordline opens three cells of a replica column at the far "
        "end of the wordlines, whose storage nodes are tied in the layout to hold 0, and an inverter on their "
        "bitline raises se once it has fallen to a little above half of vdd. The wordline enable waits for precharge off and for a replica of the address "
        "path, so no wordline rises before the address has settled at the decoders. Each sense amplifier reports "
        "its decision on pending, and the hold latch takes the result only once all four bits have decided, and "
        "before se falls, because the sense amplifier resets its outputs high while se is low. It drives dout "
        "until the next read.", "",
        "In the low phase the wordline is low and the precharge restores the bitlines and the sense lines to vdd. "
        "The input latches reopen only once precharge is back on, after every wordline, wen and wsel has fallen.",
        "",
        "A cycle with cs low does nothing. The internal access clock stays low, so no second stage, timer, "
        "wordline, strobe or select moves, precharge stays on and dout holds.",
        ""]


def timing_section(girb, places):
    lines = [
        "## Timing", "",
        *table(["Parameter", "Value"], [
            ["Clock", "50 MHz, 10 ns high phase and 10 ns low phase"],
            ["Setup of cs, we, addr and din to the rising edge of clk", "2 ns"],
            ["Hold of cs, we, addr and din after the rising edge of clk", "0 ns"],
            ["Slowest clk edge for that hold (10 to 90 %)", "400 ps"],
            ["Clock to data (clk to dout at 50 %)", "per corner, below"],
        ]), "",
        "The hold is shown by the pin_hold bench, in which every pin crosses half 0 ns after clk crosses half, "
        "with 40 ps input edges through 50 ohm and a 400 ps clk edge, in both directions and at every corner, "
        "and with 50 mismatch seeds at ss_cold (rows pin_hold and pin_hold_mismatch). The macro bench presents "
        "correct inputs from 2 ns before each rising edge up to 0.15 ns after it and their inverse at every other "
        "time. Its inputs and clock come through 50 ohm with 150 ps edges, and each dout is loaded with 20 fF and "
        "a sky130_fd_sc_hd__inv_2.",
        "",
        f"The figures below are the macro bench's at each place where {girb.label()} ran it, on "
        f"{MACRO_NETLIST}. Clock to data is the slowest of the 32 reads, energy is the supply energy of a read or "
        "write cycle averaged over the 64 accesses, and the split is the least split at the sense lines at the "
        "se edge.", "",
        *table(["Corner", "Process, supply, temperature", "Clock to data (ns)", "Energy per access (pJ)",
                "Split at se (mV)"],
               [[label, text, fmt(figures["access_ns"]), fmt(figures["energy_pj"]), fmt(figures["split_mv"])]
                for label, text, figures in places]), ""]
    return lines


def results_section(runs, girb):
    lines = ["## Results", ""]
    corners = girb.settings["corner"]
    same = all(run.corners == girb.corners for run in runs)
    lines += ["Every configuration runs at these corners." if same else f"The {girb.name} configuration runs at "
              "these corners.", "",
              *table(["Corner", "Process", "Supply (V)", "Temperature (C)", "res and cap"],
                     [[c["name"], c["process"], fmt(c["vdd"]), fmt(c["temp"]), c.get("res", "typical")]
                      for c in corners]), ""]
    lines += [
        "Each table gives every row's worst figure at each corner, its limit, the netlist that its bench "
        "simulates and its status in the run. A blank cell is a corner at which the row is not set. signoff marks "
        f"every row of the {girb.name} configuration (kind models) as met on the schematic, although its benches "
        "simulate the drawn cells from their extraction. The Netlist column therefore names what each bench "
        "simulates, from a table kept in the datasheet generator.", ""]

    binding = [name for name in girb.rows if name in girb.locked and not girb.rows[name].get("stretch")]
    stretch = [name for name in girb.rows if girb.rows[name].get("stretch")]
    own = [name for name in girb.rows if name not in girb.locked and not girb.rows[name].get("stretch")]
    header = ["Row", "Limit", *girb.corners, "Netlist", "Status"]

    lines += ["### Specification rows", "", f"Figures from {girb.label()}, verdict {girb.report['verdict']}.", "",
              *table(header, girb.lines(binding)), ""]
    lines += [f"Array standby and energy per access are set at one corner each, ff_hot and tt. The energy at the "
              "other corners is given under Timing. The sense_margin row divides each seed's sense offset, taken "
              "with the two sense lines moved apart symmetrically about the common mode of that seed's own read at "
              "the se edge, by the split of the same read.", ""]
    if stretch:
        lines += ["### Stretch rows", "", "Stretch rows are printed and gate nothing.", "",
                  *table(header, girb.lines(stretch)), ""]
    if own:
        lines += ["### Project rows", "",
                  "These rows hold the cycle order, the idle cycle and the pattern checks that the macro relies on.",
                  "", *table(header, girb.lines(own)), ""]
    for run in runs:
        if run is girb:
            continue
        lines += [f"### {run.name.capitalize()} configuration", "",
                  f"Figures from {run.label()}, verdict {run.report['verdict']}, with DRC, LVS and extraction of "
                  "the drawn cells.", "",
                  *table(["Row", "Limit", *run.corners, "Netlist", "Status"], run.lines(list(run.rows))), ""]
        checks = [f"{label} {'passed' if run.report['checks'][check]['status'] == 'pass' else 'failed'}"
                  for check, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction"))
                  if check in run.report["checks"]]
        if checks:
            lines += [f"In the same run {', '.join(checks[:-1])} and {checks[-1]}." if len(checks) > 1
                      else f"In the same run {checks[0]}.", ""]
    return lines


def model_section(heading, model, girb, source):
    lines = [
        "## Read-error model", "",
        "The read-error model predicts the access time and the read-failure probability of a read of each "
        "polarity at a corner from block simulations at that corner: the wordline and se times and the split at "
        "the sense lines from two reads of the extracted slice with the control and a row driver around it, one "
        "of a 1 and one of a 0, the sense offset mean and sigma from seeded offset samples, taken with the two "
        "sense lines moved apart symmetrically about their common mode at the se edge of those reads, the leakage "
        "of the unselected cells of a column as a droop of the line that should stay high, and the sense amplifier's "
        "input-referred noise. The noise is an estimate from a .noise run, because ngspice has no periodic noise "
        "analysis. The access time is t_se + t_sense(split(t_se)) + t_out for each polarity, and the failure "
        "probability of one read is the Gaussian tail of the offset and noise beyond the split less the droop, "
        "with the offset mean taken against the read of a 1 and for the read of a 0 when it is positive, and the "
        "lesser margin of the two. Each polarity is compared with its own transistor read of the extracted slice "
        "at the same corner, and the model error is the worse of the two.",
        "", f"The figures come from {source} ({heading}).", ""]
    order = [corner for corner in girb.corners if corner in model]

    def probability(value):
        if value is None:
            return "not measured"
        if value <= FAIL_FLOOR:
            return f"below 1e{FAIL_FLOOR}"
        return f"{10 ** value:.1e}"

    def delay(figures):
        if figures["t_se_ns"] is None or figures["t_wl_ns"] is None:
            return "not measured"
        return fmt(figures["t_se_ns"] - figures["t_wl_ns"])

    def cells(figures, *names):
        return [fmt(figures[name]) for name in names]

    lines += table(["Corner", "Failure probability of one read", "Margin, read of 1 (sigma)",
                    "Margin, read of 0 (sigma)", "wl to se (ns)", "wl to se for one failure in 1e9 reads (ns)",
                    "Access of 1, model (ns)", "Access of 1, transistor read (ns)", "Access of 0, model (ns)",
                    "Access of 0, transistor read (ns)", "Model error, worse polarity (%)"],
                   [[corner, probability(model[corner]["fail_log10"]),
                     *cells(model[corner], "margin_one_sigma", "margin_zero_sigma"), delay(model[corner]),
                     *cells(model[corner], "delay_1e9_ns", "access_one_ns", "access_read_one_ns", "access_zero_ns",
                            "access_read_zero_ns", "access_error_pct")]
                    for corner in order])
    lines += ["", "The model's inputs at each corner:", ""]
    lines += table(["Corner", "Wordline from clk (ns)", "se from clk (ns)", "Split at se, read of 1 (mV)",
                    "Split at se, read of 0 (mV)", "Droop (mV)", "Offset mean (mV)", "Offset sigma (mV)",
                    "Noise, estimate (mV)"],
                   [[corner, *cells(model[corner], "t_wl_ns", "t_se_ns", "split_one_mv", "split_zero_mv", "droop_mv",
                                    "offset_mean_mv", "offset_sigma_mv", "noise_mv")]
                    for corner in order])
    row = girb.rows.get("model_access")
    if row:
        lines += ["", f"The specification's row model_access asks for a model error of {limit_text(row)} at "
                  f"{', '.join(row.get('corners', girb.corners))}.", ""]
    else:
        lines += [""]
    return lines


def plots_section(plots, out):
    lines = ["## Curves", ""]
    for name, title, caption in PLOTS:
        path = Path(plots) / name
        link = os.path.relpath(path, Path(out).parent)
        if path.is_file():
            lines += [f"![{title}]({link})", "", f"{caption}.", ""]
        else:
            lines += [f"The plot {link} is missing. It shows the {caption[0].lower()}{caption[1:]}.", ""]
    return lines


def area_section(cells, sizing):
    cell = sizing["cell"]
    equations = cell_area.area(cell["w_pd"], cell["w_pu"], cell["w_pg"], cell["l_pd"], cell["l_pu"], cell["l_pg"])
    if abs(equations - cell["area_um2"]) > 1e-3:
        raise DatasheetError(f"girb.area gives {equations:.4f} um2 for the chosen cell, the sizing run "
                             f"{cell['area_um2']:.4f} um2: the equations have changed since the run")
    height = cell_area.height(cell["w_pd"], cell["w_pu"], cell["l_pg"])
    width = cell_area.width(cell["w_pg"], max(cell["l_pd"], cell["l_pu"]))
    drawn = CELL_WIDTH * CELL_HEIGHT

    rows = [["bit cell, drawn pitch", size_text(CELL_WIDTH), size_text(CELL_HEIGHT), fmt(drawn),
             "girb/layout_column.py"],
            ["bit cell, rewritten area equations", size_text(width), size_text(height), fmt(equations),
             "girb/area.py"]]
    for name, cell_width, cell_height, reported, run in cells:
        rows.append([LAYOUT_NAMES.get(name, name), size_text(cell_width), size_text(cell_height), fmt(reported),
                     f"drawn, run of {run.name}"])
    lines = [
        "## Area", "",
        "The area is reported only, and the specification sets no limit on it. The sizes of the drawn cells are "
        "the bounding boxes of their GDS files in build/gds, and each area is the one that the named sign-off run "
        "reports for the same layout.", "",
        *table(["Cell", "Width (um)", "Height (um)", "Area (um2)", "Source"], rows), ""]
    arrays = [entry for entry in cells if entry[0] == "array"]
    if arrays:
        share = 256 * drawn / arrays[0][3]
        lines += [f"The 256 bit cells take {100 * share:.0f} % of the drawn array, whose periphery holds the "
                  "precharge, the mux legs, the write drivers and the sense amplifiers.", ""]
    lines += ["The control and the decoders are not drawn, so no area is given for the whole macro.", ""]
    return lines


def rule_section(sizing):
    cell = sizing["cell"]
    sizes = (cell["w_pd"], cell["w_pu"], cell["w_pg"], cell["l_pd"], cell["l_pu"], cell["l_pg"])
    effects = cell_area.rule_effects(*sizes)
    dominant = cell_area.dominant_rule(*sizes)
    equations = cell_area.area(*sizes)
    drawn = CELL_WIDTH * CELL_HEIGHT
    rows = [[name, fmt(cell_area.RULES[name]), fmt(saving), f"{100 * saving / equations:.1f}"]
            for name, saving in effects if saving > 0]
    return [
        "## Rule that dominates the cell area", "",
        f"The thesis's equations (1.12) to (1.14) of its first layout type, rewritten with SKY130 logic rules, "
        f"give {fmt(equations)} um2 for the chosen cell. Shrinking each rule alone by 10 % ranks the rules by the "
        f"area they cost, and {dominant}, the contact width, saves the most. The thesis found the same at 250 nm "
        "(section 1.5), where a contact width smaller by 0.16 um made its cell 22.5 % smaller.", "",
        *table(["Rule", "Value (um)", "Area saved by a 10 % shrink (um2)", "Share of the cell (%)"], rows), "",
        f"The drawn cell covers {fmt(drawn)} um2 ({fmt(CELL_WIDTH)} x {fmt(CELL_HEIGHT)} um), "
        f"{100 * (drawn / equations - 1):.0f} % more than the equations. It lies along the wordline with both "
        "inverters side by side and the bitlines on met2, and it carries a substrate tap and a well tap on the "
        "edge that it shares with its mirrored row, which the equations leave out but Magic's latch-up rules "
        f"(LU.2, LU.3, nwell.4) require. Its width is the sum of the two cross-coupling pad centres, "
        f"{size_text(CROSS_PAD)} um from the substrate tap side (licon.2 to the neighbour's tap contact, difftap.3, the "
        "pull-down, difftap.9 with diff/tap.8, the load and licon.9 with psdm.5a) and "
        f"{size_text(CELL_WIDTH - CROSS_PAD)} um on the well side, where licon.14 keeps the far pad from the well tap. "
        "Its height is set both by the n diffusion (poly.5 from the edge tap, the pull-down gate, poly.7 to the "
        "diffusion step, the access gate and licon.11) and by the cross pad (poly.2 on each side of the pad).", ""]


def changes_section(sizing):
    cell = sizing["cell"]
    bounds = sizing["bounds"]
    read_bound = bounds["access_over_pulldown_max"]
    write_bound = bounds["access_over_load_min"]
    ratio_pd = cell["w_pg"] / cell["w_pd"]
    ratio_pu = cell["w_pg"] / cell["w_pu"]
    worst = sizing["worst"]

    def point(name):
        process, vdd, temp = worst[name]
        return f"{process}, {vdd} V, {temp} C"

    rows = [
        ["Supply", "2.5 V", "1.8 V nominal, 1.62 to 1.98 V",
         "The specification carries the design to the kit's 1.8 V devices."],
        ["Devices", "250 nm CMOS, every gate 0.24 um long",
         f"nfet_01v8 and pfet_01v8, pull-down and access {fmt(cell['l_pd'])} um long, load "
         f"{fmt(cell['l_pu'])} um",
         "The load is longer than the minimum because at 0.15 um it leaks more than the cell's share of the "
         "standby row at ff, 1.98 V and 85 C."],
        ["Cell sizes (W)", "pull-down 0.48, load 0.48, access 0.36 um (section 1.3)",
         f"pull-down {fmt(cell['w_pd'])}, load {fmt(cell['w_pu'])}, access {fmt(cell['w_pg'])} um",
         "Both are chosen by f(SNM) against area. Girb takes each margin at the process, supply and temperature "
         "where it is worst, and keeps the read margin 3 sigma of mismatch above the 150 mV row."],
        ["f(SNM)", "586 mV, the read margin (hold 1063 mV, write 996 mV, section 1.3)",
         f"{fmt(cell['fsnm_mv'])} mV, the read margin at {point('read')} (hold {fmt(cell['hold_mv'])} mV at "
         f"{point('hold')}, write {fmt(cell['write_mv'])} mV at {point('write')})",
         "The thesis takes each margin at 2.5 V under one condition, and Girb at the point of its sizing grid "
         "where that margin is worst."],
        ["Access-to-pull-down bound", "W5/W1 at most 0.76 at 2.5 V (section 1.2, equation 1.4)",
         f"at most {fmt(read_bound)} at 1.8 V ({ratio_pd:.2f} in the chosen cell)",
         "The same square-law equations with SKY130 thresholds from ngspice operating points at tt, 1.8 V and "
         f"27 C ({sizing['bound_notes']['access_over_pulldown_max']}). With the cell node held at the "
         "threshold of the other pull-down, the access device has little overdrive left at 1.8 V."
         + (f" Neither bound excludes any of the {sizing['swept']} swept cells, so the SNM sweeps alone limit "
            "the widths." if sizing["swept"] and not sizing["outside"] else "")],
        ["Access-to-load bound", "W6/W4 at least 0.125 at 2.5 V (section 1.2, equation 1.11)",
         f"at least {fmt(write_bound)} at 1.8 V ({ratio_pu:.2f} in the chosen cell)",
         f"Rederived the same way ({sizing['bound_notes']['access_over_load_min']})."],
        ["Cell area", "22.85 um2 (4.2 x 5.44 um) with a 0.48 um contact (section 1.5)",
         f"{fmt(CELL_WIDTH * CELL_HEIGHT)} um2 drawn ({size_text(CELL_WIDTH)} x {size_text(CELL_HEIGHT)} um), "
         f"{fmt(cell['area_um2'])} um2 by the rewritten equations",
         "SKY130's logic rules are smaller (a 0.17 um contact, licon.1), and the drawn cell carries its own taps."],
        ["Precharge", "three PMOS on the precharge signal, two pull-ups and an equaliser, 0.72/0.24 um "
         "(section 2.1)", "two pull-ups (1.0/0.15 um) and an equaliser (0.5/0.15 um) on pch_b, and the same "
         "on the sense lines inside the sense amplifier",
         "The topology is kept, because it is off during the access and pulls the bitlines to the full vdd. "
         "The sense lines behind the mux have a precharge and equaliser of their own."],
        ["Sense amplifier", "a latch type without pass transistors, one for each column, enabled by a NAND of "
         "the read and column-select signals (section 2.5)",
         "a current-controlled latch (input pair on the sense-line gates, se tail, PMOS reset) with a hold latch "
         "loaded by le and a dout buffer, one for each bit behind the mux",
         "The specification sets the current-controlled latch of section 2.5.4, whose sense-line inputs are "
         "gates. Like every latch type it draws no static current once it has latched (section 2.5.5). The hold "
         "latch keeps dout while the amplifier is reset between reads."],
        ["Organisation", "2 Kb as 32 wordlines by 64 columns, a write circuit and a sense amplifier on every "
         "column, the outputs of each group of eight columns joined, no mux, 8-bit words, 25 MHz "
         "(sections 2.2, 2.3 and 3.4)",
         "256 bits as 16 rows by 16 columns, 64 words of 4 bits, a 4:1 column mux with a PMOS read leg and an "
         "NMOS write leg, 50 MHz",
         "The specification sets the word size, the mux and the clock of the packet buffer. Four columns share "
         "one write driver and one sense amplifier."],
        ["Row decoder", "two NAND3, one NOR3 and four inverters for each of 32 rows (section 2.2)",
         "two 2-to-4 predecoders gated by wl_en, a NAND2 and an inverter driver for each row",
         "Gating the predecoders by wl_en keeps the predecoded lines low in the low phase, which brought the "
         "access energy under the 4 pJ row."],
        ["Control", "the read and write pins NANDed with the buffered clock (section 2.7)",
         "input latches and a second stage on clk, clocked NAND gating, se from a replica bitline of three tied "
         "cells in place of the inverter delay chain that the specification names",
         "The latches reopen only with precharge on, so that the next address never reaches a raised wordline, "
         "hold at the pins is 0 ns, and the latched lines change once a cycle to save energy. The delay chain "
         "tracked gate delay rather than cell current and fired se 0.55 ns after a 200 mV split at tt, so the "
         "replica took its place, which cut the read from 3.07 to 2.42 ns at tt."],
    ]
    return [
        "## Changes from the 250 nm design", "",
        "Girb carries the organisation of the 2 Kb, 250 nm, 2.5 V SRAM of the thesis SRAM unit cell optimisation "
        "with 250 nm CMOS technology and 2 Kb SRAM design (chapters 1 and 2) to SKY130 at 1.8 V. The Girb "
        "figures in this table come from the sizing run in runs/sizing.csv, on the schematic bit cell, and from "
        "the circuits.", "",
        *table(["Item", "250 nm design", "Girb", "Reason"], rows), ""]


def runs_section(runs, model_heading, model_source, commit, dirty):
    lines = ["## Runs", "",
             "Every figure above names the run that made it. The sign-off reports give no date or commit, so the "
             f"datasheet names the project commit at which it was written: {commit}"
             + (f", with uncommitted changes to {len(dirty)} tracked files." if dirty else "."), ""]
    rows = []
    for run in runs:
        if run.changed:
            inputs = f"{len(run.changed)} of {run.inputs} changed since the run: {', '.join(run.changed)}"
        else:
            inputs = f"all {run.inputs} unchanged"
        not_run = run.report.get("not_run") or []
        rows.append([run.label(), run.settings.get("kind", ""), run.report["verdict"],
                     ", ".join(not_run) if not_run else "none", inputs])
    lines += table(["Run", "Kind", "Verdict", "Checks not run", "Source inputs against the checkout"], rows)
    lines += ["", f"The read-error model's figures come from {model_source}, whose command is named under "
              "Read-error model, the sizing figures "
              "from runs/sizing.csv (make sizing), and the drawn sizes from build/gds (make gds).", ""]
    return lines


def display(path, root):
    return os.path.relpath(path, root)


def build(root=".", configs=None, values=None, model=None, sizing=None, gds=None, plots=None, out=None):
    root = Path(root)
    configs = Path(configs) if configs else root / "signoff"
    values = Path(values) if values else root / "build" / "signoff"
    model = Path(model) if model else root / "runs" / "model.md"
    sizing = Path(sizing) if sizing else root / "runs" / "sizing.csv"
    gds = Path(gds) if gds else root / "build" / "gds"
    plots = Path(plots) if plots else root / "doc" / "plots"
    out = Path(out) if out else root / "doc" / "datasheet.md"

    runs = [Run(path, values, root) for path in configurations(configs)]
    macro_runs = [run for run in runs if "macro" in run.benches]
    if len(macro_runs) != 1:
        raise DatasheetError(f"{len(macro_runs)} configurations run the macro bench, one expected")
    girb = macro_runs[0]
    runs = [girb] + [run for run in runs if run is not girb]

    places = macro_corners(girb)
    model_heading, model_figures = read_model(model, girb.corners)
    sizing_figures = read_sizing(sizing)
    cells = area_cells(runs, gds)
    commit, dirty = project_commit(root, out)

    lines = [
        f"<!-- generated by {COMMAND} from the last sign-off run. Edit girb/datasheet.py, not this file. -->",
        "# Girb datasheet", "",
        "Girb is a 64-word by 4-bit synchronous 6T SRAM macro in SKY130, built from nfet_01v8 and pfet_01v8 on one "
        "supply of 1.62 to 1.98 V over -40 to 85 C. It reads and writes at 50 MHz and serves as the packet buffer "
        "of a low-power sub-GHz radio. Its 256 cells form a 16 by 16 array with a 2-PMOS precharge and equaliser on "
        "every column. Bit b of every word lives in columns 4b to 4b+3, which share one write driver and one "
        "current-controlled latch sense amplifier with an output hold latch through a 4:1 column mux. The row is "
        "addr[5:2], decoded by NAND gates with inverter wordline drivers, and the mux position is addr[1:0]. "
        "A clocked NAND control times the access, with sense enable from an inverter delay chain. The bit cell "
        "is sized by f(SNM), the least of its hold, read and write static noise margins, against its area.", "",
        *ports_section(),
        *operation_section(),
        *timing_section(girb, places),
        *results_section(runs, girb),
        *model_section(model_heading, model_figures, girb, display(model, root)),
        *plots_section(plots, out),
        *area_section(cells, sizing_figures),
        *rule_section(sizing_figures),
        *changes_section(sizing_figures),
        "## Stability and start-up", "",
        "Girb has no feedback amplifier and no self-biased block, so no stability or start-up figure applies.", "",
        *runs_section(runs, model_heading, display(model, root), commit, dirty),
    ]
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m girb.datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".", help="project root (default: the current folder)")
    parser.add_argument("--configs", help="folder of the sign-off configurations (default: ROOT/signoff)")
    parser.add_argument("--values", help="folder of the sign-off runs (default: ROOT/build/signoff)")
    parser.add_argument("--model", help="the model's table (default: ROOT/runs/model.md)")
    parser.add_argument("--sizing", help="the sizing run (default: ROOT/runs/sizing.csv)")
    parser.add_argument("--gds", help="folder of the drawn cells (default: ROOT/build/gds)")
    parser.add_argument("--plots", help="folder of the plots (default: ROOT/doc/plots)")
    parser.add_argument("--out", help="the datasheet (default: ROOT/doc/datasheet.md)")
    args = parser.parse_args(argv)
    out = Path(args.out) if args.out else Path(args.root) / "doc" / "datasheet.md"
    try:
        text = build(args.root, args.configs, args.values, args.model, args.sizing, args.gds, args.plots, out)
    except DatasheetError as error:
        print(f"girb.datasheet: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
