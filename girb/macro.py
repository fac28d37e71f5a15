"""Scores a macro bench run: correct bits, clock-to-data access, energy per access and per idle cycle, the split
at se, and the hold latch enable after the decision and its delay from it."""

import os
import sys
from pathlib import Path

import numpy as np

from girb.netlist import BITS, ROWS, cell_nodes
from girb.stimulus import PERIOD_NS, SETUP_NS, checkpoints, cycles, edge_ns, expected_cells, expected_dout

RAIL_TOLERANCE = 0.1
CHARGE_FARAD = 1e-9
COLUMNS = ["time", "clk", "charge", "vdd", "se", "le"] + [f"dout{b}" for b in range(BITS)]
COLUMNS += [f"rbl{b}" for b in range(BITS)] + [f"rblb{b}" for b in range(BITS)]
COLUMNS += [f"one{b}" for b in range(BITS)] + [f"zero{b}" for b in range(BITS)]


class BenchError(Exception):
    pass


def read_waves(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 10:
        raise BenchError(f"{path}: expected {len(COLUMNS)} columns, found shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: garbled waveform data")
    return {name: data[:, i] for i, name in enumerate(COLUMNS)}


def read_levels(path):
    """{checkpoint: {probe: volts}} from the bench's level dump."""
    levels = {}
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].strip() != "supply vdd":
        raise BenchError(f"{path}: missing header")
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"{path}: cannot parse {line!r}")
        levels.setdefault(fields[0], {})[fields[1]] = float(fields[2])
    return levels


def crossings(time, wave, level):
    """Times at which the wave crosses the level, linearly interpolated, with the direction."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def last_decision(time, waves, clock, stop, level):
    """When the last bit's decision node (one or zero, whichever rises first) crosses the level, for the read
    whose clock edge is at `clock`; None when a bit never decides."""
    decided = []
    for bit in range(BITS):
        first = []
        for node in ("one", "zero"):
            edges, sense = crossings(time, waves[f"{node}{bit}"], level)
            edges = edges[(sense > 0) & (edges > clock) & (edges < stop)]
            if len(edges):
                first.append(edges[0])
        if not first:
            return None
        decided.append(min(first))
    return max(decided)


def enable_rise(time, waves, clock, stop, level):
    edges, sense = crossings(time, waves["le"], level)
    edges = edges[(sense > 0) & (edges > clock) & (edges < stop)]
    return edges[0] if len(edges) else None


def decision_lead(time, waves, clock, stop, vdd):
    """Time from the last bit's decision (one or zero past 90 % of vdd) to le at 10 %, in ns; None when a bit
    never decides or le never rises."""
    decided = last_decision(time, waves, clock, stop, 0.9 * vdd)
    enable = enable_rise(time, waves, clock, stop, 0.1 * vdd)
    if decided is None or enable is None:
        return None
    return enable - decided


def decision_path(time, waves, clock, stop, vdd):
    """Time from the last bit's decision node at half of vdd to le at half, in ns; None as above."""
    decided = last_decision(time, waves, clock, stop, 0.5 * vdd)
    enable = enable_rise(time, waves, clock, stop, 0.5 * vdd)
    if decided is None or enable is None:
        return None
    return enable - decided


def cycle_energy(time_s, charge, vdd, indices):
    """Mean supply energy of the given cycles in pJ, each from just before its setup window to the same
    point of the next cycle."""
    total = 0.0
    for index in indices:
        begin = (edge_ns(index) - SETUP_NS - 0.5) * 1e-9
        end = begin + PERIOD_NS * 1e-9
        total += np.interp(end, time_s, charge) - np.interp(begin, time_s, charge)
    return vdd * total * CHARGE_FARAD / len(indices) * 1e12


def off_rail(levels, vdd):
    return [probe for probe, volts in levels.items()
            if probe != "vdd" and min(abs(volts), abs(volts - vdd)) > RAIL_TOLERANCE]


