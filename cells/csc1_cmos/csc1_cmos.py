"""csc1_cmos: Y = !(A0 | A1&(B0 | B1&CI)), CS-C1 in conventional static CMOS: three stages.

Lab 4 reference, the counterpart of csc1.  Correct for every input.  The carry of the lower
section is formed first and restored, then combined with the upper section's carries:
  nb = !(B0 | B1&CI)   AOI21   (NMOS nb-B0-vss || nb-CI-n1-B1-vss; PMOS nb-B0-pb, pb-(B1||CI)-vdd)
  cb = !nb             inverter
  Y  = !(A0 | A1&cb)   AOI21   (NMOS Y-A0-vss || Y-cb-n2-A1-vss;   PMOS Y-A0-pa, pa-(A1||cb)-vdd)
Fourteen transistors (the paper's 18 is INV + NAND2 + NAND3 + NAND3 for the true carry).

  NMOS  vss [B1 CI] nb [B0] vss  .  vss [nb] cb  |  vss [A1 cb] Y [A0] vss
  PMOS  pb [B1] vdd [CI] pb [B0] nb  |  vdd [nb] cb  |  pa [A1] vdd [cb] pa [A0] Y
The PMOS strip breaks between the first AOI21 and the inverter (the NMOS one runs on under vss),
both strips break between the inverter and the second AOI21 (columns 15 to 17, where an li1 jog
joins the inverter's two drains).  Joins: pb and pa in met1 along the PMOS strip; nb by a met1 bar
low in the channel from its NMOS drain (column 6) to the inverter's gate (13), which a met1 bar
along the PMOS strip brings down from its PMOS drain (8); cb by a met1 bar low in the channel
from the jog (15) to its gate (21).  Y: met1 along the NMOS strip (22) to the li1 stripe at
column 25 (in the channel), which the PMOS drain (24) feeds and which is the pin.  W = 0.42/0.84 um as csc1.
Thirteen sites.
"""
import klayout.db as kdb

import rules as r

WN, WP = r.FET_W_MIN, 2 * r.FET_W_MIN  # 0.42 / 0.84 um, as csc1

layout = kdb.Layout()
cell = r.new_slice(layout, "csc1_cmos", sites=13)
col = [k * r.COLUMN for k in range(26)]
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
half_li = r.LI_WIDTH / 2
met_half = r.MCON_SIZE / 2 + r.MET1_ENC_MCON
gates = {3: "B1", 5: "CI", 7: "B0", 13: "nb", 19: "A1", 21: "cb", 23: "A0"}
inputs = {3, 5, 7, 19, 23}                   # pads that carry a pin
rows = {  # per strip: diffusion islands (first and last column) and contact column -> net
    "n": (((2, 14), (18, 24)), {2: "vss", 6: "nb", 8: "vss", 12: "vss", 14: "cb",
                                18: "vss", 22: "Y", 24: "vss"}),
    "p": (((2, 8), (12, 14), (18, 24)), {2: "pb", 4: "vdd", 6: "pb", 8: "nb", 12: "vdd", 14: "cb",
                                         18: "pa", 20: "vdd", 22: "pa", 24: "Y"}),
}

stripes, mid = {}, {}
for kind, w, rail_y in (("n", WN, 0), ("p", WP, r.SLICE_HEIGHT)):
    islands, contacts = rows[kind]
    for a, b in islands:
        y0, y1 = r.fet_row(cell, kind, col[a] - edge, col[b] + edge, w)
    mid[kind] = (y0 + y1) / 2
    for k, net in contacts.items():
        lo, hi = stripes[kind, k] = r.diff_contacts(cell, col[k], y0, y1)
        if net in ("vss", "vdd"):
            r.box(cell, r.LI, col[k] - half_li, rail_y, col[k] + half_li, hi if kind == "n" else lo)
for k in gates:
    r.gate(cell, col[k], r.NDIFF_Y0 - r.POLY_ENDCAP, r.PDIFF_Y1 + r.POLY_ENDCAP)

# Channel: one row of poly contacts at its bottom, met1 bars just above it; the pins' upper met1
# track stays free for a router.
y0 = max(hi for (kind, _), (_, hi) in stripes.items() if kind == "n") + r.LI_SPACE
y1 = min(lo for (kind, _), (lo, _) in stripes.items() if kind == "p") - r.LI_SPACE
yc = y0 + r.LICON_SIZE / 2 + r.POLY_ENC_LICON_1D
bar = y0 + r.MCON_SIZE / 2
pad = r.LICON_SIZE + 2 * r.POLY_ENC_LICON
spread = max(0, pad + r.POLY_SPACE - 2 * r.COLUMN)
xs = {}
for group in ((3, 5, 7), (13,), (19, 21, 23)):
    xs.update({k: col[k] + (i - (len(group) - 1) / 2) * spread for i, k in enumerate(group)})
for k, name in gates.items():
    r.poly_contact(cell, xs[k], yc)
    shape = (xs[k] - half_li, y0, xs[k] + half_li, y1)
    if k in inputs:
        r.pin(cell, name, *shape)
    else:
        r.box(cell, r.LI, *shape)
r.npc_strip(cell, yc, xs[3], xs[23])

yn, yp = mid["n"], mid["p"]


def hbar(x0, x1, y):
    r.box(cell, r.MET1, x0, y - met_half, x1, y + met_half)


def vbar(x, y0, y1):
    r.box(cell, r.MET1, x - met_half, y0, x + met_half, y1)


# pb, pa: met1 along the PMOS strip.
for a, b in ((2, 6), (18, 22)):
    r.mcon(cell, col[a], yp)
    r.mcon(cell, col[b], yp)
    hbar(col[a], col[b], yp)

# nb: NMOS drain (6) up to a bar low in the channel, over to the inverter's gate pad (13); the
# PMOS drain (8) along the PMOS strip to column 13 and down to the same pad.
r.mcon(cell, col[6], yn)
r.mcon(cell, xs[13], bar)
r.mcon(cell, col[8], yp)
vbar(col[6], yn, bar)
hbar(col[6], xs[13], bar)
hbar(col[8], xs[13], yp)
vbar(xs[13], bar, yp)

# cb: li1 jog from the inverter's drains (14) through column 15, then a channel bar to pad 21.
lo_n, hi_n = stripes["n", 14]
lo_p, hi_p = stripes["p", 14]
r.box(cell, r.LI, col[14], hi_n - r.LI_WIDTH, col[15] + half_li, hi_n)
r.box(cell, r.LI, col[15] - half_li, hi_n - r.LI_WIDTH, col[15] + half_li, lo_p + r.LI_WIDTH)
r.box(cell, r.LI, col[14], lo_p, col[15] + half_li, lo_p + r.LI_WIDTH)
r.mcon(cell, col[15], bar)
r.mcon(cell, xs[21], bar)
hbar(col[15], xs[21], bar)

# Y: the li1 stripe at column 25 runs from the channel (clear of the vss stripe at 24 in the
# NMOS strip) up to the PMOS drain (24), which feeds it in li1; it is the pin.  met1 along the
# NMOS strip from 22 and up column 25 reaches it in the channel.
r.mcon(cell, col[22], yn)
r.mcon(cell, col[25], bar)
hbar(col[22], col[25], yn)
vbar(col[25], yn - met_half, bar)
r.box(cell, r.LI, col[24], stripes["p", 24][0], col[25] + half_li, stripes["p", 24][1])
r.pin(cell, "Y", col[25] - half_li, y0, col[25] + half_li, stripes["p", 24][1])

layout.write("csc1_cmos.gds")
