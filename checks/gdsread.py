"""GDS loading and layer maps shared by the own layout checks."""

import os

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
