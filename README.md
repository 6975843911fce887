# obranch

Graded full-custom layout labs on SKY130, in the branch-based logic (BBL) style: NMOS and PMOS
stacks ("branches") joined only at the output.  Course staff hand students a hand-written CDL
netlist, a Verilog model and the project's rules table; a student writes one Python script that
imports `klayout.db` and the table and writes one cell; obranch checks it.

```sh
make          # set up (pip, pinned in pyproject.toml), build + verify every reference cell, regenerate its views
make test     # run the tests (what .ci/run calls)
make corners  # also Liberty at ff 1.95 V, tt -40 C and tt 125 C (into build/views/, not committed)
make block    # place, route and check obranch_block, a block using every cell (build/block/report.md)
```

`make` prints one line per cell and writes `build/verify.md`; all generated files go to `build/`.

## What is checked, for every cell
| check | tool | passes when |
|---|---|---|
| script | sandboxed Python | the script writes exactly one cell with the lab's name |
| literals | AST scan | no float literal: every dimension comes from the rules table |
| template | klayout.db | boundary 3.40 um tall on the site grid, rails, contacted taps (contacts on the site grid), li1 pins, met2 on its tracks, nothing nearer a side than half its spacing rule |
| pin_access | klayout.db | every pin offers a router an mcon + met1 pad on a met1 track, clear of the cell's own met1 |
| kit_xor | KLayout XOR | diff, poly, li1 and met1 differ from every sky130_fd_sc_hd cell of the same width |
| magic_drc | Magic 8.3 `drc(full)` | 0 errors on the cell between `tap_3` cells and in a 3 x 3 array (rows flipped, middle column mirrored) |
| klayout_drc | kit deck `sky130A_mr.drc`, feol + beol + offgrid | 0 errors, same layout |
| lvs | Magic extraction + netgen | unique match with the hand-written CDL, pins equal |
| devices | extracted netlist | only `nfet_01v8`/`pfet_01v8`, L = 0.15 um, W >= 0.42 um |
| function_tt / function_ss | ngspice 45 on the extracted netlist with parasitic C; Icarus on the Verilog model | every output sample is within 10 % of the rail the Verilog model gives (tt 25 C 1.8 V, ss 100 C 1.6 V) |
| dc | ngspice | cells without logic (tap, fill): vdd and vss are separate and draw no DC current |

A later check that needs an earlier one is reported "not run" with the reason, never passed.

## Views of every cell (`make`, or `python3 -m obranch.cli views [CELLS] [--corners tt ss]`)
Regenerated from the verified build and committed next to the cell; `git diff --exit-code` is
clean right after `make`.  Floats are written with 4 significant digits (Python `g`), LEF
coordinates with 3 decimals (the 1 nm grid); the extracted netlist is put in a canonical order
before simulation (Magic writes its capacitors in a varying order), so the files are byte-stable.

