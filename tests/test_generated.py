from pathlib import Path

import pytest

from girb import netlist, stimulus
from girb.stimulus import cycles, expected_cells, initial_cells, mux_position, pin_levels

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("path, text", [
    ("circuits/column.sp", netlist.column),
    ("circuits/slice.sp", netlist.slice_),
    ("circuits/girb.sp", netlist.top),
    ("benches/macro.sp", stimulus.deck),
    ("benches/standby.sp", stimulus.standby_deck),
])
def test_committed_output_matches_its_generator(path, text):
    assert (ROOT / path).read_text() == text()


def test_every_address_bit_selects_different_cells():
    writes = [c for c in cycles() if c.kind == "write"][:16]
    assert sorted(c.address for c in writes) == sorted(set(c.address for c in writes))
    # rows four apart use different mux positions, so a decoder that drops addr[5:4] is seen
    for row in range(4):
        assert len({mux_position(row + 4 * k) for k in range(4)}) == 4


def test_each_mux_position_is_used_four_times():
    positions = [c.position for c in cycles() if c.kind == "write"][:16]
    assert all(positions.count(m) == 4 for m in range(4))


def test_unaddressed_cells_stay_at_their_preset():
    sequence = cycles()
    start = initial_cells()
    middle = expected_cells(sequence, len(sequence) // 2)
    end = expected_cells(sequence, len(sequence))
    written = {(c.row, b * 4 + c.position) for c in sequence if c.kind == "write" for b in range(4)}
    assert len(written) == 64
    for row in range(16):
        for column in range(16):
            if (row, column) not in written:
                assert middle[row][column] == end[row][column] == start[row][column]
            else:
                assert middle[row][column] != start[row][column]


def test_inputs_are_correct_only_in_the_setup_window():
    sequence = cycles()
    changes = pin_levels(sequence, "cs")
    assert changes[1] == (3.0, 0)  # the idle cycle's cs goes low 2 ns before the first edge
    assert changes[2] == (5.0, 1)  # and is inverted at the edge
