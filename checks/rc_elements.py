"""Where the elements of an extracted netlist come from: resistors by net, and by layer.

The first argument is the netlist that signoff extracts (build/extracted/CELL.spice), whose
nodes are named NET__LABELxSUFFIX. With a second argument, signoff's rc folder of the same
cell (flat.res.ext and flat.gds from Magic's extresist), the resistors of the largest nets
before signoff reduces them are sorted by the layers at their middle."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdsread

TOOL = "rc_elements"

# a resistor is put on the first of these found at its middle
CLASSES = [
    ("tap", "tap ties"),
    ("diff", "device diffusion"),
    ("poly", "poly"),
    ("li", "li"),
    ("met1", "met1"),
    ("met2", "met2"),
    ("met3", "met3"),
    ("met4", "met4"),
    ("nwell", "n-well"),
]


# SPICE scale suffixes, longest first
SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)]


class CannotRun(Exception):
    pass


def spice_value(text):
    """A SPICE number such as 1.5, 2e3, 1m or 4.7meg; ValueError otherwise."""
    lower = text.lower()
    for suffix, scale in SUFFIXES:
        if lower.endswith(suffix) and lower != suffix:
            return float(lower[:-len(suffix)]) * scale
    return float(lower)


def net_of(node):
    return node.split("__", 1)[0]


def read_netlist(path):
    """Counts of each element kind and the resistors as (a, b, ohms)."""
    if not os.path.exists(path):
        raise CannotRun("%s: no such file" % path)
    kinds = {"R": 0, "C": 0, "X": 0}
    resistors = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields or fields[0][0] in "*.+":
                continue
            kind = fields[0][0].upper()
            if kind not in kinds:
                raise CannotRun("%s:%d: unknown element '%s'" % (path, number, fields[0]))
            kinds[kind] += 1
            if kind == "R":
                try:
                    if len(fields) != 4:
                        raise ValueError
                    ohms = spice_value(fields[3])
                except ValueError:
                    raise CannotRun("%s:%d: unparsed resistor line" % (path, number))
                resistors.append((fields[1], fields[2], ohms))
    if not any(kinds.values()):
        raise CannotRun("%s: holds no element" % path)
    return kinds, resistors


def net_table(resistors):
    """Per net: resistors, nodes, the node of greatest degree and resistors of 1 Mohm or more."""
    nets = {}
    for a, b, ohms in resistors:
        net = net_of(a)
        entry = nets.setdefault(net, {"count": 0, "degree": {}, "large": 0})
        entry["count"] += 1
        if ohms >= 1e6:
            entry["large"] += 1
        for node in (a, b):
            entry["degree"][node] = entry["degree"].get(node, 0) + 1
    table = []
    for net, entry in nets.items():
        node, degree = max(entry["degree"].items(), key=lambda item: (item[1], item[0]))
        table.append((entry["count"], net, len(entry["degree"]), degree, node, entry["large"]))
    table.sort(key=lambda row: (-row[0], row[1]))
    return table


def labels(path):
    """Magic's label of each net, from the node names of the signoff netlist."""
    found = {}
    with open(path) as stream:
        for net, label in re.findall(r"\b([A-Za-z0-9_]+?)__(label\d+x)", stream.read()):
            found[label] = net
    return {net: label for label, net in found.items()}


def read_raw(folder):
    """Node positions in um and resistors of Magic's flat.res.ext."""
    path = os.path.join(folder, "flat.res.ext")
    if not os.path.exists(path):
        raise CannotRun("%s: no such file" % path)
    unit = None
    nodes = {}
    resistors = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if fields[0] == "scale":
                    unit = float(fields[3]) * 1e-8
                elif fields[0] == "rnode":
                    nodes[fields[1].strip('"')] = (float(fields[4]), float(fields[5]))
                elif fields[0] == "resist":
                    resistors.append((fields[1].strip('"'), fields[2].strip('"'), float(fields[3])))
            except (IndexError, ValueError):
                raise CannotRun("%s:%d: unparsed %s line" % (path, number, fields[0]))
    if unit is None:
        raise CannotRun("%s: no scale line" % path)
    nodes = {name: (x * unit, y * unit) for name, (x, y) in nodes.items()}
    return nodes, resistors


