"""Bit cell sizing by f(SNM), the least of the hold, read and write margins.

Follows the thesis "SRAM unit cell optimisation with 250 nm CMOS technology
and 2 Kb SRAM design" (sections 1.2 to 1.5) with SKY130 devices at 1.8 V.
Run from the project root as ``python3 -m girb.sizing``.
"""

import argparse
import csv
import itertools
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from girb import area as cell_area
from girb import snm

COMMAND = "python3 -m girb.sizing"

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.62, 1.80, 1.98]
TEMPERATURES = [-40, 27, 85]
RESCAP = {"ss": "high", "ff": "low"}

WIDTHS = np.round(np.arange(0.42, 0.90 + 1e-9, 0.04), 2)
LENGTHS = np.round(np.arange(0.15, 0.50 + 1e-9, 0.01), 2)
REFERENCE = {"pd": 0.84, "pu": 0.42, "pg": 0.42}
DEVICES = ("pd", "pu", "pg")

LEAKAGE_POINT = ("ff", 1.98, 85)
LEAKAGE_TARGET_NA = 1.05

READ_ROW_MV = 150.0
MISMATCH_ROW_MV = 50.0
SAMPLES = 100
MAX_CONFIRMATIONS = 12

SWEEP_STEP = 0.02
SWEEP_TOP = 1.98
BATCH_HALVES = 600
WORKERS = 2


# netlists

def header(process, temp=None, mismatch=False, seed=1):
    """Model includes as the sign-off command writes them."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    level = RESCAP.get(process, "typical")
    nominal = {"typical": "nom"}.get(level, level)
    lines = [
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{nominal}.spice",
        f".include {kit}/continuous/parameters_cap_{nominal}.spice",
        f".include {kit}/continuous/models_global.spice",
        f".include {kit}/continuous/models_fet.spice",
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/rescap/res_{level}__cap_{level}.spice",
        f".option seed={seed}",
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines)


def fet(name, drain, gate, source, body, kind, w, l):
    junction = w * 0.29
    perimeter = 2 * (w + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={w:.3f} l={l:.3f} "
            f"ad={junction:.4f} as={junction:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")


def half(tag, bit, wl, node_in, node_out, vdd, size, lengths):
    return "\n".join([
        fet(f"xpd{tag}", node_out, node_in, "0", "0", "nfet", size["pd"], lengths["pd"]),
        fet(f"xpu{tag}", node_out, node_in, vdd, vdd, "pfet", size["pu"], lengths["pu"]),
        fet(f"xpg{tag}", bit, wl, node_out, "0", "nfet", size["pg"], lengths["pg"]),
    ])


def run_deck(text, folder, name):
    """Run one deck in batch mode and return its log; any error is fatal."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck}: {errors[:3] or result.returncode}")
    return log


def read_columns(path, count):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != count + 1:
        raise RuntimeError(f"{path}: expected {count + 1} columns, found {data.shape[1]}")
    return data[:, 0], data[:, 1:]


def sweep_control(files, temps=(None,)):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for temp, (name, vectors) in zip(temps, files):
        if temp is not None:
            lines.append(f"option temp={temp}")
        lines.append(f"dc vx 0 {SWEEP_TOP} {SWEEP_STEP}")
        lines.append(f"wrdata {name} " + " ".join(vectors))
    lines += [".endc", ".end"]
    return "\n".join(lines)


def truncate(x, curves, vdd):
    keep = x <= vdd + 1e-9
    return x[keep], curves[keep]


# (a) lengths bounded by leakage

