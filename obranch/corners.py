"""Settings that are not dimensions: supply, temperature, timing and limits of the runs.

(Dimensions live only in rules.py.)"""

# SI units of the values below
NS, PS, FF = 1e-9, 1e-12, 1e-15
PF, FJ, PJ, NW = 1e-12, 1e-15, 1e-12, 1e-9   # the units of the views (Liberty: ns, pF, pJ, nW)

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

# Corners that `make corners` adds to the CI ones (views written to build/views, not committed).
EXTRA_CORNERS = ("ff", "tt_m40", "tt_125")

# Characterisation (obranch/flow/characterise.py): an NLDM grid of input slew x output load.
CHAR = {
    # input slews, 20-80 % of the supply (the PWL ramp runs 0-100 % in slew / 0.6)
    "slews_ns": (0.02, 0.05, 0.12, 0.3, 0.75),
    # output loads as fanouts of the cell's own input capacitance (FO1..FO8 covered, and beyond)
    "fanouts": (0.5, 1.0, 2.0, 4.0, 8.0, 16.0),
    # estimate of gate capacitance per um of transistor width, to place the load grid before
    # simulating; the measured input capacitance must then lie inside the grid (checked)
    "gate_cap_ff_per_um": 1.5,
    "load_digits": 2,              # significant digits of the load unit (fF)
    "slew_low": 0.2, "slew_high": 0.8,   # transition thresholds, fractions of the supply
    "delay_level": 0.5,            # delay threshold, fraction of the supply
    "settle_ns": 1.0,              # hold of the first vector before the first edge
    # each vector is held for base + the input ramp + per_fo x the load's fanout (ns): the
    # outputs must settle (checked), and a short hold at small loads keeps the runs quick
    "period_ns": {"tt": (1.0, 0.3), "ss": (1.5, 0.5), "ff": (1.0, 0.25), "tt_m40": (1.0, 0.3),
                  "tt_125": (1.2, 0.35)},
    "margin_ns": 0.05,             # the energy window of a step starts this long before its edge
    "settled": 0.02,               # at the end of a step every output is within 2 % of its rail
    "step_ps": 10.0,               # ngspice print step
    "max_step_ps": 100.0,          # ngspice's largest time step (edges get smaller ones)
    "reltol": 1e-4,
    "trtol": 1,                    # tighter truncation-error control than ngspice's 7: 1 % delays
    "integrator_f": 1e-12,         # charge integrators: 1 V per pC ...
    "integrator_ohm": 1e9,         # ... with a DC path (time constant 1 ms, runs last < 1 us)
    "ref_slew": 2, "ref_load": 3,  # the stated table point: datasheet, specify block, arc check
    "budget_s": 20.0,              # one cell at one corner, all arcs, model load included
}

# Views: floats in committed views are written with this many significant digits (Python "g"),
# so regenerating them is byte-stable.
VIEWS = {
    "digits": 4,
    "arc_tolerance": 0.1,          # an arc re-simulated at a table point within 10 % of Liberty
    "check_points": ((2, 3), (0, 0), (4, 5)),   # (slew, load) indices the arc check re-simulates
    "lef_tolerance_um": 0.0005,    # LEF pin rectangles equal to the layout's (below the 1 nm dbu)
}

# Grader rubric limits that are not design rules.
GRADE = {
    "nodecap_limit": 1.5,   # lab 2: internal-node capacitance at most 1.5 x the reference's
    "budget_s": 20.0,       # one lab-1 submission, every check at tt and ss, on one core
}
