"""GDS loading and layer maps shared by the own layout checks."""

import os
import sys

# (layer, datatype) of each drawing layer; label layers hold the port texts
LAYERS = {
    "sky130": {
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
        "via": (68, 44),
        "met2": (69, 20),
        "met2_label": (69, 5),
        "via2": (69, 44),
        "met3": (70, 20),
        "met3_label": (70, 5),
        "via3": (70, 44),
        "met4": (71, 20),
        "met4_label": (71, 5),
        "capm": (89, 44),
        "nsdm": (93, 44),
        "psdm": (94, 20),
    },
}

# the HEADER record that opens every GDS stream
GDS_HEADER = b"\x00\x06\x00\x02"


class CannotRun(Exception):
    """The check can't run on this file or with these settings."""


def layer_map(kit):
    """Returns the layer map of a kit, or raises CannotRun."""
    if kit not in LAYERS:
        raise CannotRun("no layer map for kit '%s' (known: %s)" % (kit, ", ".join(sorted(LAYERS))))
    return LAYERS[kit]


def load(path, db):
    """Reads a GDS file and returns (layout, top cell), or raises CannotRun."""
    if not os.path.exists(path):
        raise CannotRun("no such file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CannotRun("can't be read: %s" % error.strerror)
    if head != GDS_HEADER:
        raise CannotRun("not a GDS stream file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun("can't be read: %s" % str(error).splitlines()[0])
    tops = layout.top_cells()
    if not tops:
        raise CannotRun("holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CannotRun("%d top cells (%s), not one" % (len(tops), names))
    return layout, tops[0]


def klayout_db(tool):
    """KLayout's db module, or None after saying why it can't be loaded."""
    try:
        import klayout.db as db
    except ImportError as error:
        sys.stderr.write("%s: can't load KLayout's Python module: %s\n" % (tool, error))
        return None
    return db


def check_each(tool, paths, judge, db):
    """Runs judge(layout, top) -> (faults, summary) on every file and prints a line each.

    Returns 0 when every cell passes, 1 when one fails and 2 when one can't be checked."""
    status = 0
    for path in paths:
        try:
            layout, top = load(path, db)
            faults, summary = judge(layout, top)
        except CannotRun as error:
            sys.stderr.write("%s: %s: %s\n" % (tool, path, error))
            status = 2
            continue
        except Exception as error:
            sys.stderr.write("%s: %s: the check stopped: %s: %s\n" % (tool, path, type(error).__name__, error))
            status = 2
            continue
        if faults:
            print("%s: %s: FAIL: %s" % (tool, top.name, "; ".join(faults)))
            status = max(status, 1)
        else:
            print("%s: %s: pass (%s)" % (tool, top.name, summary))
    sys.stdout.flush()
    return status
