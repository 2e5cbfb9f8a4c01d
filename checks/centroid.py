"""Common-centroid and dummy check of the drawn diffpair, mirror and caparray cells.

Usage: $PYTHON_EXE checks/centroid.py [--kit sky130] [--sizes FILE] a.gds [b.gds ...]
Exit 0 pass, 1 a cell fails, 2 the check can't run.
"""

import os
import re
import subprocess
import sys

from gdsread import CannotRun, check_each, klayout_db, layer_map

# Centroids of the two sides of a pair, of each mirror side against the input side, or
# of every capacitor of an array, may differ by at most this much in x and in y, and so
# may mirror partners from mirror images and a divider's upper unit from its best place.
# The generators put every edge on the 5 nm grid, so a cell drawn as its order asks reads
# 0 up to rounding, which stays under one grid step. The least break of the order, one
# unit of a side swapped with its neighbour, moves the two centroids 0.43 um apart on
# diffpair_ota (0.51 and 0.68 um on the other pairs) and an output of mirror_load by
# 0.28 um (9.44 um units, 34 a side), and one MiM unit moved by one position moves its
# capacitor by 0.37 um or more (a lower group of caparray_bank_a, in y). 10 nm, two grid
# steps, sits a factor of 28 or more below all of them.
TOLERANCE_NM = 10.0

SIZES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "primitives", "sizes.tcl")

# tclsh reading stdin goes on after an error, so the table is read inside a catch.
# A caparray's map gives the capacitor facing each unit across the middle.
READ_SIZES = r"""
namespace eval prim {}
if {[catch {
    source $env(CENTROID_SIZES)
    dict for {cell entry} $prim::sizes {
        lassign $entry generator params
        set dummies -
        if {[dict exists $params dummies]} {set dummies [dict get $params dummies]}
        puts [list size $cell $generator $dummies]
        if {$generator ne "caparray"} continue
        if {[dict exists $params map]} {
            puts [list map $cell]
            foreach line [dict get $params map] {
                set last [expr {[llength $line] - 1}]
                for {set c 0} {$c <= $last} {incr c} {
                    puts [list partner $cell [lindex $line $c] [lindex $line [expr {$last - $c}]]]
                }
            }
        }
        if {[dict exists $params dividers]} {
            foreach {divider parts} [dict get $params dividers] {
                puts [list divider $cell $divider [dict get $parts upper] [dict get $parts lower]]
            }
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
exit 0
"""

# drain pin of each side of a pair
SIDES = (("A", "da", "ga"), ("B", "db", "gb"))

# words of each line that the table reader prints
TABLE_LINES = {"size": 4, "map": 2, "partner": 4, "divider": 5}


def read_sizes(path):
    """Returns {cell: entry} from the size table, or raises CannotRun.

    An entry holds the generator, the dummies (or None), the names facing each capacitor
    across the middle (None without a map) and the dividers as (divider, upper, lower)."""
    if not os.path.exists(path):
        raise CannotRun("size table %s: no such file" % path)
    try:
        run = subprocess.run(["tclsh"], input=READ_SIZES, capture_output=True, text=True,
                             env=dict(os.environ, CENTROID_SIZES=path), timeout=60)
    except (OSError, subprocess.SubprocessError) as error:
        raise CannotRun("size table %s: tclsh did not run: %s" % (path, error))
    if run.returncode != 0:
        reason = (run.stderr.strip().splitlines() or ["tclsh exited with %d" % run.returncode])[0]
        raise CannotRun("size table %s can't be read: %s" % (path, reason))
    sizes = {}
    for line in run.stdout.splitlines():
        words = line.split()
        kind = words[0] if words else ""
        if TABLE_LINES.get(kind) != len(words):
            raise CannotRun("size table %s: can't read the line '%s'" % (path, line))
        if kind == "size":
            if not (words[3].isdigit() or words[3] == "-"):
                raise CannotRun("size table %s: can't read the line '%s'" % (path, line))
            sizes[words[1]] = {"generator": words[2], "dummies": None if words[3] == "-" else int(words[3]),
                               "partners": None, "dividers": []}
            continue
        entry = sizes.get(words[1])
        if entry is None:
            raise CannotRun("size table %s: can't read the line '%s'" % (path, line))
        if kind == "map":
            entry["partners"] = {}
        elif kind == "partner":
            entry["partners"].setdefault(words[2], set()).add(words[3])
        else:
            entry["dividers"].append(tuple(words[2:]))
    if not sizes:
        raise CannotRun("size table %s names no cell" % path)
    return sizes


