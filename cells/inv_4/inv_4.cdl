* inv_4: Y = !A, four fingers. Hand-written schematic (not extracted).
.subckt inv_4 A Y vdd vss
XMN0 Y A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMN1 Y A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMN2 Y A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMN3 Y A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP0 Y A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP1 Y A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP2 Y A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP3 Y A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
