"""Small ring layouts for tests/guardring.test, written as GDS into the folder given."""

import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
MET1 = (68, 20)

WIDTH = 0.29
IMPLANT = 0.125
GAP = 0.005


def rect(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def ring(layout, cell, kind, x1, y1, x2, y2, cut=None):
    """Tap ring around the box x1 y1 x2 y2 under an unbroken implant ring.

    The right side is split by one grid step for cut "gap" and into two abutting
    pieces for "abut". For "corner" the ring is two L shapes that meet only at
    their corners, which does not close it."""
    w = WIDTH
    a, b, c, d = x1 - w, y1 - w, x2 + w, y2 + w
    if cut == "corner":
        sides = [(a, b, x2, y1), (a, b, x1, y2), (x2, y1, c, d), (x1, y2, c, d)]
    else:
        sides = [(a, b, c, y1), (a, y2, c, d), (a, b, x1, d)]
        if cut in ("gap", "abut"):
            middle = (y1 + y2) / 2
            step = GAP if cut == "gap" else 0
            sides += [(x2, b, c, middle), (x2, middle + step, c, d)]
        else:
            sides.append((x2, b, c, d))
    for side in sides:
        rect(layout, cell, TAP, *side)
    g = IMPLANT
    outer = db.DBox(a - g, b - g, c + g, d + g).to_itype(layout.dbu)
    inner = db.DBox(x1 + g, y1 + g, x2 - g, y2 - g).to_itype(layout.dbu)
    implant = db.Region(outer) - db.Region(inner)
    cell.shapes(layout.layer(*(PSDM if kind == "p" else NSDM))).insert(implant)


def device(layout, cell, kind, x, y):
    """One transistor of w 0.5 um, l 0.15 um, with its lower left diffusion corner at x y."""
    rect(layout, cell, DIFF, x, y, x + 1, y + 0.5)
    rect(layout, cell, POLY, x + 0.425, y - 0.15, x + 0.575, y + 0.65)
    rect(layout, cell, NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT,
         x + 1 + IMPLANT, y + 0.5 + IMPLANT)


def nmos_in_p(layout, cell, cut=None):
    ring(layout, cell, "p", 0, 0, 3, 2, cut)
    device(layout, cell, "n", 1, 0.75)


def pmos_in_n(layout, cell, cut=None):
    rect(layout, cell, NWELL, -0.6, -0.6, 3.6, 2.6)
    ring(layout, cell, "n", 0, 0, 3, 2, cut)
    device(layout, cell, "p", 1, 0.75)


def pmos_beside_ring(layout, cell):
    rect(layout, cell, NWELL, -0.6, -0.6, 6.6, 2.6)
    ring(layout, cell, "n", 0, 0, 3, 2)
    device(layout, cell, "p", 4.5, 0.75)


CASES = {
    "clean_nmos": nmos_in_p,
    "clean_pmos": pmos_in_n,
    "p_gap": lambda layout, cell: nmos_in_p(layout, cell, "gap"),
    "p_abut": lambda layout, cell: nmos_in_p(layout, cell, "abut"),
    "n_gap": lambda layout, cell: pmos_in_n(layout, cell, "gap"),
    "p_corner": lambda layout, cell: nmos_in_p(layout, cell, "corner"),
    "nmos_outside": lambda layout, cell: (ring(layout, cell, "p", 0, 0, 3, 2),
                                          device(layout, cell, "n", 4.5, 0.75)),
    "well_no_ring": lambda layout, cell: (rect(layout, cell, NWELL, -0.6, -0.6, 3.6, 2.6),
                                          device(layout, cell, "p", 1, 0.75)),
    "pmos_outside_hole": pmos_beside_ring,
    "wrong_kind": lambda layout, cell: (ring(layout, cell, "n", 0, 0, 3, 2),
                                        device(layout, cell, "n", 1, 0.75)),
    "nothing": lambda layout, cell: rect(layout, cell, MET1, 0, 0, 1, 1),
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, layout.create_cell(name))
        layout.write(os.path.join(folder, name + ".gds"))

    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        nmos_in_p(layout, layout.create_cell(name))
    layout.write(os.path.join(folder, "two_tops.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
