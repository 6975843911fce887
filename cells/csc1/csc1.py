"""csc1 (CS-C1): Y = !(A0 | A1&(B0 | B1&CI)), the carry-select box of two sections in one
branch-based stage.

Lab 4 reference.  A0/A1 are the upper section's carries for carry-in 0/1, B0/B1 the lower
section's, CI the incoming carry; Y is the complement of the carry out.  A0=1, A1=0 and B0=1, B1=0
never happen, so the branches that only serve them are left out:
  NMOS branches  Y - A0 - vss,  Y - A1 - B0 - vss,  Y - CI - A1 - B1 - vss
  PMOS branches  Y - A1 - vdd,  Y - A0 - B1 - vdd,  Y - CI - A0 - B0 - vdd
Twelve transistors.

Each input drives one NMOS and one PMOS gate except A1 (two NMOS, one PMOS) and A0 (one NMOS, two
PMOS), so seven gate columns: column 3 carries an NMOS-only A1 gate, column 15 a PMOS-only A0
gate, and the strips are staggered by one column:
  NMOS  Y [A1 B0] vss [A0] Y [CI A1 B1] vss          (columns 2 to 14)
  PMOS        vdd [B0 A0 CI] Y [A1] vdd [B1 A0] Y    (columns 4 to 16)
Joins: A1 (columns 3, 11) and A0 (7, 15) by two met1 bars low in the channel, one above the
other, so the pins' upper met1 track stays free for a router (hence W = 0.42/0.84 um: a taller
channel).  Y: met1 along each strip, an li1 stripe at column 17 (the pin) joins them.  Nine sites.
"""
import klayout.db as kdb

import rules as r

WN, WP = r.FET_W_MIN, 2 * r.FET_W_MIN  # 0.42 / 0.84 um

layout = kdb.Layout()
cell = r.new_slice(layout, "csc1", sites=9)
col = [k * r.COLUMN for k in range(18)]
edge = r.LICON_SIZE / 2 + r.DIFF_ENC_LICON
half_li = r.LI_WIDTH / 2
met_half = r.MCON_SIZE / 2 + r.MET1_ENC_MCON
gates = {3: "A1", 5: "B0", 7: "A0", 9: "CI", 11: "A1", 13: "B1", 15: "A0"}
pins = {3, 5, 7, 9, 13}                      # the pad of each input that carries its pin
rows = {  # strip extent and contact column -> net (no entry: inner node of a stack)
    "n": ((2, 14), {2: "Y", 6: "vss", 8: "Y", 14: "vss"}),
    "p": ((4, 16), {4: "vdd", 10: "Y", 12: "vdd", 16: "Y"}),
}

stripes, mid, span = {}, {}, {}
for kind, w, rail_y in (("n", WN, 0), ("p", WP, r.SLICE_HEIGHT)):
    (a, b), contacts = rows[kind]
    y0, y1 = span[kind] = r.fet_row(cell, kind, col[a] - edge, col[b] + edge, w)
    mid[kind] = (y0 + y1) / 2
    for k, net in contacts.items():
        lo, hi = stripes[kind, k] = r.diff_contacts(cell, col[k], y0, y1)
        if net in ("vss", "vdd"):
            r.box(cell, r.LI, col[k] - half_li, rail_y, col[k] + half_li, hi if kind == "n" else lo)

# Channel: one row of poly contacts at its bottom; two met1 bars for A1 and A0 above it.
y0 = max(hi for (kind, _), (_, hi) in stripes.items() if kind == "n") + r.LI_SPACE
y1 = min(lo for (kind, _), (lo, _) in stripes.items() if kind == "p") - r.LI_SPACE
pad_half = r.LICON_SIZE / 2 + r.POLY_ENC_LICON_1D
yc = y0 + pad_half
bar_lo = y0 + r.MCON_SIZE / 2
bar_hi = bar_lo + 2 * met_half + r.MET1_SPACE

bottom, top = r.NDIFF_Y0 - r.POLY_ENDCAP, r.PDIFF_Y1 + r.POLY_ENDCAP
for k in gates:
    n_gate = col[k] < col[rows["n"][0][1]]   # the NMOS strip ends before column 15
    p_gate = col[k] > col[rows["p"][0][0]]   # the PMOS strip starts after column 3
    r.gate(cell, col[k], bottom if n_gate else yc - pad_half, top if p_gate else yc + pad_half)

pad = r.LICON_SIZE + 2 * r.POLY_ENC_LICON
spread = max(0, pad + r.POLY_SPACE - 2 * r.COLUMN)
xs = {k: col[k] + (i - (len(gates) - 1) / 2) * spread for i, k in enumerate(gates)}
for k, name in gates.items():
    r.poly_contact(cell, xs[k], yc)
    shape = (xs[k] - half_li, y0, xs[k] + half_li, y1)
    if k in pins:
        r.pin(cell, name, *shape)
    else:
        r.box(cell, r.LI, *shape)
r.npc_strip(cell, yc, xs[3], xs[15])
for (a, b), y in (((3, 11), bar_hi), ((7, 15), bar_lo)):     # A1 above, A0 below
    for k in (a, b):
        r.mcon(cell, xs[k], y)
    r.box(cell, r.MET1, xs[a], y - met_half, xs[b], y + met_half)

# Y: met1 along the NMOS strip (2, 8) out to column 17 and along the PMOS strip (10, 16); the
# li1 stripe at column 17, fed from column 16 in the PMOS strip, joins them and is the pin.
for kind, ks in (("n", (2, 8, 17)), ("p", (10, 16))):
    for k in ks:
        r.mcon(cell, col[k], mid[kind])
    r.box(cell, r.MET1, col[ks[0]], mid[kind] - met_half, col[ks[-1]], mid[kind] + met_half)
r.box(cell, r.LI, col[16], stripes["p", 16][0], col[17] + half_li, stripes["p", 16][1])
r.pin(cell, "Y", col[17] - half_li, mid["n"] - r.MCON_SIZE / 2, col[17] + half_li, stripes["p", 16][1])

layout.write("csc1.gds")
