"""ha_bbl: SUM = A ^ B, COUT = A & B, the half adder in branch-based logic.

Lab 2 reference: 16 transistors, 12 sites, true outputs.  Three stages, each a sum of products made
only of branches (NMOS stacks from the stage output to vss, PMOS stacks from vdd to it) that meet
nowhere but at that output:

  An = !A, Bn = !B     input inverters, one NMOS and one PMOS branch each
  SUM = A ^ B          NMOS branches SUM-B-A-vss and SUM-An-Bn-vss,
                       PMOS branches vdd-A-Bn-SUM and vdd-B-An-SUM
  COUT = !(An | Bn)    NMOS branches COUT-An-vss and COUT-Bn-vss, PMOS branch vdd-Bn-An-COUT

Every gate column is one poly line through both rows, so the branches are ordered until the NMOS
and the PMOS row want the same input in each column: two strips with one diffusion break,
  NMOS  An [A] vss [Bn An] SUM [B A] vss  |  Bn [B] vss [Bn] COUT [An] vss
  PMOS  vdd [A Bn] SUM [An B] vdd [A] An  |  Bn [B] vdd [Bn An] COUT
(each inverter's NMOS and PMOS sit in different columns that share its input's poly line).
The wiring is two li1 tracks above and below the row of gate contacts, li1 on the contact
stripes, and met1 where li1 would cross; the tables below list it.
"""
import klayout.db as kdb

import rules as r

WN, WP = 3 * r.FET_W_MIN / 2, 5 * r.FET_W_MIN / 2  # 0.63 / 1.05 um, as in lab 1
SITES = 12

# The two diffusion rows, column by column (x = k * COLUMN; gates on odd k, contacts on even k).
# A contact column names the net it joins; a column with no contact in a row is the inner node
# of a stack there.  Strips run from the first to the last contact of each block.
BLOCKS = [(2, 12), (16, 22)]
N_ROW = {2: "An", 4: "vss", 8: "SUM", 12: "vss", 16: "Bn", 18: "vss", 20: "COUT", 22: "vss"}
P_ROW = {2: "vdd", 6: "SUM", 10: "vdd", 12: "An", 16: "Bn", 18: "vdd", 22: "COUT"}
GATES = {3: "A", 5: "Bn", 7: "An", 9: "B", 11: "A", 17: "B", 19: "Bn", 21: "An"}

# Routing.  x in half columns (COLUMN / 2); six horizontal levels, bottom to top:
#   N1  over the NMOS contacts        LT  li1 track below the gate contacts
#   CH  the row of gate contacts      UT  li1 track above the gate contacts
#   P1, P2  over the PMOS contacts
# Each wire is a polyline on li1 or met1; an mcon joins the two where a wire changes layer.
N1, LT, CH, UT, P1, P2 = "N1", "LT", "CH", "UT", "P1", "P2"
LI, M1 = "li1", "met1"
WIRES = [
    (LI, "A", [(6, CH), (6, LT), (22, LT), (22, CH)]),
    (LI, "B", [(18, CH), (18, UT), (26, UT), (26, CH), (34, CH)]),
    (M1, "Bn", [(10, CH), (10, LT), (25, LT)]),
    (LI, "Bn", [(25, LT), (32, LT), (32, N1)]),
    (LI, "Bn", [(32, LT), (38, LT), (38, CH)]),
    (LI, "Bn", [(38, CH), (38, UT), (32, UT), (32, P1)]),
    (LI, "An", [(4, N1), (3, N1), (3, LT), (2, LT), (2, UT), (14, UT), (14, CH)]),
    (LI, "An", [(14, UT), (15, UT)]),
    (M1, "An", [(15, UT), (41, UT)]),
    (LI, "An", [(41, UT), (42, UT), (42, CH)]),
    (M1, "An", [(24, UT), (24, P1)]),
    (LI, "COUT", [(40, N1), (41, N1), (41, LT), (46, LT), (46, UT), (45, UT), (45, P1), (44, P1)]),
    (LI, "SUM", [(16, N1), (11, N1)]),
    (M1, "SUM", [(11, N1), (6, N1), (6, UT), (11, UT), (11, P1), (12, P1)]),
]
MCONS = [
    ("Bn", 10, CH), ("SUM", 11, N1), ("SUM", 12, P1), ("An", 15, UT),
    ("An", 24, P1), ("Bn", 25, LT), ("An", 41, UT),
]
# Pins (row, column): inputs on a gate contact (CH), outputs on a contact stripe (N1 or P1).  The
# wires keep met1 away from them, so a router can land an mcon on a met1 track there.
PINS = {"A": (CH, 11), "B": (CH, 9), "SUM": (P1, 6), "COUT": (P1, 22)}

# ---------------------------------------------------------------------------------------------
layout = kdb.Layout()
cell = r.new_slice(layout, "ha_bbl", sites=SITES)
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

layout.write("ha_bbl.gds")