def area_centroid(polygons):
    """Area and area-weighted centre (x, y) of a list of db.Polygon, in dbu."""
    total = 0.0
    sum_x = 0.0
    sum_y = 0.0
    for polygon in polygons:
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        for points in contours:
            # shoelace, with holes running the other way round
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                total += cross
                sum_x += (first.x + second.x) * cross
                sum_y += (first.y + second.y) * cross
    area = total / 2.0
    if area == 0:
        return 0.0, (0.0, 0.0)
    return abs(area), (sum_x / (6.0 * area), sum_y / (6.0 * area))


def inside_point(polygon, db):
    """A point inside a polygon, for probing its net."""
    for part in polygon.decompose_convex():
        points = list(part.each_point())
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        return db.Point(int(round(x)), int(round(y)))
    raise CannotRun("an empty polygon has no inside")


class Cell:
    """Flat drawn layers of one cell, with its nets extracted from the labels."""

    def __init__(self, layout, top, layers, db):
        self.layout = layout
        self.top = top
        self.db = db
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.drawn = {}
        self.flat = {}
        for name in layers:
            index = layout.find_layer(*layers[name])
            if name.endswith("_label"):
                if index is None:
                    self.drawn[name] = self.l2n.make_text_layer(name)
                else:
                    self.drawn[name] = self.l2n.make_text_layer(index, name)
                continue
            if index is None:
                self.drawn[name] = self.l2n.make_polygon_layer(name)
                self.flat[name] = db.Region()
            else:
                self.drawn[name] = self.l2n.make_polygon_layer(index, name)
                self.flat[name] = db.Region(top.begin_shapes_rec(index))

        d = self.drawn
        # source and drain diffusion is cut by the gates; a via3 on capm reaches the top plate
        self.sd = d["diff"] - d["poly"]
        self.l2n.register(self.sd, "sd")
        via3_top = d["via3"] & d["capm"]
        via3_other = d["via3"] - d["capm"]
        self.l2n.register(via3_top, "via3_top")
        self.l2n.register(via3_other, "via3_other")

        stack = [(self.sd, d["licon"]), (d["tap"], d["licon"]), (d["poly"], d["licon"]),
                 (d["licon"], d["li"]), (d["li"], d["mcon"]), (d["mcon"], d["met1"]),
                 (d["met1"], d["via"]), (d["via"], d["met2"]), (d["met2"], d["via2"]),
                 (d["via2"], d["met3"]), (d["met3"], via3_other), (via3_other, d["met4"]),
                 (d["capm"], via3_top), (via3_top, d["met4"])]
        for conductor in (self.sd, d["tap"], d["poly"], d["licon"], d["li"], d["mcon"], d["met1"],
                          d["via"], d["met2"], d["via2"], d["met3"], via3_other, d["met4"],
                          d["capm"], via3_top):
            self.l2n.connect(conductor)
        for lower, upper in stack:
            self.l2n.connect(lower, upper)
        for metal in ("li", "met1", "met2", "met3", "met4"):
            self.l2n.connect(d[metal], d[metal + "_label"])
        self.l2n.extract_netlist()
        self.sd_flat = self.flat["diff"] - self.flat["poly"]

    def net_at(self, layer, point):
        """Name of the net of a layer at a point (dbu), "" for an unnamed net, None for none."""
        net = self.l2n.probe_net(layer, point)
        if net is None:
            return None
        return net.name or ""

    def labels(self):
        names = set()
        for name, region in self.drawn.items():
            if name.endswith("_label"):
                for text in region.each():
                    names.add(text.string)
        return names

    def um(self, value):
        return value * self.dbu


