# obranch

Graded full-custom layout labs on SKY130, in the branch-based logic (BBL) style: NMOS and PMOS
stacks ("branches") joined only at the output.  Course staff hand students a hand-written CDL
netlist, a Verilog model and the project's rules table; a student writes one Python script that
imports `klayout.db` and the table and writes one cell; obranch checks it.

```sh
make          # set up (pip, pinned in pyproject.toml) and build + verify every reference cell
make test     # run the tests (what .ci/run calls)
```

`make` prints one line per cell and writes `build/verify.md`; all generated files go to `build/`.

## What is checked, for every cell
| check | tool | passes when |
|---|---|---|
| script | sandboxed Python | the script writes exactly one cell with the lab's name |
| magic_drc | Magic 8.3 `drc(full)` | 0 errors on the cell between `tap_3` cells and in a 3 x 3 array (rows flipped, middle column mirrored) |
| klayout_drc | kit deck `sky130A_mr.drc`, feol + beol + offgrid | 0 errors, same layout |
| lvs | Magic extraction + netgen | unique match with the hand-written CDL, pins equal |
| devices | extracted netlist | only `nfet_01v8`/`pfet_01v8`, L = 0.15 um, W >= 0.42 um |
| function_tt / function_ss | ngspice 45 on the extracted netlist with parasitic C; Icarus on the Verilog model | every output sample is within 10 % of the rail the Verilog model gives (tt 25 C 1.8 V, ss 100 C 1.6 V) |
| dc | ngspice | cells without logic (tap, fill): vdd and vss are separate and draw no DC current |

A later check that needs an earlier one is reported "not run" with the reason, never passed.

## Layout of the project
- `obranch/rules.py`: the rules table (every layer and dimension, tagged with its kit rule) and
  the slice template. The only project file a cell script may import.
- `obranch/corners.py`: run settings that are not dimensions (corners, periods, limits).
- `obranch/flow/`: one module per tool (build sandbox, context, magic, klayout_drc, lvs, devices,
  spice, verilog).
- `cells/<name>/`: one folder per cell: reference script, `cell.json`, CDL, Verilog.
- `tests/cases/`: inputs the project writes (stimulus, bad scripts, damaged cases).

## The slice template
Height 3.40 um (10 x 0.34 um met1 pitch), no rows: vss and vdd on met1, 0.48 um wide, centred on
the bottom and top edges so flipped slices share them; each cell carries contacted substrate and
n-well tap strips under its rails; width a whole number of 0.46 um sites (the met2 bit-line pitch);
pins on li1; gates on odd and contacts on even multiples of 0.23 um.

## Requirements
Python 3.11, magic 8.3, netgen, klayout 0.30, ngspice 45, Icarus Verilog, and sky130A in `$PDK_ROOT`.
