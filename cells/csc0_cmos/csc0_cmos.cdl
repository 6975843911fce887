* csc0_cmos: Y = !(C0 | C1&CI), CS-C0 in conventional static CMOS (one AOI21). Hand-written schematic.
* Correct for every input (no never-happen branch removed), verified on the valid domain C0 <= C1.
* NMOS: Y-C0-vss parallel to Y-C1-n1-CI-vss; PMOS: Y-C0-p1, p1-CI-vdd parallel to p1-C1-vdd.
* 6 transistors; p1 joins three transistors (static CMOS, not branch-based).
.subckt csc0_cmos C0 C1 CI Y vdd vss
XMN0 Y C0 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNI n1 CI vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMN1 Y C1 n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP0 Y C0 p1 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMPI p1 CI vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP1 p1 C1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