def row_dummies(cell, roles, active, dummies, faults):
    """Dummy gates at both ends of every row that holds an active gate, counted from the
    ends to the first gate that is no dummy. roles lists (kind, gate); returns the ends."""
    db = cell.db
    ends = []
    for row in cell.flat["diff"].merged().each():
        box = row.bbox()
        along = 0 if box.width() >= box.height() else 1
        members = [(kind, gate) for kind, gate in roles
                   if not db.Region(gate).inside(db.Region(row)).is_empty()]
        members.sort(key=lambda item: (item[1].bbox().center().x, item[1].bbox().center().y)[along])
        kinds = [kind for kind, _ in members]
        if not any(kind in active for kind in kinds):
            continue
        first = next(index for index, kind in enumerate(kinds) if kind != "dummy")
        last = next(index for index, kind in enumerate(reversed(kinds)) if kind != "dummy")
        ends.append((first, last))
        if first < dummies or last < dummies:
            where = "(%.3f, %.3f) um" % (cell.um(box.left), cell.um(box.bottom))
            faults.append("row at %s has %d and %d dummy gates at its ends, %d asked"
                          % (where, first, last, dummies))
    return ends


def judge_pair(cell, dummies):
    """Returns (faults, summary) for a diffpair cell."""
    db = cell.db
    faults = []
    gates = (cell.flat["poly"] & cell.flat["diff"]).merged()
    if gates.is_empty():
        return ["no gate: no poly crosses diffusion"], ""

    role = {}
    for gate in gates.each():
        centre = inside_point(gate, db)
        drains = set()
        for piece in cell.sd_flat.interacting(db.Region(gate)).each():
            drains.add(cell.net_at(cell.sd, inside_point(piece, db)))
        gate_net = cell.net_at(cell.drawn["poly"], centre)
        sides = [side for side, drain, _ in SIDES if drain in drains]
        where = "(%.3f, %.3f) um" % (cell.um(centre.x), cell.um(centre.y))
        if len(sides) > 1:
            faults.append("gate at %s lies between both drains" % where)
            continue
        if sides:
            side = sides[0]
            wanted = dict((s, g) for s, _, g in SIDES)[side]
            if gate_net != wanted:
                faults.append("side %s gate at %s is on net %s, not %s" % (side, where, gate_net or "unnamed", wanted))
            role[gate.bbox()] = (side, gate)
        elif gate_net in ("ga", "gb"):
            faults.append("gate at %s is on %s but reaches neither drain" % (where, gate_net))
            role[gate.bbox()] = ("?", gate)
        else:
            role[gate.bbox()] = ("dummy", gate)

    # centroid of each side's gate area
    centres = {}
    counts = {}
    for side, drain, _ in SIDES:
        polygons = [gate for kind, gate in role.values() if kind == side]
        counts[side] = len(polygons)
        if not polygons:
            faults.append("side %s (drain %s) has no gate" % (side, drain))
            continue
        centres[side] = area_centroid(polygons)[1]
    offsets = None
    if len(centres) == 2:
        offsets = [abs(cell.um(centres["A"][axis] - centres["B"][axis])) * 1000 for axis in (0, 1)]
        for axis, offset in zip("xy", offsets):
            if offset > TOLERANCE_NM:
                faults.append("side centroids %.1f nm apart in %s (tolerance %.0f nm)" % (offset, axis, TOLERANCE_NM))

    ends = row_dummies(cell, list(role.values()), ("A", "B"), dummies, faults)
    if not ends:
        faults.append("no row holds a gate of either side")

    summary = "A %d gates, B %d gates" % (counts["A"], counts["B"])
    if offsets is not None:
        summary += ", centroids %.1f nm apart in x and %.1f nm in y (tolerance %.0f nm)" % (
            offsets[0], offsets[1], TOLERANCE_NM)
    if ends:
        summary += "; dummy gates at the row ends: %s (%d asked)" % (
            ", ".join("%d and %d" % end for end in ends), dummies)
    return faults, summary


# mirror nets: the input side A has drain in and joint ja, output K has outK and jK,
# and a mirror with one output and no joint pin names its output out (side B)
def mirror_side(net):
    """(side, "drain" or "joint") of a mirror net, or None."""
    if net in ("in", "ja"):
        return ("A", "drain" if net == "in" else "joint")
    if net == "out":
        return ("B", "drain")
    match = re.fullmatch(r"(out|j)([1-9][0-9]*)", net or "")
    if match:
        return (match.group(2), "drain" if match.group(1) == "out" else "joint")
    return None


