"""Bad input: the script writes the right cell with nothing in it."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
layout.dbu = r.DBU
layout.create_cell("inv_1")
layout.write("inv_1.gds")
