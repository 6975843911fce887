"""csc0_cmos: Y = !(C0 | C1&CI), CS-C0 in conventional static CMOS: one AOI21 gate.

Lab 4 reference, the counterpart of csc0.  Correct for every input, including C0=1, C1=0:
  NMOS  Y - C0 - vss  in parallel with  Y - C1 - CI - vss      (the same graph as csc0)
  PMOS  Y - C0 - p1, then p1 - C1 - vdd in parallel with p1 - CI - vdd
The PMOS network is the dual of the NMOS one, so p1 joins three transistors: not a branch.
Six transistors.

  NMOS  Y [C0] vss [CI C1] Y        PMOS  Y [C0] p1 [CI] vdd [C1] p1
Y: an li1 stripe at column 1 joins the strips' column-2 contacts and is the pin; met1 along the
NMOS strip brings in column 8.  p1 (columns 4 and 8): met1 along the PMOS strip.  Five sites.
"""
import klayout.db as kdb

import rules as r

WN, WP = 3 * r.FET_W_MIN / 2, 5 * r.FET_W_MIN / 2  # 0.63 / 1.05 um, as csc0

layout = kdb.Layout()
cell = r.new_slice(layout, "csc0_cmos", sites=5)
col = [k * r.COLUMN for k in range(10)]
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
half_li = r.LI_WIDTH / 2
met_half = r.MCON_SIZE / 2 + r.MET1_ENC_MCON
gates = {3: "C0", 5: "CI", 7: "C1"}
rows = {  # contact column -> net, per strip (no entry: inner node of a stack, not contacted)
    "n": {2: "Y", 4: "vss", 8: "Y"},
    "p": {2: "Y", 4: "p1", 6: "vdd", 8: "p1"},
}

stripes, mid = {}, {}
for kind, w, rail_y in (("n", WN, 0), ("p", WP, r.SLICE_HEIGHT)):
    y0, y1 = r.fet_row(cell, kind, col[2] - edge, col[8] + edge, w)
    mid[kind] = (y0 + y1) / 2
    for k, net in rows[kind].items():
        lo, hi = stripes[kind, k] = r.diff_contacts(cell, col[k], y0, y1)
        if net in ("vss", "vdd"):
            r.box(cell, r.LI, col[k] - half_li, rail_y, col[k] + half_li, hi if kind == "n" else lo)
for k in gates:
    r.gate(cell, col[k], r.NDIFF_Y0 - r.POLY_ENDCAP, r.PDIFF_Y1 + r.POLY_ENDCAP)

# met1 along the NMOS strip joins the Y contacts (2, 8), along the PMOS strip the p1 contacts (4, 8).
for kind, (a, b) in (("n", (2, 8)), ("p", (4, 8))):
    for k in (a, b):
        r.mcon(cell, col[k], mid[kind])
    r.box(cell, r.MET1, col[a], mid[kind] - met_half, col[b], mid[kind] + met_half)
# Y: the li1 stripe at column 1 joins both strips' column-2 contacts; it is the pin.
for kind in ("n", "p"):
    r.box(cell, r.LI, col[1] - half_li, stripes[kind, 2][0], col[2], stripes[kind, 2][1])
r.pin(cell, "Y", col[1] - half_li, stripes["n", 2][0], col[1] + half_li, stripes["p", 2][1])

# Inputs: one row of poly contacts in the channel, pads spread apart just enough for poly.2;
# each pin is an li1 stripe across the channel.
y0 = max(stripes["n", k][1] for k in rows["n"]) + r.LI_SPACE
y1 = min(stripes["p", k][0] for k in rows["p"]) - r.LI_SPACE
yc = (y0 + y1) / 2
pad = r.LICON_SIZE + 2 * r.POLY_ENC_LICON
spread = max(0, pad + r.POLY_SPACE - 2 * r.COLUMN)
xs = [col[k] + (i - (len(gates) - 1) / 2) * spread for i, k in enumerate(gates)]
for x, name in zip(xs, gates.values()):
    r.poly_contact(cell, x, yc)
    r.pin(cell, name, x - half_li, y0, x + half_li, y1)
r.npc_strip(cell, yc, xs[0], xs[-1])

layout.write("csc0_cmos.gds")
