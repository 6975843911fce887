* tap_2: well and substrate ties only; no devices. Hand-written.
.subckt tap_2 vdd vss
.ends
