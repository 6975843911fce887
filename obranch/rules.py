"""The obranch rules table: every GDS layer and every dimension the labs use.

This is the one file a student script may import besides ``klayout.db``. Each entry is a number
that remembers the kit rule it comes from (``POLY_SPACE.rule == "poly.2"``), so a script reads
like the design manual.  Units are micrometres; every value is on the 0.005 um grid.

Three parts:
  1. layers   - GDS layer/datatype pairs, as the kit's Magic and KLayout set-up read them;
  2. rules    - widths, spacings, enclosures, extensions and areas of sky130A;
  3. slice    - the obranch slice template (height, rails, taps, tracks) and a few drawing helpers
                that only combine the entries above.

The values are checked against the kit's own decks by ``tests/test_00_rules.py``.
"""
from __future__ import annotations

from typing import NamedTuple

import klayout.db as kdb


class Dim(float):
    """A dimension in um that carries the kit rule it comes from (``.rule``) and a short text."""

    def __new__(cls, value: float, rule: str, what: str):
        self = super().__new__(cls, value)
        self.rule, self.what = rule, what
        return self

    def __repr__(self):
        return f"{float(self):g} ({self.rule})"


class Layer(NamedTuple):
    layer: int
    datatype: int
    name: str  # the kit's layer.purpose name

    def index(self, layout: kdb.Layout) -> int:
        return layout.layer(self.layer, self.datatype)


# --------------------------------------------------------------------------------------------
# 1. Layers (sky130A GDS numbers; see libs.tech/klayout/tech/sky130A.map)
# --------------------------------------------------------------------------------------------
NWELL = Layer(64, 20, "nwell.drawing")
NWELL_LABEL = Layer(64, 5, "nwell.label")
DIFF = Layer(65, 20, "diff.drawing")
TAP = Layer(65, 44, "tap.drawing")
POLY = Layer(66, 20, "poly.drawing")
LICON = Layer(66, 44, "licon1.drawing")
LI = Layer(67, 20, "li1.drawing")
LI_LABEL = Layer(67, 5, "li1.label")
LI_PIN = Layer(67, 16, "li1.pin")
MCON = Layer(67, 44, "mcon.drawing")
MET1 = Layer(68, 20, "met1.drawing")
MET1_LABEL = Layer(68, 5, "met1.label")
MET1_PIN = Layer(68, 16, "met1.pin")
VIA = Layer(68, 44, "via.drawing")
MET2 = Layer(69, 20, "met2.drawing")
MET2_LABEL = Layer(69, 5, "met2.label")
MET2_PIN = Layer(69, 16, "met2.pin")
NSDM = Layer(93, 44, "nsdm.drawing")
PSDM = Layer(94, 20, "psdm.drawing")
NPC = Layer(95, 20, "npc.drawing")
BOUNDARY = Layer(235, 4, "prBoundary.boundary")
KIT_BOUNDARY = Layer(236, 0, "boundary")  # the outline layer of the kit's own cells

LAYERS = {k: v for k, v in globals().items() if isinstance(v, Layer)}

# --------------------------------------------------------------------------------------------
# 2. Design rules (sky130A periphery rules; names as in the kit's rule tables)
# --------------------------------------------------------------------------------------------
DBU = Dim(0.001, "gds.dbu", "GDS database unit")
GRID = Dim(0.005, "x.1", "manufacturing grid")

# diffusion and tap
DIFF_WIDTH = Dim(0.15, "difftap.1", "min diff/tap width")
FET_W_MIN = Dim(0.42, "difftap.2", "min transistor width (no standard-cell marker drawn)")
DIFF_SPACE = Dim(0.27, "difftap.3", "min diff/tap spacing")
NWELL_ENC_PDIFF = Dim(0.18, "difftap.8", "nwell enclosure of p+ diff")
NDIFF_NWELL_SPACE = Dim(0.34, "difftap.9", "n+ diff spacing to nwell")
NWELL_ENC_NTAP = Dim(0.18, "difftap.10", "nwell enclosure of n+ tap")
PTAP_NWELL_SPACE = Dim(0.13, "difftap.11", "p+ tap spacing to nwell")

# wells and implants
NWELL_WIDTH = Dim(0.84, "nwell.1", "min nwell width")
NWELL_SPACE = Dim(1.27, "nwell.2a", "min nwell spacing")
SDM_WIDTH = Dim(0.38, "nsd.1", "min nsdm/psdm width")
SDM_ENC_DIFF = Dim(0.125, "nsd.5a", "nsdm/psdm enclosure of diff and tap")

