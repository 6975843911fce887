"""Bad input: the script writes two top cells."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
r.new_slice(layout, "inv_1", sites=3)
r.new_slice(layout, "spare", sites=2)
layout.write("inv_1.gds")
