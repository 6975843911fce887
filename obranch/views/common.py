"""What the views share: where each view of a cell lives, and how a float is written.

Committed views (cells/<cell>/<cell>.lef, <cell>__tt.lib, <cell>__ss.lib, datasheet.md, the
numbers in <cell>.v, lib/obranch_site.lef, reports/kit_comparison.md) are written with every
float in Python's "g" format with VIEWS["digits"] significant digits ("-0" written "0"); that is
the normalisation that makes regenerating them byte-stable.  Everything else (characterisation
data, PNGs, extra corners, timing) goes to build/views/."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .. import rules
from ..corners import CORNERS, VIEWS
from ..flow.common import BUILD, ROOT

SITE = "obranch"
VIEW_BUILD = BUILD / "views"


def fmt(v: float, digits: int | None = None) -> str:
    s = f"{v:.{digits or VIEWS['digits']}g}"
    return "0" if s == "-0" else s


def lib_name(cell: str, corner: str) -> str:
    return f"{cell}__{corner}.lib"


def corner_label(corner: str) -> str:
    """sky130-style operating-condition name, e.g. tt_025C_1v80 or tt_n40C_1v80."""
    section, vdd, temp = CORNERS[corner]
    t = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    return f"{section}_{t}C_{vdd:.2f}".replace(".", "v")


class Paths:
    """Where the views of one cell go; root is the checkout (or a scratch copy in tests)."""

    def __init__(self, cell: str, root: Path = ROOT, build: Path = VIEW_BUILD):
        self.cell, self.root, self.build = cell, root, build / cell
        self.folder = root / "cells" / cell

    def lef(self) -> Path:
        return self.folder / f"{self.cell}.lef"

    def lib(self, corner: str) -> Path:
        from ..corners import CI_CORNERS
        where = self.folder if corner in CI_CORNERS else self.build
        return where / lib_name(self.cell, corner)

    def verilog(self) -> Path:
        return self.folder / f"{self.cell}.v"

    def datasheet(self) -> Path:
        return self.folder / "datasheet.md"

    def png(self) -> Path:
        return self.build / f"{self.cell}.png"

    def data(self, corner: str) -> Path:
        return self.build / f"char_{corner}.json"


def site_lef(root: Path = ROOT) -> Path:
    return root / "lib" / f"{SITE}_site.lef"


def library(corner: str, root: Path = ROOT) -> Path:
    """The library of every cell at a corner (CI corners in lib/, the others in build/views/)."""
    from ..corners import CI_CORNERS
    return (root / "lib" if corner in CI_CORNERS else VIEW_BUILD) / f"obranch__{corner}.lib"


def kit_report(root: Path = ROOT) -> Path:
    return root / "reports" / "kit_comparison.md"


def cell_box(gds: Path) -> kdb.DBox:
    """The cell's boundary (prBoundary) in um."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return top.dbbox_per_layer(rules.BOUNDARY.index(layout))


def area(gds: Path) -> float:
    b = cell_box(gds)
    return b.width() * b.height()