def side_key(side):
    return (side != "A", side != "B", int(side) if side.isdigit() else 0)


def judge_mirror(cell, dummies):
    """Returns (faults, summary) for a mirror cell.

    A gate between s and a joint (or, without the cascode, a drain) is a mirror gate, and
    one between a joint and a drain a cascode gate of that side. An uncontacted joint has
    no net of its own, so its mirror gate takes the side of the cascode across it."""
    db = cell.db
    faults = []
    gates = (cell.flat["poly"] & cell.flat["diff"]).merged()
    if gates.is_empty():
        return ["no gate: no poly crosses diffusion"], ""

    roles = []
    pending = []
    joints = {}
    for gate in gates.each():
        centre = inside_point(gate, db)
        where = "(%.3f, %.3f) um" % (cell.um(centre.x), cell.um(centre.y))
        pieces = []
        for piece in cell.sd_flat.interacting(db.Region(gate)).each():
            pieces.append((cell.net_at(cell.sd, inside_point(piece, db)), piece))
        nets = sorted(net or "" for net, _ in pieces)
        unnamed = [piece.bbox() for net, piece in pieces if not net]
        places = [mirror_side(net) for net in nets]
        if len(pieces) != 2:
            faults.append("gate at %s touches %d diffusion pieces, not 2" % (where, len(pieces)))
            roles.append(("?", gate))
        elif nets == ["s", "s"]:
            roles.append(("dummy", gate))
        elif nets[0] == "" and nets[1] == "s":
            pending.append((gate, unnamed[0], where))
            roles.append(("?", gate))
        elif "s" in nets and places[nets.index("s") ^ 1]:
            # the joint, or without the cascode the drain
            roles.append((("m", places[nets.index("s") ^ 1][0]), gate))
        elif nets[0] == "" and places[1] and places[1][1] == "drain":
            joints[unnamed[0]] = places[1][0]
            roles.append((("c", places[1][0]), gate))
        elif places[0] and places[1] and places[0][0] == places[1][0] and places[0][1] != places[1][1]:
            roles.append((("c", places[0][0]), gate))
        else:
            faults.append("gate at %s lies between %s and %s"
                          % (where, nets[0] or "an unnamed piece", nets[1] or "an unnamed piece"))
            roles.append(("?", gate))

    # mirror gates behind an uncontacted joint
    for gate, joint, where in pending:
        index = next(index for index, (kind, shape) in enumerate(roles) if shape is gate)
        if joint in joints:
            roles[index] = (("m", joints[joint]), gate)
        else:
            faults.append("mirror gate at %s reaches no drain through its joint" % where)
            roles[index] = ("?", gate)

    # every drain pin names a side, and every side needs gates
    sides = sorted(set(mirror_side(label)[0] for label in cell.labels()
                       if mirror_side(label) and mirror_side(label)[1] == "drain"), key=side_key)
    if "A" not in sides:
        faults.append("no input pin in")
    found = {}
    for kind, gate in roles:
        if isinstance(kind, tuple):
            found.setdefault(kind, []).append(gate)
    for group, side in sorted(found):
        if side not in sides:
            faults.append("%d gates of side %s, which has no drain pin" % (len(found[(group, side)]), side))
    groups = ["m"] + (["c"] if any(group == "c" for group, _ in found) else [])
    counts = {}
    for side in sides:
        for group in groups:
            counts[(group, side)] = len(found.get((group, side), []))
        if not counts[("m", side)]:
            faults.append("side %s has no gate" % side)

    # each side's mirror and cascode gates against the input side's, in x and y
    names = {"m": "mirror", "c": "cascode"}
    worst = [(0.0, None), (0.0, None)]
    for group in groups:
        if ("A" not in sides) or not found.get((group, "A")):
            continue
        reference = area_centroid(found[(group, "A")])[1]
        for side in sides:
            if side == "A" or not found.get((group, side)):
                continue
            centre = area_centroid(found[(group, side)])[1]
            for axis in (0, 1):
                offset = abs(cell.um(centre[axis] - reference[axis])) * 1000
                if worst[axis][1] is None or offset > worst[axis][0]:
                    worst[axis] = (offset, "side %s %s gates" % (side, names[group]))
                if offset > TOLERANCE_NM:
                    faults.append("side %s %s gates %.1f nm off side A's in %s (tolerance %.0f nm)"
                                  % (side, names[group], offset, "xy"[axis], TOLERANCE_NM))

    ends = row_dummies(cell, roles, list(found), dummies, faults)
    if not ends:
        faults.append("no row holds a gate of a side")

    summary = "mirror gates %s" % ", ".join("%s %d" % (side, counts[("m", side)]) for side in sides)
    if "c" in groups:
        summary += ", cascode gates %s" % ", ".join("%s %d" % (side, counts[("c", side)]) for side in sides)
    if worst[0][1] is not None:
        summary += "; worst centroid offsets from side A %.1f nm in x (%s) and %.1f nm in y (%s) (tolerance %.0f nm)" % (
            worst[0][0], worst[0][1], worst[1][0], worst[1][1], TOLERANCE_NM)
    if ends:
        summary += "; dummy gates at the row ends: %s (%d asked)" % (
            ", ".join("%d and %d" % end for end in ends), dummies)
    return faults, summary


