"""nor3: Y = !(A | B | C), the elementary branch-based NOR.

Lab 1 reference.  Three NMOS branches of one transistor (vss - A - Y, Y - B - vss, vss - C - Y)
sharing their contacts, and one PMOS branch of three (vdd - A - B - C - Y, no contact between
the gates).  Branches meet only at Y, joined in met1 along the right edge so the channel stays free for
the pins.  Five sites.
"""
import klayout.db as kdb

import rules as r

WN, WP = 3 * r.FET_W_MIN / 2, 5 * r.FET_W_MIN / 2  # 0.63 / 1.05 um

layout = kdb.Layout()
cell = r.new_slice(layout, "nor3", sites=5)
c0, xa, c1, xb, c2, xc, c3 = (k * r.COLUMN for k in range(2, 9))
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
half_li = r.LI_WIDTH / 2

# NMOS branches: vss at c0 and c2, Y at c1 and c3.
n0, n1 = r.fet_row(cell, "n", c0 - edge, c3 + edge, WN)
for x in (c0, c2):
    _, vss_top = r.diff_contacts(cell, x, n0, n1)
    r.box(cell, r.LI, x - half_li, 0, x + half_li, vss_top)
yn_lo, n_top = r.diff_contacts(cell, c1, n0, n1)
r.diff_contacts(cell, c3, n0, n1)

# PMOS branch: vdd at c0, Y at c3.
p0, p1 = r.fet_row(cell, "p", c0 - edge, c3 + edge, WP)
p_bottom, _ = r.diff_contacts(cell, c0, p0, p1)
r.box(cell, r.LI, c0 - half_li, p_bottom, c0 + half_li, r.SLICE_HEIGHT)
r.diff_contacts(cell, c3, p0, p1)

for x in (xa, xb, xc):
    r.gate(cell, x, n0 - r.POLY_ENDCAP, p1 + r.POLY_ENDCAP)

# Y: met1 joins the drains along the right edge, away from the pins: li1 stubs carry the
# drains at c3 out to a met1 column, and a met1 bar over the NMOS row brings in c1.
xm = r.cell_width(cell) - r.MET1_SPACE / 2 - r.MCON_SIZE / 2 - r.MET1_ENC_MCON_1D
yn, yp = n_top - r.LI_ENC_LICON_1D - r.LICON_SIZE / 2, (p0 + p1) / 2
met_half = r.MCON_SIZE / 2 + r.MET1_ENC_MCON
for y in (yn, yp):
    r.box(cell, r.LI, c3, y - half_li, xm + half_li, y + half_li)
    r.mcon(cell, xm, y)
r.mcon(cell, c1, yn)
r.box(cell, r.MET1, xm - r.MET1_WIDTH / 2, yn, xm + r.MET1_WIDTH / 2, yp)
r.box(cell, r.MET1, c1, yn - met_half, xm, yn + met_half)
r.pin(cell, "Y", c1 - half_li, yn_lo, c1 + half_li, n_top)

# A, B, C: poly contacts in the channel, spread apart just enough for poly.2.
pad = r.LICON_SIZE + 2 * r.POLY_ENC_LICON
spread = max(0, pad + r.POLY_SPACE - (xb - xa))
y0, y1 = n_top + r.LI_SPACE, p_bottom - r.LI_SPACE
yc = (y0 + y1) / 2
pads = [(name, x + (i - 1) * spread) for i, (name, x) in enumerate((("A", xa), ("B", xb), ("C", xc)))]
for name, x in pads:
    r.poly_contact(cell, x, yc)
    r.pin(cell, name, x - half_li, y0, x + half_li, y1)
r.npc_strip(cell, yc, pads[0][1], pads[-1][1])

layout.write("nor3.gds")
