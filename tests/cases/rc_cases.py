"""Writes the cases of tests/rc_elements.test into the folder given: netlists, and an rc
folder (flat.gds and flat.res.ext) whose resistors lie on known layers."""

import os
import sys

import klayout.db as db

out = sys.argv[1]
os.makedirs(out, exist_ok=True)


def write(name, text):
    with open(os.path.join(out, name), "w") as stream:
        stream.write(text)


# net big holds three resistors and net small two; both files list them in opposite orders
big = ["R1 big__label1xn1 big__label1xn2 10", "R2 big__label1xn2 big__label1xt3 1e6",
       "R3 big__label1xn2 big__label1xn4 999999"]
small = ["R4 small__label2xn1 small__label2xt2 5", "R5 small__label2xt2 small__label2xn3 5"]
devices = ["X0 big__label1xt3 small__label2xt2 big small sky130_fd_pr__nfet_01v8 w=1 l=0.15",
           "C0 big__label1xn1 small 1f"]
write("order_a.spice", "\n".join([".subckt cell big small"] + big + small + devices + [".ends"]) + "\n")
write("order_b.spice", "\n".join([".subckt cell big small"] + small[::-1] + big[::-1] + devices + [".ends"]) + "\n")
write("suffixes.spice", ".subckt cell a\nR1 a__label1xn1 a__label1xn2 1meg\nR2 a__label1xn2 a__label1xn3 999.999k\n"
      "Rsubstrate untied_substrate 0 1m\n.ends\n")
write("short_line.spice", ".subckt cell a\nR1 a__label1xn1 a__label1xn2\n.ends\n")
write("bad_value.spice", ".subckt cell a\nR1 a__label1xn1 a__label1xn2 ten\n.ends\n")
write("unknown.spice", ".subckt cell a\nQ1 a b c npn\n.ends\n")
write("empty.spice", "* nothing\n.subckt cell a\n.ends\n")

# a tap strip from (0, 0) to (10, 0.4) um and a met2 strip from (0, 2) to (10, 2.4) um
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("flat")
cell.shapes(layout.layer(65, 44)).insert(db.Box(0, 0, 10000, 400))
cell.shapes(layout.layer(69, 20)).insert(db.Box(0, 2000, 10000, 2400))
rc = os.path.join(out, "rc")
os.makedirs(rc, exist_ok=True)
layout.write(os.path.join(rc, "flat.gds"))

# Magic's units of 0.005 um: x = 400 is 2 um
nodes = {"label1x.n0": (200, 40), "label1x.n1": (600, 40), "label1x.n2": (1000, 40),
         "label1x.n3": (200, 440), "label1x.n4": (1000, 440), "label2x.n0": (1400, 40)}
lines = ["scale 1000 1 500000"]
lines += ['rnode "%s" 0 1.0 %d %d 0' % (name, x, y) for name, (x, y) in nodes.items()]
lines += ['resist "label1x.n0" "label1x.n1" 500.0', 'resist "label1x.n1" "label1x.n2" 500.0',
          'resist "label1x.n1" "label1x.n1" 185.0', 'resist "label1x.n3" "label1x.n4" 0.5',
          'resist "label2x.n0" "label2x.n0" 185.0']
res_ext = "\n".join(lines) + "\n"
write(os.path.join("rc", "flat.res.ext"), res_ext)
write("rc.spice", ".subckt cell big small\nR1 big__label1xn1 big__label1xt2 1\nR2 big__label1xn3 big__label1xt2 1\n"
      "R3 small__label2xn0 small__label2xt1 1\n.ends\n")

# broken rc folders: a node outside the cell, a garbled rnode line, no res.ext
for name, text in [("rc_outside", res_ext.replace("1000 440", "9000 440")),
                   ("rc_garbled", res_ext.replace('rnode "label1x.n2" 0 1.0 1000 40 0', 'rnode "label1x.n2" 0 1.0 1000'))]:
    os.makedirs(os.path.join(out, name), exist_ok=True)
    layout.write(os.path.join(out, name, "flat.gds"))
    write(os.path.join(name, "flat.res.ext"), text)
os.makedirs(os.path.join(out, "rc_missing"), exist_ok=True)
layout.write(os.path.join(out, "rc_missing", "flat.gds"))
