"""Small pair and MiM array layouts for tests/centroid.test, written as GDS into the folder given.

The cells carry only what the centroid check reads: diffusion, poly, contacts and labelled
li for a pair, and capm with via3 and labelled met4 for an array. Coordinates in um, 1 nm dbu.
"""

import os
import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
VIA3 = (70, 44)
CAPM = (89, 44)

W = 0.5
L = 0.15
SD = 0.36
UNIT = 2.0
GAP = 2.0


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, layer, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def contact(cell, net, xc, yc):
    rect(cell, LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    rect(cell, LI, xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
    label(cell, LI_LABEL, net, xc, yc)


def pair(cell, roles, shift=None, taller=0.0, names=("da", "db", "ga", "gb")):
    """A row of gates with roles A, B or d (dummy), in units of two that share a drain.

    shift maps a gate index to extra space left of it, which moves it and the gates after it.
    taller widens the diffusion of every B gate upwards."""
    drain_a, drain_b, gate_a, gate_b = names
    shift = shift or {}
    x = 0.0
    edges = []
    for index, role in enumerate(roles):
        x += SD + shift.get(index, 0.0)
        edges.append((x, role))
        x += L
    length = x + SD
    rect(cell, DIFF, 0, 0, length, W)

    # diffusion nets: a drain between the two gates of a unit, the source elsewhere
    left = 0.0
    active = 0
    for index, (x1, role) in enumerate(edges):
        if role == "d":
            net = "s"
        else:
            net = "s" if active % 2 == 0 else (drain_a if role == "A" else drain_b)
            active += 1
        contact(cell, net, (left + x1) / 2, W / 2)
        left = x1 + L
    contact(cell, "s", (left + length) / 2, W / 2)

    for x1, role in edges:
        rect(cell, POLY, x1, -0.13, x1 + L, W + 0.4)
        net = {"A": gate_a, "B": gate_b, "d": "s"}[role]
        contact(cell, net, x1 + L / 2, W + 0.25)
        if role == "B" and taller:
            rect(cell, DIFF, x1, W, x1 + L, W + taller)


def array(cell, core, ring=True, move=None, skip=None, pins=()):
    """A grid of MiM units: core rows of capacitor names, top row first, in a ring of dummies.

    move maps (row, column) of the whole grid to an (dx, dy) offset; skip is a position left out.
    Each extra name in pins gets a NAME_top label away from every unit."""
    move = move or {}
    rows = len(core) + 2
    columns = len(core[0]) + 2
    for row in range(rows):
        for column in range(columns):
            if (row, column) == skip:
                continue
            outer = row in (0, rows - 1) or column in (0, columns - 1)
            name = "dummy" if outer else core[rows - 2 - row][column - 1] + "_top"
            dx, dy = move.get((row, column), (0.0, 0.0))
            x = column * (UNIT + GAP) + dx
            y = row * (UNIT + GAP) + dy
            rect(cell, CAPM, x, y, x + UNIT, y + UNIT)
            rect(cell, VIA3, x + 0.4, y + 0.4, x + UNIT - 0.4, y + UNIT - 0.4)
            rect(cell, MET4, x + 0.1, y + 0.1, x + UNIT - 0.1, y + UNIT - 0.1)
            label(cell, MET4_LABEL, name, x + UNIT / 2, y + UNIT / 2)
    for index, name in enumerate(pins):
        y = -3.0 - index
        rect(cell, MET4, 0, y, 1, y + 0.5)
        label(cell, MET4_LABEL, name + "_top", 0.5, y + 0.25)


# top and bottom plate nets of each divider capacitor
PLATES = {"pu": ("p_mid", "p_in"), "pl": ("p_mid", "p_gnd"), "nu": ("n_mid", "n_in"), "nl": ("n_mid", "n_gnd")}


def dividers(cell, core, move=None, plates=None):
    """A grid of MiM units with labelled met3 bottom plates, for the divider cases.

    core, move as for array; plates maps (row, column) to other (top, bottom) nets."""
    move = move or {}
    plates = plates or {}
    rows = len(core) + 2
    columns = len(core[0]) + 2
    for row in range(rows):
        for column in range(columns):
            outer = row in (0, rows - 1) or column in (0, columns - 1)
            top, bottom = ("dummy", "dummy") if outer else PLATES[core[rows - 2 - row][column - 1]]
            top, bottom = plates.get((row, column), (top, bottom))
            dx, dy = move.get((row, column), (0.0, 0.0))
            x = column * (UNIT + GAP) + dx
            y = row * (UNIT + GAP) + dy
            rect(cell, MET3, x - 0.2, y - 0.2, x + UNIT + 0.2, y + UNIT + 0.2)
            label(cell, MET3_LABEL, bottom, x - 0.1, y + UNIT / 2)
            rect(cell, CAPM, x, y, x + UNIT, y + UNIT)
            rect(cell, VIA3, x + 0.4, y + 0.4, x + UNIT - 0.4, y + UNIT - 0.4)
            rect(cell, MET4, x + 0.1, y + 0.1, x + UNIT - 0.1, y + UNIT - 0.1)
            label(cell, MET4_LABEL, top, x + UNIT / 2, y + UNIT / 2)


ABBA = ["d", "A", "A", "B", "B", "B", "B", "A", "A", "d"]
CORE = [["c1", "c2"], ["c2", "c1"]]
CORE3 = [["c1", "c2", "c3"], ["c3", "c2", "c1"]]
# two dividers of one upper over two lower units, p on the left
DIVIDED = [["pl", "nl"], ["pu", "nu"], ["pl", "nl"]]
# over three lower units: the upper and the lower unit below it are equally near the
# divider's centroid, then the same with the upper below
DIVIDED_HIGH = [["pl", "nl"], ["pu", "nu"], ["pl", "nl"], ["pl", "nl"]]
DIVIDED_LOW = [["pl", "nl"], ["pl", "nl"], ["pu", "nu"], ["pl", "nl"]]

CASES = {
    "pair_clean": lambda cell: pair(cell, ABBA),
    "pair_two_dummies": lambda cell: pair(cell, ["d"] + ABBA + ["d"]),
    # the last A unit moved right: A's centroid moves by half the shift
    "pair_two_asked": lambda cell: pair(cell, ABBA),
    "pair_no_dummies": lambda cell: pair(cell, ABBA),
    "ring_only": lambda cell: pair(cell, ABBA),
    "stranger": lambda cell: pair(cell, ABBA),
    "pair_x_past": lambda cell: pair(cell, ABBA, shift={7: 0.022}),
    "pair_x_inside": lambda cell: pair(cell, ABBA, shift={7: 0.018}),
    "pair_x_past_swapped": lambda cell: pair(cell, ABBA, shift={7: 0.022}, names=("db", "da", "gb", "ga")),
    # B gates wider at the top: B's centroid rises by half the extra width
    "pair_y_past": lambda cell: pair(cell, ABBA, taller=0.022),
    "pair_y_inside": lambda cell: pair(cell, ABBA, taller=0.018),
    "pair_one_side": lambda cell: pair(cell, ["d", "A", "A", "A", "A", "d"]),
    "pair_no_left_dummy": lambda cell: pair(cell, ABBA[1:]),
    "pair_crossed_gate": lambda cell: pair(cell, ABBA, names=("da", "db", "gb", "gb")),
    "array_clean": lambda cell: array(cell, CORE),
    # one c1 unit moved: c1 has two units, so its centroid moves by half the offset
    "array_x_past": lambda cell: array(cell, CORE, move={(2, 1): (0.022, 0.0)}),
    "array_x_inside": lambda cell: array(cell, CORE, move={(2, 1): (0.018, 0.0)}),
    "array_x_past_swapped": lambda cell: array(cell, [["c2", "c1"], ["c1", "c2"]], move={(2, 1): (0.022, 0.0)}),
    "array_y_past": lambda cell: array(cell, CORE, move={(2, 1): (0.0, 0.022)}),
    "array_y_inside": lambda cell: array(cell, CORE, move={(2, 1): (0.0, 0.018)}),
    "array_ring_gap": lambda cell: array(cell, CORE, skip=(0, 2)),
    "array_one_cap": lambda cell: array(cell, [["c1", "c1"], ["c1", "c1"]], pins=("c2",)),
    # three capacitors: c1 off by 20 nm and c3 by 10 nm, then the other way round
    "array_worst_first": lambda cell: array(cell, CORE3, move={(2, 1): (0.040, 0.0), (2, 3): (0.020, 0.0)}),
    "array_worst_last": lambda cell: array(cell, CORE3, move={(2, 1): (0.020, 0.0), (2, 3): (0.040, 0.0)}),
    "divider_clean": lambda cell: dividers(cell, DIVIDED),
    # nu, a single unit, moved off the mirror image of pu
    "divider_x_past": lambda cell: dividers(cell, DIVIDED, move={(2, 2): (0.011, 0.0)}),
    "divider_x_inside": lambda cell: dividers(cell, DIVIDED, move={(2, 2): (0.009, 0.0)}),
    "divider_y_past": lambda cell: dividers(cell, DIVIDED, move={(2, 2): (0.0, 0.011)}),
    "divider_y_inside": lambda cell: dividers(cell, DIVIDED, move={(2, 2): (0.0, 0.009)}),
    # one nl unit of two moved 40 nm (20 nm on the group) with nu 10 nm, then the other way round
    "divider_worst_first": lambda cell: dividers(cell, DIVIDED, move={(3, 2): (0.040, 0.0), (2, 2): (0.010, 0.0)}),
    "divider_worst_last": lambda cell: dividers(cell, DIVIDED, move={(3, 2): (0.020, 0.0), (2, 2): (0.020, 0.0)}),
    # nu drawn where an nl unit belongs and that unit in its place
    "divider_not_mirror": lambda cell: dividers(cell, [["pl", "nu"], ["pu", "nl"], ["pl", "nl"]]),
    # both uppers moved d away from their divider's centroid: 2 d / 3 more than the least
    "divider_upper_past": lambda cell: dividers(cell, DIVIDED_HIGH, move={(3, 1): (0.0, 0.016), (3, 2): (0.0, 0.016)}),
    "divider_upper_inside": lambda cell: dividers(cell, DIVIDED_HIGH, move={(3, 1): (0.0, 0.014), (3, 2): (0.0, 0.014)}),
    "divider_upper_past_low": lambda cell: dividers(cell, DIVIDED_LOW, move={(2, 1): (0.0, -0.016), (2, 2): (0.0, -0.016)}),
    "divider_two_uppers": lambda cell: dividers(cell, [["pu", "nu"], ["pu", "nu"], ["pl", "nl"]]),
    "divider_bad_plate": lambda cell: dividers(cell, DIVIDED, plates={(1, 1): ("p_mid", "x")}),
    "divider_no_mid": lambda cell: dividers(cell, DIVIDED),
    "divider_no_map": lambda cell: dividers(cell, DIVIDED),
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout.create_cell(name))
        layout.write(os.path.join(folder, name + ".gds"))

    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("pair_clean", "array_clean"):
        CASES[name](layout.create_cell(name))
    layout.write(os.path.join(folder, "two_tops.gds"))

    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + b"\x17" * 40)


if __name__ == "__main__":
    main(sys.argv[1])