# poly
POLY_WIDTH = Dim(0.15, "poly.1a", "min poly width = gate length L")
POLY_SPACE = Dim(0.21, "poly.2", "min poly spacing")
POLY_DIFF_SPACE = Dim(0.075, "poly.4", "poly (off gate) spacing to diff")
DIFF_EXT_GATE = Dim(0.25, "poly.7", "diff extension beyond gate (source/drain)")
POLY_ENDCAP = Dim(0.13, "poly.8", "poly extension beyond diff (endcap)")

# licon (contact from diff/tap/poly to li1)
LICON_SIZE = Dim(0.17, "licon.1", "licon width and length")
LICON_SPACE = Dim(0.17, "licon.2", "licon spacing")
DIFF_ENC_LICON = Dim(0.04, "licon.5a", "diff enclosure of licon")
DIFF_ENC_LICON_1D = Dim(0.06, "licon.5c", "diff enclosure of licon on one pair of sides")
TAP_ENC_LICON_1D = Dim(0.12, "licon.7", "tap enclosure of licon on one pair of sides")
POLY_ENC_LICON = Dim(0.05, "licon.8", "poly enclosure of licon")
POLY_ENC_LICON_1D = Dim(0.08, "licon.8a", "poly enclosure of licon on one pair of sides")
LICON_GATE_SPACE = Dim(0.055, "licon.11", "diff licon spacing to gate")
PC_DIFF_SPACE = Dim(0.19, "licon.14", "poly licon spacing to diff")
NPC_ENC_PC = Dim(0.1, "licon.15", "npc enclosure of poly licon")
NPC_WIDTH = Dim(0.27, "npc.1", "min npc width")
NPC_DIFF_LICON_SPACE = Dim(0.09, "licon.4", "diff licon spacing to npc")

# li1
LI_WIDTH = Dim(0.17, "li.1", "min li1 width")
LI_SPACE = Dim(0.17, "li.3", "min li1 spacing")
LI_ENC_LICON_1D = Dim(0.08, "li.5", "li1 enclosure of licon on one pair of sides")
LI_AREA = Dim(0.0561, "li.6", "min li1 area (um^2)")

# mcon (li1 to met1) and met1
MCON_SIZE = Dim(0.17, "ct.1", "mcon width and length")
MCON_SPACE = Dim(0.19, "ct.2", "mcon spacing")
MET1_WIDTH = Dim(0.14, "met1.1", "min met1 width")
MET1_SPACE = Dim(0.14, "met1.2", "min met1 spacing")
MET1_ENC_MCON = Dim(0.03, "met1.4", "met1 enclosure of mcon")
MET1_ENC_MCON_1D = Dim(0.06, "met1.5", "met1 enclosure of mcon on one pair of sides")
MET1_AREA = Dim(0.083, "met1.6", "min met1 area (um^2)")

# via (met1 to met2) and met2
VIA_SIZE = Dim(0.15, "via.1a", "via width and length")
VIA_SPACE = Dim(0.17, "via.2", "via spacing")
MET1_ENC_VIA = Dim(0.055, "via.4a", "met1 enclosure of via")
MET1_ENC_VIA_1D = Dim(0.085, "via.5a", "met1 enclosure of via on one pair of sides")
MET2_WIDTH = Dim(0.14, "met2.1", "min met2 width")
MET2_SPACE = Dim(0.14, "met2.2", "min met2 spacing")
MET2_ENC_VIA = Dim(0.055, "met2.4", "met2 enclosure of via")
MET2_ENC_VIA_1D = Dim(0.085, "met2.5", "met2 enclosure of via on one pair of sides")
MET2_AREA = Dim(0.0676, "met2.6", "min met2 area (um^2)")

# devices the labs may use (the only ones)
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
FET_L = Dim(0.15, "poly.1a", "gate length of nfet_01v8/pfet_01v8")

# --------------------------------------------------------------------------------------------
# 3. Slice template
# --------------------------------------------------------------------------------------------
# Tracks follow the kit's routing grid (sky130_fd_sc_hd tech LEF) so routers reach our li1 pins.
MET1_PITCH = Dim(0.34, "techlef.met1.pitch", "horizontal met1 track pitch")
MET1_OFFSET = Dim(0.17, "techlef.met1.offset", "first horizontal met1 track")
MET2_PITCH = Dim(0.46, "techlef.met2.pitch", "vertical met2 track pitch (bit lines)")
MET2_OFFSET = Dim(0.23, "techlef.met2.offset", "first vertical met2 track")
SLICE_TRACKS = 10  # met1 pitches per slice: 10 x 0.34 = 3.40 um (a whole multiple, as required)
SLICE_HEIGHT = Dim(SLICE_TRACKS * MET1_PITCH, "template.height", "slice height")
SITE_WIDTH = Dim(MET2_PITCH, "template.site", "site width = met2 track pitch")
RAIL_WIDTH = Dim(0.48, "template.rail", "vdd/vss met1 rail width, centred on the slice edge")

