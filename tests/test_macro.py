import numpy as np
import pytest

from girb import macro
from girb.macro import BenchError, score
from girb.netlist import BITS, cell_nodes
from girb.stimulus import (STEP_NS, checkpoints, clock_levels, cycles, edge_ns, expected_cells,
                           expected_dout, periphery_nodes, storage_nodes, word)

VDD = 1.8
ACCESS_NS = 2.0
DECIDE_NS = 1.5
LE_NS = 1.65
CHARGE_SLOPE = 1e-4  # volts of the charge node a nanosecond, 3.6 pJ an access at 1.8 V


def ramp(changes, time, edge=0.15):
    points_t, points_v = [0.0], [changes[0][1] * VDD]
    level = changes[0][1]
    for when, new in changes[1:]:
        if new == level:
            continue
        points_t += [when - edge / 2, when + edge / 2]
        points_v += [level * VDD, new * VDD]
        level = new
    return np.interp(time, points_t, points_v)


def waves(slow=None, stuck_bit=None, glitch_cycle=None, late_bit=None, early_le=None, late_le_cycle=None,
          idle_charge=0.0):
    sequence = cycles()
    time = np.arange(0, edge_ns(len(sequence)) + STEP_NS / 2, STEP_NS)
    data = {"time": time * 1e-9, "clk": ramp(clock_levels(len(sequence)), time),
            "charge": CHARGE_SLOPE * time, "vdd": np.full_like(time, VDD)}
    enable = [(0.0, 0)]
    latch = [(0.0, 0)]
    decisions = {bit: [(0.0, 0)] for bit in range(BITS)}
    dout = word(0) ^ 0b1111
    changes = {bit: [(0.0, (dout >> bit) & 1)] for bit in range(BITS)}
    for index, cycle in enumerate(sequence):
        if cycle.kind == "read":
            enable += [(edge_ns(index) + 1.3, 1), (edge_ns(index) + 10.5, 0)]
            rise = early_le or LE_NS + (0.2 if index == late_le_cycle else 0.0)
            latch += [(edge_ns(index) + rise, 1), (edge_ns(index) + 10.2, 0)]
            for bit in range(BITS):
                decide = DECIDE_NS + (0.3 if bit == late_bit else 0.0)
                decisions[bit] += [(edge_ns(index) + decide, 1), (edge_ns(index) + 10.6, 0)]
            delay = 5.0 if index == slow else ACCESS_NS
            value = expected_dout(sequence, index)
            for bit in range(BITS):
                changes[bit].append((edge_ns(index) + delay, (value >> bit) & 1))
        if index == glitch_cycle:
            level = changes[0][-1][1]
            changes[0] += [(edge_ns(index) + 3, 1 - level), (edge_ns(index) + 4, level)]
        if cycle.kind == "idle":
            begin = edge_ns(index) - 1.0
            data["charge"] = data["charge"] + idle_charge * np.clip((time - begin) / 2.0, 0, 1)
    data["xdut.xcore.se"] = ramp(enable, time)
    data["le"] = ramp(latch, time)
    for bit in range(BITS):
        data[f"dout{bit}"] = ramp(changes[bit], time) if bit != stuck_bit else np.full_like(time, 0.0)
        data[f"rbl{bit}"] = np.full_like(time, VDD)
        data[f"rblb{bit}"] = np.full_like(time, VDD - 0.3)
        value = ramp(decisions[bit], time)
        # even bits read through one, odd bits through zero; the other node stays low
        data[f"one{bit}"] = value if bit % 2 == 0 else np.zeros_like(time)
        data[f"zero{bit}"] = value if bit % 2 else np.zeros_like(time)
    data["se"] = data.pop("xdut.xcore.se")
    return data


def levels(flip=None, off_rail=False):
    sequence = cycles()
    preset = {probe: VDD * level for probe, level in storage_nodes() + periphery_nodes(sequence)}
    preset["vdd"] = VDD
    if off_rail:
        preset[next(iter(preset))] = VDD / 2
    dumps = {"preset": preset}
    for count in checkpoints(sequence):
        cells = expected_cells(sequence, count)
        dump = {"vdd": VDD}
        for row in range(16):
            for column in range(16):
                q, qb = (f"xdut.xcore.{node}" for node in cell_nodes(row, column))
                dump[q], dump[qb] = VDD * cells[row][column], VDD * (1 - cells[row][column])
        if flip and flip[0] == count:
            q, qb = (f"xdut.xcore.{node}" for node in cell_nodes(*flip[1]))
            dump[q], dump[qb] = dump[qb], dump[q]
        dumps[f"after{count}"] = dump
    return dumps


