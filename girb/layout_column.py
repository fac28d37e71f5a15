"""Draws the Girb bit cell, the column of 16 cells with its precharge and mux leg, and the replica column,
with klayout.db."""

import argparse
from pathlib import Path

import klayout.db as db

from girb.drawing import CONTACT, Drawing, write
from girb.netlist import REPLICA_CELLS

HALF = CONTACT / 2

# bit cell pitch, the cell being point symmetric about its centre
CELL_WIDTH = 5.45
CELL_HEIGHT = 0.96

# x in the left half of the bit cell
LEFT_N = 0.565            # difftap.3 from the substrate tap
N_CONTACT = 0.775
P_LEFT = 1.665            # difftap.9 plus diff/tap.8 from the pull-down
P_CONTACT = 1.875
WELL_LEFT = 1.485
WORD_PAD = 0.27           # poly.2 to the pad of the mirrored neighbour column
CROSS_PAD = 2.405         # licon.9 with psdm.5a from the load diffusion
SUBSTRATE_TAP = 0.17      # licon.2 to the tap of the mirrored neighbour column
WELL_TAP = 2.56           # difftap.3 from the load, and licon.14 sets the far cross pad beyond it

# y in the bit cell, where poly.5 keeps the gates off the taps of the shared edge
PULL_DOWN = (0.18, 0.33)
LOAD = (0.18, 0.37)
ACCESS = (CELL_HEIGHT - 0.29, CELL_HEIGHT - 0.14)
N_NODE = 0.48
N_JOG = 0.585             # poly.7 above the pull-down gate
P_NODE = 0.51
WORD_CONTACT = 0.695
CROSS_CONTACT = 0.715     # poly.2 above the load gate of the other inverter
WORD_BAND = (0.30, 0.66)
DIFF_END = 0.125
PAD_HALF = 0.16           # met1 around a via, via.5a on top and bottom
RAIL_VIA = 0.16           # via.2 to the via of the mirrored neighbour column
WORD_INSET = 0.14         # m1.2 from the wordline of an abutted column


class Symmetric:
    """Draws each shape of the left half of the bit cell and its copy turned about the cell centre."""

    def __init__(self, drawing):
        self.drawing = drawing

    def turned(self, x1, y1, x2, y2):
        return CELL_WIDTH - x1, CELL_HEIGHT - y1, CELL_WIDTH - x2, CELL_HEIGHT - y2

    def rect(self, name, x1, y1, x2, y2):
        self.drawing.rect(name, x1, y1, x2, y2)
        self.drawing.rect(name, *self.turned(x1, y1, x2, y2))

    def box(self, name, x, y, half_x, half_y):
        self.rect(name, x - half_x, y - half_y, x + half_x, y + half_y)

    def licon(self, x, y):
        self.box("licon", x, y, HALF, HALF)

    def mcon(self, x, y):
        self.box("mcon", x, y, HALF, HALF)

    def via(self, x, y):
        self.box("via", x, y, 0.075, 0.075)

    def region(self, x1, y1, x2, y2):
        region = db.Region()
        for corners in ((x1, y1, x2, y2), self.turned(x1, y1, x2, y2)):
            region.insert(db.DBox(*corners).to_itype(self.drawing.layout.dbu))
        return region


def fill(drawing, name, region):
    drawing.cell.shapes(drawing.layer(name)).insert(region)


