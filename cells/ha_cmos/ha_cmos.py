"""ha_cmos: SUM = A ^ B, COUT = A & B, the half adder in static CMOS.

Lab 2 reference: 14 transistors, 13 sites, true outputs.  Conventional static CMOS with
series-parallel networks that share inner nodes:

  X = !(A & B)           NAND: NMOS series vss-A-n1-B-X, PMOS A and B in parallel
  Y = !((A | B) & X)     OAI21, = A xnor B: NMOS A || B from vss to m, then X from m to Y;
                         PMOS X from vdd to Y, in parallel with the series vdd-A-q-B-Y
  SUM = !Y, COUT = !X    output inverters

m carries three transistors (the grader's branch check fails on it, as it should for CMOS).
One poly line per gate column serves both rows; three strips, two diffusion breaks:
  NMOS  SUM [Y] vss  |  Y [X] m  |  X [B A] vss [A] m [B] vss [X] COUT
  PMOS  SUM [Y] vdd  |  Y [X] vdd  |  Y [B A] vdd [A] X [B] vdd [X] COUT
m has two contacts (columns 10 and 20), joined in met1.  The wiring is two li1 tracks above and
below the row of gate contacts, li1 on the contact stripes, and met1 where li1 would cross; the
tables below list it.
"""
import klayout.db as kdb

import rules as r

WN, WP = 3 * r.FET_W_MIN / 2, 5 * r.FET_W_MIN / 2  # 0.63 / 1.05 um, as in lab 1
SITES = 13

# The two diffusion rows, column by column (x = k * COLUMN; gates on odd k, contacts on even k).
# A contact column names the net it joins; a column with no contact in a row is the inner node
# of a stack there.  Strips run from the first to the last contact of each block.
BLOCKS = [(2, 4), (8, 10), (14, 24)]
N_ROW = {2: "SUM", 4: "vss", 8: "Y", 10: "m", 14: "X", 18: "vss", 20: "m", 22: "vss", 24: "COUT"}
P_ROW = {2: "SUM", 4: "vdd", 8: "Y", 10: "vdd", 14: "Y", 18: "vdd", 20: "X", 22: "vdd", 24: "COUT"}
GATES = {3: "Y", 9: "X", 15: "B", 17: "A", 19: "A", 21: "B", 23: "X"}

# Routing.  x in half columns (COLUMN / 2); six horizontal levels, bottom to top:
#   N1  over the NMOS contacts        LT  li1 track below the gate contacts
#   CH  the row of gate contacts      UT  li1 track above the gate contacts
#   P1, P2  over the PMOS contacts
# Each wire is a polyline on li1 or met1; an mcon joins the two where a wire changes layer.
N1, LT, CH, UT, P1, P2 = "N1", "LT", "CH", "UT", "P1", "P2"
LI, M1 = "li1", "met1"
WIRES = [
    (LI, "A", [(34, CH), (38, CH)]),
    (LI, "B", [(30, CH), (30, LT), (42, LT), (42, CH)]),
    (LI, "X", [(18, CH), (18, LT), (27, LT), (27, N1), (28, N1)]),
    (LI, "X", [(26, LT), (26, UT), (46, UT), (46, CH)]),
    (LI, "X", [(40, UT), (40, P1)]),
    (LI, "m", [(20, N1), (24, N1)]),
    (M1, "m", [(24, N1), (40, N1)]),
    (LI, "COUT", [(48, N1), (48, LT), (50, LT), (50, UT), (49, UT), (49, P1), (48, P1)]),
    (LI, "SUM", [(4, N1), (4, LT), (2, LT), (2, UT), (4, UT), (4, P1)]),
    (LI, "Y", [(6, CH), (7, CH), (7, LT), (15, LT), (15, N1), (16, N1)]),
    (LI, "Y", [(14, LT), (14, UT), (16, UT), (16, P1)]),
    (LI, "Y", [(16, UT), (23, UT), (23, P1), (28, P1)]),
]
MCONS = [
    ("m", 24, N1), ("m", 40, N1),
]
# Pins (row, column): inputs on a gate contact (CH), outputs on a contact stripe (N1 or P1).  The
# wires keep met1 away from them, so a router can land an mcon on a met1 track there.
PINS = {"A": (CH, 19), "B": (CH, 15), "SUM": (N1, 2), "COUT": (N1, 24)}

