"""Bad input: the script writes a cell far larger than any lab cell."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
cell = r.new_slice(layout, "inv_1", sites=3)
r.box(cell, r.MET2, 0, 0, r.MAX_CELL_AREA, r.SLICE_HEIGHT)
layout.write("inv_1.gds")
