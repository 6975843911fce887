* csc1 (CS-C1): Y = !(A0 | A1&(B0 | B1&CI)), the complement of the carry out. Hand-written schematic
* (not extracted).  Valid domain A0 <= A1 and B0 <= B1 (A0=1,A1=0 and B0=1,B1=0 never happen); the
* branches that only serve them are removed.  Branch-based, 12 transistors:
* NMOS branches Y-A0-vss, Y-A1-n1-B0-vss, Y-CI-n2-A1-n3-B1-vss;
* PMOS branches Y-A1-vdd, Y-A0-p3-B1-vdd, Y-CI-p2-A0-p1-B0-vdd.  Joined only at Y.
.subckt csc1 A0 A1 B0 B1 CI Y vdd vss
XMNA0 Y A0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA1a Y A1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB0 n1 B0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI Y CI n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA1b n2 A1 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB1 n3 B1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 Y A1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPA0b Y A0 p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB1 p3 B1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPCI Y CI p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPA0a p2 A0 p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB0 p1 B0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