| view | file | made by |
|---|---|---|
| characterisation | `build/views/<cell>/char_<corner>.json` | `obranch/flow/characterise.py`: one ngspice session per cell and corner on the extracted netlist with parasitic C; a walk over every switching input transition (side inputs sensitising; a non-unate cell shows both senses), each at 5 input slews x 6 loads (0.5..16 x the cell's estimated input capacitance, FO1..FO8 coverage checked against the measured one); delay 50-50 %, transition 20-80 %, supply and input charge by integrators, leakage per valid input state |
| Liberty | `cells/<cell>/<cell>__tt.lib`, `__ss.lib`; `lib/obranch__tt.lib`, `__ss.lib` (all cells, for Yosys/ABC and OpenROAD) | `obranch/views/liberty.py`; read back with liberty-parser; cells with a valid-input domain are `dont_use` |
| LEF | `cells/<cell>/<cell>.lef`, site `lib/obranch_site.lef` | `obranch/views/lef.py`: CLASS CORE on site `obranch` (0.46 x 3.40 um), SYMMETRY X Y, li1 pins, vdd/vss POWER/GROUND on met1, OBS for the rest |
| Verilog | the numbers in `cells/<cell>/<cell>.v`'s specify block | `obranch/views/specify.py`: worst cell_rise/cell_fall from the tt Liberty at the stated point |
| datasheet | `cells/<cell>/datasheet.md` (+ `build/views/<cell>/<cell>.png`) | `obranch/views/datasheet.py` |
| kit comparison | `reports/kit_comparison.md` | `obranch/views/kitcompare.py`: the kit cell cut from the kit GDS, extracted by the same Magic deck, measured by the same bench in the same run |

Models: every ngspice deck includes the kit's `libs.tech/combined/sky130.lib.spice` section of its
corner (tt, ss, ff) line for line, its `.include`s made absolute (`obranch.flow.common.model_section`):
ngspice's `.lib FILE SECTION` reads every section before picking one (7 s a session here), the
section's own lines load in 0.2 s and give the same models (the committed views did not change).

Energy convention: a transition's energy is what the supply delivers from just before its input
edge to just before the next edge.  Liberty internal energy = that minus C_load V^2 for an output
rise, all of it for a fall; tools add 1/2 C V^2 per toggle as switching energy.

Stated table point (datasheet, specify block): input slew 0.12 ns, load = 4 x unit (FO4).
Settings: `obranch/corners.py` (`CHAR`, `VIEWS`).  Checks in `tests/test_08_views.py`: committed
views equal regenerated ones; every arc re-simulated at three table points within 10 %
(`obranch.views.liberty.liberty_arc_check`); LEF pins equal the layout's pin shapes as OpenROAD
reads them; OpenSTA reads every Liberty file and times a path through each lab-1 cell; Yosys/ABC
maps onto `lib/obranch__tt.lib` (with `abc -script +strash;map`: the library has no buffer,
which ABC's default `&nf` mapper needs); a moved LEF pin and a halved Liberty delay are caught;
a cell whose output never switches stops with an error naming the arc and the corner.
A changed cell needs `make` (and its regenerated views committed) or this test fails.

## Grading a student (`obranch grade LAB SCRIPT`, or `obranch grade LAB FOLDER/` for a class)
The script runs in a sandbox (its own folder holding only itself and the rules table, time,
memory and file-size limits, no reads or writes elsewhere, no processes, no network) and must
write exactly one cell of the lab.  Then every check above, plus the lab's own: lab 1, 2 and 4
branch structure (no inner node shared between branches); lab 2 internal-node capacitance against
the reference, with the BBL/CMOS ratio; lab 3 the student's tt Liberty (`--liberty FILE`)
re-simulated at table points within 10 %; lab 4 the transistor count against the paper's.
Area, mean delay and mean energy per input change come as ratios to the reference cell at tt.
Output in `build/grade/lab<N>/<script>/` (or `--out`): `report.md` (a row per check, a rule, a
sentence and a location in the student's own coordinates for every DRC error), `report.json`,
`junit.xml`, `layout.png` with the DRC errors marked.  Exit code 0 only if every check passes.
A folder is graded on all cores, with `summary.md`.  Handouts: `labs/lab<N>.md`.

## The library in a block (`make block`)
`block/obranch_block.v`: a 4-bit carry-select adder (ripple halves, nand2 muxes, csc0) and one
instance of every other cell, checked first on the cells' Verilog models for all 512 inputs
(`block/tb_block.v`).  OpenROAD (`block/pnr.tcl`) floorplans it on the obranch site with the
kit's tech LEF and the cells' LEF and tt Liberty, places, fills with `fill_1`, builds the power
grid (met1 rails, met4 straps), routes on li1-met3; Magic merges the DEF with the cells' GDS
built in the same run; Magic DRC (full) and the KLayout deck run on the merged GDS; netgen
compares its extraction with the routed netlist and the cells' CDL; OpenSTA times it at tt and
ss (`block/constraints.sdc`).  Report and picture: `build/block/report.md`.

## Layout of the project
- `obranch/rules.py`: the rules table (every layer and dimension, tagged with its kit rule) and
  the slice template. The only project file a cell script may import.
- `obranch/corners.py`: run settings that are not dimensions (corners, periods, limits).
- `obranch/views/`: the views of a cell (Liberty, LEF, specify, datasheet, kit comparison).
- `obranch/flow/`: one module per tool (build sandbox, context, template and pin access, kitxor,
  magic, klayout_drc, lvs, devices, spice, verilog, characterise, nodecap).
- `obranch/chain.py`, `verify.py`: the chain of checks of a cell, and all cells in parallel;
  `grade.py`, `labchecks.py`: the grader; `block.py`: the block flow; `damage.py`: damaged copies.
- `cells/<name>/`: one folder per cell: reference script, `cell.json`, CDL, Verilog.
- `tests/cases/`: inputs the project writes (stimulus, bad scripts, damaged cases).

## The slice template
Height 3.40 um (10 x 0.34 um met1 pitch), no rows: vss and vdd on met1, 0.48 um wide, centred on
the bottom and top edges so flipped slices share them; each cell carries contacted substrate and
n-well tap strips under its rails; width a whole number of 0.46 um sites (the met2 bit-line pitch);
pins on li1; gates on odd and contacts on even multiples of 0.23 um.

## Requirements
Python 3.11, magic 8.3, netgen, klayout 0.30, ngspice 45, Icarus Verilog, and sky130A in `$PDK_ROOT`.