def leakage_deck(cells, widths):
    process, vdd, temp = LEAKAGE_POINT
    lines = ["girb sizing: cell leakage against lengths", header(process, temp),
             f"vdd vdd 0 {vdd}", "vwl wl 0 0"]
    measures = []
    for index, lengths in enumerate(cells):
        supply, bitline, bitline_bar = f"vs{index}", f"vb{index}", f"vbb{index}"
        lines += [f"{supply} vdd s{index} 0", f"{bitline} vdd b{index} 0", f"{bitline_bar} vdd bb{index} 0",
                  half(f"a{index}", f"b{index}", "wl", f"qb{index}", f"q{index}", f"s{index}", widths, lengths),
                  half(f"b{index}", f"bb{index}", "wl", f"q{index}", f"qb{index}", f"s{index}", widths, lengths),
                  f".ic v(q{index})=0 v(qb{index})={vdd}"]
        measures.append(index)
    lines.append(".tran 10p 2n")
    control = [".control", "set num_threads=1", "run"]
    for index in measures:
        control += [
            f"meas tran q{index}_end find v(q{index}) at=1n",
            f"meas tran qb{index}_end find v(qb{index}) at=1n",
            f"meas tran i{index} avg i(vs{index}) from=1n to=2n",
            f"meas tran ib{index} avg i(vb{index}) from=1n to=2n",
            f"meas tran ibb{index} avg i(vbb{index}) from=1n to=2n",
            f"let total = (i{index} + ib{index} + ibb{index}) * 1e9",
            f"echo \"leak {index} $&total $&q{index}_end $&qb{index}_end\"",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control)


def parse_leakage(log, count):
    values = {}
    vdd = LEAKAGE_POINT[1]
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "leak":
            index, total, low, high = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
            if abs(low) > 0.1 or abs(high - vdd) > 0.1:
                raise RuntimeError(f"leakage cell {index} lost its preset ({low:.3f}, {high:.3f} V)")
            values[index] = total
    if len(values) != count:
        raise RuntimeError(f"leakage: {len(values)} of {count} cells measured")
    return [values[index] for index in range(count)]


def bound_lengths(folder, widths, log):
    """Shortest lengths whose cell leaks no more than the target at ff, 1.98 V, 85 C."""
    base = {device: float(LENGTHS[0]) for device in DEVICES}
    cells = [dict(base)]
    for device in DEVICES:
        for length in LENGTHS[1:]:
            cells.append(dict(base, **{device: float(length)}))
    totals = parse_leakage(run_deck(leakage_deck(cells, widths), folder, "leakage"), len(cells))

    # each device's saving taken alone, then summed over the three
    saving = {}
    position = 1
    for device in DEVICES:
        saving[device] = np.concatenate([[0.0], totals[0] - np.array(totals[position:position + len(LENGTHS) - 1])])
        position += len(LENGTHS) - 1

    rows = []
    for device in DEVICES:
        for length, value in zip(LENGTHS, saving[device]):
            rows.append({"kind": "leakage", "name": device, "l_" + device: length,
                         "value": round(totals[0] - value, 4)})

    target = LEAKAGE_TARGET_NA
    for attempt in range(5):
        best = None
        for choice in itertools.product(range(len(LENGTHS)), repeat=3):
            predicted = totals[0] - sum(saving[device][index] for device, index in zip(DEVICES, choice))
            if predicted > target:
                continue
            lengths = {device: float(LENGTHS[index]) for device, index in zip(DEVICES, choice)}
            cost = (cell_area.area(widths["pd"], widths["pu"], widths["pg"],
                                   lengths["pd"], lengths["pu"], lengths["pg"]), sum(lengths.values()))
            if best is None or cost < best[0]:
                best = (cost, lengths)
        if best is None:
            raise RuntimeError("no lengths up to 0.5 um meet the leakage target")
        lengths = best[1]
        check = parse_leakage(run_deck(leakage_deck([lengths], widths), folder, "leakage_check"), 1)[0]
        log(f"lengths pd {lengths['pd']} pu {lengths['pu']} pg {lengths['pg']} um: {check:.3f} nA "
            f"at ff 1.98 V 85 C (target {LEAKAGE_TARGET_NA} nA, all at 0.15 um: {totals[0]:.3f} nA)")
        if check <= LEAKAGE_TARGET_NA:
            rows.append({"kind": "lengths", "name": "bound", **{"l_" + d: lengths[d] for d in DEVICES},
                         "value": round(check, 4)})
            return lengths, rows
        target *= LEAKAGE_TARGET_NA / check
    raise RuntimeError("leakage bound did not settle in five attempts")


