"""nand2: Y = !(A & B), the elementary branch-based NAND.

Lab 1 reference.  One NMOS branch (vss - A - B - Y, a stack with no contact between the gates)
and two PMOS branches (Y - A - vdd and vdd - B - Y) sharing their vdd contact; the branches meet
only at Y, joined in met1 along the right edge so the channel stays free for the pins.  Four sites: gates on track centres, contacts between them (columns of rules.COLUMN).
"""
import klayout.db as kdb

import rules as r

WN, WP = 3 * r.FET_W_MIN / 2, 5 * r.FET_W_MIN / 2  # 0.63 / 1.05 um

layout = kdb.Layout()
cell = r.new_slice(layout, "nand2", sites=4)
c0, xa, c1, xb, c2 = (k * r.COLUMN for k in range(2, 7))
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
half_li = r.LI_WIDTH / 2

# NMOS branch: vss at c0, Y at c2.
n0, n1 = r.fet_row(cell, "n", c0 - edge, c2 + edge, WN)
_, vss_top = r.diff_contacts(cell, c0, n0, n1)
r.box(cell, r.LI, c0 - half_li, 0, c0 + half_li, vss_top)
yn_lo, n_top = r.diff_contacts(cell, c2, n0, n1)

# PMOS branches: Y at c0 and c2, vdd at c1.
p0, p1 = r.fet_row(cell, "p", c0 - edge, c2 + edge, WP)
p_bottom, _ = r.diff_contacts(cell, c1, p0, p1)
r.box(cell, r.LI, c1 - half_li, p_bottom, c1 + half_li, r.SLICE_HEIGHT)
r.diff_contacts(cell, c2, p0, p1)

for x in (xa, xb):
    r.gate(cell, x, n0 - r.POLY_ENDCAP, p1 + r.POLY_ENDCAP)

# Y: met1 joins the three drains along the right edge, away from the pins: li1 stubs carry the
# NMOS and PMOS drains at c2 out to a met1 column, and a met1 bar over the PMOS row brings in c0.
# The channel between the rows stays free for the A and B pins and a router's way to them.
xm = r.cell_width(cell) - r.MET1_SPACE / 2 - r.MCON_SIZE / 2 - r.MET1_ENC_MCON_1D
yn, yp = n_top - r.LI_ENC_LICON_1D - r.LICON_SIZE / 2, (p0 + p1) / 2
met_half = r.MCON_SIZE / 2 + r.MET1_ENC_MCON
for y in (yn, yp):
    r.box(cell, r.LI, c2, y - half_li, xm + half_li, y + half_li)
    r.mcon(cell, xm, y)
r.mcon(cell, c0, yp)
r.box(cell, r.MET1, xm - r.MET1_WIDTH / 2, yn, xm + r.MET1_WIDTH / 2, yp)
r.box(cell, r.MET1, c0, yp - met_half, xm, yp + met_half)
y_lo, y_hi = r.diff_contacts(cell, c0, p0, p1)
r.pin(cell, "Y", c0 - half_li, y_lo, c0 + half_li, y_hi)

# A and B: poly contacts in the channel, each pushed away from the other just enough for poly.2.
pad = r.LICON_SIZE + 2 * r.POLY_ENC_LICON
push = r.snap((pad + r.POLY_SPACE - (xb - xa)) / 2 + r.GRID / 2)
y0, y1 = n_top + r.LI_SPACE, p_bottom - r.LI_SPACE
yc = (y0 + y1) / 2
for name, x in (("A", xa - push), ("B", xb + push)):
    r.poly_contact(cell, x, yc)
    r.pin(cell, name, x - half_li, y0, x + half_li, y1)
r.npc_strip(cell, yc, xa - push, xb + push)

layout.write("nand2.gds")