def draw_bitcell(layout, name="bitcell", replica=False):
    """replica ties qb to vdd and stops the wordline band short of both edges, so that the band meets no
    neighbour's wordline and q holds 0 whatever the power-up state."""
    drawing = Drawing(layout, name)
    side = Symmetric(drawing)
    width, height = CELL_WIDTH, CELL_HEIGHT
    middle = width / 2
    cross_far = width - CROSS_PAD

    # pull-down and access diffusion, 0.58 under the pull-down and 0.42 under the access gate
    side.rect("diff", LEFT_N, -DIFF_END, LEFT_N + 0.58, N_JOG)
    side.rect("diff", LEFT_N, N_JOG, LEFT_N + 0.42, height + DIFF_END)
    for y in (0.0, N_NODE, height):
        side.licon(N_CONTACT, y)

    # load diffusion
    side.rect("diff", P_LEFT, -DIFF_END, P_LEFT + 0.42, P_NODE + HALF + 0.06)
    for y in (0.0, P_NODE):
        side.licon(P_CONTACT, y)

    # taps on the edge shared with the mirrored row
    side.rect("tap", 0.0, -0.205, SUBSTRATE_TAP + 0.125, 0.205)
    side.licon(SUBSTRATE_TAP, 0.0)
    side.box("tap", WELL_TAP, 0.0, 0.205, DIFF_END)
    side.licon(WELL_TAP, 0.0)

    # inverter gate, 0.15 over the pull-down and 0.19 over the load, out to the cross pad
    side.rect("poly", LEFT_N - 0.13, PULL_DOWN[0], 1.3, PULL_DOWN[1])
    side.rect("poly", 1.3, LOAD[0], cross_far + 0.165, LOAD[1])
    side.box("poly", cross_far, height - CROSS_CONTACT, 0.165, 0.135)
    side.licon(cross_far, height - CROSS_CONTACT)

    # access gate and its wordline pad at the cell edge
    side.rect("poly", WORD_PAD - 0.165, ACCESS[0], LEFT_N + 0.42 + 0.13, ACCESS[1])
    side.box("poly", WORD_PAD, WORD_CONTACT, 0.165, 0.135)
    side.licon(WORD_PAD, WORD_CONTACT)
    side.rect("li", WORD_PAD - HALF, WORD_BAND[0] + 0.095, WORD_PAD + HALF, WORD_CONTACT + HALF + 0.08)
    side.mcon(WORD_PAD, (WORD_BAND[0] + WORD_BAND[1]) / 2)

    # storage node, from the pull-down, access and load drains to the other inverter's gate
    side.rect("li", N_CONTACT - HALF, N_NODE - HALF - 0.08, N_CONTACT + HALF, N_NODE + HALF + 0.08)
    side.rect("li", N_CONTACT - HALF, P_NODE - HALF, CROSS_PAD + 0.165, P_NODE + HALF)
    side.rect("li", CROSS_PAD - 0.165, P_NODE - HALF, CROSS_PAD + 0.165, CROSS_CONTACT + HALF)

    # vss, bitline and vdd contacts up to met2, each shared with the mirrored row
    side.rect("li", 0.0, -0.165, SUBSTRATE_TAP + 0.165, 0.165)
    side.rect("li", 0.0, -HALF, N_CONTACT + 0.175, HALF)
    side.box("li", N_CONTACT, height, 0.175, HALF)
    side.box("li", P_CONTACT, 0.0, 0.175, HALF)
    side.box("li", WELL_TAP, 0.0, 0.09, 0.165)
    for x, y in ((N_CONTACT, 0.0), (N_CONTACT, height), (P_CONTACT, 0.0), (WELL_TAP, 0.0)):
        side.mcon(x, y)
    side.rect("met1", 0.0, -PAD_HALF, N_CONTACT + 0.145, PAD_HALF)
    side.via(RAIL_VIA, 0.0)
    side.rect("met1", N_CONTACT - 0.13, height - PAD_HALF, N_CONTACT + 0.13, height + PAD_HALF)
    side.via(N_CONTACT, height)
    side.rect("met1", P_CONTACT - 0.16, -PAD_HALF, middle + 0.13, PAD_HALF)
    side.via(middle, 0.0)

    # vertical rails, vss at both edges and vdd in the middle
    rail_low, rail_high = -PAD_HALF, height + PAD_HALF
    side.rect("met2", 0.0, rail_low, RAIL_VIA + 0.13, rail_high)
    side.rect("met2", N_CONTACT - 0.13, rail_low, N_CONTACT + 0.13, rail_high)
    drawing.rect("met2", middle - 0.13, rail_low, middle + 0.13, rail_high)

    inset = WORD_INSET if replica else 0.0
    drawing.rect("met1", inset, WORD_BAND[0], width - inset, WORD_BAND[1])

    # qb to vdd: the load drain strapped to its source contact on the cell edge
    if replica:
        drawing.rect("li", width - P_CONTACT - HALF, height - P_NODE, width - P_CONTACT + HALF, height)

    # wells and implants
    drawing.rect("nwell", WELL_LEFT, -0.325, width - WELL_LEFT, height + 0.325)
    # past the cell edge, so that the edge tap keeps psd.5a where no column abuts
    side.rect("psdm", -0.125, -0.33, LEFT_N - 0.125, 0.33)
    side.rect("nsdm", LEFT_N - 0.125, -0.25, WELL_LEFT, height + 0.25)
    well_tap = side.region(WELL_TAP - 0.33, -0.25, WELL_TAP + 0.33, 0.25)
    fill(drawing, "nsdm", well_tap)
    pmos = db.Region(db.DBox(WELL_LEFT, -0.25, width - WELL_LEFT, height + 0.25).to_itype(layout.dbu))
    fill(drawing, "psdm", pmos - well_tap)

    # nitride cut over the poly contacts, one piece across the cross pads to keep npc.2
    side.rect("npc", 0.0, 0.45, WORD_PAD + 0.185, height)
    side.rect("npc", CROSS_PAD - 0.185, 0.30, CROSS_PAD + 0.215, height)
    side.rect("npc", CROSS_PAD - 0.185, 0.30, middle, height - 0.30)

    mid = height / 2
    pins = {
        "bl": ("met2", N_CONTACT - 0.13, 0.0, N_CONTACT + 0.13, height),
        "blb": ("met2", width - N_CONTACT - 0.13, 0.0, width - N_CONTACT + 0.13, height),
        "wl": ("met1", inset, WORD_BAND[0], width - inset, WORD_BAND[1]),
        "vdd": ("met2", middle - 0.13, 0.0, middle + 0.13, height),
        "vss": ("met2", 0.0, 0.0, RAIL_VIA + 0.13, height),
    }
    drawing.label("met2", N_CONTACT, mid, "bl")
    drawing.label("met2", width - N_CONTACT, mid, "blb")
    drawing.label("met2", middle, mid, "vdd")
    drawing.label("met2", RAIL_VIA, mid, "vss")
    drawing.label("met2", width - RAIL_VIA, mid, "vss")
    drawing.label("li", N_CONTACT, N_NODE, "q", pin=False)
    if not replica:
        drawing.label("met1", 0.07, mid, "wl")
        drawing.label("li", width - N_CONTACT, height - N_NODE, "qb", pin=False)
    return drawing, pins


