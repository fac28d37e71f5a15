import math
import os
from pathlib import Path

import numpy as np
import pytest

from girb import stimulus
from girb.model import (READ_NAMES, STAGE_WAVES, Bench, ModelError, access_time, collect, delay_for, droop_at,
                        error_pct, fail_log10, failure_curve, margin_sigma, mismatch_header, model, noise_header,
                        offset_sigma, opposing_offset, read_stages, read_timing, read_waves, split_at, target_margin,
                        upper_tail, worst_curve, worst_error, worst_margin)
from girb.sense import SampleError

ROOT = Path(__file__).resolve().parents[1]
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=1 minbreak=1e-14 klu
.temp 27
.param vdd=1.8
"""


# equations

def test_upper_tail_has_the_known_probabilities():
    assert upper_tail(0) == pytest.approx(0.5)
    assert upper_tail(1) == pytest.approx(0.158655254, rel=1e-8)
    assert upper_tail(6) == pytest.approx(9.8658765e-10, rel=1e-6)
    assert upper_tail(-1) == pytest.approx(1 - 0.158655254, rel=1e-8)


def test_failure_log_follows_the_tail_and_floors():
    assert fail_log10(6) == pytest.approx(math.log10(9.8658765e-10), abs=1e-6)
    assert fail_log10(1) < fail_log10(-1)
    assert fail_log10(40) == -300.0
    assert target_margin(1e-9) == pytest.approx(5.997807, abs=1e-5)


def test_margin_takes_the_droop_off_the_split():
    assert margin_sigma(800, 20, 30, 40) == pytest.approx(15.6)
    assert margin_sigma(20, 800, 30, 40) == pytest.approx(-15.6)
    with pytest.raises(ModelError):
        margin_sigma(800, 20, 0, 0)


def test_each_polarity_takes_the_offset_mean_its_way():
    assert opposing_offset(10.0, 1) == 10.0
    assert opposing_offset(10.0, 0) == -10.0
    assert opposing_offset(-10.0, 0) == 10.0
    assert margin_sigma(300, 6, 30, 40, opposing_offset(10.0, 1)) == pytest.approx(284 / 50)
    assert margin_sigma(300, 6, 30, 40, opposing_offset(10.0, 0)) == pytest.approx(304 / 50)
    with pytest.raises(ModelError):
        opposing_offset(10.0, 2)


def test_the_worse_polarity_sets_the_margin_and_the_error():
    assert worst_margin({1: 3.0, 0: 7.0}) == 3.0
    assert worst_margin({1: 7.0, 0: 3.0}) == 3.0
    assert worst_error({1: 2.0, 0: 9.0}) == 9.0
    assert worst_error({1: 9.0, 0: 2.0}) == 9.0
    with pytest.raises(ModelError):
        worst_margin({1: 3.0})
    with pytest.raises(ModelError):
        worst_error({0: 2.0, 2: 1.0})


def test_worst_curve_takes_the_lesser_margin_at_each_delay():
    delays = np.arange(0, 0.5, 0.1)
    delays, margins, logs = worst_curve([(delays, np.array([1.0, 3.0, 5.0, 7.0, 9.0])),
                                         (delays[:4], np.array([2.0, 2.0, 6.0, 6.0]))])
    assert list(margins) == [1.0, 2.0, 5.0, 6.0]
    assert len(delays) == len(logs) == 4


def test_droop_grows_with_the_delay_and_never_helps():
    assert droop_at(2.0, 0.5) == pytest.approx(1.0)
    assert droop_at(2.0, 1.0) == pytest.approx(2.0)
    assert droop_at(-1.0, 0.5) == 0.0
    assert droop_at(2.0, -0.3) == 0.0


def test_linear_split_crosses_the_target_at_the_known_delay():
    time = np.linspace(0, 4, 401)
    split = np.where(time > 1, 500 * (time - 1), 0.0)
    delays, margins, logs = failure_curve(time, split, 1.0, 0.0, 25.0)
    assert delay_for(delays, margins, 6.0) == pytest.approx(0.3, abs=1e-6)
    delays, margins, logs = failure_curve(time, split, 1.0, 100.0, 25.0)
    assert delay_for(delays, margins, 6.0) == pytest.approx(0.375, abs=1e-6)
    assert logs[0] == pytest.approx(math.log10(0.5))
    assert delay_for(delays, margins, 1e6) is None


def test_split_is_read_inside_the_waveform_only():
    time, split = np.array([0.0, 1.0, 2.0]), np.array([0.0, 100.0, 300.0])
    assert split_at(time, split, 1.5) == pytest.approx(200.0)
    with pytest.raises(ModelError):
        split_at(time, split, 2.5)


def test_access_adds_se_sense_and_output_delays():
    assert access_time(1.4, 0.2, 0.3) == pytest.approx(1.9)
    assert error_pct(1.9, 2.0) == pytest.approx(5.0)
    assert error_pct(2.1, 2.0) == pytest.approx(5.0)
    with pytest.raises(ModelError):
        error_pct(1.9, 0.0)


def test_offset_sigma_and_ties():
    sigma, mean = offset_sigma({1: -1.0, 2: 1.0, 3: 3.0})
    assert sigma == pytest.approx(2.0)
    assert mean == pytest.approx(1.0)
    with pytest.raises(ModelError):
        offset_sigma({1: 2.5, 2: -1.0, 3: 2.5})
    with pytest.raises(ModelError):
        offset_sigma({1: 2.5})


# headers and waveforms

def test_mismatch_header_switches_mismatch_on_and_sets_the_seed():
    text = mismatch_header(HEADER, 1007)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=1007 minbreak=1e-14 klu" in text
    assert ".param MC_PR_SWITCH=0" in text
    unseeded = mismatch_header(HEADER.replace("seed=1 ", ""), 1008)
    assert ".option minbreak=1e-14 klu seed=1008" in unseeded


def test_garbled_header_fails():
    with pytest.raises(ModelError):
        mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 1)
    with pytest.raises(ModelError):
        mismatch_header(HEADER + ".option reltol=1e-4\n", 1)
    with pytest.raises(ModelError):
        noise_header(HEADER.replace(".option seed=1 minbreak=1e-14 klu\n", ""))


def test_noise_header_drops_klu_only():
    assert ".option seed=1 minbreak=1e-14\n" in noise_header(HEADER)


def ramp(time, middle, edge, high=1.8):
    return np.clip((time - middle) / edge + 0.5, 0, 1) * high


def synthetic_read(folder, dout_rises=True, value=1, dout_ns=2.1):
    """clk at 5 ns, wl_en 0.6 ns, wordline 0.8 ns and se 1.4 ns later with 0.2 ns edges, le at 1.6 ns, a split of
    0.5 mV/ps from the wordline, the decision 0.2 ns after se, hold_b 0.2 ns later, and dout at dout_ns,
    rising for a read of 1 and falling for a read of 0; dout_rises False leaves dout where it started."""
    time = np.arange(0, 10.0001, 0.01)
    falling = 1.8 - np.clip(0.5 * (time - 5.8), 0, 1.8)
    high = np.full_like(time, 1.8)
    rbl, rblb = (high, falling) if value else (falling, high)
    moved = ramp(time, 5 + dout_ns, 0.2) if dout_rises else np.zeros_like(time)
    dout = moved if value else 1.8 - moved
    waves = [time * 1e-9, ramp(time, 5.0, 0.2), ramp(time, 5.6, 0.2), ramp(time, 5.8, 0.2), ramp(time, 6.4, 0.2), ramp(time, 6.6, 0.2),
             rbl, rblb, dout]
    np.savetxt(folder / f"{READ_NAMES[value]}.txt", np.column_stack(waves))
    decision = ramp(time, 6.6, 0.1)
    held = ramp(time, 6.8, 0.1)
    stages = [time * 1e-9, decision if value else 0 * time, 0 * time if value else decision,
              held if value else 1.8 - held, 1.8 - held if value else held]
    np.savetxt(folder / f"{READ_NAMES[value]}_stages.txt", np.column_stack(stages))


def test_read_timing_of_a_known_read(tmp_path):
    synthetic_read(tmp_path)
    timing = read_timing(read_waves(tmp_path / "model_read.txt"), 1.8, True)
    assert timing["t_wl_en_ns"] == pytest.approx(0.6, abs=1e-6)
    assert timing["t_wl_ns"] == pytest.approx(0.8, abs=1e-6)
    assert timing["t_se_ns"] == pytest.approx(1.4, abs=1e-6)
    assert timing["t_le_ns"] == pytest.approx(1.6, abs=1e-6)
    assert timing["se_edge_ns"] == pytest.approx(0.2, abs=1e-6)
    assert timing["access_read_ns"] == pytest.approx(2.1, abs=1e-6)
    assert split_at(timing["time_ns"], timing["split_mv"], timing["t_se_ns"]) == pytest.approx(300.0, abs=1e-3)


def test_a_read_whose_dout_never_rises_fails(tmp_path):
    synthetic_read(tmp_path, dout_rises=False)
    with pytest.raises(ModelError):
        read_timing(read_waves(tmp_path / "model_read.txt"), 1.8, True)


def test_read_of_zero_takes_the_other_line_and_the_falling_dout(tmp_path):
    synthetic_read(tmp_path, value=0)
    timing = read_timing(read_waves(tmp_path / "model_read_zero.txt"), 1.8, True, 0)
    assert timing["access_read_ns"] == pytest.approx(2.1, abs=1e-6)
    assert split_at(timing["time_ns"], timing["split_mv"], timing["t_se_ns"]) == pytest.approx(300.0, abs=1e-3)
    assert split_at(timing["time_ns"], timing["high_mv"], timing["t_se_ns"]) == pytest.approx(1800.0)
    with pytest.raises(ModelError):
        read_timing(read_waves(tmp_path / "model_read_zero.txt"), 1.8, True, 1)


@pytest.mark.parametrize("value", [1, 0])
def test_stages_of_a_known_read(tmp_path, value):
    synthetic_read(tmp_path, value=value)
    timing = read_timing(read_waves(tmp_path / f"{READ_NAMES[value]}.txt"), 1.8, True, value)
    stages = read_stages(read_waves(tmp_path / f"{READ_NAMES[value]}_stages.txt", STAGE_WAVES), timing, 1.8, value)
    assert stages["sense_ns"] == pytest.approx(0.2, abs=1e-6)
    assert stages["latch_ns"] == pytest.approx(0.2, abs=1e-6)
    assert stages["buffer_ns"] == pytest.approx(0.3, abs=1e-6)


def test_stages_where_hold_b_never_moves_fail(tmp_path):
    synthetic_read(tmp_path, value=0)
    timing = read_timing(read_waves(tmp_path / "model_read_zero.txt"), 1.8, True, 0)
    stages = read_waves(tmp_path / "model_read_zero_stages.txt", STAGE_WAVES)
    stages["hold_b"] = np.zeros_like(stages["hold_b"])
    with pytest.raises(ModelError):
        read_stages(stages, timing, 1.8, 0)


def test_garbled_or_missing_waveforms_fail(tmp_path):
    (tmp_path / "short.txt").write_text("1 2 3\n4 5 6\n")
    (tmp_path / "text.txt").write_text("0 1 2 3 4 5 6 x\n" * 20)
    for name in ("short.txt", "text.txt", "absent.txt"):
        with pytest.raises((ModelError, OSError)):
            read_waves(tmp_path / name)


# the whole model on known block figures

class KnownBench:
    def __init__(self, folder, offsets_uv, noise_uv=0.0, dout_ns=None, t_out_ns=None):
        self.folder = folder
        self.offsets_uv = offsets_uv
        self.noise_uv = noise_uv
        self.dout_ns = dout_ns or {1: 2.1, 0: 2.1}
        self.t_out_ns = t_out_ns or {1: 0.3, 0: 0.3}

    def read(self, value=1):
        synthetic_read(self.folder, value=value, dout_ns=self.dout_ns[value])
        return {"bad_presets": 0, "read_ok": 1}

    def droop(self, unselected_q):
        rbl, rblb = (12.5, 2.5) if unselected_q == 0 else (2.5, 12.5)
        return {"bad_presets": 0, "high_mv": 1800, "droop_mv_per_ns": rbl, "droop_b_mv_per_ns": rblb}

    def offset(self, seed, common_mv):
        return {"bad_presets": 0, "offset_uv": self.offsets_uv[seed]}

    def sense(self, index, high_mv, split_mv, se_edge_ns, le_delay_ns, value=1):
        assert le_delay_ns == pytest.approx(0.2, abs=1e-6)
        return {"bad_presets": 0, "resolved": 1, "t_sense_ns": 0.2, "t_out_ns": self.t_out_ns[value]}

    def noise(self, common_mv, f_low, f_high):
        return {"balance_mv": 0.0, "sense_drop_mv": 9.0, "noise_uv": self.noise_uv}


def test_model_composes_the_known_figures(tmp_path):
    result, curves = model(KnownBench(tmp_path, {1: 20000.0, 2: -20000.0}), 1.8, seeds=(1, 2))
    sigma = math.sqrt(800)
    assert result["offset_sigma_mv"] == pytest.approx(sigma)
    assert result["droop_mv"] == pytest.approx(6.0, abs=1e-4)
    assert result["margin_sigma"] == pytest.approx((300 - 6) / sigma, abs=1e-4)
    assert result["fail_log10"] == pytest.approx(fail_log10((300 - 6) / sigma), abs=1e-4)
    assert result["access_model_ns"] == pytest.approx(1.9, abs=1e-6)
    assert result["access_read_ns"] == pytest.approx(2.1, abs=1e-6)
    assert result["access_error_pct"] == pytest.approx(100 * 0.2 / 2.1, abs=1e-4)
    assert result["delay_1e9_ns"] == pytest.approx(target_margin() * sigma / 490, abs=1e-4)
    assert len(curves["failure"]["delay_ns"]) == len(curves["failure"]["fail_log10"])


def test_model_adds_the_noise_to_the_offset(tmp_path):
    result, _ = model(KnownBench(tmp_path, {1: 15000.0, 2: -15000.0}, noise_uv=30000.0), 1.8, seeds=(1, 2))
    spread = math.hypot(math.sqrt(450), 30)
    assert result["margin_sigma"] == pytest.approx((300 - 6) / spread, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_model_takes_the_offset_mean_against_each_polarity(tmp_path, sign):
    offsets = {1: sign * 30000.0, 2: sign * 10000.0}
    result, _ = model(KnownBench(tmp_path, offsets), 1.8, seeds=(1, 2))
    sigma = math.sqrt(200)
    against, helped = (300 - 6 - 20) / sigma, (300 - 6 + 20) / sigma
    assert result["offset_mean_mv"] == pytest.approx(sign * 20.0)
    assert result["margin_one_sigma"] == pytest.approx(against if sign > 0 else helped, abs=1e-4)
    assert result["margin_zero_sigma"] == pytest.approx(helped if sign > 0 else against, abs=1e-4)
    assert result["margin_sigma"] == pytest.approx(against, abs=1e-4)


@pytest.mark.parametrize("slow", [1, 0])
def test_model_reports_both_accesses_and_the_worse_error(tmp_path, slow):
    fast = 1 - slow
    bench = KnownBench(tmp_path, {1: 20000.0, 2: -20000.0}, dout_ns={slow: 2.5, fast: 2.1},
                       t_out_ns={slow: 0.6, fast: 0.3})
    result, _ = model(bench, 1.8, seeds=(1, 2))
    names = {1: "one", 0: "zero"}
    assert result[f"access_{names[slow]}_ns"] == pytest.approx(2.2, abs=1e-6)
    assert result[f"access_{names[fast]}_ns"] == pytest.approx(1.9, abs=1e-6)
    assert result[f"access_read_{names[slow]}_ns"] == pytest.approx(2.5, abs=1e-6)
    assert result[f"access_read_{names[fast]}_ns"] == pytest.approx(2.1, abs=1e-6)
    assert result["access_error_pct"] == pytest.approx(12.0, abs=1e-4)
    assert result["access_model_ns"] == pytest.approx(2.2, abs=1e-6)
    assert result[f"read_buffer_{names[slow]}_ns"] == pytest.approx(0.7, abs=1e-6)


def test_model_refuses_tied_seeds(tmp_path):
    with pytest.raises(ModelError):
        model(KnownBench(tmp_path, {1: 1234.5, 2: 1234.5}), 1.8, seeds=(1, 2))


def test_sense_figure_missing_from_the_log_fails(tmp_path, monkeypatch):
    def printed_without_times(self, name, deck, wanted, params=(), header=None):
        (self.folder / f"{name}.log").write_text("bad_presets = 0\nresolved = 1\nt_out_ns = 0.3\n")
        return {"bad_presets": 0.0, "resolved": 1.0}

    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setattr(Bench, "run", printed_without_times)
    bench = Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(SampleError):
        bench.sense(0, 1700.0, 200.0, 0.2, 0.2)


# seeded offsets in ngspice, on the schematic sense amplifier

def kit_header(path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    models = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
              "corners/tt.spice", "corners/tt/specialized_cells.spice"]
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in models]
    lines += [".option seed=1 minbreak=1e-14 klu", ".temp 27", ".param vdd=1.8"]
    path.write_text("\n".join(lines) + "\n")


def schematic_netlist(path):
    library = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
               / "sky130_fd_sc_hd.spice").read_text()
    start = library.index(".subckt sky130_fd_sc_hd__inv_2 ")
    inverter = library[start:library.index(".ends", start) + len(".ends")]
    path.write_text((ROOT / "circuits" / "sense_amp.sp").read_text() + "\n" + inverter + "\n")


def test_two_seeds_give_two_offsets_and_no_mismatch_gives_one(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    kit_header(tmp_path / "header.spice")
    schematic_netlist(tmp_path / "cells.spice")
    bench = Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")

    seeded = {seed: bench.offset(seed, 1300.0)["offset_uv"] / 1000 for seed in (1001, 1002)}
    assert seeded[1001] != seeded[1002]
    offset_sigma(seeded)

    plain = {seed: bench.run(f"plain{seed}", Path("benches/model_offset.sp"), ["offset_uv"], [("common_mv", 1300.0)])
             ["offset_uv"] / 1000 for seed in (1001, 1002)}
    with pytest.raises(ModelError):
        offset_sigma(plain)


# committed decks and records

@pytest.mark.parametrize("path, text", [
    ("benches/model_read.sp", stimulus.model_read_deck),
    ("benches/model_read_zero.sp", lambda: stimulus.model_read_deck(0)),
    ("benches/model_droop.sp", stimulus.model_droop_deck),
    ("benches/model_offset.sp", stimulus.model_offset_deck),
    ("benches/model_sense.sp", stimulus.model_sense_deck),
    ("benches/model_noise.sp", stimulus.model_noise_deck),
])
def test_committed_model_decks_match_their_generator(path, text):
    assert (ROOT / path).read_text() == text()


def test_records_need_one_run_per_corner(tmp_path):
    with pytest.raises(ModelError):
        collect(tmp_path)
    for folder in ("a", "b"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "model.json").write_text('{"corner": "tt", "figures": {}, "curves": {}}')
    with pytest.raises(ModelError):
        collect(tmp_path)
