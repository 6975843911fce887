* ha_bbl: SUM = A ^ B, COUT = A & B. Hand-written schematic (not extracted).
* Branch-based: every stage's NMOS branches run from its output to vss, its PMOS branches from
* vdd to its output, and branches meet only at the output.  Stacks are listed rail side first.
.subckt ha_bbl A B SUM COUT vdd vss
* input inverters: An = !A, Bn = !B (one NMOS and one PMOS branch each)
XMNA An A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMPA An A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMNB Bn B vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMPB Bn B vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
* SUM = A ^ B: NMOS branches vss-A-B-SUM and vss-Bn-An-SUM,
*              PMOS branches vdd-A-Bn-SUM and vdd-B-An-SUM
XMS1 n1 A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMS2 SUM B n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMS3 n2 Bn vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMS4 SUM An n2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMS5 p1 A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMS6 SUM Bn p1 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMS7 p2 B vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMS8 SUM An p2 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
* COUT = A & B = !(An | Bn): NMOS branches vss-An-COUT and vss-Bn-COUT, PMOS branch vdd-Bn-An-COUT
XMC1 COUT An vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMC2 COUT Bn vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMC3 p3 Bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMC4 COUT An p3 vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