def clusters(values, gap):
    """Index of the cluster of each value, clusters split where sorted values jump by more than gap."""
    order = sorted(set(values))
    index = {}
    current = 0
    for position, value in enumerate(order):
        if position and value - order[position - 1] > gap:
            current += 1
        index[value] = current
    return [index[value] for value in values], current + 1


def judge_partners(cell, centres, partners, middle):
    """Faults and summary text for capacitors of unequal unit count: the centroids of
    mirror partners must be mirror images about x = middle (dbu)."""
    if partners is None:
        raise CannotRun("%s holds capacitors of unequal unit count, and the size table gives no map "
                        "to pair them across the middle" % cell.top.name)
    faults = []
    pairs = set()
    for name in sorted(centres):
        facing = partners.get(name, set())
        if len(facing) != 1:
            raise CannotRun("the size table's map of %s pairs %s with %s across the middle"
                            % (cell.top.name, name, " and ".join(sorted(facing)) or "nothing"))
        other = next(iter(facing))
        if other not in centres:
            faults.append("capacitor %s has no mirror partner: %s has no MiM unit" % (name, other))
            continue
        pairs.add(tuple(sorted((name, other))))

    # worst pair in each axis; pairs are sorted, so a tie goes to the first
    worst = [(0.0, None), (0.0, None)]
    for first, second in sorted(pairs):
        a = centres[first][1]
        b = centres[second][1]
        offsets = (abs(cell.um(a[0] + b[0] - 2 * middle)) * 1000, abs(cell.um(a[1] - b[1])) * 1000)
        for axis in (0, 1):
            if offsets[axis] > worst[axis][0] or worst[axis][1] is None:
                worst[axis] = (offsets[axis], (first, second))
    for axis, (offset, pair) in zip("xy", worst):
        if pair is not None and offset > TOLERANCE_NM:
            faults.append("centroids of %s and %s are no mirror images: %.1f nm off in %s (tolerance %.0f nm)"
                          % (pair[0], pair[1], offset, axis, TOLERANCE_NM))
    summary = ""
    if worst[0][1] is not None:
        summary = ", mirror partners off by at most %.1f nm in x (%s, %s) and %.1f nm in y (%s, %s) (tolerance %.0f nm)" % (
            worst[0][0], worst[0][1][0], worst[0][1][1], worst[1][0], worst[1][1][0], worst[1][1][1], TOLERANCE_NM)
    return faults, summary


def offset_from(unit, others):
    """Distance in dbu from a unit's centroid to the centroid of the other units."""
    mine = area_centroid([unit])[1]
    theirs = area_centroid(others)[1]
    return ((mine[0] - theirs[0]) ** 2 + (mine[1] - theirs[1]) ** 2) ** 0.5, mine, theirs


