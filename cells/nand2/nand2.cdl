* nand2: Y = !(A & B). Hand-written schematic (not extracted).
* Branch-based: NMOS branch vss-A-B-Y (series, inner node n1); PMOS branches vdd-A-Y, vdd-B-Y.
.subckt nand2 A B Y vdd vss
XMNA n1 A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNB Y B n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMPA Y A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMPB Y B vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
