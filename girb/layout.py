"""Draws the core of Girb with klayout.db: the column and the column slice, from the leaf cells."""

import argparse
from pathlib import Path

import klayout.db as db

from girb.drawing import LAYERS, Drawing, write
from girb.layout_column import CELL_WIDTH, draw_bitcell, draw_column, draw_replica_column
from girb.netlist import BITS, MUX, ROWS
from girb.layout_periphery import draw_sense_amp, draw_write_driver

WIRE = 0.26          # met2 and met3 line width of the slice's own wiring
M3_WIRE = 0.3        # met3.1
CHANNEL = 1.0        # between the sense amplifier's vss rail and the column
PCH_X = -0.6         # the pch_b riser, left of the periphery and of the wbl riser


def box(drawing, layer, x1, y1, x2, y2):
    return drawing.rect(layer, x1, y1, x2, y2)


def riser(drawing, layer, x, y1, y2, width=WIRE):
    return box(drawing, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def run(drawing, layer, y, x1, x2, width=WIRE):
    return box(drawing, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def centre(pin):
    _, x1, y1, x2, y2 = pin
    return (x1 + x2) / 2, (y1 + y2) / 2


def place_periphery(drawing, x, sense, sense_pins, driver, driver_pins):
    """Write driver with the sense amplifier on it sharing vdd, their vss joined on the right."""
    width = max(sense.bbox().width(), driver.bbox().width())
    drawing.place(driver, x, 0.0)
    sense_y = driver_pins["vdd"][2]
    drawing.place(sense, x, sense_y)
    sense_top = sense_y + sense_pins["vss"][4]

    # write driver vss to the sense amplifier's vss, beside the periphery on the right
    rail_y = sense_top - 0.3
    strap_x = x + width + 0.45
    for y in (driver_pins["vss"][2] + 0.3, rail_y):
        box(drawing, "met1", x + width - 0.3, y - 0.25, strap_x + 0.25, y + 0.25)
        drawing.via(strap_x, y)
    riser(drawing, "met2", strap_x, driver_pins["vss"][2] + 0.3, rail_y)
    return sense_y, sense_top


def sense_line(drawing, lower_x, sense_top, jog_y, upper_x, column_y):
    """A sense line from the sense amplifier's top edge, jogged on met2, up to a column stub."""
    riser(drawing, "met2", lower_x, sense_top - 0.1, jog_y + WIRE / 2)
    run(drawing, "met2", jog_y, lower_x, upper_x)
    riser(drawing, "met2", upper_x, jog_y - WIRE / 2, column_y + 0.1)


def write_line(drawing, driver_pin, x, cross_y, upper_x, column_y):
    """A write line from the write driver's stub up on met3 over the sense amplifier, down to met2 at
    upper_x and up to a column stub."""
    _, x1, y1, x2, _ = driver_pin
    lower_x = x + (x1 + x2) / 2
    start_y = y1 + 0.3
    drawing.via2(lower_x, start_y)
    riser(drawing, "met3", lower_x, start_y, cross_y, M3_WIRE)
    run(drawing, "met3", cross_y, lower_x, upper_x, M3_WIRE)
    drawing.via2(upper_x, cross_y)
    riser(drawing, "met2", upper_x, cross_y, column_y + 0.1)


def draw_slice(layout, column, column_pins, sense, sense_pins, driver, driver_pins, name="slice"):
    """Write driver, sense amplifier on it sharing vdd, and the column above a short channel."""
    d = Drawing(layout, name)

    sense_y, sense_top = place_periphery(d, 0.0, sense, sense_pins, driver, driver_pins)
    line_centre = (centre(sense_pins["rbl"])[0] + centre(sense_pins["rblb"])[0]) / 2
    column_x = line_centre - column_pins["wsel"][3] / 2
    column_y = sense_top + CHANNEL

    d.place(column, column_x, column_y)

    def at_column(net):
        layer, x1, y1, x2, y2 = column_pins[net]
        return layer, x1 + column_x, y1 + column_y, x2 + column_x, y2 + column_y

    def at_sense(net):
        layer, x1, y1, x2, y2 = sense_pins[net]
        return layer, x1, y1 + sense_y, x2, y2 + sense_y

    # sense lines: a met2 jog in the channel, mirror images of each other
    jog_y = sense_top + 0.33
    for net in ("rbl", "rblb"):
        sense_line(d, centre(at_sense(net))[0], sense_top, jog_y, centre(at_column(net))[0], column_y)

    # write lines: up on met3 over the sense amplifier, across the channel and down to the column stub
    cross_y = sense_top + 0.65
    for net in ("wbl", "wblb"):
        write_line(d, driver_pins[net], 0.0, cross_y, centre(at_column(net))[0], column_y)

    # column vss down to the sense amplifier's vss rail
    rail_y = sense_top - 0.3
    for x1, x2 in column_vss_strips(column_pins, column_x):
        middle = (x1 + x2) / 2
        box(d, "met2", x1, rail_y, x2, column_y + 0.1)
        d.via(middle, rail_y)

    # pch_b from the sense amplifier's left stub up to the column's line
    _, _, py1, _, py2 = at_sense("pch_b")
    pch_y = (py1 + py2) / 2
    _, _, cy1, _, cy2 = at_column("pch_b")
    line_y = (cy1 + cy2) / 2
    run(d, "met2", pch_y, PCH_X, 0.3, 0.2)
    d.via2(PCH_X, pch_y)
    riser(d, "met3", PCH_X, pch_y, line_y, M3_WIRE)
    drop_x = column_x - 0.5
    run(d, "met3", line_y, PCH_X, drop_x, M3_WIRE)
    d.via2(drop_x, line_y)
    d.via(drop_x, line_y, horizontal=True)
    run(d, "met1", line_y, drop_x, column_x + 0.1, cy2 - cy1)

    # ports of the slice, labelled in the top cell
    pins = {}
    for net in [f"wl{row}" for row in range(16)] + ["rsel_b", "wsel"]:
        pins[net] = at_column(net)
    pins["pch_b"] = at_sense("pch_b")
    for net in ("se", "le", "dout", "pending"):
        pins[net] = at_sense(net)
    for net in ("din", "wen"):
        pins[net] = driver_pins[net]
    for net in ("rbl", "rblb"):
        pins[net] = at_sense(net)
    for net in ("wbl", "wblb"):
        pins[net] = driver_pins[net]
    pins["vdd_array"] = at_column("vdd")
    pins["vdd"] = driver_pins["vdd"]
    pins["vss"] = driver_pins["vss"]
    for net, (layer, x1, y1, x2, y2) in pins.items():
        if net.startswith("wl") or net in ("rsel_b", "wsel"):
            d.label(layer, x1 + 0.1, (y1 + y2) / 2, net)
        elif net == "vdd_array":
            d.label(layer, (x1 + x2) / 2, y1 + 0.1, net)
        else:
            d.label(layer, (x1 + x2) / 2, (y1 + y2) / 2, net)
    return d, pins


def column_vss_strips(column_pins, column_x):
    """The column's vss met2 strips at both edges, in slice coordinates."""
    _, x1, _, x2, _ = column_pins["vss"]
    width = column_pins["wsel"][3]
    return [(x1 + column_x, x2 + column_x), (width - x2 + column_x, width - x1 + column_x)]


# the array: each bit's periphery stack under its own four columns
SELECT_MARGIN = 0.2          # m1.2 between the cut select lines of abutted columns
ARRAY_CHANNEL = 3.7
BUS_PITCH = 0.65             # met3.2 from a bus to the via2 pad of its neighbour
# column-local y of the select buses, and x of the free met2 tracks beside the vdd rail
WSEL_BUS = 1.5
RSEL_BUS = 4.75
SELECT_TRACK = 2.25
CONTROL_PITCH = 0.6
VDD_STRAP = 0.3              # below the column top
REPLICA_DROP = 1.0


def draw_array(layout, column, column_pins, sense, sense_pins, driver, driver_pins, replica, replica_pins,
               name="array"):
    """16 columns, neighbours mirrored, over the four bits' write drivers and sense amplifiers, and the
    replica column beyond the last. The replica abuts column 15 on its vss edge, which joins its vss,
    pch_b and vss strap to the array's."""
    d = Drawing(layout, name)
    column_width = CELL_WIDTH
    bit_width = MUX * column_width
    # the vss drop of the bit's third column lands on the sense amplifier where the slice's left one does,
    # and the sense and write lines then clear the stubs of the other columns
    stack_offset = 2 * column_width - 1.275
    stack_width = max(sense.bbox().width(), driver.bbox().width())

    stacks = [bit * bit_width + stack_offset for bit in range(BITS)]
    for x in stacks:
        sense_y, sense_top = place_periphery(d, x, sense, sense_pins, driver, driver_pins)
    column_y = sense_top + ARRAY_CHANNEL

    def column_x(index):
        return index * column_width

    def at_column(index, net):
        layer, x1, y1, x2, y2 = column_pins[net]
        left = column_x(index)
        if index % 2:
            x1, x2 = left + column_width - x2, left + column_width - x1
        else:
            x1, x2 = x1 + left, x2 + left
        return layer, x1, y1 + column_y, x2, y2 + column_y

    def at_sense(x, net):
        layer, x1, y1, x2, y2 = sense_pins[net]
        return layer, x1 + x, y1 + sense_y, x2 + x, y2 + sense_y

    for index in range(BITS * MUX):
        if index % 2:
            d.place(column, column_x(index + 1), column_y, mirror_x=True, rotate=180)
        else:
            d.place(column, column_x(index), column_y)
    replica_x = column_x(BITS * MUX)
    d.place(replica, replica_x, column_y)

    # sense and write buses of each bit in the channel; one column of the bit takes each line down
    jog_y = sense_top + 0.33
    cross_y = sense_top + 0.65
    bus_y = {net: sense_top + 1.3 + BUS_PITCH * number for number, net in enumerate(("wbl", "wblb", "rbl", "rblb"))}
    takes = {"wbl": 1, "wblb": 3, "rbl": 2, "rblb": 2}
    for bit, x in enumerate(stacks):
        for net, y in bus_y.items():
            stubs = [centre(at_column(bit * MUX + position, net))[0] for position in range(MUX)]
            run(d, "met3", y, min(stubs), max(stubs), M3_WIRE)
            for position, stub_x in enumerate(stubs):
                d.via2(stub_x, y)
                if position != takes[net]:
                    riser(d, "met2", stub_x, y, column_y + 0.1)
            upper_x = stubs[takes[net]]
            if net.startswith("r"):
                sense_line(d, centre(at_sense(x, net))[0], sense_top, jog_y, upper_x, column_y)
            else:
                write_line(d, driver_pins[net], x, cross_y, upper_x, column_y)

        # column vss down to the sense amplifier's vss rail
        rail_y = sense_top - 0.3
        _, x1, _, x2, _ = at_column(bit * MUX + 2, "vss")
        box(d, "met2", x1, rail_y, x2, column_y + 0.1)
        d.via((x1 + x2) / 2, rail_y)

    # vdd of the stacks joined between them
    _, _, vdd_y1, _, vdd_y2 = driver_pins["vdd"]
    for left, right in zip(stacks, stacks[1:]):
        box(d, "met1", left + stack_width - 0.1, vdd_y1, right + 0.1, vdd_y2)

    # select buses over the column periphery, one a mux position; each column drops to its own
    select_buses = {}
    for position in range(MUX):
        select_buses[f"wsel{position}"] = column_y + WSEL_BUS + BUS_PITCH * position
        select_buses[f"rsel_b{position}"] = column_y + RSEL_BUS + BUS_PITCH * position
    array_width = BITS * bit_width
    pins = {}
    for net, y in select_buses.items():
        run(d, "met3", y, 0.0, array_width, M3_WIRE)
        pins[net] = ("met3", 0.0, y - M3_WIRE / 2, 0.3, y + M3_WIRE / 2)
    for index in range(BITS * MUX):
        position = index % MUX
        left = column_x(index)
        tracks = {"wsel": SELECT_TRACK, "rsel_b": column_width - SELECT_TRACK}
        for net, track in tracks.items():
            x = left + (column_width - track if index % 2 else track)
            line_y = centre(at_column(index, net))[1]
            bus = select_buses[f"{net}{position}"]
            d.via(x, line_y, horizontal=True)
            riser(d, "met2", x, line_y, bus)
            d.via2(x, bus)

    # vdd_array strap across the column tops, the replica's included
    top_y = column_y + column_pins["vdd"][4] - VDD_STRAP
    run(d, "met3", top_y, 0.0, replica_x + column_width, 0.4)
    pins["vdd_array"] = ("met3", 0.0, top_y - 0.2, 0.3, top_y + 0.2)
    for index in range(BITS * MUX):
        d.via2(centre(at_column(index, "vdd"))[0], top_y)
    d.via2(replica_x + centre(replica_pins["vdd"])[0], top_y)

    # replica bitline and wordline down into the channel under the replica, where the se gate will sit
    for net in ("replica_bl", "replica_wl"):
        x = replica_x + centre(replica_pins[net])[0]
        riser(d, "met2", x, column_y - REPLICA_DROP, column_y + 0.1)
        pins[net] = ("met2", x - WIRE / 2, column_y - REPLICA_DROP, x + WIRE / 2, column_y - REPLICA_DROP + 0.3)

    # wen, pch_b, se and le: from each stack's left stub to a bus under the stacks
    controls = [("wen", driver_pins["wen"], 0.0), ("pch_b", sense_pins["pch_b"], sense_y),
                ("se", sense_pins["se"], sense_y), ("le", sense_pins["le"], sense_y)]
    control_buses = {}
    pch_x = -1.0
    for number, (net, pin, lift) in enumerate(controls, start=1):
        _, _, y1, _, y2 = pin
        pin_y = (y1 + y2) / 2 + lift
        bus = -0.05 - BUS_PITCH * number
        control_buses[net] = bus
        drops = [x - CONTROL_PITCH * number for x in stacks]
        for x, drop in zip(stacks, drops):
            run(d, "met2", pin_y, drop, x + 0.2, 0.2)
            riser(d, "met2", drop, bus, pin_y)
            d.via2(drop, bus)
        start = pch_x if net == "pch_b" else drops[0]
        run(d, "met3", bus, start, drops[-1], M3_WIRE)
        pins[net] = ("met3", start, bus - M3_WIRE / 2, start + 0.3, bus + M3_WIRE / 2)

    # pch_b of the columns from the left end of their line down to its bus
    line_y = centre(at_column(0, "pch_b"))[1]
    line_half = (column_pins["pch_b"][4] - column_pins["pch_b"][2]) / 2
    run(d, "met1", line_y, pch_x, 0.1, 2 * line_half)
    d.via(pch_x, line_y, horizontal=True)
    riser(d, "met2", pch_x, control_buses["pch_b"], line_y)
    d.via2(pch_x, control_buses["pch_b"])

    # ports, labelled in the top cell
    for row in range(ROWS):
        pins[f"wl{row}"] = at_column(0, f"wl{row}")
    for bit, x in enumerate(stacks):
        _, x1, y1, x2, y2 = driver_pins["din"]
        pins[f"din{bit}"] = ("met2", x1 + x, y1, x2 + x, y2)
        pins[f"dout{bit}"] = at_sense(x, "dout")
        pins[f"pending{bit}"] = at_sense(x, "pending")
    _, x1, y1, x2, y2 = driver_pins["vdd"]
    pins["vdd"] = ("met1", x1 + stacks[0], y1, x2 + stacks[0], y2)
    _, x1, y1, x2, y2 = driver_pins["vss"]
    pins["vss"] = ("met1", x1 + stacks[0], y1, x2 + stacks[0], y2)
    for net, (layer, x1, y1, x2, y2) in pins.items():
        if net.startswith("wl"):
            d.label(layer, x1 + 0.1, (y1 + y2) / 2, net)
        else:
            d.label(layer, (x1 + x2) / 2, (y1 + y2) / 2, net)
    return d, pins


# plot colours of the drawn layers, and which are filled solid
COLOURS = {
    "nwell": 0xc0c0ff, "diff": 0x00a000, "tap": 0x008080, "poly": 0xff0000, "licon": 0x000000, "li": 0x8080ff,
    "mcon": 0x404040, "met1": 0x0000ff, "via": 0x800080, "met2": 0xff00ff, "via2": 0x804000, "met3": 0x00c0c0,
}
OUTLINED = ("nwell",)


def plot(gds, png, width=420, height=1900):
    """Writes a PNG of a drawn cell, for the datasheet."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.max_hier()
    shown = {LAYERS[name]: colour for name, colour in COLOURS.items()}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in shown
        if key in shown:
            properties.fill_color = properties.frame_color = shown[key]
            outlined = key in (LAYERS[name] for name in OUTLINED)
            properties.dither_pattern = 1 if outlined else 5
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def draw_cells(layout):
    """Every drawn cell, as {name: (drawing, pins)}."""
    bitcell = draw_bitcell(layout)
    column = draw_column(layout, bitcell[0])
    driver = draw_write_driver(layout)
    sense = draw_sense_amp(layout)
    slice_ = draw_slice(layout, *column, *sense, *driver)
    cut_column = draw_column(layout, bitcell[0], "column_cut", select_margin=SELECT_MARGIN)
    replica_cell = draw_bitcell(layout, "replica_bitcell", replica=True)
    replica = draw_replica_column(layout, replica_cell[0], select_margin=SELECT_MARGIN)
    array = draw_array(layout, *cut_column, *sense, *driver, *replica)
    return {"bitcell": bitcell, "column": column, "write_driver": driver, "sense_amp": sense, "slice": slice_,
            "column_cut": cut_column, "replica_bitcell": replica_cell, "replica_column": replica, "array": array}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", type=Path)
    parser.add_argument("--png", type=Path, help="also plot the slice to this file")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    cells = draw_cells(layout)
    for name in ("sense_amp", "write_driver", "column", "replica_column", "slice", "array"):
        drawing = cells[name][0]
        write(layout, drawing, args.out / f"{name}.gds")
        size = drawing.bbox()
        print(f"{drawing.cell.name}: {size.width():.3f} x {size.height():.3f} um")
    if args.png:
        plot(args.out / "slice.gds", args.png)


if __name__ == "__main__":
    main()
