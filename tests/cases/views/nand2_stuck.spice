* nand2 with its NMOS branch drained into a dead node instead of Y: Y never falls.
* Hand-written (not extracted) bad input for the characterisation's error message.
.subckt nand2 A B Y vdd vss
XMNA n1 A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMNB dead B n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMPA Y A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMPB Y B vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
C0 Y vss 1f
.ends
