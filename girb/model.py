"""Read-error model: read-failure probability and access time of a read of 1 and a read of 0 from block
simulations at signoff's corner, each checked against a transistor read of the extracted slice."""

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
from girb.stimulus import MODEL_READ_NAMES as READ_NAMES, PERIOD_NS

READ_DECKS = {value: Path(f"benches/{name}.sp") for value, name in READ_NAMES.items()}
POLARITIES = {1: "one", 0: "zero"}
DROOP_DECK = Path("benches/model_droop.sp")
OFFSET_DECK = Path("benches/model_offset.sp")
SENSE_DECK = Path("benches/model_sense.sp")
NOISE_DECK = Path("benches/model_noise.sp")
READ_WAVES = ["time", "clk", "wl_en", "wl", "se", "le", "rbl", "rblb", "dout"]
STAGE_WAVES = ["time", "one", "zero", "hold", "hold_b"]

# 100 seeds: each offset deck takes under a second at tt, and sigma is then known to about 7 %
SEEDS = tuple(range(1001, 1101))
SENSE_SPLITS_MV = (50, 100, 200, 400)
TARGET_FAILURES = 1e-9
CURVE_STEP_NS = 0.01
NOISE_NOTE = ("noise_mv is an estimate, because ngspice has no periodic noise analysis: a .noise run of the "
              "sense amplifier with se high and its sense nodes held at vdd, referred to the input and "
              "integrated from 1/period to 1/(2 t_sense) of its fastest decision")

FIGURE_NAMES = ["margin_sigma", "margin_one_sigma", "margin_zero_sigma", "fail_log10", "split_at_se_mv",
                "split_one_mv", "split_zero_mv", "droop_mv", "offset_sigma_mv", "offset_mean_mv", "noise_mv",
                "t_wl_en_ns", "t_wl_ns", "t_se_ns", "t_decision_ns", "t_le_ns", "t_sense_ns", "t_out_ns", "delay_se_ns", "delay_1e9_ns",
                "t_sense_one_ns", "t_out_one_ns", "t_sense_zero_ns", "t_out_zero_ns",
                "read_sense_one_ns", "read_latch_one_ns", "read_buffer_one_ns",
                "read_sense_zero_ns", "read_latch_zero_ns", "read_buffer_zero_ns",
                "access_one_ns", "access_zero_ns", "access_read_one_ns", "access_read_zero_ns",
                "access_error_one_pct", "access_error_zero_pct", "access_model_ns", "access_read_ns",
                "access_error_pct", "read_ok", "sense_resolved"]


class ModelError(Exception):
    pass


# equations