# Derived template geometry: every value below is an expression over the rules above.
# Tap strips are centred on the slice edges so that flipped slices share them with the rails.
TAP_HALF = Dim(LICON_SIZE / 2 + DIFF_ENC_LICON, "template.tap_half", "half height of a tap strip (licon.5a)")
SDM_HALF = Dim(TAP_HALF + SDM_ENC_DIFF, "template.sdm_half", "half height of a tap strip's implant (nsd.5a)")
LICON_PITCH = Dim(LICON_SIZE + LICON_SPACE, "template.licon_pitch", "licon pitch in a column (licon.1, licon.2)")
NDIFF_Y0 = Dim(TAP_HALF + DIFF_SPACE, "template.ndiff_y0", "lowest edge of n+ diff (difftap.3 from the tap)")
PDIFF_Y1 = Dim(SLICE_HEIGHT - NDIFF_Y0, "template.pdiff_y1", "highest edge of p+ diff (difftap.3 from the tap)")
NWELL_Y0 = Dim(SLICE_HEIGHT / 2, "template.nwell", "nwell lower edge, the same in every cell")
NWELL_Y1 = Dim(SLICE_HEIGHT + TAP_HALF + NWELL_ENC_NTAP, "template.nwell_y1", "nwell upper edge (difftap.10)")
NDIFF_Y1_MAX = Dim(NWELL_Y0 - NDIFF_NWELL_SPACE, "template.ndiff_y1_max", "highest edge of n+ diff (difftap.9)")
PDIFF_Y0_MIN = Dim(NWELL_Y0 + NWELL_ENC_PDIFF, "template.pdiff_y0_min", "lowest edge of p+ diff (difftap.8)")
# A contacted gate pitch: gate, licon-to-gate space, licon, space, gate.
GATE_PITCH = Dim(POLY_WIDTH + 2 * LICON_GATE_SPACE + LICON_SIZE, "template.gate_pitch", "contacted gate pitch (poly.1a, licon.11, licon.1)")
TAP_INSET = Dim(NWELL_ENC_NTAP, "template.tap_inset", "gap between a tap strip's end and the cell side (difftap.10)")
TAP_MIN_SITES = 3  # narrower cells (fill) have no room for a tap contact on the site grid (licon.7)
COLUMN = Dim(SITE_WIDTH / 2, "template.column", "gates on odd, contacts on even multiples")
LI_PITCH = Dim(LI_WIDTH + LI_SPACE, "template.li_pitch", "li1 track pitch (li.1, li.3)")
MAX_CELL_AREA = Dim(64 * SITE_WIDTH * SLICE_HEIGHT, "template.max_area", "largest cell a lab accepts (um^2)")


def snap(v: float) -> float:
    """Round a coordinate to the manufacturing grid."""
    return round(round(v / GRID) * GRID, 6)


def box(cell: kdb.Cell, layer: Layer, x0: float, y0: float, x1: float, y1: float) -> None:
    """Draw a rectangle (um) on a layer; corners are snapped to the grid."""
    b = kdb.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer.index(cell.layout())).insert(b)


def square(cell: kdb.Cell, layer: Layer, x: float, y: float, size: float) -> None:
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell: kdb.Cell, layer: Layer, text: str, x: float, y: float) -> None:
    cell.shapes(layer.index(cell.layout())).insert(kdb.DText(text, snap(x), snap(y)))


def pin(cell: kdb.Cell, name: str, x0: float, y0: float, x1: float, y1: float,
        drawing: Layer = LI, pin_layer: Layer = LI_PIN, text: Layer = LI_LABEL) -> None:
    """A cell pin: the drawn shape, the same shape on the pin purpose, and the pin name."""
    for layer in (drawing, pin_layer):
        box(cell, layer, x0, y0, x1, y1)
    label(cell, text, name, (x0 + x1) / 2, (y0 + y1) / 2)