# column periphery, bottom up: vss strap, wsel, write pair, read pair, rsel_b, equaliser, pch_b, pull-ups
VSS_STRAP = (0.2, 0.54)
WSEL = 0.85
WRITE = WSEL + 0.36       # li.3 between the pad and the contact column
READ = WRITE + 1.52       # difftap.9 plus diff/tap.8 above the write pair
RSEL = READ + 1.36
EQUAL = RSEL + 0.35
PRECHARGE_LINE = EQUAL + 0.86
PULL_UP = PRECHARGE_LINE + 0.36
ARRAY = PULL_UP + 1.0 + 0.18 + 0.465   # the well edge clears the pull-down of row 0 by difftap.9
ROWS = 16
LINE_HALF = 0.115
STUB_HALF = 0.13


class Mirrored:
    """Draws each shape of the left half of the column and its mirror image about the centre line."""

    def __init__(self, drawing):
        self.drawing = drawing

    def rect(self, name, x1, y1, x2, y2):
        self.drawing.rect(name, x1, y1, x2, y2)
        self.drawing.rect(name, CELL_WIDTH - x1, y1, CELL_WIDTH - x2, y2)

    def call(self, method, x, *rest, **options):
        getattr(self.drawing, method)(x, *rest, **options)
        getattr(self.drawing, method)(CELL_WIDTH - x, *rest, **options)


def device(drawing, kind, left, bottom, width):
    """One 0.15 gate on its own diffusion with a contact column at each end; returns the gate."""
    return drawing.mos(kind, left, bottom, width, [0.15])[1][0]


def gate_to_line(drawing, gate, top, line):
    """Runs a gate stripe from its diffusion edge to a poly pad on a control line."""
    centre = (gate[0] + gate[1]) / 2
    drawing.rect("poly", gate[0], min(top, line), gate[1], max(top, line))
    drawing.poly_contact(centre, line)
    drawing.mcon(centre, line)


