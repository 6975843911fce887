* maj3i_mirror: Y = !(A&B | B&C | A&C). Hand-written schematic (not extracted).
* Mirror carry gate: NMOS vss-(A||B)-n1-C-Y and vss-A-n2-B-Y; PMOS the same with vdd, p1, p2.
.subckt maj3i_mirror A B C Y vdd vss
XMNA1 n1 A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNB1 n1 B vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNC Y C n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNA2 n2 A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNB2 Y B n2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMPA1 p1 A vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB1 p1 B vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPC Y C p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPA2 p2 A vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB2 Y B p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
