import re
from pathlib import Path

import klayout.db as db
import pytest

from girb import layout
from girb.drawing import LAYERS
from girb.layout_column import CELL_HEIGHT, CELL_WIDTH, WORD_INSET, wordline_y
from girb.netlist import REPLICA_CELLS, ROWS

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ["column", "replica_column", "write_driver", "sense_amp", "slice", "array"]


def ports(cell):
    text = (ROOT / "circuits" / f"{cell}.sp").read_text().replace("\n+", " ")
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE).group(1).split()


def labels(drawing):
    found = set()
    for name, (number, datatype) in LAYERS.items():
        if name.endswith("_label"):
            for shape in drawing.cell.shapes(drawing.layout.layer(number, datatype)).each():
                found.add(shape.text.string)
    return found


@pytest.fixture(scope="module")
def drawn():
    cells = db.Layout()
    cells.dbu = 0.001
    return layout.draw_cells(cells)


@pytest.mark.parametrize("cell", DRAWN)
def test_every_port_is_labelled_in_the_top_cell(drawn, cell):
    assert set(ports(cell)) <= labels(drawn[cell][0])


def test_slice_pins_are_the_schematic_ports(drawn):
    assert set(drawn["slice"][1]) == set(ports("slice"))


def test_column_rows_stack_at_the_cell_pitch(drawn):
    size = drawn["column"][0].bbox()
    assert size.width() >= CELL_WIDTH
    assert size.height() > 16 * CELL_HEIGHT


def test_cut_column_keeps_its_selects_off_the_edges(drawn):
    _, pins = drawn["column_cut"]
    for net in ("rsel_b", "wsel"):
        _, x1, _, x2, _ = pins[net]
        assert x1 > 0 and x2 < CELL_WIDTH
    for net in ("pch_b", "wl0"):
        _, x1, _, x2, _ = pins[net]
        assert x1 == 0 and x2 == CELL_WIDTH


def test_storage_nodes_are_named_in_every_row(drawn):
    names = labels(drawn["column"][0])
    for row in range(16):
        assert {f"q{row}", f"qb{row}"} <= names


def merged(drawing, name):
    layer = drawing.layout.layer(*LAYERS[name])
    return db.Region(drawing.cell.begin_shapes_rec(layer)).merged()


def edge_strips(y):
    strips = db.Region()
    for x1, x2 in ((0.0, WORD_INSET - 0.01), (CELL_WIDTH - WORD_INSET + 0.01, CELL_WIDTH)):
        strips.insert(db.DBox(x1, y - 0.1, x2, y + 0.1).to_itype(0.001))
    return strips


def test_replica_wordlines_stop_short_of_the_edges(drawn):
    replica = merged(drawn["replica_column"][0], "met1")
    column = merged(drawn["column"][0], "met1")
    for row in range(ROWS):
        strips = edge_strips(wordline_y(row))
        assert (replica & strips).is_empty()
        assert not (column & strips).is_empty()


def test_replica_strap_joins_the_replica_rows_only(drawn):
    _, _, bottom, _, top = drawn["replica_column"][1]["replica_wl"]
    assert bottom == 0
    assert wordline_y(REPLICA_CELLS - 1) < top < wordline_y(REPLICA_CELLS)


# nsd.5a, nsd.5b, psd.5a and psd.5b, which the KLayout deck that signoff runs does not check
@pytest.mark.parametrize("cell", DRAWN)
@pytest.mark.parametrize("implant, other", [("psdm", "nsdm"), ("nsdm", "psdm")])
def test_implant_encloses_its_diffusion_and_taps(drawn, cell, implant, other):
    drawing = drawn[cell][0]
    dbu = drawing.layout.dbu
    active = (merged(drawing, "diff") + merged(drawing, "tap")).merged()
    own = merged(drawing, implant)
    butting = (active & merged(drawing, other)).edges()
    misses = own.enclosing_check(active & own, round(0.125 / dbu)).second_edges() - butting
    places = sorted((round(edge.p1.x * dbu, 3), round(edge.p1.y * dbu, 3)) for edge in misses.each())
    assert not places, f"{len(places)} edges closer than 0.125 um to the {implant} edge, from {places[:3]}"
