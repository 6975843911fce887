* fill_1: rails and n-well only; no devices. Hand-written.
.subckt fill_1 vdd vss
.ends
