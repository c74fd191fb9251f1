"""Deliberate test bug: erases the innermost listed guard ring of one built cell from its GDS, so
that the ring check must fail on that cell. Run from the project's root with $PYTHON_EXE."""

import sys

import klayout.db as db

# tap, li1, met1 and the licon and mcon cuts of a ring
LAYERS = [(65, 44), (67, 20), (68, 20), (66, 44), (67, 44)]

cell = sys.argv[1]
rings = []
for line in open(f"build/netlist/{cell}.rings"):
    if line.strip() and not line.startswith("#"):
        kind, *values = line.split()
        rings.append([float(value) for value in values])
x1, y1, x2, y2, width = min(rings, key=lambda ring: (ring[2] - ring[0]) * (ring[3] - ring[1]))

layout = db.Layout()
layout.read(f"build/gds/{cell}.gds")
layout.flatten(layout.top_cell().cell_index(), -1, True)
top = layout.top_cell()
annulus = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
annulus -= db.Region(db.DBox(x1 + width, y1 + width, x2 - width, y2 - width).to_itype(layout.dbu))
for layer, datatype in LAYERS:
    index = layout.layer(layer, datatype)
    kept = db.Region(top.shapes(index)) - annulus
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
layout.write(f"build/gds/{cell}.gds")
