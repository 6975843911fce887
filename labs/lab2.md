# Lab 2: the half adder, built twice - ha_bbl and ha_cmos

Two cells compute the same function with the same pins, **SUM = A xor B** and **COUT = A and B**.
Both outputs are true outputs (not complements). You draw both. Each script imports only
`klayout.db` and `rules`, writes exactly one cell `<name>.gds`, one slice tall (3.40 um), and its
width is a whole number of 0.46 um sites. Every number you draw comes from the rules table.

## ha_bbl: branch-based, 16 transistors

Each stage is a sum of products built only from branches. An NMOS branch is a series stack from the
stage output to vss, and a PMOS branch is a stack from vdd to the output. Branches of a stage touch
each other only at its output. An input that is needed complemented gets its own inverter, which
is itself one NMOS and one PMOS branch.

| stage | NMOS branches (output to vss) | PMOS branches (vdd to output) |
|---|---|---|
| An = !A | An-A-vss | vdd-A-An |
| Bn = !B | Bn-B-vss | vdd-B-Bn |
| SUM = A xor B | SUM-B-A-vss, SUM-An-Bn-vss | vdd-A-Bn-SUM, vdd-B-An-SUM |
| COUT = !(An or Bn) = A and B | COUT-An-vss, COUT-Bn-vss | vdd-Bn-An-COUT |

Read the table as a sum of products. SUM is pulled low when A and B are equal (A.B or An.Bn). It
is pulled high when exactly one input is 1: the PMOS stack A-Bn conducts when A = 0 and B = 1, and
B-An conducts when A = 1 and B = 0. The branches are listed in the order of the CDL. Stack order
matters in LVS, so keep it.

## ha_cmos: static CMOS, 14 transistors

This is the conventional half adder. Its series-parallel networks share inner nodes.

| stage | NMOS network | PMOS network |
|---|---|---|
| X = !(A and B) | vss-A-n1-B-X | A and B in parallel, vdd to X |
| Y = !((A or B) and X) = A xnor B | A and B in parallel from vss to m, then X from m to Y | X from vdd to Y, in parallel with vdd-A-q-B-Y |
| SUM = !Y | SUM-Y-vss | vdd-Y-SUM |
| COUT = !X | COUT-X-vss | vdd-X-COUT |

The inner node m joins three transistors. That is what makes this static CMOS and not BBL. The
grader's branch-structure check is applied only to `ha_bbl`.

All transistors are `nfet_01v8` W = 0.63 um and `pfet_01v8` W = 1.05 um, L = 0.15 um, in both cells.

## Pins (do not change them)

- CDL: `.subckt <name> A B SUM COUT vdd vss`
- Verilog: `module <name> (input A, input B, output SUM, output COUT);`

Pins are on li1. Each pin shape must vertically contain at least one met1 track centre
(y = 0.17 + 0.34 k) with room for a 0.17 um mcon. A router must be able to land that mcon and its
met1 pad clear of your own met1, so keep your met1 away from the pins.

## Hints

- Full-height poly. One poly line per gate column serves both rows only if the NMOS row and the
  PMOS row want the same input in that column. Order the branches, and flip them, until they do.
  The inverters can help: the reference puts A's inverter NMOS under one A column and its PMOS
  over another. The reference plans are:

  | cell | NMOS row | PMOS row |
  |---|---|---|
  | ha_bbl | `An [A] vss [Bn An] SUM [B A] vss  \|  Bn [B] vss [Bn] COUT [An] vss` | `vdd [A Bn] SUM [An B] vdd [A] An  \|  Bn [B] vdd [Bn An] COUT` |
  | ha_cmos | `SUM [Y] vss \| Y [X] m \| X [B A] vss [A] m [B] vss [X] COUT` | `SUM [Y] vdd \| Y [X] vdd \| Y [B A] vdd [A] X [B] vdd [X] COUT` |

  Gates are in brackets. `|` is a diffusion break, which needs difftap.3 (0.27 um) and costs two
  sites. Gates in one bracket are a stack with no contact between them.
- Routing room. The lab-1 cells fill the channel with tall contact stripes. A half adder needs
  wires across the channel as well, so use short stripes: one licon in the NMOS strip, two in the
  PMOS strip (`rules.diff_contacts` on part of the strip). That leaves room for one row of gate
  contacts with an li1 track above and below it. li1 cannot pass between two neighbouring gate
  contacts, so cross the row at diffusion breaks and cell ends, or go up to met1. Keep the
  internal nets short, because their capacitance is what this lab measures.
- Neighbouring gate contacts need poly.2 (0.21 um) between their pads. Spread each run of
  neighbours a little, as in `nor3.py`, and put one `npc_strip` over the whole row.

## What is graded

Each cell goes through the whole chain:

1. **script**: it runs in the sandbox and writes one cell with the lab's name. No float literal
   appears outside the rules table.
2. **template** and **pin_access**: the slice template, and every pin reachable from a met1 track.
3. **magic_drc** and **klayout_drc**: zero errors with the cell placed between tap cells and in a
   3 x 3 abutment array (rows flipped, middle column mirrored).
4. **lvs**: a unique match with the hand-written CDL, with equal pins.
5. **devices**: only `nfet_01v8`/`pfet_01v8`, L = 0.15 um, W >= 0.42 um. The extracted counts are
   16 (8 + 8) and 14 (7 + 7).
6. **function_tt** and **function_ss**: ngspice on the extracted netlist with parasitic C follows
   the Verilog model on every single-input transition from every input state (8 arcs). Each sample
   must be within 10 % of the rail (tt 25 C 1.8 V, ss 100 C 1.6 V).
7. **branches** (ha_bbl only): every inner node joins exactly two transistors of one type.

Reported, not gated:

- **Internal-node capacitance.** An internal node is any net of the extracted netlist that is not
  a port; vdd and vss are ports. For each one, `obranch/flow/nodecap.py` sums the C lines of
  `<cell>_pex.spice` that touch it, so a capacitor between two internal nodes counts at both. The
  report lists the nodes, the sum per cell and the ratio BBL / CMOS. This is wiring capacitance
  only. Junction capacitance is in the transistors' ad/as/pd/ps and is not counted.
- **Energy per transition**, BBL against CMOS, as a ratio.
- **Area** in sites. `sky130_fd_sc_hd__ha_1`, the kit's half adder, is measured beside both cells.

For the references, the internal-node sum is 3.68 fF on 7 nodes (ha_bbl) against 3.05 fF on 5
nodes (ha_cmos), a ratio of 1.21. Almost all of the BBL figure is on An and Bn (1.8 and 1.7 fF).
Each of them drives four gates in two columns far apart and is wired across the cell. The stack
nodes carry only about 0.03 fF each. In the CMOS cell, X drives four gates and Y two, and the
shared node m adds 0.6 fF.