def upper_tail(x):
    """Q(x), the Gaussian upper tail."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def fail_log10(margin):
    """log10 Q(margin), floored at -300; the log form keeps large margins from underflowing."""
    return max(float(log_ndtr(-margin)) / math.log(10), -300.0)


def margin_sigma(split_mv, droop_mv, offset_sigma_mv, noise_mv, opposing_mv=0.0):
    """(split - droop - opposing offset) / sqrt(sigma_offset^2 + sigma_noise^2)."""
    spread = math.hypot(offset_sigma_mv, noise_mv)
    if not spread > 0:
        raise ModelError(f"offset and noise sigma are both zero ({offset_sigma_mv}, {noise_mv}): no mismatch drawn")
    return (split_mv - droop_mv - opposing_mv) / spread


def polarity(value):
    if value not in POLARITIES:
        raise ModelError(f"a read of {value!r}: the polarity is 1 or 0")
    return POLARITIES[value]


def opposing_offset(mean_mv, value):
    """The part of the offset mean that a read of `value` must overcome. The offset is the input difference
    rbl - rblb above which the amplifier decides 1, so a positive mean works against a read of 1 and for a
    read of 0."""
    return mean_mv if polarity(value) == "one" else -mean_mv


def worst_margin(margins):
    """The lesser margin of the two read polarities."""
    if set(margins) != set(POLARITIES):
        raise ModelError(f"margins of {sorted(margins)}, expected both polarities")
    return min(margins.values())


def worst_error(errors):
    """The larger access error of the two read polarities."""
    if set(errors) != set(POLARITIES):
        raise ModelError(f"access errors of {sorted(errors)}, expected both polarities")
    return max(errors.values())


def target_margin(failures=TARGET_FAILURES):
    return float(-ndtri(failures))


def droop_at(rate_mv_per_ns, delay_ns):
    """Leakage droop of the high line after delay_ns of wordline; a line that rises is no loss."""
    return max(rate_mv_per_ns, 0.0) * max(delay_ns, 0.0)


def split_at(time_ns, split_mv, when_ns):
    if not time_ns[0] <= when_ns <= time_ns[-1]:
        raise ModelError(f"{when_ns:.4g} ns is outside the read's waveform ({time_ns[0]:.4g} to {time_ns[-1]:.4g} ns)")
    return float(np.interp(when_ns, time_ns, split_mv))


def failure_curve(time_ns, split_mv, t_wl_ns, rate_mv_per_ns, spread_mv, step_ns=CURVE_STEP_NS, opposing_mv=0.0):
    """Margin and log10 failure probability against the delay from the wordline to se."""
    delays = np.arange(0.0, time_ns[-1] - t_wl_ns, step_ns)
    splits = np.interp(t_wl_ns + delays, time_ns, split_mv)
    margins = np.array([(split - droop_at(rate_mv_per_ns, delay) - opposing_mv) / spread_mv
                        for split, delay in zip(splits, delays)])
    return delays, margins, np.array([fail_log10(margin) for margin in margins])


def worst_curve(curves):
    """The lesser margin at each delay of several (delays, margins) curves on the same step, over the
    delays that all of them reach."""
    length = min(len(delays) for delays, _ in curves)
    delays = curves[0][0][:length]
    margins = np.min([margins[:length] for _, margins in curves], axis=0)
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


def read_waves(path, names=READ_WAVES):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unparsed waveform data ({error})") from error
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise ModelError(f"{path}: expected {len(names)} columns, found shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: garbled waveform data")
    return {name: data[:, index] for index, name in enumerate(names)}


def first_edge(time, wave, level, after, name, rising=True):
    edges, senses = crossings(time, wave, level)
    found = edges[((senses > 0) if rising else (senses < 0)) & (edges > after)]
    if len(found) == 0:
        raise ModelError(f"{name} never {'rises' if rising else 'falls'} through {level:.3g} V after {after:.4g} ns")
    return float(found[0])


def first_rise(time, wave, level, after, name):
    return first_edge(time, wave, level, after, name)


def read_timing(waves, vdd, read_ok, value=1):
    """Times from the clk edge at 50 %, the se edge's full-swing ramp, and the split against time, for a
    read of `value`: the split is the line that stays high less the other, and dout rises for 1, falls for 0."""
    one = polarity(value) == "one"
    time = waves["time"] * 1e9
    clock = first_rise(time, waves["clk"], vdd / 2, time[0], "clk")
    timing = {
        "clock_ns": clock,
        "t_wl_en_ns": first_rise(time, waves["wl_en"], vdd / 2, clock, "wl_en") - clock,
        "t_wl_ns": first_rise(time, waves["wl"], vdd / 2, clock, "the wordline") - clock,
        "t_se_ns": first_rise(time, waves["se"], vdd / 2, clock, "se") - clock,
        "t_le_ns": first_rise(time, waves["le"], vdd / 2, clock, "le") - clock,
    }
    low = first_rise(time, waves["se"], 0.1 * vdd, clock, "se")
    high = first_rise(time, waves["se"], 0.9 * vdd, clock, "se")
    timing["se_edge_ns"] = (high - low) / 0.8
    if read_ok:
        timing["access_read_ns"] = first_edge(time, waves["dout"], vdd / 2, clock, "dout0", rising=one) - clock
    high, low = (waves["rbl"], waves["rblb"]) if one else (waves["rblb"], waves["rbl"])
    timing["time_ns"] = time - clock
    timing["split_mv"] = (high - low) * 1000
    timing["high_mv"] = high * 1000
    timing["common_mv"] = (waves["rbl"] + waves["rblb"]) * 500
    return timing


def read_stages(stages, timing, vdd, value=1):
    """Where a transistor read of `value` spends its time after se: se to the decision node (one or zero)
    at 50 %, the decision to hold_b at 50 % (it falls for 1 and rises for 0), and hold_b to dout."""
    one = polarity(value) == "one"
    time = stages["time"] * 1e9 - timing["clock_ns"]
    decision = first_rise(time, stages[polarity(value)], vdd / 2, 0.0, "the decision")
    held = first_edge(time, stages["hold_b"], vdd / 2, decision, "hold_b", rising=not one)
    return {"sense_ns": decision - timing["t_se_ns"], "latch_ns": held - decision,
            "buffer_ns": timing["access_read_ns"] - held}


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

    def read(self, value=1):
        return self.run(READ_NAMES[value], READ_DECKS[value], ["bad_presets", "read_ok"])

    def droop(self, unselected_q):
        return self.run(f"model_droop_q{unselected_q}", DROOP_DECK,
                        ["bad_presets", "high_mv", "droop_mv_per_ns", "droop_b_mv_per_ns"], [("unselected_q", unselected_q)])

    def offset(self, seed, common_mv):
        header = self.header_copy(f"header_seed{seed}.spice", mismatch_header(self.header_text, seed))
        return self.run(f"model_offset_seed{seed}", OFFSET_DECK, ["bad_presets", "offset_uv"],
                        [("common_mv", common_mv)], header)

    def sense(self, index, high_mv, split_mv, se_edge_ns, le_delay_ns, value=1):
        name = f"model_sense{index}" if value == 1 else f"model_sense_{polarity(value)}{index}"
        params = [("high_mv", high_mv), ("split_mv", split_mv), ("se_edge_ns", se_edge_ns),
                  ("le_delay_ns", le_delay_ns), ("read_one", value)]
        found = self.run(name, SENSE_DECK, ["bad_presets", "resolved"], params)
        if found["resolved"] == 1:
            found.update(figures((self.folder / f"{name}.log").read_text(), ["t_sense_ns", "t_out_ns"]))
        return found

    def noise(self, common_mv, f_low, f_high):
        header = self.header_copy("header_noise.spice", noise_header(self.header_text))
        return self.run("model_noise", NOISE_DECK, ["balance_mv", "sense_drop_mv", "noise_uv"],
                        [("common_mv", common_mv), ("f_low", f_low), ("f_high", f_high)], header)


def healthy(name, found):
    if found.get("bad_presets", 0) != 0:
        raise ModelError(f"{name}: {found['bad_presets']:g} preset nodes off the rails")


def transistor_read(bench, vdd, value):
    """Timing, split and stages of the transistor read of `value`."""
    found = bench.read(value)
    healthy(f"read of {value}", found)
    read_ok = found["read_ok"] == 1
    name = READ_NAMES[value]
    timing = read_timing(read_waves(bench.folder / f"{name}.txt"), vdd, read_ok, value)
    timing["read_ok"] = read_ok
    if read_ok:
        stages = read_waves(bench.folder / f"{name}_stages.txt", STAGE_WAVES)
        timing["stages"] = read_stages(stages, timing, vdd, value)
    for quantity in ("split", "high", "common"):
        timing[f"{quantity}_se_mv"] = split_at(timing["time_ns"], timing[f"{quantity}_mv"], timing["t_se_ns"])
    return timing


def sense_table(bench, read, value):
    """t_sense and t_out at the fixed splits and at the read's own split at se, for a read of `value`."""
    table = []
    split_se = read["split_se_mv"]
    splits = sorted(set(SENSE_SPLITS_MV) | ({round(split_se, 3)} if split_se > 0 else set()))
    for split in splits:
        index = len(table)
        found = bench.sense(index, read["high_se_mv"], split, read["se_edge_ns"], read["t_le_ns"] - read["t_se_ns"],
                            value=value)
        healthy(f"sense of {value} at {split} mV", found)
        table.append({"split_mv": split, **found})
    fixed = [row for row in table if row["split_mv"] in SENSE_SPLITS_MV]
    if not all(row["resolved"] == 1 for row in fixed):
        missed = [row["split_mv"] for row in fixed if row["resolved"] != 1]
        raise ModelError(f"the sense amplifier does not resolve {missed} mV reading {value}")
    return table