def judge_divider(cell, divider, upper, lower, polygons):
    """Faults and summary text for one divider. The upper unit's offset from the centroid
    of its lower units is judged against the least that the divider's units allow: the
    offset when the best placed of them, the one nearest the rest, is the upper."""
    if len(polygons[upper]) != 1:
        return ["divider %s: %s has %d MiM units, not one" % (divider, upper, len(polygons[upper]))], ""
    units = polygons[upper] + polygons[lower]
    distance, mine, theirs = offset_from(units[0], units[1:])
    least = min(offset_from(unit, units[:index] + units[index + 1:])[0] for index, unit in enumerate(units))
    distance_nm = cell.um(distance) * 1000
    least_nm = cell.um(least) * 1000
    faults = []
    if distance_nm - least_nm > TOLERANCE_NM:
        faults.append("divider %s: %s sits %.1f nm from the centroid of %s, %.1f nm more than the least "
                      "its units allow (%.1f nm, tolerance %.0f nm)"
                      % (divider, upper, distance_nm, lower, distance_nm - least_nm, least_nm, TOLERANCE_NM))
    summary = "; divider %s: %s %.1f nm in x and %.1f nm in y from the centroid of %d %s units, %.1f nm apart, least %.1f nm" % (
        divider, upper, abs(cell.um(mine[0] - theirs[0])) * 1000, abs(cell.um(mine[1] - theirs[1])) * 1000,
        len(polygons[lower]), lower, distance_nm, least_nm)
    return faults, summary


def judge_array(cell, entry):
    """Returns (faults, summary) for a caparray cell with its size table entry."""
    db = cell.db
    faults = []
    dividers = dict((divider, (upper, lower)) for divider, upper, lower in entry["dividers"])
    units = []
    for polygon in cell.flat["capm"].merged().each():
        point = inside_point(polygon, db)
        net = cell.net_at(cell.drawn["capm"], point)
        box = polygon.bbox()
        where = "(%.3f, %.3f) um" % (cell.um(box.center().x), cell.um(box.center().y))
        if net == "dummy":
            name = "dummy"
        elif net and net.endswith("_top"):
            name = net[:-len("_top")]
        elif net and net.endswith("_mid") and net[:-len("_mid")] in dividers:
            # a divider's units share the top plate; the bottom plate tells upper from lower
            divider = net[:-len("_mid")]
            plate = cell.net_at(cell.drawn["met3"], point)
            roles = {divider + "_in": dividers[divider][0], divider + "_gnd": dividers[divider][1]}
            if plate in roles:
                name = roles[plate]
            else:
                faults.append("MiM unit at %s of divider %s has its bottom plate on %s, neither %s_in nor %s_gnd"
                              % (where, divider, "net " + plate if plate else "no named net", divider, divider))
                name = "?"
        else:
            faults.append("MiM unit at %s has its top plate on %s, no capacitor's top pin or divider's mid pin"
                          % (where, "net " + net if net else "no named net"))
            name = "?"
        units.append((name, polygon))
    if not units:
        return ["no MiM unit"], ""

    # every capacitor named by a top pin, and both of each divider, must hold MiM area
    labels = cell.labels()
    names = [label[:-len("_top")] for label in labels if label.endswith("_top")]
    for divider, (upper, lower) in sorted(dividers.items()):
        if divider + "_mid" in labels:
            names += [upper, lower]
        else:
            faults.append("divider %s has no pin %s_mid" % (divider, divider))
    names = sorted(set(names))
    centres = {}
    polygons = {}
    for name in names:
        polygons[name] = [polygon for unit, polygon in units if unit == name]
        if not polygons[name]:
            faults.append("capacitor %s has no MiM unit" % name)
            continue
        centres[name] = (len(polygons[name]), area_centroid(polygons[name])[1])
    if len(names) < 2:
        faults.append("%d capacitors found, an array matches two or more" % len(names))
    found = sorted(centres)

    # equal unit counts: one common centroid, judged on the worst pair in each axis;
    # names are sorted, so a tie goes to the first pair
    worst = [(0.0, None), (0.0, None)]
    balanced = len(set(count for count, _ in centres.values())) <= 1
    if balanced:
        for first_index, first in enumerate(found):
            for second in found[first_index + 1:]:
                for axis in (0, 1):
                    offset = abs(cell.um(centres[first][1][axis] - centres[second][1][axis])) * 1000
                    if offset > worst[axis][0] or worst[axis][1] is None:
                        worst[axis] = (offset, (first, second))
        for axis, (offset, pair) in zip("xy", worst):
            if pair is not None and offset > TOLERANCE_NM:
                faults.append("centroids of %s and %s %.1f nm apart in %s (tolerance %.0f nm)"
                              % (pair[0], pair[1], offset, axis, TOLERANCE_NM))
        mirror = ""
    else:
        # unequal counts: mirror partners, and the upper unit of each divider near its lower ones
        middle = (min(polygon.bbox().left for _, polygon in units) + max(polygon.bbox().right for _, polygon in units)) / 2.0
        more, mirror = judge_partners(cell, centres, entry["partners"], middle)
        faults += more
        for divider, upper, lower in entry["dividers"]:
            if upper in centres and lower in centres:
                more, text = judge_divider(cell, divider, upper, lower, polygons)
                faults += more
                mirror += text

    # the units must fill a grid whose outer ring is all dummies
    least = min(min(polygon.bbox().width(), polygon.bbox().height()) for _, polygon in units)
    columns, column_count = clusters([polygon.bbox().center().x for _, polygon in units], least / 2)
    rows, row_count = clusters([polygon.bbox().center().y for _, polygon in units], least / 2)
    grid = {}
    for (name, _), column, row in zip(units, columns, rows):
        grid.setdefault((row, column), []).append(name)
    ring = 0
    for row in range(row_count):
        for column in range(column_count):
            outer = row in (0, row_count - 1) or column in (0, column_count - 1)
            here = grid.get((row, column), [])
            place = "row %d column %d of the %d x %d grid" % (row, column, row_count, column_count)
            if not here:
                faults.append("no MiM unit at %s" % place)
            elif len(here) > 1:
                faults.append("%d MiM units at %s" % (len(here), place))
            elif outer and here[0] != "dummy":
                faults.append("ring unit at %s belongs to %s, not to the dummies" % (place, here[0]))
            elif outer:
                ring += 1
    if row_count < 3 or column_count < 3:
        faults.append("a %d x %d grid leaves no core inside a dummy ring" % (row_count, column_count))

    summary = "%d capacitors of %s units" % (len(centres), "/".join(str(centres[name][0]) for name in found))
    if worst[0][1] is not None:
        summary += ", worst centroid offsets %.1f nm in x (%s, %s) and %.1f nm in y (%s, %s) (tolerance %.0f nm)" % (
            worst[0][0], worst[0][1][0], worst[0][1][1], worst[1][0], worst[1][1][0], worst[1][1][1], TOLERANCE_NM)
    summary += mirror
    summary += "; %d dummy units ring a %d x %d core" % (ring, row_count - 2, column_count - 2)
    return faults, summary


