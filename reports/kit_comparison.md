# Kit comparison

Each obranch cell beside its sky130_fd_sc_hd counterpart. Both are extracted from their own
GDS by the same Magic deck (with parasitic C) and measured by the same ngspice bench in the
same run (`make`), at tt (25 C, 1.8 V), at the same input slew and the same output load:
input slew 0.12 ns (20-80 %), load = the obranch cell's
4 x estimated unit input capacitance (given per cell). Nothing is
copied from the kit's own tables. Delay is the 50 %-50 % delay over every arc and both
edges; energy is what the supply delivers per output transition (including C_load V^2 on
a rise), averaged over arcs and edges; leakage is averaged over the input states; area is
the cell's boundary (the kit's from its LEF). Ratio = obranch / kit.

| cell | kit cell | load (fF) | quantity | obranch | kit | ratio |
|---|---|---|---|---|---|---|
| inv_1 | sky130_fd_sc_hd__inv_1 | 10 | transistors | 2 | 2 | 1 |
| inv_1 | sky130_fd_sc_hd__inv_1 | 10 | area (um^2) | 4.69 | 3.75 | 1.25 |
| inv_1 | sky130_fd_sc_hd__inv_1 | 10 | worst delay (ps) | 112 | 146 | 0.769 |
| inv_1 | sky130_fd_sc_hd__inv_1 | 10 | mean delay (ps) | 99.6 | 116 | 0.862 |
| inv_1 | sky130_fd_sc_hd__inv_1 | 10 | energy per transition (fJ) | 19.3 | 19.2 | 1 |
| inv_1 | sky130_fd_sc_hd__inv_1 | 10 | largest input capacitance (fF) | 2.62 | 2.42 | 1.08 |
| inv_1 | sky130_fd_sc_hd__inv_1 | 10 | mean leakage (nW) | 0.26 | 0.0047 | 55.3 |
| inv_4 | sky130_fd_sc_hd__inv_4 | 40 | transistors | 8 | 8 | 1 |
| inv_4 | sky130_fd_sc_hd__inv_4 | 40 | area (um^2) | 9.38 | 6.26 | 1.5 |
| inv_4 | sky130_fd_sc_hd__inv_4 | 40 | worst delay (ps) | 110 | 144 | 0.766 |
| inv_4 | sky130_fd_sc_hd__inv_4 | 40 | mean delay (ps) | 97.7 | 114 | 0.859 |
| inv_4 | sky130_fd_sc_hd__inv_4 | 40 | energy per transition (fJ) | 74.3 | 74.4 | 0.999 |
| inv_4 | sky130_fd_sc_hd__inv_4 | 40 | largest input capacitance (fF) | 9.9 | 9.6 | 1.03 |
| inv_4 | sky130_fd_sc_hd__inv_4 | 40 | mean leakage (nW) | 1.04 | 0.0188 | 55.3 |
| nand2 | sky130_fd_sc_hd__nand2_1 | 10 | transistors | 4 | 4 | 1 |
| nand2 | sky130_fd_sc_hd__nand2_1 | 10 | area (um^2) | 6.26 | 3.75 | 1.67 |
| nand2 | sky130_fd_sc_hd__nand2_1 | 10 | worst delay (ps) | 124 | 159 | 0.778 |
| nand2 | sky130_fd_sc_hd__nand2_1 | 10 | mean delay (ps) | 119 | 133 | 0.895 |
| nand2 | sky130_fd_sc_hd__nand2_1 | 10 | energy per transition (fJ) | 21.6 | 20.6 | 1.05 |
| nand2 | sky130_fd_sc_hd__nand2_1 | 10 | largest input capacitance (fF) | 2.56 | 2.48 | 1.03 |
| nand2 | sky130_fd_sc_hd__nand2_1 | 10 | mean leakage (nW) | 0.262 | 0.00678 | 38.6 |
| nor3 | sky130_fd_sc_hd__nor3_1 | 10 | transistors | 6 | 6 | 1 |
| nor3 | sky130_fd_sc_hd__nor3_1 | 10 | area (um^2) | 7.82 | 5 | 1.56 |
| nor3 | sky130_fd_sc_hd__nor3_1 | 10 | worst delay (ps) | 287 | 391 | 0.734 |
| nor3 | sky130_fd_sc_hd__nor3_1 | 10 | mean delay (ps) | 185 | 234 | 0.788 |
| nor3 | sky130_fd_sc_hd__nor3_1 | 10 | energy per transition (fJ) | 23.2 | 23.1 | 1 |
| nor3 | sky130_fd_sc_hd__nor3_1 | 10 | largest input capacitance (fF) | 2.56 | 2.72 | 0.942 |
| nor3 | sky130_fd_sc_hd__nor3_1 | 10 | mean leakage (nW) | 0.125 | 0.00785 | 15.9 |
| ha_bbl | sky130_fd_sc_hd__ha_1 | 20 | transistors | 16 | 14 | 1.14 |
| ha_bbl | sky130_fd_sc_hd__ha_1 | 20 | area (um^2) | 18.8 | 12.5 | 1.5 |
| ha_bbl | sky130_fd_sc_hd__ha_1 | 20 | worst delay (ps) | 358 | 444 | 0.807 |
| ha_bbl | sky130_fd_sc_hd__ha_1 | 20 | mean delay (ps) | 266 | 335 | 0.793 |
| ha_bbl | sky130_fd_sc_hd__ha_1 | 20 | energy per transition (fJ) | 75.2 | 73.1 | 1.03 |
| ha_bbl | sky130_fd_sc_hd__ha_1 | 20 | largest input capacitance (fF) | 5.64 | 3.38 | 1.67 |
| ha_bbl | sky130_fd_sc_hd__ha_1 | 20 | mean leakage (nW) | 1.08 | 0.0283 | 38.3 |
| ha_cmos | sky130_fd_sc_hd__ha_1 | 20 | transistors | 14 | 14 | 1 |
| ha_cmos | sky130_fd_sc_hd__ha_1 | 20 | area (um^2) | 20.3 | 12.5 | 1.62 |
| ha_cmos | sky130_fd_sc_hd__ha_1 | 20 | worst delay (ps) | 291 | 444 | 0.655 |
| ha_cmos | sky130_fd_sc_hd__ha_1 | 20 | mean delay (ps) | 237 | 335 | 0.707 |
| ha_cmos | sky130_fd_sc_hd__ha_1 | 20 | energy per transition (fJ) | 78.8 | 73.1 | 1.08 |
| ha_cmos | sky130_fd_sc_hd__ha_1 | 20 | largest input capacitance (fF) | 4.76 | 3.38 | 1.41 |
| ha_cmos | sky130_fd_sc_hd__ha_1 | 20 | mean leakage (nW) | 1.36 | 0.0283 | 47.9 |
| maj3i_bbl | sky130_fd_sc_hd__maj3_1 | 17.6 | transistors | 12 | 14 | 0.857 |
| maj3i_bbl | sky130_fd_sc_hd__maj3_1 | 17.6 | area (um^2) | 12.5 | 10 | 1.25 |
| maj3i_bbl | sky130_fd_sc_hd__maj3_1 | 17.6 | worst delay (ps) | 391 | 486 | 0.804 |
| maj3i_bbl | sky130_fd_sc_hd__maj3_1 | 17.6 | mean delay (ps) | 272 | 369 | 0.738 |
| maj3i_bbl | sky130_fd_sc_hd__maj3_1 | 17.6 | energy per transition (fJ) | 39.2 | 42.3 | 0.927 |
| maj3i_bbl | sky130_fd_sc_hd__maj3_1 | 17.6 | largest input capacitance (fF) | 5.15 | 3.5 | 1.47 |
| maj3i_bbl | sky130_fd_sc_hd__maj3_1 | 17.6 | mean leakage (nW) | 0.227 | 0.0227 | 10 |
| maj3i_mirror | sky130_fd_sc_hd__maj3_1 | 17.6 | transistors | 10 | 14 | 0.714 |
| maj3i_mirror | sky130_fd_sc_hd__maj3_1 | 17.6 | area (um^2) | 10.9 | 10 | 1.09 |
| maj3i_mirror | sky130_fd_sc_hd__maj3_1 | 17.6 | worst delay (ps) | 357 | 486 | 0.734 |
| maj3i_mirror | sky130_fd_sc_hd__maj3_1 | 17.6 | mean delay (ps) | 253 | 369 | 0.686 |
| maj3i_mirror | sky130_fd_sc_hd__maj3_1 | 17.6 | energy per transition (fJ) | 35.5 | 42.3 | 0.839 |
| maj3i_mirror | sky130_fd_sc_hd__maj3_1 | 17.6 | largest input capacitance (fF) | 4.66 | 3.5 | 1.33 |
| maj3i_mirror | sky130_fd_sc_hd__maj3_1 | 17.6 | mean leakage (nW) | 0.218 | 0.0227 | 9.62 |

