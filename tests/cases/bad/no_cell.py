"""Bad input: the script runs but never writes a GDS file."""
import klayout.db as kdb

import rules as r

layout = kdb.Layout()
r.new_slice(layout, "inv_1", sites=3)