def new_slice(layout: kdb.Layout, name: str, sites: int) -> kdb.Cell:
    """Start a cell on the slice template: boundary, vss/vdd rails, contacted p- and n-tap strips
    along the bottom and top edges, and the nwell over the upper half.  Returns the cell.

    The tap strips stop TAP_INSET short of the cell sides so that the nwell, which spans the full
    width, encloses the n-tap even for a cell standing alone.  Their contacts sit on the site
    grid (one per site, the end sites left out for licon.7), so that the strips of two different
    cells sharing a rail in flipped rows put their contacts on the same spots or far apart."""
    layout.dbu = DBU
    cell = layout.create_cell(name)
    w, h = sites * SITE_WIDTH, SLICE_HEIGHT
    box(cell, BOUNDARY, 0, 0, w, h)
    box(cell, NWELL, 0, NWELL_Y0, w, NWELL_Y1)
    for y, rail, sdm in ((0, "vss", PSDM), (h, "vdd", NSDM)):
        box(cell, sdm, 0, y - SDM_HALF, w, y + SDM_HALF)
        box(cell, LI, 0, y - LI_WIDTH / 2, w, y + LI_WIDTH / 2)
        if sites >= TAP_MIN_SITES:
            box(cell, TAP, TAP_INSET, y - TAP_HALF, w - TAP_INSET, y + TAP_HALF)
            for i in range(1, sites - 1):
                x = MET2_OFFSET + i * SITE_WIDTH
                square(cell, LICON, x, y, LICON_SIZE)
                square(cell, MCON, x, y, MCON_SIZE)
        pin(cell, rail, 0, y - RAIL_WIDTH / 2, w, y + RAIL_WIDTH / 2, MET1, MET1_PIN, MET1_LABEL)
    return cell


def cell_width(cell: kdb.Cell) -> float:
    return cell.dbbox_per_layer(BOUNDARY.index(cell.layout())).width()


def fet_row(cell: kdb.Cell, kind: str, x0: float, x1: float, w: float) -> tuple[float, float]:
    """Draw one diffusion strip of width w (the transistor W) from x0 to x1, with its implant
    across the whole cell. n rows sit on the bottom template edge, p rows on the top one.
    Returns the strip's (y0, y1)."""
    y0, y1 = (NDIFF_Y0, NDIFF_Y0 + w) if kind == "n" else (PDIFF_Y1 - w, PDIFF_Y1)
    box(cell, DIFF, x0, y0, x1, y1)
    box(cell, NSDM if kind == "n" else PSDM, 0, y0 - SDM_ENC_DIFF, cell_width(cell), y1 + SDM_ENC_DIFF)
    return y0, y1


def gate(cell: kdb.Cell, x: float, y0: float, y1: float) -> None:
    """A vertical poly line of length FET_L centred on x, from y0 to y1."""
    box(cell, POLY, x - FET_L / 2, y0, x + FET_L / 2, y1)


def diff_contacts(cell: kdb.Cell, x: float, y0: float, y1: float) -> tuple[float, float]:
    """A column of as many licons as fit in a diffusion strip from y0 to y1, centred on x, under
    a li1 stripe. Returns the li1 stripe's (y0, y1)."""
    room = y1 - y0 - 2 * DIFF_ENC_LICON_1D
    n = max(1, int((room + LICON_SPACE + GRID / 2) // LICON_PITCH))
    yc = (y0 + y1) / 2 - (n - 1) * LICON_PITCH / 2
    for i in range(n):
        square(cell, LICON, x, yc + i * LICON_PITCH, LICON_SIZE)
    top = yc + (n - 1) * LICON_PITCH + LICON_SIZE / 2 + LI_ENC_LICON_1D
    bottom = yc - LICON_SIZE / 2 - LI_ENC_LICON_1D
    box(cell, LI, x - LI_WIDTH / 2, bottom, x + LI_WIDTH / 2, top)
    return snap(bottom), snap(top)


def poly_contact(cell: kdb.Cell, x: float, y: float) -> None:
    """A licon on poly at (x, y) with its poly pad and li1 pad (pads extend in y).  The npc
    goes on separately (npc_strip), one strip per row of poly contacts, as npc.2 asks."""
    half = LICON_SIZE / 2
    box(cell, POLY, x - half - POLY_ENC_LICON, y - half - POLY_ENC_LICON_1D,
        x + half + POLY_ENC_LICON, y + half + POLY_ENC_LICON_1D)
    square(cell, LICON, x, y, LICON_SIZE)
    box(cell, LI, x - half, y - half - LI_ENC_LICON_1D, x + half, y + half + LI_ENC_LICON_1D)


def npc_strip(cell: kdb.Cell, y: float, x0: float, x1: float) -> None:
    """npc over a row of poly contacts centred at y, from the one at x0 to the one at x1."""
    e = LICON_SIZE / 2 + NPC_ENC_PC
    box(cell, NPC, x0 - e, y - e, x1 + e, y + e)


def mcon(cell: kdb.Cell, x: float, y: float) -> None:
    """An mcon at (x, y) with its met1 pad (enclosure 0.06 along x, 0.03 along y)."""
    half = MCON_SIZE / 2
    square(cell, MCON, x, y, MCON_SIZE)
    box(cell, MET1, x - half - MET1_ENC_MCON_1D, y - half - MET1_ENC_MCON,
        x + half + MET1_ENC_MCON_1D, y + half + MET1_ENC_MCON)


TABLE = {k: v for k, v in globals().items() if isinstance(v, Dim)}