def model(bench, vdd, seeds=SEEDS):
    """Every figure of the model at one corner, for both read polarities, with its curves."""
    reads = {value: transistor_read(bench, vdd, value) for value in POLARITIES}

    # the line also moves with the precharge, mux and amplifier devices on it, which the read already
    # carries, so the cells' own share is the difference of the two data patterns; q at 0 opposes a read
    # of 1 on rbl, and q at 1 a read of 0 on rblb
    opposite, same = bench.droop(0), bench.droop(1)
    healthy("droop, cells at 0", opposite)
    healthy("droop, cells at 1", same)
    rates = {1: opposite["droop_mv_per_ns"] - same["droop_mv_per_ns"],
             0: same["droop_b_mv_per_ns"] - opposite["droop_b_mv_per_ns"]}

    common_se = float(np.mean([read["common_se_mv"] for read in reads.values()]))
    offsets = {}
    for seed in seeds:
        found = bench.offset(seed, common_se)
        healthy(f"offset seed {seed}", found)
        offsets[seed] = found["offset_uv"] / 1000
    sigma_offset, mean_offset = offset_sigma(offsets)

    tables = {value: sense_table(bench, reads[value], value) for value in POLARITIES}
    fastest = min(row["t_sense_ns"] for table in tables.values() for row in table if row["resolved"] == 1)
    f_low, f_high = 1 / (PERIOD_NS * 1e-9), 1 / (2 * fastest * 1e-9)
    noise = bench.noise(common_se, f_low, f_high)
    if abs(noise["balance_mv"]) > 1 or not 0 <= noise["sense_drop_mv"] < 100:
        raise ModelError(f"noise deck: the sense nodes are not held near vdd ({noise['sense_drop_mv']:g} mV down, "
                         f"{noise['balance_mv']:g} mV apart)")
    noise_mv = noise["noise_uv"] / 1000

    # the read's own column holds the opposite data as well, so the droop is counted twice, on the safe side
    spread = math.hypot(sigma_offset, noise_mv)
    result = {"offset_sigma_mv": sigma_offset, "offset_mean_mv": mean_offset, "noise_mv": noise_mv}
    margins, droops, polarity_curves, errors, accesses = {}, {}, [], {}, {}
    resolved = True
    for value, name in POLARITIES.items():
        read, table = reads[value], tables[value]
        opposing = opposing_offset(mean_offset, value)
        droops[value] = droop_at(rates[value], read["t_se_ns"] - read["t_wl_ns"])
        margins[value] = margin_sigma(read["split_se_mv"], droops[value], sigma_offset, noise_mv, opposing)
        result[f"margin_{name}_sigma"] = margins[value]
        result[f"split_{name}_mv"] = read["split_se_mv"]
        delays, curve, _ = failure_curve(read["time_ns"], read["split_mv"], read["t_wl_ns"], rates[value], spread,
                                         opposing_mv=opposing)
        polarity_curves.append((delays, curve))

        at_se = next((row for row in table if row["split_mv"] == round(read["split_se_mv"], 3)), None)
        if at_se is not None and at_se["resolved"] == 1:
            result[f"t_sense_{name}_ns"], result[f"t_out_{name}_ns"] = at_se["t_sense_ns"], at_se["t_out_ns"]
            accesses[value] = access_time(read["t_se_ns"], at_se["t_sense_ns"], at_se["t_out_ns"])
            result[f"access_{name}_ns"] = accesses[value]
        else:
            resolved = False
        if read["read_ok"]:
            result[f"access_read_{name}_ns"] = read["access_read_ns"]
            for stage, delay in read["stages"].items():
                result[f"read_{stage.removesuffix('_ns')}_{name}_ns"] = delay
        if value in accesses and read["read_ok"]:
            errors[value] = error_pct(accesses[value], read["access_read_ns"])
            result[f"access_error_{name}_pct"] = errors[value]

    margin = worst_margin(margins)
    delays, worst, logs = worst_curve(polarity_curves)
    one = reads[1]
    result |= {
        "margin_sigma": margin,
        "fail_log10": fail_log10(margin),
        "split_at_se_mv": min(read["split_se_mv"] for read in reads.values()),
        "droop_mv": max(droops.values()),
        "t_wl_en_ns": one["t_wl_en_ns"],
        "t_wl_ns": one["t_wl_ns"],
        "t_se_ns": one["t_se_ns"],
        "t_le_ns": one["t_le_ns"],
        "delay_se_ns": one["t_se_ns"] - one["t_wl_ns"],
        "read_ok": int(all(read["read_ok"] for read in reads.values())),
        "sense_resolved": int(resolved),
    }
    one_in = delay_for(delays, worst, target_margin())
    if one_in is not None:
        result["delay_1e9_ns"] = one_in
    if resolved:
        slower = max(accesses, key=accesses.get)
        result["t_sense_ns"] = result[f"t_sense_{POLARITIES[slower]}_ns"]
        result["t_out_ns"] = result[f"t_out_{POLARITIES[slower]}_ns"]
        result["access_model_ns"] = accesses[slower]
    if one["read_ok"]:
        result["t_decision_ns"] = one["t_se_ns"] + one["stages"]["sense_ns"]
    if result["read_ok"]:
        result["access_read_ns"] = max(read["access_read_ns"] for read in reads.values())
    if len(errors) == len(POLARITIES):
        result["access_error_pct"] = worst_error(errors)

    curves = {
        "split": {"time_ns": one["time_ns"].tolist(), "split_mv": one["split_mv"].tolist()},
        "split_zero": {"time_ns": reads[0]["time_ns"].tolist(), "split_mv": reads[0]["split_mv"].tolist()},
        "failure": {"delay_ns": delays.tolist(), "fail_log10": logs.tolist()},
        "sense": tables[1],
        "sense_zero": tables[0],
        "offsets_mv": {str(seed): value for seed, value in offsets.items()},
        "droop_mv_per_ns": rates[1],
        "droop_zero_mv_per_ns": rates[0],
        "line_mv_per_ns": {"rbl, cells at 0": opposite["droop_mv_per_ns"], "rbl, cells at 1": same["droop_mv_per_ns"],
                           "rblb, cells at 0": opposite["droop_b_mv_per_ns"],
                           "rblb, cells at 1": same["droop_b_mv_per_ns"]},
        "noise_band_hz": [f_low, f_high],
    }
    return result, curves


