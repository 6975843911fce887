# Lab comparisons

The cells each lab compares, side by side, measured in one run (`make`) by the same bench
on their extracted netlists with parasitic C, at tt (25 C, 1.8 V), input slew 0.12 ns and one output load per group (the first cell's
4 x unit load; the others' tables interpolated in load).  Energy per
transition is what the supply delivers over an arc's window, averaged over every arc and
edge (see the datasheets); the BBL/CMOS energy ratios are reported, not graded.  Cells with
a valid input domain are measured on it only.

## Lab 2: Half adder: branch-based against static CMOS

Load 20 fF.

| quantity | ha_bbl | ha_cmos | sky130_fd_sc_hd__ha_1 | ha_bbl / ha_cmos |
|---|---|---|---|---|
| transistors | 16 | 14 | 14 | 1.14 |
| area (um^2) | 18.8 | 20.3 | 12.5 | 0.923 |
| worst delay (ps) | 358 | 291 | 444 | 1.23 |
| mean delay (ps) | 266 | 237 | 335 | 1.12 |
| energy per transition (fJ) | 75.2 | 78.8 | 73.1 | 0.954 |
| largest input capacitance (fF) | 5.64 | 4.76 | 3.38 | 1.19 |
| mean leakage (nW) | 1.08 | 1.36 | 0.0283 | 0.8 |
| internal-node wiring C (fF) | 3.68 | 3.05 | - | 1.21 |

## Lab 3: Inverting majority voter: branches, mirror gate and the kit's (non-inverting) maj3_1

Load 17.6 fF.

| quantity | maj3i_bbl | maj3i_mirror | sky130_fd_sc_hd__maj3_1 | maj3i_bbl / maj3i_mirror |
|---|---|---|---|---|
| transistors | 12 | 10 | 14 | 1.2 |
| area (um^2) | 12.5 | 10.9 | 10 | 1.14 |
| worst delay (ps) | 391 | 357 | 486 | 1.1 |
| mean delay (ps) | 272 | 253 | 369 | 1.08 |
| energy per transition (fJ) | 39.2 | 35.5 | 42.3 | 1.1 |
| largest input capacitance (fF) | 5.15 | 4.66 | 3.5 | 1.1 |
| mean leakage (nW) | 0.227 | 0.218 | 0.0227 | 1.04 |

sky130_fd_sc_hd__maj3_1 is non-inverting: its arcs give the complement of ours; each is measured arc for arc, and a non-inverting use of ours would add an inverter.

## Lab 4: Carry-select box CS-C0, valid inputs only

Load 10 fF.

| quantity | csc0 | csc0_cmos | csc0 / csc0_cmos |
|---|---|---|---|
| transistors | 6 | 6 | 1 |
| area (um^2) | 7.82 | 7.82 | 1 |
| worst delay (ps) | 217 | 214 | 1.01 |
| mean delay (ps) | 151 | 160 | 0.939 |
| energy per transition (fJ) | 24.4 | 23.6 | 1.03 |
| largest input capacitance (fF) | 2.61 | 2.6 | 1 |
| mean leakage (nW) | 0.387 | 0.161 | 2.4 |
| the paper's count (Table I) | 6 | 10 | - |

## Lab 4: Carry-select box CS-C1, valid inputs only

Load 12.8 fF.

| quantity | csc1 | csc1_cmos | csc1 / csc1_cmos |
|---|---|---|---|
| transistors | 12 | 14 | 0.857 |
| area (um^2) | 14.1 | 20.3 | 0.692 |
| worst delay (ps) | 436 | 415 | 1.05 |
| mean delay (ps) | 247 | 255 | 0.966 |
| energy per transition (fJ) | 31 | 31 | 0.998 |
| largest input capacitance (fF) | 4.39 | 2.21 | 1.99 |
| mean leakage (nW) | 0.328 | 0.446 | 0.735 |
| the paper's count (Table I) | 12 | 18 | - |
