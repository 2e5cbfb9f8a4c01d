"""Small pair, mirror and MiM array layouts for tests/centroid.test, written as GDS into the folder given.

The cells carry only what the centroid check reads: diffusion, poly, contacts and labelled
li for a pair or a mirror, and capm with via3 and labelled met4 for an array. Coordinates in
um, 1 nm dbu.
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


MIRROR_L = 0.5
MIRROR_LC = 0.25
ROW_PITCH = 3.0


def mirror_nets(unit):
    """Joint and drain nets of a unit: A, an output number, B (one output, no joint pin),
    or two sides joined by a slash for a joint of one side under the drain of another."""
    joint_side, _, drain_side = unit.partition("/")
    drain_side = drain_side or joint_side

    def net(side, kind):
        if side == "A":
            return "ja" if kind == "joint" else "in"
        if side == "B":
            return "" if kind == "joint" else "out"
        return ("j" if kind == "joint" else "out") + side

    return net(joint_side, "joint"), net(drain_side, "drain")


def mirror(cell, rows, dummies=(1, 1), joint=True, move=None, taller=None, pins=()):
    """Rows of mirror units, first row on top, each unit S M J C D C J M S.

    dummies gives the dummy gates at the left and right row ends, or one pair a row.
    joint False leaves every joint uncontacted, as a mirror without joint pins draws it.
    move maps (row, unit) to a shift in x of that unit's gates and inner diffusion, taken
    from the sources beside it. taller maps a side to extra height of all its gates.
    Each name in pins gets an li label away from every row."""
    move = move or {}
    taller = taller or {}
    for row, units in enumerate(rows):
        y = (len(rows) - 1 - row) * ROW_PITCH
        left, right = dummies[row] if isinstance(dummies[0], tuple) else dummies
        elements = [("region", "s", SD)]
        elements += [("gate", "d", MIRROR_L), ("region", "s", SD)] * left
        for index, unit in enumerate(units.split()):
            joint_net, drain = mirror_nets(unit)
            if not joint:
                joint_net = ""
            shift = move.get((row, index), 0.0)
            elements[-1] = elements[-1][:2] + (elements[-1][2] + shift,)
            side = unit.partition("/")[2] or unit
            elements += [("gate", side, MIRROR_L), ("region", joint_net, SD), ("gate", side, MIRROR_LC),
                         ("region", drain, SD), ("gate", side, MIRROR_LC), ("region", joint_net, SD),
                         ("gate", side, MIRROR_L), ("region", "s", SD - shift)]
        elements += [("gate", "d", MIRROR_L), ("region", "s", SD)] * right

        x = 0.0
        for kind, name, width in elements:
            if kind == "region" and name:
                contact(cell, name, x + width / 2, y + W / 2)
            elif kind == "gate":
                rect(cell, POLY, x, y - 0.13, x + width, y + W + 0.4)
                extra = taller.get(name, 0.0)
                if extra:
                    rect(cell, DIFF, x, y + W, x + width, y + W + extra)
            x += width
        rect(cell, DIFF, 0, y, x, y + W)
    for index, name in enumerate(pins):
        xc = 0.5 + index
        rect(cell, LI, xc - 0.1, -2.1, xc + 0.1, -1.9)
        label(cell, LI_LABEL, name, xc, -2.0)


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
# unit pitch of the mirror cases: four diffusions, two mirror and two cascode gates
MIRROR_UNIT = 4 * SD + 2 * MIRROR_L + 2 * MIRROR_LC
MIRROR_ROW = ["1 2 A 2 1"]
MIRROR_ROWS = ["1 2 1 2 1", "2 1 A 1 2", "1 2 1 2 1"]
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
    "mirror_clean": lambda cell: mirror(cell, MIRROR_ROW),
    "mirror_rows": lambda cell: mirror(cell, MIRROR_ROWS),
    "mirror_plain": lambda cell: mirror(cell, ["B B A B B"], joint=False),
    # side 1 has two units, so moving one moves its centroid by half the shift
    "mirror_x_past": lambda cell: mirror(cell, MIRROR_ROW, move={(0, 0): 0.022}),
    "mirror_x_inside": lambda cell: mirror(cell, MIRROR_ROW, move={(0, 0): 0.018}),
    "mirror_plain_x_past": lambda cell: mirror(cell, ["B B A B B"], joint=False, move={(0, 0): 0.044}),
    # taller gates: the side's centroid rises by half the extra height
    "mirror_y_past": lambda cell: mirror(cell, MIRROR_ROW, taller={"1": 0.022}),
    "mirror_y_inside": lambda cell: mirror(cell, MIRROR_ROW, taller={"1": 0.018}),
    # side 1 off by 8 nm and side 2 by 4 nm, then the other way round
    "mirror_worst_first": lambda cell: mirror(cell, MIRROR_ROW, move={(0, 0): 0.016, (0, 1): 0.008}),
    "mirror_worst_last": lambda cell: mirror(cell, MIRROR_ROW, move={(0, 0): 0.008, (0, 1): 0.016}),
    # the input unit swapped with an output 2 unit on its left, then on its right
    "mirror_swap_left": lambda cell: mirror(cell, ["1 A 2 2 1"]),
    "mirror_swap_right": lambda cell: mirror(cell, ["1 2 2 A 1"]),
    "mirror_no_left_dummy": lambda cell: mirror(cell, MIRROR_ROW, dummies=(0, 1)),
    "mirror_rows_dummy": lambda cell: mirror(cell, MIRROR_ROWS, dummies=[(1, 1), (1, 0), (1, 1)]),
    "mirror_two_asked": lambda cell: mirror(cell, MIRROR_ROW),
    "mirror_no_side": lambda cell: mirror(cell, ["1 1 A 1 1"], pins=("out2",)),
    "mirror_crossed": lambda cell: mirror(cell, ["A/1 2 A 2 1"]),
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