# (b) where each margin is worst

def margins_of(x, hold, read, write):
    return (1e3 * snm.static_margin(x, hold, hold),
            1e3 * snm.static_margin(x, read, read),
            1e3 * snm.write_margin(x, write, read))


def grid_worst(folder, lengths, log):
    decks = []
    for process in PROCESSES:
        lines = [f"girb sizing: reference cell at {process}", header(process), "vx x 0 0", "vzero zero 0 0"]
        vectors = []
        for k, vdd in enumerate(SUPPLIES):
            lines.append(f"vdd{k} vdd{k} 0 {vdd}")
            lines.append(half(f"h{k}", f"vdd{k}", "zero", "x", f"oh{k}", f"vdd{k}", REFERENCE, lengths))
            lines.append(half(f"r{k}", f"vdd{k}", f"vdd{k}", "x", f"or{k}", f"vdd{k}", REFERENCE, lengths))
            lines.append(half(f"w{k}", "zero", f"vdd{k}", "x", f"ow{k}", f"vdd{k}", REFERENCE, lengths))
            vectors += [f"oh{k}", f"or{k}", f"ow{k}"]
        files = [(f"grid_{process}_{index}.txt", vectors) for index in range(len(TEMPERATURES))]
        decks.append((process, "\n".join(lines + [sweep_control(files, TEMPERATURES)])))

    def simulate(item):
        process, text = item
        run_deck(text, folder, f"grid_{process}")
        return process

    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(simulate, decks))

    rows = []
    for process in PROCESSES:
        for index, temp in enumerate(TEMPERATURES):
            x, curves = read_columns(Path(folder) / f"grid_{process}_{index}.txt", 3 * len(SUPPLIES))
            for k, vdd in enumerate(SUPPLIES):
                xs, part = truncate(x, curves[:, 3 * k:3 * k + 3], vdd)
                hold, read, write = margins_of(xs, part[:, 0], part[:, 1], part[:, 2])
                rows.append({"kind": "grid", "process": process, "vdd": vdd, "temp": temp,
                             "hold_mv": round(hold, 2), "read_mv": round(read, 2), "write_mv": round(write, 2)})

    worst = {}
    for margin in ("hold", "read", "write"):
        row = min(rows, key=lambda item: item[f"{margin}_mv"])
        worst[margin] = (row["process"], row["vdd"], row["temp"])
        log(f"{margin} SNM of the reference cell is worst at {row['process']} {row['vdd']} V "
            f"{row['temp']} C: {row[f'{margin}_mv']:.1f} mV")
    result = rows + [{"kind": "worst", "name": margin, "process": point[0], "vdd": point[1], "temp": point[2],
                      f"{margin}_mv": next(r[f"{margin}_mv"] for r in rows
                                           if (r["process"], r["vdd"], r["temp"]) == point)}
                     for margin, point in worst.items()]
    return worst, result


# (c) width sweep at the worst points