def stack(drawing, x, y):
    drawing.mcon(x, y)
    drawing.via(x, y)


def column_body(drawing, bitcell, select_margin):
    """Every shape of a column but its labels; returns the sense and write stubs."""
    pair = Mirrored(drawing)
    width, middle = CELL_WIDTH, CELL_WIDTH / 2
    bitline = N_CONTACT
    contact_left = bitline - 0.145

    # write pair, wbl to bl under wsel, its bl end linked to the bitline on met1
    write_left = bitline + 0.425
    write_bl, write_line = write_left + 0.145, write_left + 0.575
    for left in (write_left, width - write_left - 0.72):
        gate = device(drawing, "n", left, WRITE, 1.0)
        gate_to_line(drawing, gate, WRITE - 0.13, WSEL)
    pair.call("via", bitline, WRITE + 0.5)
    pair.rect("met1", bitline - 0.13, WRITE + 0.5 - PAD_HALF, write_bl + 0.145, WRITE + 0.5 + PAD_HALF)
    pair.call("mcon", write_bl, WRITE + 0.5)
    pair.call("mcon", write_line, WRITE + 0.5)
    pair.call("via", write_line, WRITE + 0.5)
    drawing.rect("nsdm", write_left - 0.125, WRITE - 0.125, width - write_left + 0.125, WRITE + 1.125)

    # read pair, bl to rbl under rsel_b
    for left in (contact_left, width - contact_left - 0.72):
        gate = device(drawing, "p", left, READ, 1.0)
        gate_to_line(drawing, gate, READ + 1.13, RSEL)
    pair.call("mcon", bitline, READ + 0.5)
    pair.call("via", bitline, READ + 0.5)
    read_line = bitline + 0.43
    pair.call("mcon", read_line, READ + 0.5)
    pair.call("via", read_line, READ + 0.5)

    # equaliser between the two lines it joins
    gate = device(drawing, "p", middle - 0.36, EQUAL, 0.5)
    gate_to_line(drawing, gate, EQUAL + 0.63, PRECHARGE_LINE)
    pair.call("mcon", middle - 0.215, EQUAL + 0.25)
    pair.call("via", bitline, EQUAL + 0.25)
    pair.rect("met1", bitline - 0.13, EQUAL + 0.25 - PAD_HALF, middle - 0.215 + 0.145, EQUAL + 0.25 + PAD_HALF)

    # pull-ups on one diffusion, vdd in the middle
    top = PULL_UP + 1.0
    pull_gate = (contact_left + 0.285, contact_left + 0.435)
    drawing.rect("diff", contact_left, PULL_UP, width - contact_left, top)
    pair.call("contact_column", bitline, PULL_UP + 0.06, top - 0.06)
    drawing.contact_column(middle, PULL_UP + 0.06, top - 0.06)
    pair.rect("poly", pull_gate[0], PRECHARGE_LINE, pull_gate[1], top + 0.13)
    pair.call("poly_contact", (pull_gate[0] + pull_gate[1]) / 2, PRECHARGE_LINE)
    pair.call("mcon", (pull_gate[0] + pull_gate[1]) / 2, PRECHARGE_LINE)
    pair.call("mcon", bitline, PULL_UP + 0.5)
    pair.call("via", bitline, PULL_UP + 0.5)
    stack(drawing, middle, PULL_UP + 0.5)

    # n well and p implant of the read pair, equaliser and pull-ups, joined to the array's well
    well_top = top + 0.18
    drawing.rect("nwell", 0.0, READ - 0.18, width, well_top)
    drawing.rect("nwell", WELL_LEFT, well_top - 0.1, width - WELL_LEFT, ARRAY)
    drawing.rect("psdm", 0.0, READ - 0.125, width, ARRAY - 0.25)

    # control lines across the full width
    for y in (WSEL, RSEL):
        drawing.rect("met1", select_margin, y - LINE_HALF, width - select_margin, y + LINE_HALF)
    drawing.rect("met1", 0.0, PRECHARGE_LINE - LINE_HALF, width, PRECHARGE_LINE + LINE_HALF)

    # vertical met2 for supplies and bitlines, and the sense and write stubs to the bottom edge
    pair.rect("met2", 0.0, 0.0, RAIL_VIA + 0.13, ARRAY)
    drawing.rect("met2", middle - 0.13, 0.0, middle + 0.13, ARRAY)
    pair.rect("met2", bitline - 0.13, WRITE + 0.5 - PAD_HALF, bitline + 0.13, ARRAY)
    stubs = {}
    for net, x, y in (("rbl", read_line, READ + 0.5), ("wbl", write_line, WRITE + 0.5)):
        stubs[net] = (x - STUB_HALF, 0.0, x + STUB_HALF, y + PAD_HALF)
        stubs[net + "b"] = (width - x - STUB_HALF, 0.0, width - x + STUB_HALF, y + PAD_HALF)
    for box in stubs.values():
        drawing.rect("met2", *box)

    # vss strap over a substrate tap for the write pair, joining the rails of both edges
    strap = (VSS_STRAP[0] + VSS_STRAP[1]) / 2
    drawing.rect("met1", 0.0, VSS_STRAP[0], width, VSS_STRAP[1])
    pair.call("via", RAIL_VIA, strap)
    drawing.tap("p", 0.4, strap - 0.145, width - 0.4, strap + 0.145)
    for index in range(-4, 5):
        x = middle + 0.48 * index
        drawing.rect("mcon", x - HALF, strap - HALF, x + HALF, strap + HALF)

    # bit cells, odd rows mirrored to share their edge contacts
    for row in range(ROWS):
        if row % 2:
            drawing.place(bitcell, 0.0, ARRAY + (row + 1) * CELL_HEIGHT, mirror_x=True)
        else:
            drawing.place(bitcell, 0.0, ARRAY + row * CELL_HEIGHT)
    return stubs


