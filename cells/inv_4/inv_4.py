"""inv_4: Y = !A at four times the drive of inv_1: four NMOS and four PMOS branches in parallel.

Lab 1 reference.  Six sites.  Rails on contact columns c0, c2, c4 and Y on c1, c3; the four
gates are joined by a poly bar across the channel and contacted once, left of the first Y stripe.
"""
import klayout.db as kdb

import rules as r

WN, WP = 3 * r.FET_W_MIN / 2, 5 * r.FET_W_MIN / 2  # 0.63 / 1.05 um per finger

layout = kdb.Layout()
cell = r.new_slice(layout, "inv_4", sites=6)
contacts = [k * r.COLUMN for k in range(2, 11, 2)]
gates = [k * r.COLUMN for k in range(3, 11, 2)]
rails, drains = contacts[0::2], contacts[1::2]
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
half_li = r.LI_WIDTH / 2

tops, bottoms = [], []
for kind, w, rail_y in (("n", WN, 0), ("p", WP, r.SLICE_HEIGHT)):
    y0, y1 = r.fet_row(cell, kind, contacts[0] - edge, contacts[-1] + edge, w)
    for x in rails:
        lo, hi = r.diff_contacts(cell, x, y0, y1)
        r.box(cell, r.LI, x - half_li, rail_y, x + half_li, hi if kind == "n" else lo)
        (tops if kind == "n" else bottoms).append(hi if kind == "n" else lo)
    for x in drains:
        r.diff_contacts(cell, x, y0, y1)
for x in gates:
    r.gate(cell, x, r.NDIFF_Y0 - r.POLY_ENDCAP, r.PDIFF_Y1 + r.POLY_ENDCAP)

# Y: li1 stripes on both drain columns from the NMOS to the PMOS diffusion, joined in the channel.
n_top, p_bottom = max(tops), min(bottoms)
y0, y1 = n_top + r.LI_SPACE, p_bottom - r.LI_SPACE
for x in drains:
    r.box(cell, r.LI, x - half_li, r.NDIFF_Y0, x + half_li, r.PDIFF_Y1)
r.pin(cell, "Y", drains[0] - half_li, r.NDIFF_Y0, drains[0] + half_li, r.PDIFF_Y1)
r.box(cell, r.LI, drains[0], y1 - r.LI_WIDTH, drains[-1], y1)

# A: a poly bar joins the gates below the Y link; one contact left of the first Y stripe.
ybar = y0 + r.LI_ENC_LICON_1D + r.LICON_SIZE / 2
r.box(cell, r.POLY, gates[0], ybar - r.FET_L / 2, gates[-1], ybar + r.FET_L / 2)
xa = drains[0] - half_li - r.LI_SPACE - half_li
r.poly_contact(cell, xa, ybar)
r.npc_strip(cell, ybar, xa, xa)
r.pin(cell, "A", rails[0] - half_li, y0, drains[0] - half_li - r.LI_SPACE, y1)

layout.write("inv_4.gds")