def test_clean_run_scores_every_bit():
    figures = score(waves(), levels())
    assert figures["bits_ok"] == 128
    assert figures["dout_transitions"] == 128
    assert figures["access_ns"] == pytest.approx(ACCESS_NS, abs=0.03)
    assert figures["energy_pj"] == pytest.approx(3.6, rel=0.01)
    assert figures["split_mv"] == pytest.approx(300, abs=1)


def test_le_after_the_decision():
    # le crosses 10 % 60 ps before the middle of its ramp, the decision 90 % 60 ps after it
    figures = score(waves(), levels())
    assert figures["le_after_decision_ps"] == pytest.approx((LE_NS - DECIDE_NS - 0.12) * 1e3, abs=5)
    assert figures["undecided_reads"] == 0


def test_le_waits_for_the_last_bit():
    for bit in (0, 3):
        lead = score(waves(late_bit=bit), levels())["le_after_decision_ps"]
        assert lead == pytest.approx((LE_NS - DECIDE_NS - 0.3 - 0.12) * 1e3, abs=5)
        assert lead < 0


def test_le_before_the_decision_reads_negative():
    assert score(waves(early_le=1.2), levels())["le_after_decision_ps"] < -300


def test_le_path_from_the_decision_at_half():
    # both ramps are centred on their half points
    assert score(waves(), levels())["le_path_ns"] == pytest.approx(LE_NS - DECIDE_NS, abs=0.005)
    late = score(waves(late_bit=1), levels())["le_path_ns"]
    assert late == pytest.approx(LE_NS - DECIDE_NS - 0.3, abs=0.005)


def test_le_path_takes_the_worst_read():
    reads = [i for i, c in enumerate(cycles()) if c.kind == "read"]
    for cycle in (reads[0], reads[-1]):
        path = score(waves(late_le_cycle=cycle), levels())["le_path_ns"]
        assert path == pytest.approx(LE_NS - DECIDE_NS + 0.2, abs=0.005)


def test_undecided_read_leaves_the_lead_out():
    data = waves()
    data["zero1"] = np.zeros_like(data["time"])
    figures = score(data, levels())
    assert figures["undecided_reads"] == 32
    assert "le_after_decision_ps" not in figures
    assert "le_path_ns" not in figures


def test_idle_energy_is_apart_from_access_energy():
    figures = score(waves(idle_charge=0.05), levels())
    assert figures["energy_pj"] == pytest.approx(3.6, rel=0.01)
    # 50 mV on the 1 nF charge node at 1.8 V is 90 pJ more than the 3.6 pJ of the slope
    assert figures["idle_pj"] == pytest.approx(93.6, rel=0.01)


def test_worst_access_is_taken_in_both_orders():
    reads = [i for i, c in enumerate(cycles()) if c.kind == "read"]
    for slow in (reads[0], reads[-1]):
        assert score(waves(slow=slow), levels())["access_ns"] == pytest.approx(5.0, abs=0.03)


def test_changed_unaddressed_cell_zeroes_the_score():
    figures = score(waves(), levels(flip=(34, (7, 5))))
    assert figures["wrong_cells"] == 1
    assert figures["bits_ok"] == 0


def test_stuck_output_zeroes_the_score():
    assert score(waves(stuck_bit=2), levels())["bits_ok"] == 0


def test_glitch_outside_a_read_zeroes_the_score():
    writes = [i for i, c in enumerate(cycles()) if c.kind == "write"]
    figures = score(waves(glitch_cycle=writes[3]), levels())
    assert figures["stray_transitions"] == 2
    assert figures["bits_ok"] == 0


def test_preset_off_rail_fails():
    with pytest.raises(BenchError):
        score(waves(), levels(off_rail=True))


def test_missing_checkpoint_fails():
    dumps = levels()
    del dumps["after66"]
    with pytest.raises(BenchError):
        score(waves(), dumps)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "macro_io.txt"
    path.write_text("0 1 2\n1 nan 3\n")
    with pytest.raises(BenchError):
        macro.read_waves(path)
    with pytest.raises(OSError):
        macro.read_waves(tmp_path / "absent.txt")


def test_level_dump_without_header_fails(tmp_path):
    path = tmp_path / "macro_cells.txt"
    path.write_text("preset vdd 1.8\n")
    with pytest.raises(BenchError):
        macro.read_levels(path)
