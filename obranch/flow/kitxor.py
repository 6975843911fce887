"""No kit look-alikes: a KLayout XOR of diffusion, poly, li1 and met1 between each project cell
and every sky130_fd_sc_hd cell of the same width.  A zero XOR means the cell is a kit cell."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import rules
from .common import KIT_HD, Check, Finding, timed

KIT_GDS = KIT_HD / "gds" / "sky130_fd_sc_hd.gds"
LAYERS = (rules.DIFF, rules.POLY, rules.LI, rules.MET1)


def _shapes(cell: kdb.Cell) -> dict[rules.Layer, kdb.Region]:
    layout = cell.layout()
    return {l: kdb.Region(cell.begin_shapes_rec(layout.layer(l.layer, l.datatype))).merged()
            for l in LAYERS}


def _width(cell: kdb.Cell) -> int:
    """Width in nm from the cell's outline (ours or the kit's layer), or its bounding box."""
    layout = cell.layout()
    b = kdb.Box()
    for l in (rules.BOUNDARY, rules.KIT_BOUNDARY):
        b += cell.bbox_per_layer(layout.layer(l.layer, l.datatype))
    if b.empty():
        b = cell.bbox()
    return round(b.width() * layout.dbu / rules.DBU)


class Library(dict):
    """name -> top cell of a GDS library; holds its Layout so the cells stay valid."""

    def __init__(self, gds: Path):
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        super().__init__({c.name: c for c in self.layout.top_cells()})


def library(gds: Path = KIT_GDS) -> Library:
    return Library(gds)


def _xor(a: dict, b: dict) -> tuple[float, float]:
    """(area of the XOR, area of the union) summed over the layers, um^2."""
    x = u = 0
    for l in LAYERS:
        x += (a[l] ^ b[l]).area()
        u += (a[l] + b[l]).merged().area()
    return x, u


@timed
def check_no_lookalike(cell_gds: Path, cell_name: str, kit: Library,
                       name: str = "kit_xor") -> Check:
    layout = kdb.Layout()
    layout.read(str(cell_gds))
    mine = layout.cell(cell_name)
    ours, width = _shapes(mine), _width(mine)
    same = [k for k in kit.values() if _width(k) == width]
    best, findings = None, []
    for k in same:
        x, u = _xor(ours, _shapes(k))
        frac = x / u if u else 1
        if best is None or frac < best[1]:
            best = (k.name, frac)
        if x == 0:
            findings.append(Finding("kit_xor", f"{cell_name} is identical to {k.name} on diff, poly, "
                                               f"li1 and met1"))
    closest = f"closest: {best[0]}, XOR {best[1]:.0%} of the union" if best else "no kit cell this wide"
    detail = (f"differs from all {len(same)} kit cells of its width; {closest}" if not findings
              else findings[0].text)
    return Check(name, not findings, detail, findings,
                 data={"compared": len(same), "closest": best[0] if best else None,
                       "xor_fraction": round(best[1], 4) if best else None})