# records of make model

CORNER_ORDER = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
TABLE_FIGURES = [
    ("margin_sigma", "margin at se, lesser polarity (sigma)"),
    ("margin_one_sigma", "margin at se, read of 1 (sigma)"),
    ("margin_zero_sigma", "margin at se, read of 0 (sigma)"),
    ("fail_log10", "log10 failure probability at se"),
    ("split_one_mv", "split at se, read of 1 (mV)"),
    ("split_zero_mv", "split at se, read of 0 (mV)"),
    ("droop_mv", "leakage droop at se (mV)"),
    ("offset_sigma_mv", f"offset sigma, {len(SEEDS)} seeds (mV)"),
    ("offset_mean_mv", "offset mean (mV)"),
    ("noise_mv", "input noise, estimate (mV)"),
    ("t_wl_en_ns", "clk to wl_en (ns)"),
    ("t_wl_ns", "clk to wordline (ns)"),
    ("t_se_ns", "clk to se (ns)"),
    ("t_decision_ns", "clk to decision, read of 1 (ns)"),
    ("t_le_ns", "clk to le (ns)"),
    ("delay_se_ns", "wordline to se (ns)"),
    ("delay_1e9_ns", "wordline to se for 1e-9 (ns)"),
    ("t_sense_one_ns", "t_sense at the split at se, read of 1 (ns)"),
    ("t_out_one_ns", "t_out, read of 1 (ns)"),
    ("t_sense_zero_ns", "t_sense at the split at se, read of 0 (ns)"),
    ("t_out_zero_ns", "t_out, read of 0 (ns)"),
    ("read_sense_one_ns", "transistor read of 1, se to decision (ns)"),
    ("read_latch_one_ns", "transistor read of 1, decision to hold_b (ns)"),
    ("read_buffer_one_ns", "transistor read of 1, hold_b to dout (ns)"),
    ("read_sense_zero_ns", "transistor read of 0, se to decision (ns)"),
    ("read_latch_zero_ns", "transistor read of 0, decision to hold_b (ns)"),
    ("read_buffer_zero_ns", "transistor read of 0, hold_b to dout (ns)"),
    ("access_one_ns", "access of 1, model (ns)"),
    ("access_read_one_ns", "access of 1, transistor read (ns)"),
    ("access_zero_ns", "access of 0, model (ns)"),
    ("access_read_zero_ns", "access of 0, transistor read (ns)"),
    ("access_error_pct", "access error, worse polarity (%)"),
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
    for key, label in (("droop_mv_per_ns", "read of 1"), ("droop_zero_mv_per_ns", "read of 0")):
        rates = [f"{runs[corner]['curves'][key]:.3g}" for corner in corners]
        lines.append(f"| leakage droop rate of the high line, {label} (mV/ns) | " + " | ".join(rates) + " |")
    lines += ["", "The wordline and se times, the split and the transistor access come from two reads of the "
              "extracted slice with the control and decoders on their schematics, one of a 1 and one of a 0 on "
              "every bit. The wordline and se times in the table are those of the read of 1. The droop rate is "
              "the share of the read column's other cells: the difference of two runs of the extracted slice and "
              "columns with their sense lines left floating, those cells holding 0 in one and 1 in the other. A "
              "rate below zero counts as no droop. The offset, t_sense, t_out and the noise come from the "
              "extracted sense amplifier. The offset mean counts against the read of 1 and for the read of 0 when "
              "it is positive. The margin, the failure probability and the model access are the model's, and the "
              "failure curve takes the lesser margin of the two polarities at each delay.",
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
        zero = data["curves"]["split_zero"]
        axes.plot(zero["time_ns"], zero["split_mv"], color=color, lw=0.8, ls="--")
        axes.axvline(t_se, color=color, lw=0.8, ls=":")
        latest = max(latest, t_se)
    axes.set_xlim(0, 1.6 * latest)
    axes.set_xlabel("time from the clk edge (ns); dotted: se at 50 %")
    axes.plot([], [], color="0.4", lw=0.8, ls="--", label="read of 0")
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
    for name in ("access_read_one_ns", "access_read_zero_ns", "access_one_ns", "access_zero_ns", "delay_1e9_ns"):
        if name not in result:
            print(f"note: no {name} at {corner}, see the read and sense logs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