Polarity: these outputs are the complement of the kit cell's, so the two are not
drop-in replacements; each pair is measured arc for arc (the same input edge, the
output edge each cell really makes), and a non-inverting use of the obranch cell would
add an inverter stage that the numbers above do not include:

- maj3i_bbl `Y` = NOT sky130_fd_sc_hd__maj3_1 `X`
- maj3i_mirror `Y` = NOT sky130_fd_sc_hd__maj3_1 `X`

Devices: the kit cells use models that obranch cells do not (obranch draws only
nfet_01v8 and pfet_01v8, as the project's device rule says). A high-Vt PMOS leaks far
less and switches a little slower, so the leakage ratios above mostly measure the
device choice, not the layout:

- sky130_fd_sc_hd__ha_1: `sky130_fd_pr__pfet_01v8_hvt`
- sky130_fd_sc_hd__inv_1: `sky130_fd_pr__pfet_01v8_hvt`
- sky130_fd_sc_hd__inv_4: `sky130_fd_pr__pfet_01v8_hvt`
- sky130_fd_sc_hd__maj3_1: `sky130_fd_pr__pfet_01v8_hvt`
- sky130_fd_sc_hd__nand2_1: `sky130_fd_pr__pfet_01v8_hvt`
- sky130_fd_sc_hd__nor3_1: `sky130_fd_pr__pfet_01v8_hvt`
