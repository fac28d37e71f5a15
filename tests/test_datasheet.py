import shutil
from pathlib import Path

import numpy as np
import pytest

from girb import datasheet, plots, snm

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"


def draw(folder, cells):
    import klayout.db as db

    folder.mkdir(parents=True, exist_ok=True)
    for name, (width, height) in cells.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(65, 20)).insert(db.DBox(0, 0, width, height))
        layout.write(str(folder / f"{name}.gds"))


@pytest.fixture
def case(tmp_path):
    """A copy of the case with its drawn cells, as keyword arguments of datasheet.build."""
    copy = tmp_path / "case"
    shutil.copytree(CASE, copy)
    draw(copy / "gds", {"column": (1.0, 2.5), "slice": (2.0, 3.0)})
    (copy / "plots").mkdir()
    (copy / "plots" / "sizing.png").write_bytes(b"")
    return {"root": ROOT, "configs": copy / "signoff", "values": copy / "last_run",
            "model": copy / "runs" / "model.md", "sizing": copy / "runs" / "sizing.csv", "gds": copy / "gds",
            "plots": copy / "plots", "out": copy / "doc" / "datasheet.md"}


def row_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith("| ") and f"({name})" in line]
    assert len(lines) == 1, name
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_rows_take_the_worst_figure_at_each_corner(case):
    text = datasheet.build(**case)

    # columns: row, limit, tt, ss_cold, netlist, status
    assert row_line(text, "read_access")[1:4] == ["at most 6 ns", "", "3.4 (85 C)"]
    assert row_line(text, "read_snm")[2:4] == ["300", "140"]
    assert row_line(text, "read_snm_mismatch")[2:4] == ["120", ""]
    assert row_line(text, "read_snm")[-1] == "not met"
    assert row_line(text, "read_access")[-1] == "met"
    assert row_line(text, "standby_low")[-1] == "met, stretch"


def test_worst_is_picked_in_both_orders(case):
    values = case["values"] / "girb" / "spec" / "values.csv"
    text = values.read_text().replace("ss_cold temp=-40,3.1", "ss_cold temp=-40,3.9")
    values.write_text(text)
    assert row_line(datasheet.build(**case), "read_access")[3] == "3.9 (-40 C)"

    text = values.read_text().replace("tt,300.0,mV", "tt,130.0,mV")
    values.write_text(text)
    assert row_line(datasheet.build(**case), "read_snm")[2:4] == ["130", "140"]

    lines = values.read_text().splitlines()
    mismatch = [index for index, line in enumerate(lines) if line.startswith("read_snm_mismatch")]
    lines[mismatch[0]], lines[mismatch[1]] = lines[mismatch[1]], lines[mismatch[0]]
    values.write_text("\n".join(lines) + "\n")
    assert row_line(datasheet.build(**case), "read_snm_mismatch")[2] == "120"


def test_netlist_comes_from_the_bench_not_from_signoff(case):
    text = datasheet.build(**case)
    assert row_line(text, "read_access")[-2] == datasheet.MACRO_NETLIST
    assert row_line(text, "read_snm")[-2] == "schematic bit cell"
    assert row_line(text, "model_access")[-2] == "model against extracted reads of both polarities"
    assert row_line(text, "slice_read_write")[-2] == "extracted slice and columns"


def test_unmeasured_row_is_never_a_number(case):
    line = row_line(datasheet.build(**case), "model_access")
    assert line[2] == "not measured"
    assert line[-1] == "not measured (pending: the model is not built)"


def test_macro_figures_at_each_place(case):
    text = datasheet.build(**case)
    assert "| ss_cold at 85 C | ss, 1.62 V, 85 C, res and cap high | 3.4 | 3.1 | 650 |" in text
    assert "| tt | tt, 1.8 V, 27 C | 2.5 | 3.5 | 700 |" in text


def test_model_figures(case):
    text = datasheet.build(**case)
    assert "| tt | below 1e-300 | 27.9 | 28.3 | 0.6 | 0.15 | 2.2 | 2.4 | 2.3 | 2.25 | 8.3 |" in text
    assert "| ss_cold | 3.2e-62 | 16.8 | 16.6 | 0.8 | 0.25 | 3.2 | not measured | 3.3 | 3.1 | not measured |" in text
    assert "| ss_cold | 1.2 | 2 | 500 | 505 | 1 | -4 | 30 | 1.2 |" in text
    assert "(written for the datasheet tests)" in text


def test_model_table_by_figure(case):
    # the same table turned, one line for each figure under the corners
    rows = [[cell.strip() for cell in line.strip("|").split("|")]
            for line in case["model"].read_text().splitlines() if line.startswith("| ")]
    turned = ["made by a test", "", "| Figure | tt | ss_cold |", "|---|---|---|"]
    turned += [f"| {name} | {tt} | {ss} |" for name, tt, ss in list(zip(*rows))[1:]]
    case["model"].write_text("\n".join(turned).replace("not measured", "none") + "\n")
    text = datasheet.build(**case)
    assert "| ss_cold | 3.2e-62 | 16.8 | 16.6 | 0.8 | 0.25 | 3.2 | not measured | 3.3 | 3.1 | not measured |" in text
    assert "(made by a test)" in text


