"""Bad input: the script writes outside its folder."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
r.new_slice(layout, "inv_1", sites=3)
layout.write("../inv_1.gds")
