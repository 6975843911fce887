"""tap_3: three sites of slice template and nothing else: contacted n-well and substrate taps on the
rails.  Used as the end cell around cells under test and as a well tie in blocks."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
r.new_slice(layout, "tap_3", sites=3)
layout.write("tap_3.gds")
