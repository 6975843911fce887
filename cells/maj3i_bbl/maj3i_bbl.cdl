* maj3i_bbl: Y = !(A&B | B&C | A&C). Hand-written schematic (not extracted).
* Branch-based: NMOS branches Y-A-n1-B-vss, vss-B-n2-C-Y, Y-C-n3-A-vss;
* PMOS branches Y-A-p1-B-vdd, vdd-B-p2-C-Y, Y-C-p3-A-vdd.  Joined only at Y.
.subckt maj3i_bbl A B C Y vdd vss
XMNA1 n1 A Y vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNB1 vss B n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNB2 n2 B vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNC2 Y C n2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNC3 n3 C Y vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNA3 vss A n3 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMPA1 p1 A Y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB1 vdd B p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB2 p2 B vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPC2 Y C p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPC3 p3 C Y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPA3 vdd A p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