# ---------------------------------------------------------------------------------------------
layout = kdb.Layout()
cell = r.new_slice(layout, "ha_cmos", sites=SITES)
half_li, half_m1 = r.LI_WIDTH / 2, r.MET1_WIDTH / 2
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
pad_half = r.LICON_SIZE / 2 + r.LI_ENC_LICON_1D          # li1 pad of a gate contact, half height

# Contacts: one licon at the bottom of the NMOS strip, two at the top of the PMOS strip, so the
# channel between the strips holds two li1 tracks around the row of gate contacts.
n_span = r.LICON_SIZE + 2 * r.DIFF_ENC_LICON_1D
p_span = 2 * r.LICON_SIZE + r.LICON_SPACE + 2 * r.DIFF_ENC_LICON_1D
stripes = {}                                              # (row, column) -> li1 (y0, y1)
for row, w, nets, rail_y in ((N1, WN, N_ROW, 0), (P1, WP, P_ROW, r.SLICE_HEIGHT)):
    for k0, k1 in BLOCKS:
        y0, y1 = r.fet_row(cell, "n" if row == N1 else "p", k0 * r.COLUMN - edge, k1 * r.COLUMN + edge, w)
    span = (y0, y0 + n_span) if row == N1 else (y1 - p_span, y1)
    for k, net in nets.items():
        x = k * r.COLUMN
        lo, hi = stripes[row, k] = r.diff_contacts(cell, x, *span)
        if net in ("vss", "vdd"):
            r.box(cell, r.LI, x - half_li, rail_y, x + half_li, hi if row == N1 else lo)
for k in GATES:
    r.gate(cell, k * r.COLUMN, r.NDIFF_Y0 - r.POLY_ENDCAP, r.PDIFF_Y1 + r.POLY_ENDCAP)

# The levels (y of each wire's centre line).
y_ch = r.MET1_OFFSET + 4 * r.MET1_PITCH                   # a met1 track, so input pins meet it
y_lt = y_ch - pad_half - r.LI_SPACE - half_li
y_ut = y_ch + pad_half + r.LI_SPACE + half_li
y_n1 = r.NDIFF_Y0 + r.DIFF_ENC_LICON_1D + r.LICON_SIZE / 2  # on the NMOS contact
y_p1 = min(lo for (row, _), (lo, hi) in stripes.items() if row == P1) + r.MCON_SIZE / 2
y_p2 = y_p1 + r.MCON_SIZE + 2 * r.MET1_ENC_MCON + r.MET1_SPACE
LEVEL = {N1: y_n1, LT: y_lt, CH: y_ch, UT: y_ut, P1: y_p1, P2: y_p2}

# Gate contacts in one row at y_ch.  Pads of neighbouring gates (one contact column apart) are
# spread apart just enough for poly.2, each run of neighbours symmetrically about its middle;
# the li1 pad also covers the gate's own column, where the wires meet it.
pad = r.LICON_SIZE + 2 * r.POLY_ENC_LICON
spread = max(0, pad + r.POLY_SPACE - 2 * r.COLUMN)
runs, run = [], []
for k in sorted(GATES):
    if run and k - run[-1] > 2:
        runs.append(run)
        run = []
    run.append(k)
runs.append(run)
for run in runs:
    for i, k in enumerate(run):
        x = k * r.COLUMN
        xc = x + (i - (len(run) - 1) / 2) * spread
        r.poly_contact(cell, xc, y_ch)
        r.box(cell, r.LI, min(x, xc) - half_li, y_ch - pad_half, max(x, xc) + half_li, y_ch + pad_half)
first, last = runs[0], runs[-1]
r.npc_strip(cell, y_ch, first[0] * r.COLUMN - (len(first) - 1) / 2 * spread,
            last[-1] * r.COLUMN + (len(last) - 1) / 2 * spread)

# Wires and mcons.
for layer, net, points in WIRES:
    half, shape = (half_li, r.LI) if layer == LI else (half_m1, r.MET1)
    for (xa, la), (xb, lb) in zip(points, points[1:]):
        xa, xb = xa * r.COLUMN / 2, xb * r.COLUMN / 2
        ya, yb = LEVEL[la], LEVEL[lb]
        r.box(cell, shape, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
for net, x, level in MCONS:
    r.mcon(cell, x * r.COLUMN / 2, LEVEL[level])

# Pins: an input on its gate contact's li1 pad, an output on its contact stripe.
for name, (row, k) in PINS.items():
    x = k * r.COLUMN
    lo, hi = (y_ch - pad_half, y_ch + pad_half) if row == CH else stripes[row, k]
    r.pin(cell, name, x - half_li, lo, x + half_li, hi)

layout.write("ha_cmos.gds")
