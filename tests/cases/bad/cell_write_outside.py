"""Bad input: the script writes its cell outside its folder through Cell.write."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
cell = r.new_slice(layout, "inv_1", sites=3)
cell.write("../inv_1.gds")