def test_area_and_plots(case):
    text = datasheet.build(**case)
    assert "| slice | 2 | 3 | 6 | drawn, run of slice |" in text
    assert "| bit cell, rewritten area equations | 1.5 | 2.415 | 3.62 | girb/area.py |" in text
    assert "licon.1, the contact width, saves the most" in text
    assert "sizing.png)" in text
    assert "butterfly.png is missing" in text


def test_layout_at_odds_with_the_run_fails(case):
    draw(case["gds"], {"slice": (2.0, 3.5)})
    with pytest.raises(datasheet.DatasheetError, match="changed since the run"):
        datasheet.build(**case)


@pytest.mark.parametrize("name", ["model", "sizing"])
def test_missing_input_fails(case, name):
    case[name].unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.build(**case)


def test_missing_run_or_bench_log_fails(case):
    (case["values"] / "girb" / "spec" / "macro" / "ss_cold_temp_85" / "post.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.build(**case)
    shutil.rmtree(case["values"] / "slice")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.build(**case)


@pytest.mark.parametrize("old, new", [
    ("read_snm,tt,300.0", "read_snm,tt,3O0.0"),
    ("read_snm,tt,300.0", "read_snm,tt,nan"),
    ("read_snm,ss_cold,140.0,mV", "read_snm,ss_hot,140.0,mV"),
    ("read_snm,ss_cold,140.0,mV", "read_snm,ss_cold,140.0,V"),
    ("cell_leakage,ss_cold", "cell_leak,ss_cold"),
])
def test_garbled_values_fail(case, old, new):
    values = case["values"] / "girb" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(**case)


@pytest.mark.parametrize("old, new", [
    ("| 27.9 |", "| 27,9 |"),
    ("| access_error_pct |", "| error |"),
    ("| ss_cold | 1.2 |", "| ss_hot | 1.2 |"),
    ("| ss_cold | 1.2 |", "| tt | 1.2 |"),
])
def test_garbled_model_fails(case, old, new):
    model = case["model"]
    model.write_text(model.read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(**case)


def test_number_format():
    assert datasheet.fmt(128.0) == "128"
    assert datasheet.fmt(3.44464) == "3.44"
    assert datasheet.fmt(106.825) == "107"
    assert datasheet.fmt(0.0582457) == "0.0582"
    assert datasheet.fmt(None) == "not measured"


# butterfly squares

VDD = 1.8
X = np.linspace(0, VDD, 181)


def inverter(trip, gain=5.0):
    return np.clip(VDD / 2 - gain * (X - trip), 0, VDD)


@pytest.mark.parametrize("trips", [(0.7, 0.9), (0.9, 0.7)])
def test_squares_touch_both_curves(trips):
    forward, backward = inverter(trips[0]), inverter(trips[1])
    upper, lower = snm.lobes(X, forward, backward)
    for side in (upper, -lower):
        (left, bottom), length = plots.square_at(X, forward, backward, side)
        assert length == pytest.approx(abs(side), abs=1e-9)

        # one corner on the first curve, the opposite one on the mirrored second curve
        if side > 0:
            first, second = (left + length, bottom + length), (left, bottom)
        else:
            first, second = (left, bottom), (left + length, bottom + length)
        assert np.interp(first[0], X, forward) == pytest.approx(first[1], abs=5e-3)
        assert np.interp(second[1], X, backward) == pytest.approx(second[0], abs=5e-3)


def test_butterfly_plot_from_sweeps(tmp_path):
    header = " v-sweep v(qa) v(qb)\n"
    folder = tmp_path / "sweeps"
    folder.mkdir()
    curve = inverter(VDD / 2)
    low = np.clip(curve - 0.9, 0, VDD)
    for name, (a, b) in {"hold": (curve, curve), "read": (curve, curve),
                         "write_bl": (low, curve), "write_blb": (curve, low)}.items():
        rows = "\n".join(f"{x:.6e} {p:.6e} {q:.6e}" for x, p, q in zip(X, a, b))
        (folder / snm.SWEEPS[name]).write_text(header + rows + "\n")
    panels = plots.plot_butterflies(folder, folder, tmp_path / "butterfly.png")
    assert (tmp_path / "butterfly.png").stat().st_size > 0
    margins = snm.margins(folder)
    assert [panel[-1] for panel in panels] == pytest.approx(
        [margins["hold_mv"], margins["read_mv"], margins["write_mv"]], abs=1e-6)


def test_butterfly_plot_refuses_a_garbled_sweep(tmp_path):
    folder = tmp_path / "sweeps"
    folder.mkdir()
    (folder / snm.SWEEPS["hold"]).write_text("v-sweep v(qa) v(qb)\n0 1.8 oops\n")
    with pytest.raises(snm.SweepError):
        plots.butterflies(folder, folder)
