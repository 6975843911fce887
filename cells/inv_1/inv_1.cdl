* inv_1: Y = !A. Hand-written schematic (not extracted): one NMOS branch, one PMOS branch.
.subckt inv_1 A Y vdd vss
XMN Y A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP Y A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
