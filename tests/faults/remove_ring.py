"""Deliberate test bug: erases the innermost listed guard ring of one built cell from its GDS, so
that the ring check must fail on that cell. Run from the project's root with $PYTHON_EXE."""

import sys

import klayout.db as db

sys.path.insert(0, "checks")
from ring_check import LAYERS, read_rings

# the ring's own layers, and the licon and mcon cuts on it
ERASED = [LAYERS["tap"], LAYERS["li1"], LAYERS["met1"], (66, 44), (67, 44)]

cell = sys.argv[1]
rings = read_rings(f"build/netlist/{cell}.rings")
ring = min(rings, key=lambda ring: (ring.box[2] - ring.box[0]) * (ring.box[3] - ring.box[1]))

layout = db.Layout()
layout.read(f"build/gds/{cell}.gds")
layout.flatten(layout.top_cell().cell_index(), -1, True)
top = layout.top_cell()
annulus = db.Region(db.DBox(*ring.box).to_itype(layout.dbu))
annulus -= db.Region(db.DBox(*ring.inner()).to_itype(layout.dbu))
for layer, datatype in ERASED:
    index = layout.layer(layer, datatype)
    kept = db.Region(top.shapes(index)) - annulus
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
layout.write(f"build/gds/{cell}.gds")
