# Lab 3: inverting 3-input majority voter

Two cells compute the same function, **Y = NOT majority(A, B, C) = !(A&B | B&C | A&C)**,
in two styles. You draw both. Your script imports only `klayout.db` and `rules`, writes exactly
one cell `<name>.gds`, one slice tall (3.40 um), and its width is a whole number of 0.46 um sites.

## The two networks

**`maj3i_bbl`: branch-based, 12 transistors.** Each network is three branches of two
transistors in series, one branch for each pair of inputs. Branches meet only at Y.

| network | branches (rail to Y) |
|---|---|
| NMOS (pull Y low when two inputs are 1) | vss-A-B-Y, vss-B-C-Y, vss-C-A-Y |
| PMOS (pull Y high when two inputs are 0) | vdd-A-B-Y, vdd-B-C-Y, vdd-C-A-Y |

Hint: one diffusion strip per network holds all three branches if they share contacts:
`Y [A B] vss [B C] Y [C A] vss` (two gates between two contacts, with no contact between
the gates). The PMOS strip is the same with vdd. If both strips have the same input order column
by column, one poly line serves both. Each input then drives two gate columns. Joining them needs
routing that crosses the Y connection, so use met1 for Y or for the input joins.

**`maj3i_mirror`: mirror carry gate, 10 transistors.** This is the carry stage of the mirror
adder. Each network has a parallel pair A||B from the rail to an inner node, then C from that
node to Y, plus a series pair A-B from the rail to Y. The PMOS network has the same graph as the
NMOS one, because the function is self-dual.

| network | paths |
|---|---|
| NMOS | vss-(A‖B)-n1-C-Y and vss-A-n2-B-Y |
| PMOS | vdd-(A‖B)-p1-C-Y and vdd-A-p2-B-Y |

The inner node n1 (and p1) carries three gates, so no single strip can contact it only once.
Plan where its second contact goes and how you join the two.

Transistor counts: **12 (branch-based) against 10 (mirror)**. The counts come from the
extracted netlist of your layout and must match the numbers above.

## Pins (do not change them)

The TMR latch of lab 6 reuses the voter by position, so names and order are fixed:

- CDL: `.subckt <name> A B C Y vdd vss`
- Verilog: `module <name> (input A, input B, input C, output Y);`

Pins are on li1. Each pin shape must vertically contain at least one met1 track centre
(y = 0.17 + 0.34 k) with room for a 0.17 um mcon, so that a router can reach it. Tall li1 stripes
across the channel are best.

## Polarity against the kit cell

`sky130_fd_sc_hd__maj3_1` is measured beside these cells (delay, input capacitance, energy, area).
**The kit cell is non-inverting**: its output X = majority(A, B, C). Its netlist has 14
transistors: a 12-transistor inverting stage of three series pairs, the same branches as
`maj3i_bbl`, then an output inverter. Its PMOS are `pfet_01v8_hvt`. Both lab cells are
inverting (Y = NOT majority). When you compare, remember two things. The kit's delay and energy
include its output inverter. Its output has the opposite sense to ours.

## What is graded

Each cell goes through the whole chain:

1. **script**: it runs in the sandbox and writes one cell with the lab's name. No float literal
   appears outside the rules table.
2. **magic_drc** and **klayout_drc**: zero errors with the cell placed between `tap_3` cells and
   in a 3 x 3 abutment array (rows flipped, middle column mirrored).
3. **lvs**: a unique match with the hand-written CDL, with equal pins.
4. **devices**: only `nfet_01v8`/`pfet_01v8`, L = 0.15 um, W >= 0.42 um. The transistor count is
   12 or 10, as above.
5. **function_tt** and **function_ss**: ngspice on the extracted netlist with parasitic C follows
   the Verilog model on every single-input transition from every input state (24 arcs). Each
   sample must be within 10 % of the rail (tt 25 C 1.8 V, ss 100 C 1.6 V).

Area (sites) and energy are reported relative to the reference cells, and the kit cell is listed
beside them. The energy ratio between the two styles is reported, not gated.
