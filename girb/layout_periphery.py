"""Draws the column periphery of Girb with klayout.db: the write driver and the sense amplifier with its hold latch."""

import argparse
from pathlib import Path

import klayout.db as db

from girb.drawing import CONTACT, POLY_ENDCAP, Drawing, write

HALF = CONTACT / 2
WIRE = 0.17
PAD = 0.145
STUB = 0.13
# both periphery cells share this outline; their mirrored halves are centred on CENTRE, and the sense
# amplifier's logic row takes the width beyond 2 * CENTRE
WIDTH = 8.86
CENTRE = 4.0


def vertical(drawing, layer, x, y1, y2, width=WIRE):
    """A wire from (x, y1) to (x, y2), its ends extended by half its width."""
    y1, y2 = min(y1, y2), max(y1, y2)
    return drawing.rect(layer, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def horizontal(drawing, layer, y, x1, x2, width=WIRE):
    x1, x2 = min(x1, x2), max(x1, x2)
    return drawing.rect(layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def stack(drawing, x, y, top="met1", horizontal_pad=False):
    """li up to met1, or to met2, at one point."""
    drawing.mcon(x, y, horizontal=horizontal_pad)
    if top == "met2":
        drawing.via(x, y)


def gate_pad(drawing, gate, y):
    """Poly contact centred on a gate stripe at height y; the stripe must already reach y."""
    centre = (gate[0] + gate[1]) / 2
    drawing.poly_contact(centre, y)
    drawing.mcon(centre, y)
    return centre


def strap(drawing, gate, y1, y2):
    drawing.rect("poly", gate[0], y1, gate[1], y2)


def nwell(drawing, x1, y1, x2, y2):
    drawing.rect("nwell", x1, y1, x2, y2)


def rail(drawing, kind, y1, y2, x1, x2):
    """Supply rail on met1 over a tap strip, with an mcon every 0.48 um."""
    margin = 0.25
    middle = (y1 + y2) / 2
    drawing.tap(kind, x1 + margin, middle - 0.145, x2 - margin, middle + 0.145)
    # implant to both edges, so that it merges with the rail of an abutted cell (nsdm.1, psdm.1)
    drawing.rect("psdm" if kind == "p" else "nsdm", x1, middle - 0.27, x2, middle + 0.27)
    drawing.rect("met1", x1, y1, x2, y2)
    x = x1 + margin + 0.3
    while x < x2 - margin - 0.3:
        drawing.rect("mcon", x - HALF, middle - HALF, x + HALF, middle + HALF)
        x += 0.48
    return middle


def label_pins(drawing, pins):
    for net, (layer, x1, y1, x2, y2) in pins.items():
        drawing.label(layer, (x1 + x2) / 2, (y1 + y2) / 2, net)


# write driver

def draw_write_driver(layout, name="write_driver"):
    drawing = Drawing(layout, name)
    d = drawing
    gap = 0.27
    cell_width = WIDTH
    n_top = 2.3
    pad_low = n_top + 0.33
    pad_high = pad_low + 0.54
    p_bottom = pad_high + 0.33
    n_mcon = n_top - 0.21
    p_mcon = p_bottom + 0.21
    p_link = p_bottom + 0.66
    wen_y = 1.1
    din_y = p_bottom + 0.25
    well_bottom = n_top + 0.65
    vss_rail = (0.0, 0.6)
    p_height = 2.0
    # the vdd rail is 0.65 tall, so that its centred well tap stays 0.18 inside the well and the cell
    vdd_rail = (p_bottom + p_height + 0.15, p_bottom + p_height + 0.8)
    top = vdd_rail[1]

    one_gate = 0.72
    long_gate = 0.75
    two_gate = 1.15
    widths = [one_gate, long_gate, two_gate, long_gate, two_gate, long_gate, one_gate]
    left = CENTRE - (sum(widths) + gap * (len(widths) - 1)) / 2
    starts = []
    x = left
    for width in widths:
        starts.append(x)
        x += width + gap
    right = x - gap
    middle = starts[3] + widths[3] / 2

    # devices, n row top aligned and p row bottom aligned on the pad channel
    def unit(index, n_width, p_width, gates, p_length=0.15):
        n = d.mos("n", starts[index], n_top - n_width, n_width, [0.15] * gates)
        p = d.mos("p", starts[index], p_bottom, p_width, [p_length] * gates)
        for n_gate, p_gate in zip(n[1], p[1]):
            strap(d, n_gate, n_top, p_bottom)
            strap(d, p_gate, n_top + POLY_ENDCAP, p_bottom)
        return n[0], p[0], n[1]

    line_bl = unit(0, 1.5, 1.0, 1)
    drive_bl = unit(1, 0.84, p_height, 1, 0.18)
    nand_bl = unit(2, 0.84, 0.84, 2)
    din_inv = unit(3, 0.42, 1.0, 1, 0.18)
    nand_blb = unit(4, 0.84, 0.84, 2)
    drive_blb = unit(5, 0.84, p_height, 1, 0.18)
    line_blb = unit(6, 1.5, 1.0, 1)

    # supplies
    vss_y = rail(d, "p", *vss_rail, 0.0, cell_width)
    vdd_y = rail(d, "n", *vdd_rail, 0.0, cell_width)
    nwell(d, 0.0, well_bottom, cell_width, top)
    d.rect("nsdm", 0.0, n_top - 1.5 - 0.125, cell_width, n_top + 0.125)
    d.rect("psdm", 0.0, p_bottom - 0.125, cell_width, p_bottom + p_height + 0.125)
    n_sources = [line_bl[0][1], drive_bl[0][1], nand_bl[0][2], din_inv[0][1],
                 nand_blb[0][0], drive_blb[0][0], line_blb[0][0]]
    for x_source in n_sources:
        vertical(d, "li", x_source, vss_y, n_top - 0.3)
    p_sources = [line_bl[1][1], drive_bl[1][1], nand_bl[1][1], din_inv[1][1],
                 nand_blb[1][1], drive_blb[1][0], line_blb[1][0]]
    for x_source in p_sources:
        vertical(d, "li", x_source, p_bottom + 0.3, vdd_y)

    # gate pads
    pads = {}
    pads["drive_bl"] = gate_pad(d, line_bl[2][0], pad_low)
    pads["nand_bl"] = gate_pad(d, drive_bl[2][0], pad_low)
    pads["wen_bl"] = gate_pad(d, nand_bl[2][0], pad_low)
    pads["din_b"] = gate_pad(d, nand_bl[2][1], pad_high)
    pads["din"] = gate_pad(d, din_inv[2][0], pad_low)
    pads["din_blb"] = gate_pad(d, nand_blb[2][0], pad_high)
    pads["wen_blb"] = gate_pad(d, nand_blb[2][1], pad_low)
    pads["nand_blb"] = gate_pad(d, drive_blb[2][0], pad_low)
    pads["drive_blb"] = gate_pad(d, line_blb[2][0], pad_low)
    # one npc band over the channel, because pads on neighbouring gates sit closer than npc.2
    d.rect("npc", 0.2, pad_low - 0.185, cell_width - 0.2, pad_high + 0.185)

    # outputs: n and p drains joined by met1 in the gap beside the unit
    def output(n_x, p_x, lane, pad_x, pad_y, p_y=p_mcon):
        stack(d, n_x, n_mcon)
        stack(d, p_x, p_y)
        for x, y in ((n_x, n_mcon), (p_x, p_y)):
            d.rect("met1", min(x - PAD, lane - HALF), y - PAD, max(x + PAD, lane + HALF), y + PAD)
        vertical(d, "met1", lane, n_mcon, p_y)
        if pad_x is not None:
            horizontal(d, "met1", pad_y, pad_x, lane)

    def lane_after(index):
        return starts[index] + widths[index] + gap / 2

    def lane_before(index):
        return starts[index] - gap / 2

    wbl_lane = starts[0] - 0.055
    wblb_lane = 2 * middle - wbl_lane
    output(line_bl[0][0], line_bl[1][0], wbl_lane, None, None)
    output(drive_bl[0][0], drive_bl[1][0], lane_after(0), pads["drive_bl"], pad_low)
    output(nand_bl[0][0], nand_bl[1][0], lane_after(1), pads["nand_bl"], pad_low, p_link)
    output(din_inv[0][0], din_inv[1][0], lane_after(2), pads["din_b"], pad_high)
    output(nand_blb[0][2], nand_blb[1][2], lane_before(5), pads["nand_blb"], pad_low, p_link)
    output(drive_blb[0][1], drive_blb[1][1], lane_before(6), pads["drive_blb"], pad_low)
    output(line_blb[0][1], line_blb[1][1], wblb_lane, None, None)
    # the p nand drains at both ends of each nand
    for nand in (nand_bl, nand_blb):
        stack(d, nand[1][0], p_link)
        stack(d, nand[1][2], p_link)
        horizontal(d, "met1", p_link, nand[1][0], nand[1][2])

    # wen and din in from the left edge on met2
    horizontal(d, "met2", wen_y, 0.1, pads["wen_blb"], 0.2)
    for x_pad in (pads["wen_bl"], pads["wen_blb"]):
        d.via(x_pad, pad_low)
        vertical(d, "met2", x_pad, wen_y - 0.1, pad_low, 0.26)
    horizontal(d, "met2", din_y, 0.1, pads["din_blb"], 0.2)
    for x_pad, y_pad in ((pads["din"], pad_low), (pads["din_blb"], pad_high)):
        d.via(x_pad, y_pad)
        vertical(d, "met2", x_pad, y_pad, din_y + 0.1, 0.26)

    # write lines up to the top edge
    stub_y = p_bottom + 0.76
    stubs = {}
    for net, x_drain in (("wbl", line_bl[1][0]), ("wblb", line_blb[1][1])):
        stack(d, x_drain, stub_y, "met2")
        stubs[net] = d.rect("met2", x_drain - STUB, stub_y, x_drain + STUB, top)

    pins = {
        "din": ("met2", 0.0, din_y - 0.1, 0.5, din_y + 0.1),
        "wen": ("met2", 0.0, wen_y - 0.1, 0.5, wen_y + 0.1),
        "vdd": ("met1", 0.0, vdd_rail[0], cell_width, vdd_rail[1]),
        "vss": ("met1", 0.0, vss_rail[0], cell_width, vss_rail[1]),
    }
    for net, box in stubs.items():
        pins[net] = ("met2", box.left, box.bottom, box.right, box.top)
    label_pins(d, pins)
    return drawing, pins


# sense amplifier

def poly_pad(drawing, x, y, wide=False, li=True):
    """licon on poly with npc; a wide pad merges with gates 0.28 apart, a tall one sits on one gate."""
    half = CONTACT / 2
    drawing.rect("licon", x - half, y - half, x + half, y + half)
    side, end = (0.08, 0.05) if wide else (0.05, 0.08)
    drawing.rect("poly", x - half - side, y - half - end, x + half + side, y + half + end)
    drawing.rect("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    if li:
        drawing.rect("li", x - half - 0.08, y - half, x + half + 0.08, y + half)


def contact(drawing, x, y, pad=True):
    """mcon at (x, y) on li drawn elsewhere, with a met1 pad of minimum area."""
    half = CONTACT / 2
    drawing.rect("mcon", x - half, y - half, x + half, y + half)
    if pad:
        drawing.rect("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def join(drawing, x1, x2, y):
    """met1 over mcons and vias in a row at y."""
    drawing.rect("met1", min(x1, x2) - 0.13, y - 0.16, max(x1, x2) + 0.13, y + 0.16)


def up(drawing, x, y_from, y_to, pad=True):
    """li from a contact column to an mcon at y_to."""
    vertical(drawing, "li", x, y_from, y_to)
    contact(drawing, x, y_to, pad)


def dummy(drawing, kind, x, y, width, length, tie_y):
    """One gate on its own island, gate and both ends tied by li to the rail at tie_y."""
    centres, gates = drawing.mos(kind, x, y, width, [length])
    middle = (gates[0][0] + gates[0][1]) / 2
    below = tie_y < y
    # a p island keeps its poly contact 0.235 clear (licon.9 with psdm.5a)
    offset = 0.32 if kind == "p" else 0.275
    pad_y = y - offset if below else y + width + offset
    drawing.rect("poly", gates[0][0], pad_y, gates[0][1], y if below else y + width)
    poly_pad(drawing, middle, pad_y, li=False)
    drawing.rect("li", centres[0] - HALF, pad_y - HALF, centres[1] + HALF, pad_y + HALF)
    for centre in centres:
        vertical(drawing, "li", centre, y + width / 2, tie_y)


def draw_sense_amp(layout, name="sense_amp"):
    drawing = Drawing(layout, name)
    d = drawing
    width = WIDTH
    cx = CENTRE
    # the completion track lifts everything above the logic row by one track pitch
    rise = 0.45
    height = 16.7 + rise
    line_x = 1.74            # rbl and rblb run at cx -+ line_x
    sense_x = 0.58           # sense and sense_b at cx -+ sense_x
    se_x = 0.55
    pin_x = 0.15
    supply_x = (width - 0.28, width - 0.1)

    # rails: vdd at the bottom, vss at the top, so that the cell stacks on the write driver's vdd
    vdd_y = rail(d, "n", 0.0, 0.65, 0.0, width)
    vss_y = rail(d, "p", height - 0.6, height, 0.0, width)

    # precharge and equaliser: rbl pre vdd pre rbl eq rblb pre vdd pre rblb
    pre_y = 0.8
    pre, pre_gates = d.mos("p", cx - 1.22, pre_y, 0.42, [0.15] * 5)
    pre_mid = pre_y + 0.21
    for index in (1, 4):
        vertical(d, "li", pre[index], pre_mid, vdd_y)
    for sign, (outer, inner) in ((-1, (0, 2)), (1, (5, 3))):
        for index in (outer, inner):
            contact(d, pre[index], pre_mid, pad=False)
        join(d, pre[inner], cx + sign * line_x, pre_mid)
        d.via(cx + sign * line_x, pre_mid)
    bar_y = pre_y + 0.42 + 0.13
    d.rect("poly", pre_gates[0][0], bar_y, pre_gates[-1][1], bar_y + 0.2)
    pch_y = bar_y + 0.2
    poly_pad(d, cx, pch_y, wide=True)
    contact(d, cx, pch_y)
    # pch_b runs on past rblb as far as it runs past rbl, so that both lines see the same coupling
    horizontal(d, "met1", pch_y, 0.35, 2 * cx - 0.6)

    # reset: vdd reset sense equal sense_b reset vdd
    reset_y = 2.05
    reset, reset_gates = d.mos("p", cx - 0.79, reset_y, 0.42, [0.15] * 3)
    reset_mid = reset_y + 0.21
    for sign, index in ((-1, 1), (1, 2)):
        contact(d, reset[index], reset_mid, pad=False)
        join(d, reset[index], cx + sign * sense_x, reset_mid)
        d.via(cx + sign * sense_x, reset_mid)
    se_bar = reset_y + 0.42 + 0.13
    # se comes in on both sides, so that its edge couples equally into rbl and rblb, sense and sense_b
    d.rect("poly", cx - 1.235, se_bar, cx + 1.235, se_bar + 0.2)
    se_low = se_bar + 0.15
    for sign in (-1, 1):
        poly_pad(d, cx + sign * 1.1, se_low)
        contact(d, cx + sign * 1.1, se_low)
        horizontal(d, "met1", se_low, cx + sign * (cx - se_x), cx + sign * 1.1)
        d.via(cx + sign * (cx - se_x), se_low)

    # latch pmos, common centroid: sense_b Lpb vdd Lp sense Lp vdd Lpb sense_b
    # sense_b takes the outer drains here and sense takes them in the nmos row, so that both
    # nodes see two end drains and one spanning track
    latch_p_y = 3.75
    latch_p, latch_p_gates = d.mos("p", cx - 1.305, latch_p_y, 0.42, [0.3] * 4)
    for sign in (-1, 1):
        dummy(d, "p", cx + sign * 2.0175 - 0.4425, latch_p_y, 0.42, 0.3, vdd_y)
    d.rect("psdm", cx - 2.585, latch_p_y - 0.125, cx + 2.585, latch_p_y + 0.545)
    latch_p_mid = latch_p_y + 0.21
    vdd_track = 5.15
    # the right vdd contact sits under the vdd track on a met1 jog, clear of the decision pmos above it
    vdd_jog = vdd_track - 0.35
    for index, below, top in ((1, 0, vdd_track), (3, 3, vdd_jog)):
        d.rect("li", min(latch_p[index], reset[below]) - HALF, reset_y + 0.21,
               max(latch_p[index], reset[below]) + HALF, latch_p_mid)
        up(d, latch_p[index], latch_p_mid, top)
    d.rect("met1", latch_p[3] - 0.145, vdd_jog, latch_p[3] + 0.145, vdd_track)
    # sense_b: inner gates bridged below, on a met1 track with both outer drains
    sense_b_low = latch_p_y - 0.32
    d.rect("poly", latch_p_gates[1][0], sense_b_low - 0.135, latch_p_gates[2][1], latch_p_y - 0.13)
    poly_pad(d, cx, sense_b_low, wide=True)
    contact(d, cx, sense_b_low)
    for index in (0, 4):
        up(d, latch_p[index], latch_p_mid, sense_b_low)
    horizontal(d, "met1", sense_b_low, latch_p[0], latch_p[4], 0.29)
    d.via(cx + sense_x, sense_b_low)
    # sense: outer gates joined above, the middle drain on met1
    sense_bar = latch_p_y + 0.42 + 0.13 + 0.21
    for gate in (latch_p_gates[0], latch_p_gates[3]):
        d.rect("poly", gate[0], latch_p_y + 0.42, gate[1], sense_bar + 0.2)
    d.rect("poly", latch_p_gates[0][0], sense_bar, latch_p_gates[3][1], sense_bar + 0.2)
    sense_high = sense_bar + 0.135
    poly_pad(d, cx, sense_high, wide=True)
    contact(d, cx, sense_high)
    contact(d, cx, latch_p_mid, pad=False)
    join(d, cx - sense_x, cx, latch_p_mid)
    d.via(cx - sense_x, latch_p_mid)
    vertical(d, "met1", cx, latch_p_mid, sense_high)

    # logic: decision inverters, hold latch and dout buffer, p row under an n row
    d.rect("met1", 0.15, vdd_track - 0.15, supply_x[1], vdd_track + 0.15)
    p_top = 6.3
    pad_low = p_top + 0.33
    pad_high = pad_low + 0.54
    n_bottom = pad_high + 0.33
    p_mcon = p_top - 0.21
    n_mcon = n_bottom + 0.21
    pending_track = 9.3
    hold_b_track = 9.3 + rise
    vss_track = 9.75 + rise
    d.rect("met1", 0.55, vss_track - 0.15, supply_x[1], vss_track + 0.15)

    def lane(x, pieces, reach=()):
        """Output lane: each (region x, y) is joined by met1 to a vertical at x."""
        ys = [y for _, y in pieces] + list(reach)
        vertical(d, "met1", x, min(ys), max(ys))
        for region, y in pieces:
            contact(d, region, y)
            d.rect("met1", min(region - 0.145, x - HALF), y - 0.145, max(region + 0.145, x + HALF), y + 0.145)

    def long_straps(n_gates, p_gates):
        """Joins n gates to longer p gates; the wider poly stops an end cap short of the n diffusion."""
        for n_gate, p_gate in zip(n_gates, p_gates):
            strap(d, n_gate, p_top, n_bottom)
            strap(d, p_gate, p_top, n_bottom - POLY_ENDCAP)

    # dout buffer, two fingers each side; the pmos reaches down over the vdd track
    out_x = 0.34
    out_n, out_gates = d.mos("n", out_x, n_bottom, 0.5, [0.15] * 2)
    out_p, out_p_gates = d.mos("p", out_x - 0.03, p_top - 1.2, 1.2, [0.18] * 2)
    long_straps(out_gates, out_p_gates)
    d.rect("poly", out_gates[0][0], pad_low - 0.135, out_gates[1][1], pad_low + 0.135)
    poly_pad(d, out_n[1], pad_low, wide=True)
    contact(d, out_n[1], pad_low)
    lane(0.17, [(out_n[0], n_mcon), (out_p[0], p_mcon)])
    for row, y in ((out_n, n_mcon), (out_p, p_mcon)):
        contact(d, row[2], y)
        horizontal(d, "met1", y, row[0], row[2], 0.29)
    up(d, out_n[1], n_bottom + 0.25, vss_track)
    up(d, out_p[1], p_top - 0.5, vdd_track, pad=False)
    dout_y = (n_mcon + p_mcon) / 2
    d.via(0.17, dout_y)

    # set stack and the completion nmos of one: hold_b set set_mid set_le vss pend_n1 pending
    set_x = 1.83
    set_n, set_gates = d.mos("n", set_x, n_bottom, 0.84, [0.15] * 3, [True, False, True, True])
    hold_b_lane = set_x - 0.085
    lane(hold_b_lane, [(set_n[0], n_mcon)], [pad_low])
    horizontal(d, "met1", pad_low, out_n[1], hold_b_lane, 0.29)
    up(d, set_n[0], n_bottom + 0.42, hold_b_track)
    up(d, set_n[2], n_bottom + 0.42, vss_track)
    up(d, set_n[3], n_bottom + 0.42, pending_track)
    set_pad = gate_pad(d, set_gates[0], pad_low)
    strap(d, set_gates[0], pad_low, n_bottom)
    d.rect("poly", set_gates[0][0], pad_low - 0.135, set_gates[2][1], pad_low + 0.135)

    # completion pmos of one under it: vdd pend_p1 pend_mid
    mid_y = vdd_track + 0.44
    pend_one, _ = d.mos("p", set_gates[2][0] - 0.285, p_top - 0.42, 0.42, [0.15])
    strap(d, set_gates[2], p_top, n_bottom)
    up(d, pend_one[0], p_top - 0.21, vdd_track, pad=False)
    up(d, pend_one[1], p_top - 0.21, mid_y)

    # decision inverters: one sense vss sense_b zero
    pair_x = set_x + 1.51 + 0.34
    pair_n, pair_gates = d.mos("n", pair_x, n_bottom, 0.84, [0.15] * 2)
    # the pmos reach down over the vdd track, their poly a spacing clear of the latch's sense pad
    pair_p_width = 1.1
    pair_p, pair_p_gates = d.mos("p", pair_x - 0.03, p_top - pair_p_width, pair_p_width, [0.18] * 2)
    long_straps(pair_gates, pair_p_gates)
    up(d, pair_n[1], n_bottom + 0.42, vss_track)
    # the source contact stays on the track, under pend_mid's met1
    up(d, pair_p[1], p_top - pair_p_width / 2, vdd_track, pad=False)
    one_lane = (set_x + 1.51 + pair_x) / 2
    lane(one_lane, [(pair_n[0], n_mcon), (pair_p[0], p_mcon)])
    horizontal(d, "met1", pad_low, set_pad, one_lane)
    sense_pad = gate_pad(d, pair_gates[0], pad_low)
    d.via(sense_pad, pad_low)
    horizontal(d, "met2", pad_low, cx - sense_x, sense_pad, 0.2)
    sense_b_pad = gate_pad(d, pair_gates[1], pad_high)
    d.via(sense_b_pad, pad_high)
    horizontal(d, "met2", pad_high, sense_b_pad, cx + sense_x, 0.2)

    # clear stack and the completion nmos of zero: pending pend_n2 vss clear_le clear_mid clear hold
    clear_x = pair_x + 1.15 + 0.34
    clear_n, clear_gates = d.mos("n", clear_x, n_bottom, 0.84, [0.15] * 3, [True, True, False, True])
    zero_lane = (pair_x + 1.15 + clear_x) / 2
    lane(zero_lane, [(pair_n[2], n_mcon), (pair_p[2], p_mcon)])
    clear_pad = gate_pad(d, clear_gates[2], pad_low)
    strap(d, clear_gates[2], pad_low, n_bottom)
    d.rect("poly", clear_gates[0][0], pad_low - 0.135, clear_gates[2][1], pad_low + 0.135)
    horizontal(d, "met1", pad_low, zero_lane, clear_pad)
    up(d, clear_n[1], n_bottom + 0.42, vss_track)

    # completion pmos of zero under it: pending pend_p2 pend_mid, its drain joined to the nmos drain by li
    pend_zero, _ = d.mos("p", clear_gates[0][0] - 0.285, p_top - 0.42, 0.42, [0.15])
    strap(d, clear_gates[0], p_top, n_bottom)
    up(d, pend_zero[0], p_top - 0.21, pending_track)
    up(d, pend_zero[1], p_top - 0.21, mid_y)
    horizontal(d, "met1", mid_y, pend_one[1], pend_zero[1])
    horizontal(d, "met1", pending_track, pin_x, pend_zero[0])

    # le joins both enable gates over the n row
    le_bar = n_bottom + 0.84 + 0.13 + 0.21
    for gate in (set_gates[1], clear_gates[1]):
        d.rect("poly", gate[0], n_bottom + 0.84, gate[1], le_bar + 0.2)
    d.rect("poly", set_gates[1][0], le_bar, clear_gates[1][1], le_bar + 0.2)
    le_x = (set_n[3] + pair_n[1]) / 2
    le_y = le_bar + 0.135
    poly_pad(d, le_x, le_y, wide=True)
    contact(d, le_x, le_y)
    horizontal(d, "met1", le_y, pin_x, le_x)

    # keepers: hold keep vss keep_b hold_b
    # keep_pb is twice as wide as keep_p, so the p diffusion steps down past their shared vdd contact, the step
    # held a poly spacing clear of keep_p's end cap; the p gates' wider pitch is taken up at the gate pads
    keep_x = clear_x + 1.51 + 0.34
    keep_p, keep_p_gates = d.mos("p", keep_x, p_top - 0.42, 0.42, [0.18])
    keep_pb, keep_pb_gates = d.mos("p", keep_p_gates[0][1] + 0.08, p_top - 0.84, 0.84, [0.18], [False, True])
    keep_n, keep_n_gates = d.mos("n", keep_p_gates[0][0] + 0.035 - 0.285, n_bottom, 0.42, [0.15] * 2)
    hold_lane = (clear_x + 1.51 + keep_x) / 2
    lane(hold_lane, [(clear_n[3], n_mcon), (keep_n[0], n_mcon), (keep_p[0], p_mcon)])
    keep_b_lane = keep_pb[1] + 0.315
    lane(keep_b_lane, [(keep_n[2], n_mcon), (keep_pb[1], p_mcon)])
    for p_gate, n_gate, y in ((keep_p_gates[0], keep_n_gates[0], pad_high), (keep_pb_gates[0], keep_n_gates[1], pad_low)):
        d.rect("poly", p_gate[0], p_top, p_gate[1], y)
        strap(d, n_gate, y, n_bottom)
    hold_pad = gate_pad(d, keep_n_gates[1], pad_low)
    horizontal(d, "met1", pad_low, hold_lane, hold_pad)
    hold_b_pad = gate_pad(d, keep_n_gates[0], pad_high)
    horizontal(d, "met1", pad_high, hold_b_pad, keep_b_lane)
    up(d, keep_n[1], n_bottom + 0.21, vss_track)
    up(d, keep_n[2], n_bottom + 0.21, hold_b_track)
    horizontal(d, "met1", hold_b_track, set_n[0], keep_n[2], 0.29)
    up(d, keep_p[1], p_top - 0.21, vdd_track, pad=False)
    d.rect("npc", 0.5, pad_low - 0.185, keep_b_lane - 0.2, pad_high + 0.185)
    d.rect("nsdm", out_x - 0.125, n_bottom - 0.125, keep_x + 1.3 + 0.125, n_bottom + 0.84 + 0.125)
    d.rect("psdm", out_x - 0.155, p_top - 1.325, keep_x + 1.45 + 0.125, p_top + 0.125)
    nwell(d, 0.0, 0.0, width, n_bottom - 0.6)

    # latch nmos and input pair, common centroid on one diffusion:
    # sense Ln foot In tail In_b foot_b Ln_b sense_b Ln_b foot_b In_b tail In foot Ln sense
    core_y = 12.25 + rise
    core, core_gates = d.mos("n", cx - 2.465, core_y, 0.5, [0.3] * 8)
    for sign in (-1, 1):
        dummy(d, "n", cx + sign * 3.1775 - 0.4425, core_y, 0.5, 0.3, vss_y)
    d.rect("nsdm", cx - 3.745, core_y - 0.125, cx + 3.745, core_y + 0.625)
    core_mid = core_y + 0.25
    # below: sense on the inner pair, sense_b on the outer pair, foot and sense tracks
    sense_contact = core_y - 0.275
    d.rect("poly", core_gates[3][0], sense_contact - 0.135, core_gates[4][1], core_y - 0.13)
    poly_pad(d, cx, sense_contact, wide=True)
    ln_bar = sense_contact - 0.135 - 0.21 - 0.2
    for gate in (core_gates[0], core_gates[7]):
        d.rect("poly", gate[0], ln_bar, gate[1], core_y)
    d.rect("poly", core_gates[0][0], ln_bar, core_gates[7][1], ln_bar + 0.2)
    ln_y = ln_bar + 0.1
    poly_pad(d, core[6], ln_y)
    contact(d, core[6], ln_y, pad=False)
    join(d, cx + sense_x, core[6], ln_y)
    d.via(cx + sense_x, ln_y)
    contact(d, cx, core_mid, pad=False)
    join(d, cx, cx + sense_x, core_mid)
    d.via(cx + sense_x, core_mid)
    foot_track = core_y - 1.2
    sense_track = core_y - 1.8
    for index in (1, 7):
        up(d, core[index], core_mid, foot_track)
    horizontal(d, "met1", foot_track, core[1], core[7], 0.29)
    for x, y in ((core[0], core_mid), (cx, sense_contact), (core[8], core_mid)):
        up(d, x, y, sense_track)
    horizontal(d, "met1", sense_track, core[0], core[8], 0.29)
    d.via(cx - sense_x, sense_track)
    # above: rblb on the inner pair, rbl on the outer pair, foot_b and tail tracks
    rblb_bar = core_y + 0.5 + 0.13 + 0.21
    for gate in (core_gates[2], core_gates[5]):
        d.rect("poly", gate[0], core_y + 0.5, gate[1], rblb_bar + 0.2)
    d.rect("poly", core_gates[2][0], rblb_bar, core_gates[5][1], rblb_bar + 0.2)
    rblb_y = rblb_bar + 0.135
    poly_pad(d, cx, rblb_y, wide=True)
    contact(d, cx, rblb_y, pad=False)
    join(d, cx, cx + line_x, rblb_y)
    d.via(cx + line_x, rblb_y)
    rbl_bar = rblb_y + 0.135 + 0.21
    for gate in (core_gates[1], core_gates[6]):
        d.rect("poly", gate[0], core_y + 0.5, gate[1], rbl_bar + 0.2)
    d.rect("poly", core_gates[1][0], rbl_bar, core_gates[6][1], rbl_bar + 0.2)
    rbl_y = rbl_bar + 0.135
    poly_pad(d, cx - line_x, rbl_y, wide=True)
    contact(d, cx - line_x, rbl_y, pad=False)
    d.via(cx - line_x, rbl_y)
    foot_b_track = core_y + 1.45
    tail_track = core_y + 1.9
    for index in (3, 5):
        up(d, core[index], core_mid, foot_b_track)
    horizontal(d, "met1", foot_b_track, core[3], core[5], 0.29)
    for index in (2, 6):
        up(d, core[index], core_mid, tail_track)
    horizontal(d, "met1", tail_track, core[2], core[6], 0.29)

    # tail, two fingers: tail se vss se tail
    tail_y = core_y + 2.65
    tail, tail_gates = d.mos("n", cx - 0.575, tail_y, 1.0, [0.15] * 2)
    for index in (0, 2):
        up(d, tail[index], tail_y + 0.5, tail_track)
    vertical(d, "li", tail[1], tail_y + 0.5, vss_y)
    se_high = tail_y - 0.275
    d.rect("poly", tail_gates[0][0], se_high - 0.135, tail_gates[1][1], tail_y - 0.13)
    poly_pad(d, cx, se_high, wide=True)
    contact(d, cx, se_high)
    horizontal(d, "met1", se_high, se_x, 2 * cx - se_x)

    # vertical lines on met2
    for x in (se_x, 2 * cx - se_x):
        d.via(x, se_high)
        vertical(d, "met2", x, se_low, se_high, 0.2)
    for sign in (-1, 1):
        d.rect("met2", cx + sign * line_x - STUB, pre_mid, cx + sign * line_x + STUB, height)
    vertical(d, "met2", cx - sense_x, reset_mid, sense_track, 0.2)
    vertical(d, "met2", cx + sense_x, reset_mid, core_mid, 0.2)
    # supply straps on met1 along the right edge, so that met2 stays free for the write lines coming up from below
    d.rect("met1", supply_x[0], 0.0, supply_x[1], vdd_track + 0.15)
    d.rect("met1", supply_x[0], vss_track - 0.15, supply_x[1], height)

    # control and data stubs at the left edge; the pch_b via stands back from the edge, clear of
    # the vdd strap of a periphery cell abutted on the left
    d.via(0.35, pch_y)
    d.via(pin_x, le_y)
    d.via(pin_x, pending_track)
    pins = {}
    for net, y, end in (("pch_b", pch_y, 0.48), ("dout", dout_y, 0.3), ("le", le_y, 0.3), ("pending", pending_track, 0.3)):
        d.rect("met2", 0.0, y - 0.1, end, y + 0.1)
        pins[net] = ("met2", 0.0, y - 0.1, 0.3, y + 0.1)
    se_pin_y = 3.3
    d.rect("met2", 0.0, se_pin_y - 0.1, se_x, se_pin_y + 0.1)
    pins["se"] = ("met2", 0.0, se_pin_y - 0.1, 0.3, se_pin_y + 0.1)
    for net, sign in (("rbl", -1), ("rblb", 1)):
        x = cx + sign * line_x
        pins[net] = ("met2", x - STUB, height - 0.3, x + STUB, height)
    pins["vdd"] = ("met1", 0.0, 0.0, width, 0.65)
    pins["vss"] = ("met1", 0.0, height - 0.6, width, height)
    inner = {"sense": ("met2", cx - sense_x, sense_track), "sense_b": ("met2", cx + sense_x, core_mid),
             "hold": ("met1", hold_lane, n_mcon), "hold_b": ("met1", hold_b_lane, pad_low + 0.3)}
    for net, (layer, x, y) in inner.items():
        d.label(layer, x, y, net, pin=False)
    label_pins(d, pins)
    return drawing, pins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/h2/gds", type=Path)
    args = parser.parse_args()
    for draw, name in ((draw_write_driver, "write_driver"), (draw_sense_amp, "sense_amp")):
        layout = db.Layout()
        layout.dbu = 0.001
        drawing, _ = draw(layout)
        write(layout, drawing, args.out / f"{name}.gds")
        box = drawing.bbox()
        print(f"{name}: {box.width():.3f} x {box.height():.3f} um, origin ({box.left:.3f}, {box.bottom:.3f})")


if __name__ == "__main__":
    main()
