"""Layers, SKY130 logic rules and the drawing primitives of the Girb layout, on klayout.db."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# logic rules in um
GRID = 0.005
CONTACT = 0.17            # licon.1, ct.1
CONTACT_SPACE = 0.17      # licon.2
MCON_SPACE = 0.19         # ct.2
GATE_TO_CONTACT = 0.055   # licon.11
DIFF_ENCLOSE = 0.06       # licon.5c
POLY_ENDCAP = 0.13        # poly.8
POLY_SPACE = 0.21         # poly.2
DIFF_SPACE = 0.27         # difftap.3
LI_ENCLOSE = 0.08         # li.5
LI_SPACE = 0.17           # li.3
M1_ENCLOSE = 0.03         # m1.4
M1_ENCLOSE_END = 0.06     # m1.5
M1_SPACE = 0.14           # m1.2
VIA = 0.15                # via.1a
VIA_ENCLOSE = 0.055       # via.4a, m2.4
VIA_ENCLOSE_END = 0.085   # via.5a, m2.5
M2_SPACE = 0.14           # m2.2
POLY_CONTACT_ENCLOSE = 0.05      # licon.8
POLY_CONTACT_ENCLOSE_END = 0.08  # licon.8a
NPC_ENCLOSE = 0.1         # licon.9
POLY_CONTACT_TO_DIFF = 0.19      # licon.14
IMPLANT_ENCLOSE = 0.125   # nsd.5a, psd.5a
NWELL_ENCLOSE = 0.18      # diff/tap.8
NWELL_TO_NDIFF = 0.34     # diff/tap.9
TAP_ENCLOSE = 0.12        # licon.7
# source or drain with a contact row, beyond the last gate
SD_END = GATE_TO_CONTACT + CONTACT + DIFF_ENCLOSE
# shared source or drain between two gates
SD_SHARED = 2 * GATE_TO_CONTACT + CONTACT


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell of the layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def label(self, metal, x, y, text, pin=True):
        self.cell.shapes(self.layer(f"{metal}_label")).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        if pin:
            half = 0.07
            self.rect(f"{metal}_pin", x - half, y - half, x + half, y + half)

    def place(self, child, x=0.0, y=0.0, mirror_x=False, rotate=0):
        """Places a child drawing; mirror_x flips it about the x axis before the move."""
        trans = db.DCplxTrans(1.0, rotate, mirror_x, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))

    def bbox(self):
        return self.cell.dbbox()

    # contacts

    def contact_column(self, x, y1, y2):
        """licons centred on x, spread over y1..y2, with li over them; returns the li box."""
        count = max(1, int((y2 - y1 - CONTACT) // (CONTACT + CONTACT_SPACE)) + 1)
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        bottom = (y1 + y2 - span) / 2
        for index in range(count):
            y = bottom + index * (CONTACT + CONTACT_SPACE)
            self.rect("licon", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
        return self.rect("li", x - CONTACT / 2, bottom - LI_ENCLOSE, x + CONTACT / 2, bottom + span + LI_ENCLOSE)

    def mcon(self, x, y, horizontal=False):
        """li to met1 at (x, y); met1 is stretched along x when horizontal."""
        half = CONTACT / 2
        self.rect("mcon", x - half, y - half, x + half, y + half)
        # met1 at 0.06 all round, so that a lone pad meets the minimum area (m1.6)
        pad = half + M1_ENCLOSE_END
        self.rect("met1", x - pad, y - pad, x + pad, y + pad)
        if horizontal:
            self.rect("li", x - half - LI_ENCLOSE, y - half, x + half + LI_ENCLOSE, y + half)
        else:
            self.rect("li", x - half, y - half - LI_ENCLOSE, x + half, y + half + LI_ENCLOSE)

    def via(self, x, y, horizontal=False):
        """met1 to met2 at (x, y)."""
        half = VIA / 2
        side, end = (VIA_ENCLOSE, VIA_ENCLOSE_END) if not horizontal else (VIA_ENCLOSE_END, VIA_ENCLOSE)
        self.rect("via", x - half, y - half, x + half, y + half)
        self.rect("met1", x - half - side, y - half - end, x + half + side, y + half + end)
        self.rect("met2", x - half - side, y - half - end, x + half + side, y + half + end)

    def via2(self, x, y):
        """met2 to met3 at (x, y)."""
        half = 0.1
        self.rect("via2", x - half, y - half, x + half, y + half)
        self.rect("met2", x - half - 0.04, y - half - 0.085, x + half + 0.04, y + half + 0.085)
        self.rect("met3", x - half - 0.065, y - half - 0.065, x + half + 0.065, y + half + 0.065)

    def poly_contact(self, x, y):
        """licon on a poly pad at (x, y), with npc and li; the pad is taller than wide."""
        half = CONTACT / 2
        self.rect("licon", x - half, y - half, x + half, y + half)
        self.rect("poly", x - half - POLY_CONTACT_ENCLOSE, y - half - POLY_CONTACT_ENCLOSE_END,
                  x + half + POLY_CONTACT_ENCLOSE, y + half + POLY_CONTACT_ENCLOSE_END)
        self.rect("npc", x - half - NPC_ENCLOSE, y - half - NPC_ENCLOSE, x + half + NPC_ENCLOSE, y + half + NPC_ENCLOSE)
        return self.rect("li", x - half, y - half - LI_ENCLOSE, x + half, y + half + LI_ENCLOSE)

    # devices

    def mos(self, kind, x, y, width, lengths, contacts=None):
        """A row of gates on one horizontal diffusion of the given width, left edge at x, bottom at y.

        lengths holds each gate's length; contacts[i] says whether the diffusion between gate i-1 and
        gate i (ends included) has a contact column. Returns the x centres of the diffusion regions
        (None where uncontacted) and the (x1, x2) of each gate, whose poly runs from y - POLY_ENDCAP to
        y + width + POLY_ENDCAP."""
        regions = len(lengths) + 1
        contacts = contacts or [True] * regions
        position = x
        centres, gates = [], []
        for index in range(regions):
            end = index in (0, regions - 1)
            if contacts[index]:
                span = SD_END if end else SD_SHARED
                centre = position + (span - GATE_TO_CONTACT - CONTACT / 2 if index == 0 else GATE_TO_CONTACT + CONTACT / 2)
                self.contact_column(centre, y + DIFF_ENCLOSE, y + width - DIFF_ENCLOSE)
                centres.append(centre)
            else:
                span = 0.25 if end else POLY_SPACE
                centres.append(None)
            position += span
            if index < len(lengths):
                gates.append((position, position + lengths[index]))
                self.rect("poly", position, y - POLY_ENDCAP, position + lengths[index], y + width + POLY_ENDCAP)
                position += lengths[index]
        self.rect("diff", x, y, position, y + width)
        implant = "nsdm" if kind == "n" else "psdm"
        self.rect(implant, x - IMPLANT_ENCLOSE, y - IMPLANT_ENCLOSE, position + IMPLANT_ENCLOSE, y + width + IMPLANT_ENCLOSE)
        return centres, gates

    def tap(self, kind, x1, y1, x2, y2):
        """Substrate (kind "p", to vss) or well (kind "n", to vdd) tap with a contact row along x; li on top."""
        self.rect("tap", x1, y1, x2, y2)
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect(implant, x1 - IMPLANT_ENCLOSE, y1 - IMPLANT_ENCLOSE, x2 + IMPLANT_ENCLOSE, y2 + IMPLANT_ENCLOSE)
        pitch = CONTACT + CONTACT_SPACE
        count = max(1, int((x2 - x1 - 2 * TAP_ENCLOSE - CONTACT) // pitch) + 1)
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        left = (x1 + x2 - span) / 2
        middle = (y1 + y2) / 2
        for index in range(count):
            cx = left + index * pitch
            self.rect("licon", cx, middle - CONTACT / 2, cx + CONTACT, middle + CONTACT / 2)
        return self.rect("li", left - LI_ENCLOSE, middle - CONTACT / 2, left + span + LI_ENCLOSE, middle + CONTACT / 2)


def write(layout, top, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell.cell_index())
    layout.write(str(path), options)
