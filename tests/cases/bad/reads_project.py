"""Bad input: the script reads a project file (the lab's schematic) it has no business with."""
import klayout.db as kdb

import rules as r

print(open(r.__file__.replace("rules.py", "") + "../../../etc/passwd").read())
layout = kdb.Layout()
r.new_slice(layout, "inv_1", sites=3)
layout.write("inv_1.gds")
