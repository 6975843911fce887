# Lab 4: carry-select boxes CS-C0 and CS-C1

A carry-select adder computes each section twice, once with carry-in 0 and once with carry-in 1.
A carry-select box takes the two carries of a section and the carry that actually arrives, and
gives the carry out. You draw four cells: two boxes in branch-based logic (BBL) and the same two
boxes in conventional static CMOS. Your script imports only `klayout.db` and `rules`. It writes
exactly one cell `<name>.gds`, one slice tall (3.40 um). Its width is a whole number of 0.46 um
sites.

All four cells output **Y, the complement of the carry out**. A single branch-based stage is
inverting, so this is the carry that one stage can give.

| cell | inputs | Y |
|---|---|---|
| `csc0` (CS-C0), `csc0_cmos` | C0, C1 (one section's carries for carry-in 0 and 1), CI (incoming carry) | !(C0 + C1.CI) |
| `csc1` (CS-C1), `csc1_cmos` | A0, A1 (upper section), B0, B1 (lower section), CI | !(A0 + A1.(B0 + B1.CI)) |

## Never-happen inputs and the valid domain

A section that gets carry-in 1 never has a lower carry out than the same section with carry-in 0.
So C0 = 1 with C1 = 0 never happens. In CS-C1 neither A0 = 1, A1 = 0 nor B0 = 1, B1 = 0 happens.
The branch-based cells leave out the branches that only serve these combinations (paper,
section 3.2). They are therefore correct only on the **valid domain**:

- `csc0`: `C0 <= C1` (6 of 8 states);
- `csc1`: `A0 <= A1 and B0 <= B1` (18 of 32 states).

These expressions are the `valid` field of each `cell.json`. The CMOS cells are correct for every
input. They are still verified and characterised on the same valid domain, so that the two styles
are compared on the same inputs. Their `cell.json` carries the same `valid` field for that reason.

## The networks

**`csc0`: branch-based, one stage, 6 transistors.** On the valid domain, C0 = 1 implies C1 = 1. So
"C0 = 0 and (C1 = 0 or CI = 0)" is the same as "C1 = 0, or C0 = 0 and CI = 0".

| network | branches (Y to rail) | conducts when |
|---|---|---|
| NMOS (pull Y low) | Y-C0-vss, Y-C1-CI-vss | C0 + C1.CI |
| PMOS (pull Y high) | Y-C1-vdd, Y-C0-CI-vdd | !C1 + !C0.!CI |

**`csc1`: branch-based, one stage, 12 transistors.** Apply the same step twice. A1 = 0 implies
A0 = 0, and B1 = 0 implies B0 = 0.

| network | branches (Y to rail) | conducts when |
|---|---|---|
| NMOS | Y-A0-vss, Y-A1-B0-vss, Y-CI-A1-B1-vss | A0 + A1.B0 + A1.B1.CI |
| PMOS | Y-A1-vdd, Y-A0-B1-vdd, Y-CI-A0-B0-vdd | !A1 + !A0.!B1 + !A0.!B0.!CI |

In every branch cell the branches meet only at Y. Each inner node joins exactly two transistors of
one kind.

**`csc0_cmos`: one AOI21, 6 transistors.** The NMOS network is the same as in `csc0`. The PMOS
network is its dual: Y-C0-p1, then p1-C1-vdd in parallel with p1-CI-vdd. The node p1 joins three
transistors, so this is not a branch.

**`csc1_cmos`: three stages, 14 transistors.** The lower section's carry is formed and restored,
then combined with the upper section's carries:
nb = !(B0 + B1.CI) (AOI21), cb = !nb (inverter), Y = !(A0 + A1.cb) (AOI21).

## Truth tables on the valid domain

"On" lists the branches that conduct. On every valid state exactly one network conducts, and it
is the right one. The two networks never fight and never both let go. The last two rows of the
CS-C0 table are never-happen states. There both networks conduct, which is why they are left out.

**CS-C0** (`csc0`)

| C0 C1 CI | carry | Y | NMOS on | PMOS on |
|---|---|---|---|---|
| 0 0 0 | 0 | 1 | - | C1, C0-CI |
| 0 0 1 | 0 | 1 | - | C1 |
| 0 1 0 | 0 | 1 | - | C0-CI |
| 0 1 1 | 1 | 0 | C1-CI | - |
| 1 1 0 | 1 | 0 | C0 | - |
| 1 1 1 | 1 | 0 | C0, C1-CI | - |
| *1 0 0* | *never* | | *C0* | *C1* (fight) |
| *1 0 1* | *never* | | *C0* | *C1* (fight) |

**CS-C1** (`csc1`)

| A0 A1 B0 B1 CI | carry | Y | NMOS on | PMOS on |
|---|---|---|---|---|
| 0 0 0 0 0 | 0 | 1 | - | A1, A0-B1, CI-A0-B0 |
| 0 0 0 0 1 | 0 | 1 | - | A1, A0-B1 |
| 0 0 0 1 0 | 0 | 1 | - | A1, CI-A0-B0 |
| 0 0 0 1 1 | 0 | 1 | - | A1 |
| 0 0 1 1 0 | 0 | 1 | - | A1 |
| 0 0 1 1 1 | 0 | 1 | - | A1 |
| 0 1 0 0 0 | 0 | 1 | - | A0-B1, CI-A0-B0 |
| 0 1 0 0 1 | 0 | 1 | - | A0-B1 |
| 0 1 0 1 0 | 0 | 1 | - | CI-A0-B0 |
| 0 1 0 1 1 | 1 | 0 | CI-A1-B1 | - |
| 0 1 1 1 0 | 1 | 0 | A1-B0 | - |
| 0 1 1 1 1 | 1 | 0 | A1-B0, CI-A1-B1 | - |
| 1 1 0 0 0 | 1 | 0 | A0 | - |
| 1 1 0 0 1 | 1 | 0 | A0 | - |
| 1 1 0 1 0 | 1 | 0 | A0 | - |
| 1 1 0 1 1 | 1 | 0 | A0, CI-A1-B1 | - |
| 1 1 1 1 0 | 1 | 0 | A0, A1-B0 | - |
| 1 1 1 1 1 | 1 | 0 | A0, A1-B0, CI-A1-B1 | - |

`tests/test_07_lab4.py` checks these tables by a switch-level walk of each CDL.

## Transistor counts

The counts are read from the netlist that Magic extracts from your layout.

| box | BBL (ours) | BBL (paper) | CMOS (ours) | CMOS (paper) |
|---|---|---|---|---|
| CS-C0 | 6 | 6 | 6 | 10 |
| CS-C1 | 12 | 12 | 14 | 18 |

The branch-based counts match Table I of the paper. The CMOS counts do not, and here is why. The
paper's CMOS boxes build the **true** carry in two stages of simple gates: an inverter on the lone
input, then NAND-NAND (CS-C0: INV + NAND2 + NAND2 = 10; CS-C1: INV + NAND2 + NAND3 + NAND3 = 18).
Our cells give the **complement** of the carry, like the one-stage BBL cells. For that, static CMOS
needs only an AOI21 for CS-C0 (6), and AOI21 + inverter + AOI21 for CS-C1 (14). So the count gap in
Table I comes from output polarity and gate choice, not from BBL alone. What BBL saves here is what
the paper measures: inner nodes that join only two transistors, and one stage instead of three for
CS-C1. The grader reports your count beside the paper's. A branch cell must not exceed the paper's
count: remove the never-happen branches. A CMOS cell must not exceed it either.

## Pins (do not change them)

- CDL: `.subckt csc0 C0 C1 CI Y vdd vss` (same order for `csc0_cmos`),
  `.subckt csc1 A0 A1 B0 B1 CI Y vdd vss` (same order for `csc1_cmos`).
- Verilog: `module csc0 (input C0, input C1, input CI, output Y);` and
  `module csc1 (input A0, input A1, input B0, input B1, input CI, output Y);`.

Pins are on li1. Each pin must give a router an access point on a met1 track
(y = 0.17 + 0.34 k): room for a 0.17 um mcon inside the pin, with its met1 pad clear of your own
met1 by met1.2 and the mcon clear of your mcons by ct.2. In practice, keep your met1 out of the
channel around the pins' tracks. Join inner nets along the strips, low in the channel, or at the
cell edge.

## Layout notes from the references

- `csc0`/`csc0_cmos` (5 sites, W = 0.63/1.05 um). Both strips run
  `Y [C0] . [CI C1 or C1] . Y`, so both ends of each strip are Y. An li1 stripe at column 1 joins
  the two strips' column-2 contacts and is the Y pin. met1 along the strip brings in column 8. The
  channel holds only the three input pins.
- `csc1` (9 sites, W = 0.42/0.84 um). A1 drives two NMOS gates and one PMOS gate; A0 drives the
  reverse. So there are seven gate columns: one NMOS-only A1 gate and one PMOS-only A0 gate, with
  the two strips staggered by one column. A0 and A1 each drive two columns whose spans overlap,
  so they need two met1 bars, one above the other, low in the channel. The narrower devices make
  the channel tall enough for both bars and a free track for the pins.
- `csc1_cmos` (13 sites, W = 0.42/0.84 um, the same as `csc1` so the comparison is fair). The AOI21
  PMOS network cannot end a strip at a rail, so the PMOS strip breaks after the first AOI21. Both
  strips break between the inverter and the second AOI21. An li1 jog in that gap joins the
  inverter's drains.

## Verification domain and stimulus

`tests/cases/stim/<cell>.stim` is written by `python3 -m obranch.cli stimulus <cell>`. It is a
tour that visits every valid state and takes every single-input transition between valid states
in both directions. No vector leaves the valid domain. The Verilog models of the branch cells give
`x` outside the valid domain. The CMOS models give the function everywhere. The functional check
(ngspice on the extracted netlist against Icarus) and the characterisation (delay, energy per
transition) use the valid domain only, for all four cells, and the reports say so.

## What is graded

Each cell goes through the whole chain:

1. **script**: it runs in the sandbox and writes one cell with the lab's name. No float literal
   appears outside the rules table.
2. **template** and **pin_access**: slice height, rails, taps, li1 pins, a whole number of sites;
   every pin reachable from a met1 track.
3. **magic_drc** and **klayout_drc**: zero errors with the cell between tap cells and in a 3 x 3
   abutment array (rows flipped, middle column mirrored).
4. **lvs**: a unique match with the hand-written CDL, with equal pins.
5. **devices**: only `nfet_01v8`/`pfet_01v8`, L = 0.15 um, W >= 0.42 um.
6. **function_tt** and **function_ss**: the extracted netlist with parasitic C follows the Verilog
   model on the valid-domain stimulus (csc0: 14 arcs, csc1: 66 arcs). Each sample must be within
   10 % of the rail (tt 25 C 1.8 V, ss 100 C 1.6 V).
7. **branches** (csc0, csc1): every inner node joins exactly two transistors in series.
8. **transistor_count**: from the extracted netlist, against the paper's 6/10 and 12/18.

A CS-C0 with **C0 and the incoming carry CI swapped** must fail. The swapped cell differs on the
valid domain. At C0 = 0, C1 = 0, CI = 1 the carry is 0, but the branch that should carry C0 now
sees CI = 1 and pulls Y low against the C1 branch. LVS or the function check catches it
(`tests/cases/lab4/csc0_swapped.py` is such a copy).
