* csc0 (CS-C0): Y = !(C0 | C1&CI), the complement of the carry out. Hand-written schematic (not extracted).
* Valid domain C0 <= C1 (C0=1, C1=0 never happens); the branches that only serve it are removed.
* Branch-based, 6 transistors: NMOS branches Y-C0-vss and Y-C1-n1-CI-vss;
* PMOS branches Y-C1-vdd and Y-C0-p1-CI-vdd.  Joined only at Y.
.subckt csc0 C0 C1 CI Y vdd vss
XMN0 Y C0 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNI n1 CI vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMN1 Y C1 n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP0 Y C0 p1 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMPI p1 CI vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP1 Y C1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
