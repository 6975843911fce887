"""Bad input: the script imports what a lab script may not."""
import os

import klayout.db as kdb

import rules as r

layout = kdb.Layout()
r.new_slice(layout, "inv_1", sites=3)
layout.write(os.path.join(".", "inv_1.gds"))
