"""Bad input: the script never ends."""
import klayout.db as kdb

while True:
    kdb.Layout()
