"""Guard-ring check: every NMOS gate in a closed p+ ring, every n-well with a closed n+ ring.

Usage: $PYTHON_EXE checks/guardring.py a.gds [b.gds ...]; exit 0 pass, 1 fail, 2 can't run.
"""

import sys

from gdsread import check_each, klayout_db, layer_map

SKY130 = layer_map("sky130")
NWELL = SKY130["nwell"]
DIFF = SKY130["diff"]
TAP = SKY130["tap"]
POLY = SKY130["poly"]
NSDM = SKY130["nsdm"]
PSDM = SKY130["psdm"]


def closed_holes(rings, db):
    """Returns the holes of every polygon in a merged region, as a region."""
    holes = db.Region()
    for polygon in rings.each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def judge(layout, top, db):
    """Returns (faults, counts) for one flattened top cell."""
    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    def um(box):
        return box.to_dtype(layout.dbu)

    def where(shape_region):
        # the lowest, then leftmost, shape first, so the output is stable
        boxes = sorted((polygon.bbox() for polygon in shape_region.each()),
                       key=lambda box: (box.bottom, box.left))
        centre = um(boxes[0]).center()
        return "(%.3f, %.3f) um" % (centre.x, centre.y)

    def merged(r):
        return r.merged(True, 0)

    nwell = merged(region(NWELL))
    tap = region(TAP)
    gates = merged(region(POLY) & region(DIFF))
    nmos = merged(gates - nwell)
    pmos = merged(gates & nwell)

    p_rings = merged((tap & region(PSDM)) - nwell)
    n_taps = merged(tap & region(NSDM))
    p_holes = closed_holes(p_rings, db)

    faults = []
    loose = nmos.not_inside(p_holes)
    if not loose.is_empty():
        text = "%d nmos gates in no closed p+ ring, first at %s" % (loose.count(), where(loose))
        if not loose.inside(closed_holes(n_taps - nwell, db)).is_empty():
            text += "; an n+ ring around an nmos gate is the wrong kind"
        faults.append(text)

    wells_ringed = 0
    pmos_ringed = 0
    for well_polygon in nwell.each():
        well = db.Region(well_polygon)
        rings = merged(n_taps & well)
        holes = closed_holes(rings, db)
        box = um(well_polygon.bbox())
        if holes.is_empty():
            state = "no n+ tap" if rings.is_empty() else "n+ tap that forms no closed loop"
            faults.append("n-well at (%.3f, %.3f; %.3f, %.3f) um holds %s"
                          % (box.left, box.bottom, box.right, box.top, state))
        else:
            wells_ringed += 1
        well_pmos = pmos & well
        loose = well_pmos.not_inside(holes)
        if not loose.is_empty():
            faults.append("%d pmos gates in no closed n+ ring of their well, first at %s"
                          % (loose.count(), where(loose)))
        pmos_ringed += well_pmos.count() - loose.count()

    counts = (nmos.count() - nmos.not_inside(p_holes).count(), wells_ringed, pmos_ringed)
    if gates.is_empty() and nwell.is_empty() and p_holes.is_empty():
        faults.append("nothing to check: no device, no n-well and no closed p+ ring")
    return faults, counts


def main(paths):
    db = klayout_db("guardring")
    if db is None:
        return 2
    if not paths:
        sys.stderr.write("guardring: no GDS given\n")
        return 2

    def summary(layout, top):
        faults, counts = judge(layout, top, db)
        return faults, ("%d nmos gates in p+ rings, %d n-wells with n+ rings, %d pmos gates in n+ rings" % counts)

    return check_each("guardring", paths, summary, db)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
