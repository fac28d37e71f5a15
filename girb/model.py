"""Read-error model: read-failure probability and access time of one read from block simulations at
signoff's corner, checked against a transistor read of the extracted slice."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.special import log_ndtr, ndtri

from girb.macro import crossings
from girb.sense import SPICE_INIT, SampleError, figures, simulate, wrapped
from girb.stimulus import PERIOD_NS

READ_DECK = Path("benches/model_read.sp")
DROOP_DECK = Path("benches/model_droop.sp")
OFFSET_DECK = Path("benches/model_offset.sp")
SENSE_DECK = Path("benches/model_sense.sp")
NOISE_DECK = Path("benches/model_noise.sp")
READ_WAVES = ["time", "clk", "wl", "se", "le", "rbl", "rblb", "dout"]

# 100 seeds: each offset deck takes under a second at tt, and sigma is then known to about 7 %
SEEDS = tuple(range(1001, 1101))
SENSE_SPLITS_MV = (50, 100, 200, 400)
TARGET_FAILURES = 1e-9
CURVE_STEP_NS = 0.01
NOISE_NOTE = ("noise_mv is an estimate, because ngspice has no periodic noise analysis: a .noise run of the "
              "sense amplifier with se high and its sense nodes held at vdd, referred to the input and "
              "integrated from 1/period to 1/(2 t_sense) of its fastest decision")

FIGURE_NAMES = ["margin_sigma", "fail_log10", "split_at_se_mv", "droop_mv", "offset_sigma_mv", "offset_mean_mv",
                "noise_mv", "t_wl_ns", "t_se_ns", "t_le_ns", "t_sense_ns", "t_out_ns", "delay_se_ns",
                "delay_1e9_ns", "access_model_ns", "access_read_ns", "access_error_pct", "read_ok",
                "sense_resolved"]


class ModelError(Exception):
    pass


# equations

def upper_tail(x):
    """Q(x), the Gaussian upper tail."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def fail_log10(margin):
    """log10 Q(margin), floored at -300; the log form keeps large margins from underflowing."""
    return max(float(log_ndtr(-margin)) / math.log(10), -300.0)


def margin_sigma(split_mv, droop_mv, offset_sigma_mv, noise_mv):
    """(split - droop) / sqrt(sigma_offset^2 + sigma_noise^2)."""
    spread = math.hypot(offset_sigma_mv, noise_mv)
    if not spread > 0:
        raise ModelError(f"offset and noise sigma are both zero ({offset_sigma_mv}, {noise_mv}): no mismatch drawn")
    return (split_mv - droop_mv) / spread


def target_margin(failures=TARGET_FAILURES):
    return float(-ndtri(failures))


def droop_at(rate_mv_per_ns, delay_ns):
    """Leakage droop of the high line after delay_ns of wordline; a line that rises is no loss."""
    return max(rate_mv_per_ns, 0.0) * max(delay_ns, 0.0)


def split_at(time_ns, split_mv, when_ns):
    if not time_ns[0] <= when_ns <= time_ns[-1]:
        raise ModelError(f"{when_ns:.4g} ns is outside the read's waveform ({time_ns[0]:.4g} to {time_ns[-1]:.4g} ns)")
    return float(np.interp(when_ns, time_ns, split_mv))


def failure_curve(time_ns, split_mv, t_wl_ns, rate_mv_per_ns, spread_mv, step_ns=CURVE_STEP_NS):
    """Margin and log10 failure probability against the delay from the wordline to se."""
    delays = np.arange(0.0, time_ns[-1] - t_wl_ns, step_ns)
    splits = np.interp(t_wl_ns + delays, time_ns, split_mv)
    margins = np.array([(split - droop_at(rate_mv_per_ns, delay)) / spread_mv for split, delay in zip(splits, delays)])
    return delays, margins, np.array([fail_log10(margin) for margin in margins])


def delay_for(delays, margins, target):
    """First delay at which the margin reaches the target, linearly interpolated; None if it never does."""
    above = np.nonzero(margins >= target)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(delays[0])
    fraction = (target - margins[index - 1]) / (margins[index] - margins[index - 1])
    return float(delays[index - 1] + fraction * (delays[index] - delays[index - 1]))


