"""Bad input: the script writes its one cell under the wrong name."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
r.new_slice(layout, "my_inverter", sites=3)
layout.write("inv_1.gds")