def sweep_cells(folder, lengths, worst, cells, log):
    """hold, read and write margins of every cell, each at its own worst point."""
    jobs = []
    for margin, (process, vdd, temp) in worst.items():
        per_cell = 2 if margin == "write" else 1
        chunk = max(1, BATCH_HALVES // per_cell)
        for start in range(0, len(cells), chunk):
            jobs.append((margin, process, vdd, temp, start, cells[start:start + chunk]))

    def simulate(job):
        margin, process, vdd, temp, start, batch = job
        name = f"sweep_{margin}_{start}"
        lines = [f"girb sizing: {margin} butterflies", header(process, temp), "vx x 0 0", "vzero zero 0 0",
                 f"vdd vdd 0 {vdd}"]
        vectors = []
        for index, size in enumerate(batch):
            if margin == "hold":
                lines.append(half(f"h{index}", "vdd", "zero", "x", f"o{index}", "vdd", size, lengths))
                vectors.append(f"o{index}")
            elif margin == "read":
                lines.append(half(f"r{index}", "vdd", "vdd", "x", f"o{index}", "vdd", size, lengths))
                vectors.append(f"o{index}")
            else:
                lines.append(half(f"w{index}", "zero", "vdd", "x", f"w{index}", "vdd", size, lengths))
                lines.append(half(f"r{index}", "vdd", "vdd", "x", f"r{index}", "vdd", size, lengths))
                vectors += [f"w{index}", f"r{index}"]
        lines.append(sweep_control([(f"{name}.txt", vectors)]))
        run_deck("\n".join(lines), folder, name)
        x, curves = read_columns(Path(folder) / f"{name}.txt", len(vectors))
        x, curves = truncate(x, curves, vdd)
        values = []
        for index in range(len(batch)):
            if margin == "write":
                values.append(1e3 * snm.write_margin(x, curves[:, 2 * index], curves[:, 2 * index + 1]))
            else:
                values.append(1e3 * snm.static_margin(x, curves[:, index], curves[:, index]))
        return margin, start, values

    started = time.time()
    results = {margin: [None] * len(cells) for margin in worst}
    with ThreadPoolExecutor(WORKERS) as pool:
        for margin, start, values in pool.map(simulate, jobs):
            results[margin][start:start + len(values)] = values
    log(f"{len(cells)} cells swept in {len(jobs)} decks, {time.time() - started:.0f} s")
    return results


# (d) the access-to-pull-down bound of the thesis at 1.8 V

def square_law_bounds(folder, lengths, log, vdd=1.8):
    size = {"pd": 0.42, "pu": 0.42, "pg": 0.42}
    device = "msky130_fd_pr__{kind}_01v8"

    def vth(name, kind):
        return f"print @m.{name}.{device.format(kind=kind)}[vth]"

    def op_deck(q_level, qb_level):
        return "\n".join([
            "girb sizing: square-law thresholds", header("tt", 27),
            f"vdd vdd 0 {vdd}", f"vq q 0 {q_level}", f"vqb qb 0 {qb_level}", "vzero zero 0 0",
            # read: m1 pulls qb down, m5 feeds it from blb, m3 is the off pull-down under q
            fet("xm1", "qb", "q", "0", "0", "nfet", size["pd"], lengths["pd"]),
            fet("xm5", "vdd", "vdd", "qb", "0", "nfet", size["pg"], lengths["pg"]),
            fet("xm3", "q", "qb", "0", "0", "nfet", size["pd"], lengths["pd"]),
            # write: m4 holds q up against m6 to a low bitline, m2 is the other load
            fet("xm4", "q", "qb", "vdd", "vdd", "pfet", size["pu"], lengths["pu"]),
            fet("xm6", "zero", "vdd", "q", "0", "nfet", size["pg"], lengths["pg"]),
            fet("xm2", "qb", "q", "vdd", "vdd", "pfet", size["pu"], lengths["pu"]),
            # square-law transconductance of each device type at full drive
            fet("xkn", "vdd", "vdd", "0", "0", "nfet", size["pd"], lengths["pd"]),
            fet("xkp", "0", "0", "vdd", "vdd", "pfet", size["pu"], lengths["pu"]),
            ".control", "set num_threads=1", "op",
            vth("xm1", "nfet"), vth("xm3", "nfet"), vth("xm5", "nfet"),
            vth("xm2", "pfet"), vth("xm4", "pfet"), vth("xm6", "nfet"),
            vth("xkn", "nfet"), vth("xkp", "pfet"),
            f"print @m.xkn.{device.format(kind='nfet')}[id]", f"print @m.xkp.{device.format(kind='pfet')}[id]",
            ".endc", ".end"])

    def parse(log_text):
        values = {}
        for line in log_text.splitlines():
            if "=" in line and line.strip().startswith("@m."):
                key, value = line.split("=")
                name = key.strip().split(".")[1]
                field = key.strip().split("[")[1].rstrip("]")
                values[f"{name}_{field}"] = float(value)
        if len(values) != 10:
            raise RuntimeError(f"square-law operating point gave {len(values)} of 10 figures")
        return values

    # qb at 0 (thesis tables 1.1 and 1.3), then qb at the threshold of m3 for the read
    # (table 1.2), then q fallen by the other load's threshold for the write (table 1.4)
    first = parse(run_deck(op_deck(vdd, 0.0), folder, "bound_first"))
    node = first["xm3_vth"]
    drop = abs(first["xm2_vth"])
    second = parse(run_deck(op_deck(vdd, node), folder, "bound_read"))
    third = parse(run_deck(op_deck(vdd - drop, 0.0), folder, "bound_write"))

    vt1, vt5 = second["xm1_vth"], second["xm5_vth"]
    read_ratio = (2 * ((vdd - vt1) * node - node ** 2 / 2) / (vdd - node - vt5) ** 2
                  * lengths["pg"] / lengths["pd"])

    k_n = 2 * abs(first["xkn_id"]) * lengths["pd"] / (size["pd"] * (vdd - first["xkn_vth"]) ** 2)
    k_p = 2 * abs(first["xkp_id"]) * lengths["pu"] / (size["pu"] * (vdd - abs(first["xkp_vth"])) ** 2)
    vtp4, vtn6 = abs(third["xm4_vth"]), third["xm6_vth"]
    write_ratio = (k_p / k_n * 2 * ((vdd - vtp4) * drop - drop ** 2 / 2) / (vdd - vtn6) ** 2
                   * lengths["pg"] / lengths["pu"])

    log("square-law bounds at tt 1.8 V 27 C, thresholds from ngspice operating points (BSIM4 vth):")
    log(f"  read: qb held at vth(m3) = {node:.3f} V, vth(m1) = {vt1:.3f} V, vth(m5) = {vt5:.3f} V "
        f"at vgs = vds = {vdd - node:.3f} V")
    log(f"  W(access)/W(pull-down) <= {read_ratio:.3f} (thesis at 2.5 V: 0.76)")
    log(f"  mobility figures k' = 2 Id L / (W (vgs - vth)^2) at |vgs| = |vds| = {vdd} V: "
        f"n {k_n * 1e6:.1f} uA/V2, p {k_p * 1e6:.1f} uA/V2, ratio {k_n / k_p:.2f} (thesis: 3.11)")
    log(f"  write: q at vdd - |vth(m2)| = {vdd - drop:.3f} V, |vth(m4)| = {vtp4:.3f} V, "
        f"vth(m6) = {vtn6:.3f} V")
    log(f"  W(access)/W(load) >= {write_ratio:.3f} (thesis at 2.5 V: 0.125)")
    rows = [{"kind": "bound", "name": "access_over_pulldown_max", "value": round(read_ratio, 4),
             "note": f"vth m1 {vt1:.3f} m3 {node:.3f} m5 {vt5:.3f}"},
            {"kind": "bound", "name": "access_over_load_min", "value": round(write_ratio, 4),
             "note": f"kn/kp {k_n / k_p:.2f} vth m2 {-drop:.3f} m4 {-vtp4:.3f} m6 {vtn6:.3f}"}]
    return read_ratio, write_ratio, rows


# (e) mismatch of a candidate

def read_mismatch(folder, size, lengths, process="tt", vdd=1.8, temp=27, seed=1):
    """Mean and sigma of read SNM over SAMPLES cells, each half with its own draw."""
    name = f"mismatch_{process}_{size['pd']}_{size['pu']}_{size['pg']}"
    lines = [f"girb sizing: read SNM mismatch at {process}", header(process, temp, mismatch=True, seed=seed),
             "vx x 0 0", f"vdd vdd 0 {vdd}"]
    vectors = []
    for index in range(SAMPLES):
        lines.append(half(f"a{index}", "vdd", "vdd", "x", f"a{index}", "vdd", size, lengths))
        lines.append(half(f"b{index}", "vdd", "vdd", "x", f"b{index}", "vdd", size, lengths))
        vectors += [f"a{index}", f"b{index}"]
    lines.append(sweep_control([(f"{name}.txt", vectors)]))
    run_deck("\n".join(lines), folder, name)
    x, curves = read_columns(Path(folder) / f"{name}.txt", len(vectors))
    x, curves = truncate(x, curves, vdd)
    values = np.array([1e3 * snm.static_margin(x, curves[:, 2 * i], curves[:, 2 * i + 1])
                       for i in range(SAMPLES)])
    if np.std(values) <= 0:
        raise RuntimeError("mismatch run drew no spread: check the kit's mismatch switch")
    return float(values.mean()), float(values.std(ddof=1))


# plot and table

COLUMNS = ["kind", "name", "process", "vdd", "temp", "w_pd", "w_pu", "w_pg", "l_pd", "l_pu", "l_pg",
           "hold_mv", "read_mv", "write_mv", "fsnm_mv", "area_um2", "value", "note"]


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by {COMMAND}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="raise")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in COLUMNS})