def main(argv):
    kit = "sky130"
    sizes_path = SIZES
    paths = []
    arguments = list(argv)
    while arguments:
        argument = arguments.pop(0)
        if argument in ("--kit", "--sizes"):
            if not arguments:
                sys.stderr.write("centroid: %s needs a value\n" % argument)
                return 2
            value = arguments.pop(0)
            if argument == "--kit":
                kit = value
            else:
                sizes_path = value
        elif argument.startswith("-"):
            sys.stderr.write("centroid: unknown option %s\n" % argument)
            return 2
        else:
            paths.append(argument)

    db = klayout_db("centroid")
    if db is None:
        return 2
    if not paths:
        sys.stderr.write("centroid: no GDS given\n")
        return 2
    try:
        layers = layer_map(kit)
        sizes = read_sizes(sizes_path)
    except CannotRun as error:
        sys.stderr.write("centroid: %s\n" % error)
        return 2

    def judge(layout, top):
        if top.name not in sizes:
            raise CannotRun("cell %s is not in the size table" % top.name)
        entry = sizes[top.name]
        generator = entry["generator"]
        if generator == "diffpair":
            if entry["dummies"] is None:
                raise CannotRun("the size table gives no dummies for %s" % top.name)
            return judge_pair(Cell(layout, top, layers, db), entry["dummies"])
        if generator == "caparray":
            return judge_array(Cell(layout, top, layers, db), entry)
        if generator == "mirror":
            # the generator draws one dummy gate at each end unless told otherwise
            dummies = entry["dummies"]
            return judge_mirror(Cell(layout, top, layers, db), 1 if dummies is None else dummies)
        raise CannotRun("cell %s is a %s; the check knows diffpair, mirror and caparray cells" % (top.name, generator))

    return check_each("centroid", paths, judge, db)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