def wrong_cells(levels, expected, vdd):
    wrong = 0
    for row in range(ROWS):
        for column in range(ROWS):
            q_node, qb_node = cell_nodes(row, column)
            q, qb = levels[f"xdut.xcore.{q_node}"], levels[f"xdut.xcore.{qb_node}"]
            if (q > vdd / 2) != bool(expected[row][column]) or (qb > vdd / 2) == (q > vdd / 2):
                wrong += 1
    return wrong


def score(waves, levels):
    sequence = cycles()
    vdd = levels["preset"]["vdd"]
    stray = off_rail(levels["preset"], vdd)
    if stray:
        raise BenchError(f"{len(stray)} preset nodes off the rails before measuring, e.g. {stray[:3]}")

    marks = checkpoints(sequence)
    cells_wrong = 0
    for count in marks:
        name = f"after{count}"
        if name not in levels:
            raise BenchError(f"checkpoint {name} missing from the level dump")
        cells_wrong += wrong_cells(levels[name], expected_cells(sequence, count), vdd)

    time_s = waves["time"]
    time = time_s * 1e9
    clock_edges, clock_sense = crossings(time, waves["clk"], vdd / 2)
    clock_rises = clock_edges[clock_sense > 0]
    enable_edges, enable_sense = crossings(time, waves["se"], vdd / 2)
    enable_rises = enable_edges[enable_sense > 0]

    correct = 0
    transitions = 0
    stray_transitions = 0
    access = []
    splits = []
    leads = []
    paths = []
    undecided = 0
    for index, cycle in enumerate(sequence):
        start, stop = edge_ns(index), edge_ns(index) + PERIOD_NS
        nearby = clock_rises[np.abs(clock_rises - start) < 1.0]
        if len(nearby) != 1:
            raise BenchError(f"cycle {index}: no single clock edge near {start} ns")
        clock = nearby[0]
        for bit in range(BITS):
            edges, _ = crossings(time, waves[f"dout{bit}"], vdd / 2)
            here = edges[(edges > clock) & (edges < stop)]
            if cycle.kind != "read":
                stray_transitions += len(here)
                continue
            if len(here) == 1:
                transitions += 1
                access.append(here[0] - clock)
            else:
                stray_transitions += len(here)
            level = value_at(time, waves[f"dout{bit}"], stop - 0.1) > vdd / 2
            correct += int(level == bool((expected_dout(sequence, index) >> bit) & 1))
        if cycle.kind == "read":
            fire = enable_rises[(enable_rises > clock) & (enable_rises < stop)]
            if len(fire) == 1:
                splits += [abs(value_at(time, waves[f"rbl{b}"], fire[0]) - value_at(time, waves[f"rblb{b}"], fire[0]))
                           for b in range(BITS)]
            lead = decision_lead(time, waves, clock, stop, vdd)
            path = decision_path(time, waves, clock, stop, vdd)
            if lead is None or path is None:
                undecided += 1
            else:
                leads.append(lead)
                paths.append(path)

    reads = sum(cycle.kind == "read" for cycle in sequence)
    if transitions != reads * BITS or stray_transitions or cells_wrong:
        correct = 0

    accesses = [index for index, cycle in enumerate(sequence) if cycle.kind != "idle"]
    idles = [index for index, cycle in enumerate(sequence) if cycle.kind == "idle"]
    figures = {
        "bits_ok": correct,
        "dout_transitions": transitions,
        "stray_transitions": stray_transitions,
        "wrong_cells": cells_wrong,
        "energy_pj": cycle_energy(time_s, waves["charge"], vdd, accesses),
        "idle_pj": cycle_energy(time_s, waves["charge"], vdd, idles),
        "undecided_reads": undecided,
    }
    if access:
        figures["access_ns"] = max(access)
    if splits:
        figures["split_mv"] = min(splits) * 1e3
    # a read with no decision or no le edge leaves the figure out, so that its row fails
    if leads and not undecided:
        figures["le_after_decision_ps"] = min(leads) * 1e3
        figures["le_path_ns"] = max(paths)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = score(read_waves(folder / "macro_io.txt"), read_levels(folder / "macro_cells.txt"))
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"macro bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
