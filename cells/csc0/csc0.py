"""csc0 (CS-C0): Y = !(C0 | C1&CI), the carry-select box of one section, in one branch-based stage.

Lab 4 reference.  C0 and C1 are the section's carries for carry-in 0 and 1, CI the incoming carry;
Y is the complement of the carry out.  C0 = 1, C1 = 0 never happens (a carry computed with carry-in
1 is never lower than with carry-in 0), so the branches that only serve it are left out:
  NMOS branches  Y - C0 - vss  and  Y - C1 - CI - vss          (pull Y low when the carry is 1)
  PMOS branches  Y - C1 - vdd  and  Y - C0 - CI - vdd          (pull Y high when the carry is 0)
Six transistors; on the never-happen states (C0=1, C1=0) both networks would conduct.

One strip per network, one poly line per input through both, Y at both ends of both strips:
  NMOS  Y [C0] vss [CI C1] Y        PMOS  Y [C0 CI] vdd [C1] Y
Y: an li1 stripe at column 1 joins the strips' column-2 contacts and is the pin; met1 along each
strip brings in column 8.  The channel holds only the input pins.  Five sites.
"""
import klayout.db as kdb

import rules as r

WN, WP = 3 * r.FET_W_MIN / 2, 5 * r.FET_W_MIN / 2  # 0.63 / 1.05 um, as lab 1

layout = kdb.Layout()
cell = r.new_slice(layout, "csc0", sites=5)
col = [k * r.COLUMN for k in range(10)]
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
half_li = r.LI_WIDTH / 2
met_half = r.MCON_SIZE / 2 + r.MET1_ENC_MCON
gates = {3: "C0", 5: "CI", 7: "C1"}
rows = {  # contact column -> net, per strip (no entry: inner node of a stack, not contacted)
    "n": {2: "Y", 4: "vss", 8: "Y"},
    "p": {2: "Y", 6: "vdd", 8: "Y"},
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

# Y: met1 along each strip joins columns 2 and 8; the li1 stripe at column 1 joins the strips.
for kind in ("n", "p"):
    for k in (2, 8):
        r.mcon(cell, col[k], mid[kind])
    r.box(cell, r.MET1, col[2], mid[kind] - met_half, col[8], mid[kind] + met_half)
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

layout.write("csc0.gds")