def plot(path, areas, fsnm, chosen):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.scatter(areas, fsnm, s=3, color="0.6", label="swept cells")
    order = np.argsort(areas)
    best = {}
    for a, f in zip(np.array(areas)[order], np.array(fsnm)[order]):
        best[round(a, 4)] = max(best.get(round(a, 4), -1e9), f)
    frontier_a = sorted(best)
    axes.plot(frontier_a, np.maximum.accumulate([best[a] for a in frontier_a]), color="C0", lw=1,
              label="best at or below area")
    axes.axhline(READ_ROW_MV, color="C3", lw=0.8, ls="--", label="read SNM row")
    axes.plot([chosen[0]], [chosen[1]], "o", color="C1", ms=7, label="chosen")
    axes.set_xlabel("cell area (um$^2$)")
    axes.set_ylabel("f(SNM) (mV)")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--table", default="runs/sizing.csv")
    parser.add_argument("--plot", default="doc/plots/sizing.png")
    parser.add_argument("--log", default="runs/sizing.log")
    parser.add_argument("--work", default=None, help="folder for decks and sweeps (default: a temporary one)")
    args = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        print("girb.sizing: ngspice is not installed", file=sys.stderr)
        return 2

    messages = []

    def log(text):
        print(text, flush=True)
        messages.append(text)

    started = time.time()
    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="girb_sizing_"))
    work.mkdir(parents=True, exist_ok=True)
    log(f"{COMMAND}: work in {work}")

    widest = {device: float(WIDTHS[-1]) for device in DEVICES}
    lengths, rows = bound_lengths(work, widest, log)

    worst, grid_rows = grid_worst(work, lengths, log)
    rows += grid_rows
    five = {("tt", 1.8, 27), ("ss", 1.62, -40), ("ff", 1.98, 85), ("sf", 1.62, 85), ("fs", 1.62, 85)}
    for margin, point in worst.items():
        if point not in five:
            log(f"note: {margin} SNM is worst at {point[0]} {point[1]} V {point[2]} C, outside the five corners")

    read_ratio, write_ratio, bound_rows = square_law_bounds(work, lengths, log)
    rows += bound_rows

    cells = [dict(zip(DEVICES, map(float, combination))) for combination in itertools.product(WIDTHS, repeat=3)]
    margins = sweep_cells(work, lengths, worst, cells, log)

    areas, fsnm, records = [], [], []
    for index, size in enumerate(cells):
        hold, read, write = (margins[m][index] for m in ("hold", "read", "write"))
        value = min(hold, read, write)
        a = cell_area.area(size["pd"], size["pu"], size["pg"], lengths["pd"], lengths["pu"], lengths["pg"])
        within = (size["pg"] / size["pd"] <= read_ratio + 1e-9) and (size["pg"] / size["pu"] >= write_ratio - 1e-9)
        areas.append(a)
        fsnm.append(value)
        records.append((a, -value, index, within))
        rows.append({"kind": "cell", "w_pd": size["pd"], "w_pu": size["pu"], "w_pg": size["pg"],
                     **{"l_" + d: lengths[d] for d in DEVICES},
                     "hold_mv": round(hold, 2), "read_mv": round(read, 2), "write_mv": round(write, 2),
                     "fsnm_mv": round(value, 2), "area_um2": round(a, 4),
                     "note": "" if within else "outside square-law bounds"})

    # smallest cell first; among equal areas the best f(SNM)
    candidates = sorted(r for r in records if r[3] and fsnm[r[2]] >= READ_ROW_MV)
    log(f"{len(candidates)} of {len(cells)} cells meet {READ_ROW_MV:.0f} mV within the square-law bounds")

    # read SNM sigma scales as the pull-down and access mismatch (Pelgrom), so
    # the last measured sigma screens each candidate before its own run confirms it
    def spread(size):
        return np.sqrt(1 / (size["pd"] * lengths["pd"]) + 1 / (size["pg"] * lengths["pg"]))

    chosen = None
    measured = None
    confirmations = 0
    for _, _, index, _ in candidates:
        size = cells[index]
        if measured is not None:
            estimate = measured[1] * spread(size) / spread(measured[0])
            if fsnm[index] < READ_ROW_MV + 3 * estimate:
                continue
        if confirmations == MAX_CONFIRMATIONS:
            break
        confirmations += 1
        mean, sigma = read_mismatch(work, size, lengths)
        measured = (size, sigma)
        room = fsnm[index] - READ_ROW_MV - 3 * sigma
        statistic = mean - 3 * sigma
        log(f"cell pd {size['pd']} pu {size['pu']} pg {size['pg']}: f(SNM) {fsnm[index]:.1f} mV, "
            f"read at tt {mean:.1f} +- {sigma:.1f} mV, mean - 3 sigma {statistic:.1f} mV, room {room:.1f} mV")
        rows.append({"kind": "mismatch", "w_pd": size["pd"], "w_pu": size["pu"], "w_pg": size["pg"],
                     "process": "tt", "vdd": 1.8, "temp": 27, "read_mv": round(mean, 2),
                     "value": round(sigma, 3), "note": f"mean and sigma of {SAMPLES} cells"})
        if room >= 0 and statistic >= MISMATCH_ROW_MV:
            chosen = index
            break
    if chosen is None:
        log("no candidate met the read SNM row with room for mismatch")
        write_table(Path(args.table), rows)
        return 1

    size = cells[chosen]
    rule = cell_area.dominant_rule(size["pd"], size["pu"], size["pg"], lengths["pd"], lengths["pu"], lengths["pg"])
    log(f"chosen: pull-down {size['pd']}/{lengths['pd']}, load {size['pu']}/{lengths['pu']}, "
        f"access {size['pg']}/{lengths['pg']} um; f(SNM) {fsnm[chosen]:.1f} mV, area {areas[chosen]:.3f} um2, "
        f"dominant rule {rule}")
    rows.append({"kind": "chosen", "w_pd": size["pd"], "w_pu": size["pu"], "w_pg": size["pg"],
                 **{"l_" + d: lengths[d] for d in DEVICES},
                 "hold_mv": round(margins["hold"][chosen], 2), "read_mv": round(margins["read"][chosen], 2),
                 "write_mv": round(margins["write"][chosen], 2), "fsnm_mv": round(fsnm[chosen], 2),
                 "area_um2": round(areas[chosen], 4), "note": f"dominant rule {rule}"})

    write_table(Path(args.table), rows)
    plot(Path(args.plot), areas, fsnm, (areas[chosen], fsnm[chosen]))
    log(f"done in {time.time() - started:.0f} s")
    if args.log:
        Path(args.log).write_text("\n".join(messages) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
