"""Bit cell height, width and area from SKY130 logic rules.

The thesis "SRAM unit cell optimisation with 250 nm CMOS technology and 2 Kb
SRAM design" (section 1.4, equations 1.12 to 1.14) gives the cell of its first
layout type as H = max(0.48, W4) + max(0.4, W3) + 4.48 and
K = max(1.44, 2 W6) + 2.76 um.  The same layout is rebuilt here from the kit's
logic rules, so the equations keep their form and their constants become sums
of named rules.

Layout: the wordline poly runs along the cell width and the two access devices
sit side by side under it, with their widths along the wordline.  Each
inverter's gate poly runs up the cell, across its pull-down and then its load
diffusion, so those two widths stack in the height.  Bitline and supply
contacts are shared with the mirrored neighbours.
"""

# rule values in um, typed in from the kit's Magic tech file (sky130A.tech) and
# KLayout deck (sky130A_mr.drc); keys are the kit's rule names
RULES = {
    "licon.1": 0.17,      # contact width
    "licon.5a": 0.04,     # diffusion enclosure of contact
    "licon.5c": 0.06,     # diffusion enclosure of contact, one direction
    "licon.11": 0.055,    # diffusion contact to gate
    "licon.14": 0.19,     # poly contact to diffusion
    "poly.2": 0.21,       # poly spacing
    "poly.8": 0.13,       # poly extension past the gate
    "difftap.3": 0.27,    # diffusion spacing
    "difftap.8": 0.18,    # nwell enclosure of p diffusion
    "difftap.9": 0.34,    # n diffusion to nwell
    "m1.1": 0.14,         # metal1 width
    "m1.2": 0.14,         # metal1 spacing
}

# bitline, bitline bar, vdd and vss cross the cell in metal1
METAL1_TRACKS = 4


def contact_diffusion(rules=RULES):
    """Narrowest diffusion that takes a contact."""
    return rules["licon.1"] + 2 * rules["licon.5a"]


def height(w_pd, w_pu, l_pg, rules=RULES):
    """Cell height in um (thesis equation 1.12)."""
    narrow = contact_diffusion(rules)

    # half the shared bitline contact, the wordline and the gap to the inverter gates
    bottom = rules["licon.1"] / 2 + rules["licon.11"] + l_pg + rules["poly.2"] + rules["poly.8"]

    # between the n and p diffusions: the nwell edge, or the cross-coupling poly contact
    middle = max(rules["difftap.9"] + rules["difftap.8"], rules["licon.1"] + 2 * rules["licon.14"])

    # gate end cap and half a poly space to the mirrored cell above
    top = rules["poly.8"] + rules["poly.2"] / 2

    return max(narrow, w_pu) + max(narrow, w_pd) + bottom + middle + top


def width(w_pg, l_inverter, rules=RULES):
    """Cell width in um (thesis equation 1.13)."""
    # node, supply and node contacts with the two inverter gates between them
    contacts = (3 * rules["licon.1"] + 4 * rules["licon.11"] + 2 * l_inverter
                + 2 * rules["licon.5c"])
    metal = METAL1_TRACKS * (rules["m1.1"] + rules["m1.2"]) - rules["difftap.3"]

    # half a diffusion space to each neighbour
    return max(contacts, 2 * w_pg, metal) + rules["difftap.3"]


def area(w_pd, w_pu, w_pg, l_pd=0.15, l_pu=0.15, l_pg=0.15, rules=RULES):
    """Cell area in um2 (thesis equation 1.14)."""
    return height(w_pd, w_pu, l_pg, rules) * width(w_pg, max(l_pd, l_pu), rules)


def rule_effects(w_pd, w_pu, w_pg, l_pd=0.15, l_pu=0.15, l_pg=0.15, shrink=0.1, rules=RULES):
    """Area saved by shrinking each rule alone by the given share, largest first."""
    base = area(w_pd, w_pu, w_pg, l_pd, l_pu, l_pg, rules)
    effects = {}
    for name in rules:
        smaller = dict(rules)
        smaller[name] = rules[name] * (1 - shrink)
        effects[name] = base - area(w_pd, w_pu, w_pg, l_pd, l_pu, l_pg, smaller)
    return sorted(effects.items(), key=lambda item: -item[1])


def dominant_rule(w_pd, w_pu, w_pg, l_pd=0.15, l_pu=0.15, l_pg=0.15, rules=RULES):
    """The rule whose shrink saves the most area."""
    return rule_effects(w_pd, w_pu, w_pg, l_pd, l_pu, l_pg, rules=rules)[0][0]
