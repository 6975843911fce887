"""Settings that are not dimensions: supply, temperature, timing and limits of the runs.

(Dimensions live only in rules.py.)"""

# SI units of the values below
NS, PS, FF = 1e-9, 1e-12, 1e-15

# Process corner: (model section of sky130.lib.spice, supply V, temperature C)
CORNERS = {
    "tt": ("tt", 1.8, 25),
    "ss": ("ss", 1.6, 100),
    "ff": ("ff", 1.95, 25),
    "tt_m40": ("tt", 1.8, -40),
    "tt_125": ("tt", 1.8, 125),
}
CI_CORNERS = ("tt", "ss")

# Functional check: each stimulus vector is held for PERIOD and sampled just before the next one.
FUNCTION = {
    "period_ns": 4.0,
    "slew_ps": 100.0,
    "load_ff": 5.0,
    "level": 0.1,          # a logic level must be within 10% of a rail
    "step_ps": 10.0,
    "dc_leak_a": 1e-9,     # cells without logic: supply current at DC
}

# Sandbox for cell scripts (student code is untrusted).
SANDBOX = {
    "wall_seconds": 60,
    "cpu_seconds": 60,
    "memory_bytes": 2 << 30,
    "file_bytes": 64 << 20,
    "max_cells": 200,
}
