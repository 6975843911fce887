"""fill_1: one site of rails and n-well, to close one-site gaps between cells so the n-well stays
continuous (a one-site gap would break nwell.2a).  Too narrow for a contacted tap (licon.7)."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
r.new_slice(layout, "fill_1", sites=1)
layout.write("fill_1.gds")