def classify(folder, label, db):
    """Resistors of one net in the raw network: (class, contact or segment) -> count."""
    nodes, resistors = read_raw(folder)
    layout, top = gdsread.load(os.path.join(folder, "flat.gds"), db)
    layers = gdsread.layer_map("sky130")
    box = top.dbbox()
    ours = [r for r in resistors if r[0].split(".")[0] == label]
    if not ours:
        raise CannotRun("%s: no resistor of %s" % (folder, label))

    points = []
    for a, b, _ in ours:
        if a not in nodes or b not in nodes:
            raise CannotRun("%s: resistor between %s and %s names an unknown node" % (folder, a, b))
        (xa, ya), (xb, yb) = nodes[a], nodes[b]
        x, y = (xa + xb) / 2.0, (ya + yb) / 2.0
        if not (box.left <= x <= box.right and box.bottom <= y <= box.top):
            raise CannotRun("%s: the resistor from %s to %s has its middle at (%.3f, %.3f) um, outside the cell"
                            % (folder, a, b, x, y))
        points.append((x, y, (xa, ya) == (xb, yb)))

    # which layers cover each middle, by tiny boxes kept apart from each other
    dbu = layout.dbu
    marks = db.Region()
    marks.merged_semantics = False
    for x, y, _ in points:
        cx, cy = int(round(x / dbu)), int(round(y / dbu))
        marks.insert(db.Box(cx - 1, cy - 1, cx + 1, cy + 1))
    covered = {}
    for name, _ in CLASSES:
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*layers[name])))
        covered[name] = {(mark.bbox().center().x, mark.bbox().center().y) for mark in marks.interacting(shapes).each()}

    counts = {}
    for x, y, contact in points:
        key = (int(round(x / dbu)), int(round(y / dbu)))
        kind = next((title for name, title in CLASSES if key in covered[name]), "no layer")
        slot = (kind, "contact" if contact else "segment")
        counts[slot] = counts.get(slot, 0) + 1
    return len(ours), counts


def main(argv):
    if len(argv) not in (2, 3):
        sys.stderr.write("usage: rc_elements.py NETLIST [RC_FOLDER]\n")
        return 2
    try:
        kinds, resistors = read_netlist(argv[1])
        table = net_table(resistors)
        total = sum(kinds.values())
        print("%s: %d elements: %d resistors, %d capacitors, %d devices" % (TOOL, total, kinds["R"], kinds["C"], kinds["X"]))
        for count, net, nodes, degree, node, large in table:
            print("%s: net %s: %d resistors on %d nodes, greatest degree %d (%s), %d of 1 Mohm or more"
                  % (TOOL, net, count, nodes, degree, node, large))
        if len(argv) == 3:
            db = gdsread.klayout_db(TOOL)
            if db is None:
                return 2
            names = labels(argv[1])
            for _, net, _, _, _, _ in table[:3]:
                if net not in names:
                    raise CannotRun("no Magic label of net %s in %s" % (net, argv[1]))
                count, counts = classify(argv[2], names[net], db)
                parts = ["%s %d (%d contacts)" % (kind, counts.get((kind, "segment"), 0) + counts.get((kind, "contact"), 0),
                                                 counts.get((kind, "contact"), 0))
                         for kind in [title for _, title in CLASSES] + ["no layer"]
                         if counts.get((kind, "segment")) or counts.get((kind, "contact"))]
                print("%s: before reduction, net %s: %d resistors: %s" % (TOOL, net, count, ", ".join(parts)))
    except (CannotRun, gdsread.CannotRun) as error:
        sys.stderr.write("%s: %s\n" % (TOOL, error))
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
