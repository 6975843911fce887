"""Bad input: the script raises before writing anything."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
cell = r.new_slice(layout, "inv_1", sites=3)
width = r.cell_width(cell) / 0  # a student's mistake
layout.write("inv_1.gds")
