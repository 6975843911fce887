# Lab 1: the elementary branches - inv_1, inv_4, nand2, nor3

In branch-based logic (BBL) every gate is built from *branches*: series stacks of NMOS between the
output and vss, and of PMOS between vdd and the output, that touch each other only at the output.
NAND and NOR are the elementary cases: one branch on one side, one branch per input on the other.

## You get
- the schematic `cells/<cell>/<cell>.cdl` (hand-written; your layout must match it in LVS: same
  devices, same W and L, same pin names),
- the Verilog model `cells/<cell>/<cell>.v` (your extracted layout must behave like it),
- the rules table `obranch/rules.py`: every layer and dimension, each named after its kit rule,
  plus the slice-template helpers (`new_slice`, `fet_row`, `gate`, `diff_contacts`,
  `poly_contact`, `npc_strip`, `mcon`, `pin`, `box`).

| cell | function | NMOS | PMOS | W (n / p, um) |
|---|---|---|---|---|
| inv_1 | Y = !A | 1 branch of 1 | 1 branch of 1 | 0.63 / 1.05 |
| inv_4 | Y = !A | 4 branches of 1 | 4 branches of 1 | 0.63 / 1.05 each |
| nand2 | Y = !(A & B) | 1 branch of 2 (A at vss, B at Y) | 2 branches of 1 | 0.63 / 1.05 |
| nor3 | Y = !(A \| B \| C) | 3 branches of 1 | 1 branch of 3 (A at vdd, C at Y) | 0.63 / 1.05 |

## You write
One Python script that imports only `klayout.db` and `rules` (and `math` if you like), draws one
cell named as in the table, and saves it with `layout.write("<cell>.gds")`.  Every number you draw
must come from the table: a float literal in your script fails the `literals` check.

The slice template: 3.40 um tall, a whole number of 0.46 um sites wide; vss and vdd rails on met1
(0.48 um) along the bottom and top edges (`rules.new_slice` draws them with the taps, the n-well
and the boundary); pins on li1 with a label (`rules.pin`); gates on odd and diffusion contacts on
even multiples of `rules.COLUMN`.

## Grading
`obranch grade 1 your_script.py` (course staff: `obranch grade 1 folder/` for a whole class)
writes `report.md` (one row per check, with the reason for every failure and a location for every
DRC error), `report.json`, `junit.xml` and `layout.png`.  The checks: the script contract,
no literal dimensions, the slice template, Magic and KLayout DRC with your cell between tap cells
and in a 3 x 3 array (rows flipped so rails are shared, middle column mirrored), LVS against the
schematic, the device rules, the extracted simulation at tt (25 C, 1.8 V) and ss (100 C, 1.6 V)
against the Verilog model, and the branch structure (no inner node shared between branches).
Area, mean delay and mean energy per input change are reported as ratios to the reference cell.
