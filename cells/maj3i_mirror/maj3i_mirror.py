"""maj3i_mirror: Y = !(A&B | B&C | A&C), the mirror carry gate (carry stage of the mirror adder).

Lab 3 reference, the counterpart of maj3i_bbl.  Ten transistors: in each network a parallel pair
A || B from the rail to an inner node, C from that node to Y, and a series pair A - B from the rail
to Y.  The PMOS network is the same graph as the NMOS one (the gate is self-dual), so both strips
take the same path and every gate column is one poly line:

    vss [B] n1 [A] vss [A] n2 [B] Y [C] n1        (and vdd, p1, p2 above)

Seven sites.  Joins: A (columns 5 and 7) by a poly bridge over the rail contacts at column 6;
B (columns 3 and 9) by an li1 bar in the channel; the inner node (columns 4 and 12) by a met1 bar
along each strip, away from the rail; Y (column 10) in met1 along the right edge, reached by li1
stubs over the channel end of column 12 (whose stripes keep one contact, at the rail end), so the
channel stays free for the pins and a router's way to them.  Pins A, B and C are li1 across the
channel, Y the NMOS drain.
"""
import klayout.db as kdb

import rules as r

WN, WP = 3 * r.FET_W_MIN / 2, 2 * r.FET_W_MIN  # 0.63 / 0.84 um

layout = kdb.Layout()
cell = r.new_slice(layout, "maj3i_mirror", sites=7)
col = [k * r.COLUMN for k in range(14)]
rails, inner, out = (2, 6), (4, 12), 10          # contact columns (8 is the uncontacted n2/p2)
gates = {3: "B", 5: "A", 7: "A", 9: "B", 11: "C"}
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
half_li = r.LI_WIDTH / 2
met_half = r.MCON_SIZE / 2 + r.MET1_ENC_MCON     # half height of an mcon's met1 pad
met_half_x = r.MCON_SIZE / 2 + r.MET1_ENC_MCON_1D

stripes = {}
for kind, w, rail_y in (("n", WN, 0), ("p", WP, r.SLICE_HEIGHT)):
    y0, y1 = r.fet_row(cell, kind, col[2] - edge, col[12] + edge, w)
    for k in rails + inner + (out,):
        if k == inner[1]:
            # the outer inner-node stripe keeps one contact, at its rail end, so that Y's li1
            # stub can pass over the channel end of it on the way to the right edge
            one = r.LICON_SIZE + 2 * r.DIFF_ENC_LICON_1D
            lo, hi = (y0, y0 + one) if kind == "n" else (y1 - one, y1)
            stripes[kind, k] = r.diff_contacts(cell, col[k], lo, hi)
        else:
            stripes[kind, k] = r.diff_contacts(cell, col[k], y0, y1)
    for k in rails:
        lo, hi = stripes[kind, k]
        r.box(cell, r.LI, col[k] - half_li, rail_y, col[k] + half_li, hi if kind == "n" else lo)
for k in gates:
    r.gate(cell, col[k], r.NDIFF_Y0 - r.POLY_ENDCAP, r.PDIFF_Y1 + r.POLY_ENDCAP)

# Inner nodes n1/p1: mcons at the rail end of their stripes and a minimum-width met1 bar between.
lo_n, hi_n = stripes["n", out]
lo_p, hi_p = stripes["p", out]
rail_gap = r.RAIL_WIDTH / 2 + r.MET1_SPACE + met_half
y_n1 = r.snap(max(lo_n + r.MCON_SIZE / 2, rail_gap))
y_p1 = r.snap(min(hi_p - r.MCON_SIZE / 2, r.SLICE_HEIGHT - rail_gap))
bar = r.MET1_WIDTH / 2
for y in (y_n1, y_p1):
    for k in inner:
        r.mcon(cell, col[k], y)
    r.box(cell, r.MET1, col[inner[0]], y - bar, col[inner[1]], y + bar)
# Y: li1 stubs along the channel end of its stripes carry both drains over the shortened inner
# node stripes to a met1 column on the right edge; the channel stays free for the input pins.
xm = r.cell_width(cell) - r.MET1_SPACE / 2 - met_half_x
y_yn, y_yp = r.snap(hi_n - half_li), r.snap(lo_p + half_li)
for y in (y_yn, y_yp):
    r.box(cell, r.LI, col[out], y - half_li, xm + half_li, y + half_li)
    r.mcon(cell, xm, y)
r.box(cell, r.MET1, xm - bar, y_yn, xm + bar, y_yp)
r.pin(cell, "Y", col[out] - half_li, lo_n, col[out] + half_li, hi_n)

# Inputs: two rows of poly contacts in the channel.  Lower row: B on columns 3 and 9 with a
# minimum-width li1 bar between, along the bottom of their pads.  Upper row: A on the bridge over
# column 6, just clear of the bar (the higher it sat, the nearer the p+ diffusion, licon.9), and
# C on column 11.
y0 = max(stripes["n", k][1] for k in rails + inner + (out,)) + r.LI_SPACE
y1 = min(stripes["p", k][0] for k in rails + inner + (out,)) - r.LI_SPACE
pad_half = r.LICON_SIZE / 2 + r.POLY_ENC_LICON_1D
y_lo = y0 + pad_half
bar_top = y_lo - pad_half + r.LI_WIDTH
y_hi = bar_top + r.LI_SPACE + pad_half
r.box(cell, r.POLY, col[5] - r.FET_L / 2, y_hi - pad_half, col[7] + r.FET_L / 2, y_hi + pad_half)
# C's pad moves off its gate line, away from B's pad on column 9, just enough for poly.2.
x_c = col[11] + max(0, r.LICON_SIZE + 2 * r.POLY_ENC_LICON + r.POLY_SPACE - 2 * r.COLUMN)
for x, y in ((col[3], y_lo), (col[9], y_lo), (col[6], y_hi), (x_c, y_hi)):
    r.poly_contact(cell, x, y)
r.box(cell, r.LI, col[3], y_lo - pad_half, col[9], bar_top)
r.pin(cell, "B", col[3] - half_li, y0, col[3] + half_li, y1)
r.pin(cell, "A", col[6] - half_li, y_hi - pad_half, col[6] + half_li, y1)
r.pin(cell, "C", x_c - half_li, y0, x_c + half_li, y1)
# one npc shape over both rows (two strips would sit closer than npc.2 allows)
npc = r.LICON_SIZE / 2 + r.NPC_ENC_PC
r.box(cell, r.NPC, col[3] - npc, y_lo - npc, x_c + npc, y_hi + npc)

layout.write("maj3i_mirror.gds")