def wordline_y(row):
    return ARRAY + row * CELL_HEIGHT + CELL_HEIGHT / 2


def draw_column(layout, bitcell, name="column", select_margin=0.0):
    """select_margin keeps rsel_b and wsel that far from both edges, so that abutted columns can be
    selected apart."""
    drawing = Drawing(layout, name)
    stubs = column_body(drawing, bitcell, select_margin)
    width, middle = CELL_WIDTH, CELL_WIDTH / 2
    bitline = N_CONTACT

    pins = {}
    for row in range(ROWS):
        y = wordline_y(row)
        drawing.label("met1", 0.07, y, f"wl{row}")
        drawing.label("li", N_CONTACT, y, f"q{row}", pin=False)
        drawing.label("li", width - N_CONTACT, y, f"qb{row}", pin=False)
        pins[f"wl{row}"] = ("met1", 0.0, y - (WORD_BAND[1] - WORD_BAND[0]) / 2, width,
                            y + (WORD_BAND[1] - WORD_BAND[0]) / 2)
    for net, y, margin in (("wsel", WSEL, select_margin), ("rsel_b", RSEL, select_margin),
                           ("pch_b", PRECHARGE_LINE, 0.0)):
        drawing.label("met1", margin + 0.07, y, net)
        pins[net] = ("met1", margin, y - LINE_HALF, width - margin, y + LINE_HALF)
    for net, box in stubs.items():
        drawing.label("met2", (box[0] + box[2]) / 2, 0.07, net)
        pins[net] = ("met2", *box)
    drawing.label("met2", bitline, ARRAY - 0.3, "bl")
    drawing.label("met2", width - bitline, ARRAY - 0.3, "blb")
    drawing.label("met2", middle, 0.07, "vdd")
    drawing.label("met2", RAIL_VIA, 0.07, "vss")
    drawing.label("met2", width - RAIL_VIA, 0.07, "vss")
    column_top = ARRAY + ROWS * CELL_HEIGHT
    pins["bl"] = ("met2", bitline - 0.13, WRITE + 0.5 - PAD_HALF, bitline + 0.13, column_top)
    pins["blb"] = ("met2", width - bitline - 0.13, WRITE + 0.5 - PAD_HALF, width - bitline + 0.13, column_top)
    pins["vdd"] = ("met2", middle - 0.13, 0.0, middle + 0.13, column_top)
    pins["vss"] = ("met2", 0.0, 0.0, RAIL_VIA + 0.13, column_top)
    return drawing, pins


