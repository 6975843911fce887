* csc1_cmos: Y = !(A0 | A1&(B0 | B1&CI)), CS-C1 in conventional static CMOS. Hand-written schematic.
* Correct for every input (no never-happen branch removed), verified on the valid domain
* A0 <= A1 and B0 <= B1.  Three stages, 14 transistors:
*   nb = !(B0 | B1&CI) (AOI21), cb = !nb (inverter), Y = !(A0 | A1&cb) (AOI21).
.subckt csc1_cmos A0 A1 B0 B1 CI Y vdd vss
* AOI21 of the lower section: NMOS nb-B0-vss || nb-CI-n1-B1-vss; PMOS nb-B0-pb, pb-B1-vdd || pb-CI-vdd
XMNB1 n1 B1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCI nb CI n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB0 nb B0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB1 pb B1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPCI pb CI vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB0 nb B0 pb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* inverter: cb is the lower section's carry
XMNI cb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI cb nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* AOI21 of the upper section: NMOS Y-A0-vss || Y-cb-n2-A1-vss; PMOS Y-A0-pa, pa-A1-vdd || pa-cb-vdd
XMNA1 n2 A1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNCB Y cb n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA0 Y A0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 pa A1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPCB pa cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPA0 Y A0 pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