def access_time(t_se_ns, t_sense_ns, t_out_ns):
    """t_access = t_se + t_sense(split(t_se)) + t_out."""
    return t_se_ns + t_sense_ns + t_out_ns


def error_pct(model_ns, read_ns):
    if not read_ns > 0:
        raise ModelError(f"transistor access of {read_ns} ns")
    return 100 * abs(model_ns - read_ns) / read_ns


def offset_sigma(offsets_mv):
    """Sample sigma of the seeded offsets; two seeds that tie mean that no mismatch was drawn."""
    values = sorted(offsets_mv.values())
    if len(values) < 2:
        raise ModelError("fewer than two offset samples")
    ties = [(a, b) for a, b in zip(values, values[1:]) if a == b]
    if ties:
        raise ModelError(f"two seeds give the same offset ({ties[0][0]} mV): mismatch is not switched on")
    return float(np.std(values, ddof=1)), float(np.mean(values))


# headers and decks

def option_line(text):
    options = re.findall(r"^\.options?\b.*$", text, flags=re.IGNORECASE | re.MULTILINE)
    if len(options) != 1:
        raise ModelError(f"header has {len(options)} .option lines, expected one")
    return options[0]


def mismatch_header(text, seed):
    """The kit's mismatch switched on and a fixed seed, other options kept."""
    text, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text,
                          flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise ModelError(f"header sets MC_MM_SWITCH {count} times, expected once")
    line = option_line(text)
    if re.search(r"\bseed\s*=", line, re.IGNORECASE):
        changed = re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", line, flags=re.IGNORECASE)
    else:
        changed = f"{line} seed={seed}"
    return text.replace(line, changed)


def noise_header(text):
    """KLU breaks .noise, so the noise deck runs on the default solver."""
    line = option_line(text)
    return text.replace(line, re.sub(r"\s+klu\b", "", line, flags=re.IGNORECASE))


