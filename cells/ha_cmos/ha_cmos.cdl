* ha_cmos: SUM = A ^ B, COUT = A & B. Hand-written schematic (not extracted).
* Conventional static CMOS, 14 transistors: X = NAND(A, B); Y = OAI21 = !((A | B) & X) = A xnor B;
* SUM = !Y, COUT = !X.  Series-parallel networks that share inner nodes (m, n1, q).
.subckt ha_cmos A B SUM COUT vdd vss
* X = !(A & B): NMOS series vss-A-n1-B-X, PMOS parallel vdd-A-X, vdd-B-X
XMN1 n1 A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMN2 X B n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP1 X A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP2 X B vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
* Y = !((A | B) & X): NMOS (A || B) from vss to m, then X from m to Y;
*                     PMOS X from vdd to Y, parallel to the series vdd-A-q-B-Y
XMN3 m A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMN4 m B vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMN5 Y X m vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP3 Y X vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP4 q A vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMP5 Y B q vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
* output inverters
XMN6 SUM Y vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP6 SUM Y vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
XMN7 COUT X vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP7 COUT X vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends
