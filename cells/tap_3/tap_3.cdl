* tap_3: well and substrate ties only; no devices. Hand-written.
.subckt tap_3 vdd vss
.ends