# free met2 track of the replica wordline strap, the array's wsel riser track in a real column
REPLICA_TRACK = 2.25


def draw_replica_column(layout, bitcell, cells=REPLICA_CELLS, name="replica_column", select_margin=0.0):
    """The column on replica bit cells (qb at vdd, wordlines cut short of the edges). Rows below cells
    open on replica_wl, a met2 strap from the bottom edge; the other rows' wordlines and wsel are tied to
    vss and rsel_b to vdd, so that the mux leg only loads replica_bl."""
    drawing = Drawing(layout, name)
    column_body(drawing, bitcell, select_margin)
    width, middle = CELL_WIDTH, CELL_WIDTH / 2
    bitline = N_CONTACT
    column_top = ARRAY + ROWS * CELL_HEIGHT

    # replica wordlines joined on the strap
    strap_top = wordline_y(cells - 1) + PAD_HALF
    drawing.rect("met2", REPLICA_TRACK - STUB_HALF, 0.0, REPLICA_TRACK + STUB_HALF, strap_top)
    for row in range(cells):
        drawing.via(REPLICA_TRACK, wordline_y(row))

    # other wordlines down to the vss pad of their own row edge
    for row in range(cells, ROWS):
        y = wordline_y(row)
        edge = y - CELL_HEIGHT / 2 if row % 2 == 0 else y + CELL_HEIGHT / 2
        drawing.rect("met1", WORD_INSET, edge, WORD_INSET + 0.26, y)

    # mux leg held off: wsel onto the vss strap, rsel_b through a via onto the vdd rail
    drawing.rect("met1", select_margin, VSS_STRAP[0], select_margin + 0.26, WSEL)
    drawing.via(middle, RSEL)

    # bitline down to the bottom edge
    drawing.rect("met2", bitline - 0.13, 0.0, bitline + 0.13, WRITE + 0.5)

    pins = {
        "replica_bl": ("met2", bitline - 0.13, 0.0, bitline + 0.13, column_top),
        "replica_wl": ("met2", REPLICA_TRACK - STUB_HALF, 0.0, REPLICA_TRACK + STUB_HALF, strap_top),
        "pch_b": ("met1", 0.0, PRECHARGE_LINE - LINE_HALF, width, PRECHARGE_LINE + LINE_HALF),
        "vdd": ("met2", middle - 0.13, 0.0, middle + 0.13, column_top),
        "vss": ("met2", 0.0, 0.0, RAIL_VIA + 0.13, column_top),
    }
    drawing.label("met2", bitline, 0.07, "replica_bl")
    drawing.label("met2", REPLICA_TRACK, 0.07, "replica_wl")
    drawing.label("met1", 0.07, PRECHARGE_LINE, "pch_b")
    drawing.label("met2", middle, 0.07, "vdd")
    drawing.label("met2", RAIL_VIA, 0.07, "vss")
    drawing.label("met2", width - RAIL_VIA, 0.07, "vss")
    drawing.label("met2", width - bitline, ARRAY - 0.3, "blb", pin=False)
    for row in range(ROWS):
        drawing.label("li", N_CONTACT, wordline_y(row), f"q{row}", pin=False)
    return drawing, pins


def draw_abutment(layout, column, name="column_abutment"):
    """Three columns, the outer two mirrored, so that both kinds of edge meet."""
    drawing = Drawing(layout, name)
    drawing.place(column, CELL_WIDTH, 0.0, mirror_x=True, rotate=180)
    drawing.place(column, CELL_WIDTH)
    drawing.place(column, 3 * CELL_WIDTH, 0.0, mirror_x=True, rotate=180)
    return drawing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/h1/gds", type=Path)
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell, _ = draw_bitcell(layout)
    column, _ = draw_column(layout, bitcell)
    abutment = draw_abutment(layout, column)
    for drawing in (bitcell, column, abutment):
        write(layout, drawing, args.out / f"{drawing.cell.name}.gds")


if __name__ == "__main__":
    main()