def read_waves(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unparsed waveform data ({error})") from error
    if data.shape[1] != len(READ_WAVES) or data.shape[0] < 10:
        raise ModelError(f"{path}: expected {len(READ_WAVES)} columns, found shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: garbled waveform data")
    return {name: data[:, index] for index, name in enumerate(READ_WAVES)}


def first_rise(time, wave, level, after, name):
    edges, senses = crossings(time, wave, level)
    rises = edges[(senses > 0) & (edges > after)]
    if len(rises) == 0:
        raise ModelError(f"{name} never rises through {level:.3g} V after {after:.4g} ns")
    return float(rises[0])


def read_timing(waves, vdd, read_ok):
    """Times from the clk edge at 50 %, the se edge's full-swing ramp, and the split against time."""
    time = waves["time"] * 1e9
    clock = first_rise(time, waves["clk"], vdd / 2, time[0], "clk")
    timing = {
        "clock_ns": clock,
        "t_wl_ns": first_rise(time, waves["wl"], vdd / 2, clock, "the wordline") - clock,
        "t_se_ns": first_rise(time, waves["se"], vdd / 2, clock, "se") - clock,
        "t_le_ns": first_rise(time, waves["le"], vdd / 2, clock, "le") - clock,
    }
    low = first_rise(time, waves["se"], 0.1 * vdd, clock, "se")
    high = first_rise(time, waves["se"], 0.9 * vdd, clock, "se")
    timing["se_edge_ns"] = (high - low) / 0.8
    if read_ok:
        timing["access_read_ns"] = first_rise(time, waves["dout"], vdd / 2, clock, "dout0") - clock
    timing["time_ns"] = time - clock
    timing["split_mv"] = (waves["rbl"] - waves["rblb"]) * 1000
    timing["high_mv"] = waves["rbl"] * 1000
    timing["common_mv"] = (waves["rbl"] + waves["rblb"]) * 500
    return timing


class Bench:
    """The model's decks at signoff's corner, each in its own file of the run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = Path(header)
        self.netlist = netlist
        self.header_text = self.header.read_text()
        (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

    def run(self, name, deck, wanted, params=(), header=None):
        text = wrapped(deck.read_text(), header or self.header, self.netlist, params)
        return simulate(self.folder, name, text, wanted)

    def header_copy(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path.resolve()

    def read(self):
        return self.run("model_read", READ_DECK, ["bad_presets", "read_ok"])

    def droop(self, unselected_q):
        return self.run(f"model_droop_q{unselected_q}", DROOP_DECK, ["bad_presets", "high_mv", "droop_mv_per_ns"],
                        [("unselected_q", unselected_q)])

    def offset(self, seed, common_mv):
        header = self.header_copy(f"header_seed{seed}.spice", mismatch_header(self.header_text, seed))
        return self.run(f"model_offset_seed{seed}", OFFSET_DECK, ["bad_presets", "offset_uv"],
                        [("common_mv", common_mv)], header)

    def sense(self, index, high_mv, split_mv, se_edge_ns, le_delay_ns):
        params = [("high_mv", high_mv), ("split_mv", split_mv), ("se_edge_ns", se_edge_ns),
                  ("le_delay_ns", le_delay_ns)]
        found = self.run(f"model_sense{index}", SENSE_DECK, ["bad_presets", "resolved"], params)
        if found["resolved"] == 1:
            found.update(figures((self.folder / f"model_sense{index}.log").read_text(), ["t_sense_ns", "t_out_ns"]))
        return found

    def noise(self, common_mv, f_low, f_high):
        header = self.header_copy("header_noise.spice", noise_header(self.header_text))
        return self.run("model_noise", NOISE_DECK, ["balance_mv", "sense_drop_mv", "noise_uv"],
                        [("common_mv", common_mv), ("f_low", f_low), ("f_high", f_high)], header)


def healthy(name, found):
    if found.get("bad_presets", 0) != 0:
        raise ModelError(f"{name}: {found['bad_presets']:g} preset nodes off the rails")


def model(bench, vdd, seeds=SEEDS):
    """Every figure of the model at one corner, with its curves."""
    read = bench.read()
    healthy("read", read)
    read_ok = read["read_ok"] == 1
    timing = read_timing(read_waves(bench.folder / "model_read.txt"), vdd, read_ok)
    time_ns, split_mv = timing["time_ns"], timing["split_mv"]
    t_wl, t_se = timing["t_wl_ns"], timing["t_se_ns"]
    split_se = split_at(time_ns, split_mv, t_se)
    high_se = split_at(time_ns, timing["high_mv"], t_se)
    common_se = split_at(time_ns, timing["common_mv"], t_se)

    # the line also moves with the precharge, mux and amplifier devices on it, which the read already
    # carries, so the cells' own share is the difference of the two data patterns
    opposite, same = bench.droop(0), bench.droop(1)
    healthy("droop, opposite data", opposite)
    healthy("droop, same data", same)
    rate = opposite["droop_mv_per_ns"] - same["droop_mv_per_ns"]

    offsets = {}
    for seed in seeds:
        found = bench.offset(seed, common_se)
        healthy(f"offset seed {seed}", found)
        offsets[seed] = found["offset_uv"] / 1000
    sigma_offset, mean_offset = offset_sigma(offsets)

    le_delay = timing["t_le_ns"] - t_se
    table = []
    splits = sorted(set(SENSE_SPLITS_MV) | ({round(split_se, 3)} if split_se > 0 else set()))
    for index, split in enumerate(splits):
        found = bench.sense(index, high_se, split, timing["se_edge_ns"], le_delay)
        healthy(f"sense at {split} mV", found)
        table.append({"split_mv": split, **found})
    fixed = [row for row in table if row["split_mv"] in SENSE_SPLITS_MV]
    if not all(row["resolved"] == 1 for row in fixed):
        missed = [row["split_mv"] for row in fixed if row["resolved"] != 1]
        raise ModelError(f"the sense amplifier does not resolve {missed} mV")
    at_se = next((row for row in table if row["split_mv"] == round(split_se, 3)), None)

    fastest = min(row["t_sense_ns"] for row in table if row["resolved"] == 1)
    f_low, f_high = 1 / (PERIOD_NS * 1e-9), 1 / (2 * fastest * 1e-9)
    noise = bench.noise(common_se, f_low, f_high)
    if abs(noise["balance_mv"]) > 1 or not 0 <= noise["sense_drop_mv"] < 100:
        raise ModelError(f"noise deck: the sense nodes are not held near vdd ({noise['sense_drop_mv']:g} mV down, "
                         f"{noise['balance_mv']:g} mV apart)")
    noise_mv = noise["noise_uv"] / 1000

    # the read's own column holds the opposite data as well, so the droop is counted twice, on the safe side
    spread = math.hypot(sigma_offset, noise_mv)
    droop_se = droop_at(rate, t_se - t_wl)
    margin = margin_sigma(split_se, droop_se, sigma_offset, noise_mv)
    delays, margins, logs = failure_curve(time_ns, split_mv, t_wl, rate, spread)

    result = {
        "margin_sigma": margin,
        "fail_log10": fail_log10(margin),
        "split_at_se_mv": split_se,
        "droop_mv": droop_se,
        "offset_sigma_mv": sigma_offset,
        "offset_mean_mv": mean_offset,
        "noise_mv": noise_mv,
        "t_wl_ns": t_wl,
        "t_se_ns": t_se,
        "t_le_ns": timing["t_le_ns"],
        "delay_se_ns": t_se - t_wl,
        "read_ok": int(read_ok),
        "sense_resolved": int(at_se is not None and at_se["resolved"] == 1),
    }
    one_in = delay_for(delays, margins, target_margin())
    if one_in is not None:
        result["delay_1e9_ns"] = one_in
    if result["sense_resolved"]:
        result["t_sense_ns"], result["t_out_ns"] = at_se["t_sense_ns"], at_se["t_out_ns"]
        result["access_model_ns"] = access_time(t_se, at_se["t_sense_ns"], at_se["t_out_ns"])
    if read_ok:
        result["access_read_ns"] = timing["access_read_ns"]
    if "access_model_ns" in result and "access_read_ns" in result:
        result["access_error_pct"] = error_pct(result["access_model_ns"], result["access_read_ns"])

    curves = {
        "split": {"time_ns": time_ns.tolist(), "split_mv": split_mv.tolist()},
        "failure": {"delay_ns": delays.tolist(), "fail_log10": logs.tolist()},
        "sense": table,
        "offsets_mv": {str(seed): value for seed, value in offsets.items()},
        "droop_mv_per_ns": rate,
        "line_mv_per_ns": {"opposite": opposite["droop_mv_per_ns"], "same": same["droop_mv_per_ns"]},
        "noise_band_hz": [f_low, f_high],
    }
    return result, curves


# records of make model

CORNER_ORDER = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
TABLE_FIGURES = [
    ("margin_sigma", "margin at se (sigma)"),
    ("fail_log10", "log10 failure probability at se"),
    ("split_at_se_mv", "split at se (mV)"),
    ("droop_mv", "leakage droop at se (mV)"),
    ("offset_sigma_mv", f"offset sigma, {len(SEEDS)} seeds (mV)"),
    ("offset_mean_mv", "offset mean (mV)"),
    ("noise_mv", "input noise, estimate (mV)"),
    ("t_wl_ns", "clk to wordline (ns)"),
    ("t_se_ns", "clk to se (ns)"),
    ("delay_se_ns", "wordline to se (ns)"),
    ("delay_1e9_ns", "wordline to se for 1e-9 (ns)"),
    ("t_sense_ns", "t_sense at the split at se (ns)"),
    ("t_out_ns", "t_out (ns)"),
    ("access_model_ns", "access, model (ns)"),
    ("access_read_ns", "access, transistor read (ns)"),
    ("access_error_pct", "access error (%)"),
]


def collect(folder):
    """{corner: model.json contents} from every run under the folder."""
    runs = {}
    for path in sorted(Path(folder).glob("**/model.json")):
        data = json.loads(path.read_text())
        if data["corner"] in runs:
            raise ModelError(f"two runs of corner {data['corner']} under {folder}")
        runs[data["corner"]] = data
    if not runs:
        raise ModelError(f"no model.json under {folder}")
    known = [corner for corner in CORNER_ORDER if corner in runs]
    return {corner: runs[corner] for corner in known + sorted(set(runs) - set(known))}


def table(runs, command):
    corners = list(runs)
    lines = [f"Made by {command}.", "", "# Read-error model at each corner", "",
             "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, label in TABLE_FIGURES:
        cells = []
        for corner in corners:
            value = runs[corner]["figures"].get(name)
            cells.append("none" if value is None else f"{value:.4g}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    rates = [f"{runs[corner]['curves']['droop_mv_per_ns']:.3g}" for corner in corners]
    lines.append("| leakage droop rate of the high line (mV/ns) | " + " | ".join(rates) + " |")
    lines += ["", "The wordline and se times, the split and the transistor access come from one read of the "
              "extracted slice with the control and decoders on their schematics. The droop rate is the share of "
              "the read column's other cells: the difference of two runs of the extracted slice and columns with "
              "their sense lines left floating, those cells holding the opposite of the read cell in one and the "
              "same value in the other. A rate below zero counts as no droop. The offset, t_sense, t_out and the "
              "noise come from the extracted sense amplifier. The margin, the failure probability and the model "
              "access are the model's.",
              "", "The input noise is an estimate, because ngspice has no periodic noise analysis. It comes from a "
              ".noise run of the sense amplifier with se high and its sense nodes held at vdd, referred to the "
              "input and integrated from 1/period to 1/(2 t_sense) of its fastest decision.", ""]
    return "\n".join(lines)


def new_plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(5, 3.4))


def save_plot(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_failure(path, runs):
    figure, axes = new_plot()
    longest = 0.0
    for index, (corner, data) in enumerate(runs.items()):
        color = f"C{index}"
        curve = data["curves"]["failure"]
        present = data["figures"]["delay_se_ns"]
        axes.plot(curve["delay_ns"], curve["fail_log10"], color=color, lw=1, label=corner)
        axes.axvline(present, color=color, lw=0.8, ls=":")
        if "delay_1e9_ns" in data["figures"]:
            axes.plot([data["figures"]["delay_1e9_ns"]], [-9], "o", color=color, ms=4)
        longest = max(longest, present)
    axes.axhline(-9, color="0.5", lw=0.8, ls="--")
    axes.set_xlim(0, 1.25 * longest)
    axes.set_ylim(-30, 0.5)
    axes.set_xlabel("wordline to se (ns); dotted: present delay")
    axes.set_ylabel("log10 read-failure probability")
    axes.legend(fontsize=7, loc="upper right")
    save_plot(figure, path)


def plot_split(path, runs):
    figure, axes = new_plot()
    latest = 0.0
    for index, (corner, data) in enumerate(runs.items()):
        color = f"C{index}"
        curve = data["curves"]["split"]
        t_se = data["figures"]["t_se_ns"]
        axes.plot(curve["time_ns"], curve["split_mv"], color=color, lw=1, label=corner)
        axes.axvline(t_se, color=color, lw=0.8, ls=":")
        latest = max(latest, t_se)
    axes.set_xlim(0, 1.6 * latest)
    axes.set_xlabel("time from the clk edge (ns); dotted: se at 50 %")
    axes.set_ylabel("split at the sense amplifier (mV)")
    axes.legend(fontsize=7, loc="upper left")
    save_plot(figure, path)


def record(argv):
    parser = argparse.ArgumentParser(prog="python3 -m girb.model", description="Tables and plots of model runs.")
    parser.add_argument("--plot", required=True, type=Path, help="folder of a signoff sim run of the model bench")
    parser.add_argument("--table", type=Path, default=Path("runs/model.md"))
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    parser.add_argument("--command", default="`make model`", help="the command named on the table's first line")
    args = parser.parse_args(argv)
    try:
        runs = collect(args.plot)
    except (ModelError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(table(runs, args.command))
    plot_failure(args.plots / "read_failure.png", runs)
    plot_split(args.plots / "split.png", runs)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return record(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: {error} is not set or not a number; run this through signoff", file=sys.stderr)
        return 2
    try:
        result, curves = model(Bench(folder, header, netlist), vdd)
    except (ModelError, SampleError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "model.json").write_text(json.dumps({"corner": corner, "vdd": vdd, "figures": result,
                                                   "curves": curves, "notes": [NOISE_NOTE]}, indent=1))
    for name in FIGURE_NAMES:
        if name in result:
            print(f"{name} = {result[name]:.6g}")
    print(f"note: {NOISE_NOTE}")
    for name in ("access_read_ns", "access_model_ns", "delay_1e9_ns"):
        if name not in result:
            print(f"note: no {name} at {corner}, see the read and sense logs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
