"""maj3i_bbl: Y = !(A&B | B&C | A&C), the inverting 3-input majority voter in branch-based logic.

Lab 3 reference.  Three NMOS branches of two (Y - A - B - vss, vss - B - C - Y, Y - C - A - vss)
share their contacts in one strip, Y [A B] vss [B C] Y [C A] vss; the PMOS strip is the same with
vdd, so each gate column is one poly line through both strips.  Twelve transistors, eight sites.

Joins: B (columns 5 and 7) and C (9 and 11) by poly bridges across the channel over the rail
contacts (vss/vdd at column 6) and the Y contacts (column 10), which are joined elsewhere;
A (columns 3 and 13) by a met1 bar in the channel; Y in met1 along each strip (columns 2 and
10), its two strips joined by an li1 stripe at column 1, which is the Y pin.  Pins A, B and C
are li1 stripes across the channel.
"""
import klayout.db as kdb

import rules as r

WN, WP = 3 * r.FET_W_MIN / 2, 2 * r.FET_W_MIN  # 0.63 / 0.84 um

layout = kdb.Layout()
cell = r.new_slice(layout, "maj3i_bbl", sites=8)
col = [k * r.COLUMN for k in range(16)]
ys, rails = (2, 10), (6, 14)                      # contact columns: Y and vss/vdd
gates = {3: "A", 5: "B", 7: "B", 9: "C", 11: "C", 13: "A"}
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
half_li = r.LI_WIDTH / 2

stripes = {}
for kind, w, rail_y in (("n", WN, 0), ("p", WP, r.SLICE_HEIGHT)):
    y0, y1 = r.fet_row(cell, kind, col[2] - edge, col[14] + edge, w)
    for k in ys + rails:
        stripes[kind, k] = r.diff_contacts(cell, col[k], y0, y1)
    for k in rails:
        lo, hi = stripes[kind, k]
        r.box(cell, r.LI, col[k] - half_li, rail_y, col[k] + half_li, hi if kind == "n" else lo)
    stripes[kind] = ((y0 + y1) / 2, stripes[kind, ys[0]])
for k in gates:
    r.gate(cell, col[k], r.NDIFF_Y0 - r.POLY_ENDCAP, r.PDIFF_Y1 + r.POLY_ENDCAP)

# Y: met1 along each strip joins columns 2 and 10; the li1 stripe at column 1 joins the strips.
met_half = r.MCON_SIZE / 2 + r.MET1_ENC_MCON
for kind in ("n", "p"):
    yc, _ = stripes[kind]
    for k in ys:
        r.mcon(cell, col[k], yc)
    r.box(cell, r.MET1, col[ys[0]], yc - met_half, col[ys[1]], yc + met_half)
(yn_lo, n_top), (p_bottom, yp_hi) = stripes["n"][1], stripes["p"][1]
r.pin(cell, "Y", col[1] - half_li, yn_lo, col[1] + half_li, yp_hi)
for lo, hi in ((yn_lo, n_top), (p_bottom, yp_hi)):
    r.box(cell, r.LI, col[1] - half_li, lo, col[2], hi)

# Inputs: one row of poly contacts low in the channel; the li1 stripes above them stay free for
# a router's met1 track, the A bar takes the row itself.
y0 = max(stripes["n", k][1] for k in ys + rails) + r.LI_SPACE
y1 = min(stripes["p", k][0] for k in ys + rails) - r.LI_SPACE
pad_half = r.LICON_SIZE / 2 + r.POLY_ENC_LICON_1D
yc = y0 + pad_half
for a, b in ((5, 7), (9, 11)):                    # poly bridges, as tall as a contact pad
    r.box(cell, r.POLY, col[a] - r.FET_L / 2, yc - pad_half, col[b] + r.FET_L / 2, yc + pad_half)
contacts = [(3, "A"), (6, "B"), (10, "C"), (13, None)]
for k, name in contacts:
    r.poly_contact(cell, col[k], yc)
    shape = (col[k] - half_li, y0, col[k] + half_li, y1)
    if name:
        r.pin(cell, name, *shape)
    else:
        r.box(cell, r.LI, *shape)
r.npc_strip(cell, yc, col[contacts[0][0]], col[contacts[-1][0]])
for k in (3, 13):
    r.mcon(cell, col[k], yc)
r.box(cell, r.MET1, col[3], yc - met_half, col[13], yc + met_half)

layout.write("maj3i_bbl.gds")
