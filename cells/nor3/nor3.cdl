* nor3: Y = !(A | B | C). Hand-written schematic (not extracted).
* Branch-based: NMOS branches Y-A-vss, Y-B-vss, Y-C-vss; PMOS branch vdd-A-p1-B-p2-C-Y.
.subckt nor3 A B C Y vdd vss
XMNA Y A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNB Y B vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNC Y C vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMPA p1 A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMPB p2 B p1 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMPC Y C p2 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
