* A hand-written netlist in the form Magic's ext2spice writes, with known internal-node
* capacitance: n1 = 0.5 + 0.25 + 0.1 = 0.85 fF, n2 = 0.1 + 1.5 = 1.6 fF, n3 = 1 fF (only a
* C line touches it), and n4 = 0 (no C line); ports A, Y, vdd and vss are not internal.
.subckt tiny vss vdd A
+ Y
X0 n1 A vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 Y A n1 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 n2 A vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 Y A n2 vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X4 n4 A n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 n1 vss 0.5f
C1 A n1 0.25f
C2 n1 n2 100a
C3 n2 vdd 1.5f
C4 Y vss 2f
C5 A
+ vdd 0.75f
C6 n3 0 1e-15
C7 Y A 0
.ends

.subckt other vss vdd Z
C0 z1 vss 3f
.ends
