"""inv_1: Y = !A, the smallest branch-based cell (one NMOS branch, one PMOS branch).

Lab 1 reference.  Three sites wide.  Left diffusion column: sources on the rails; right column:
the drains, joined by the Y stripe; the gate is contacted on the left, between the rail stripes.
"""
import klayout.db as kdb

import rules as r

WN, WP = 0.63, 1.05  # a literal dimension: the grader and the scanner must refuse it

layout = kdb.Layout()
cell = r.new_slice(layout, "inv_1", sites=3)
xg = r.cell_width(cell) / 2
xs, xd = xg - r.GATE_PITCH / 2, xg + r.GATE_PITCH / 2  # source and drain contact columns
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
for kind, w, rail_y in (("n", WN, 0), ("p", WP, r.SLICE_HEIGHT)):
    y0, y1 = r.fet_row(cell, kind, xs - edge, xd + edge, w)
    s0, s1 = r.diff_contacts(cell, xs, y0, y1)
    r.box(cell, r.LI, xs - r.LI_WIDTH / 2, rail_y, xs + r.LI_WIDTH / 2, s1 if kind == "n" else s0)
    r.diff_contacts(cell, xd, y0, y1)
    if kind == "n":
        n_top = s1
    else:
        p_bottom = s0

r.gate(cell, xg, r.NDIFF_Y0 - r.POLY_ENDCAP, r.PDIFF_Y1 + r.POLY_ENDCAP)

# Y: one li1 stripe over both drain columns.
half_li = r.LI_WIDTH / 2
y_lo, y_hi = r.NDIFF_Y0, r.PDIFF_Y1
r.pin(cell, "Y", xd - half_li, y_lo, xd + half_li, y_hi)

# A: gate contact left of the gate, far enough from Y; its li1 pad is the pin.
a_right = xd - half_li - r.LI_SPACE
xa = a_right - half_li
ya = (n_top + p_bottom) / 2
r.poly_contact(cell, xa, ya)
r.npc_strip(cell, ya, xa, xa)
r.pin(cell, "A", xs - half_li, n_top + r.LI_SPACE, a_right, p_bottom - r.LI_SPACE)

layout.write("inv_1.gds")
