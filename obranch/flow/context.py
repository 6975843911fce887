"""Place a cell where it will live: between tap cells, and in a 3 x 3 abutment array whose rows
are flipped to share rails and whose middle column is mirrored (the LEF says SYMMETRY X Y).

Both go into one GDS with one top cell, far enough apart not to interact, so each DRC deck runs
once per cell."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb

from .. import rules

END_CELL = "tap_3"
ARRAY = 3


def _load(layout: kdb.Layout, gds: Path) -> kdb.Cell:
    before = {c.cell_index() for c in layout.each_cell()}
    layout.read(str(gds))
    new = [c for c in layout.top_cells() if c.cell_index() not in before]
    return new[0] if new else layout.cell(Path(gds).stem)


def _width(cell: kdb.Cell) -> float:
    return cell.dbbox_per_layer(rules.BOUNDARY.index(cell.layout())).width()


def write_context(cell_gds: Path, end_gds: Path, out: Path) -> str:
    """Write out (GDS) with a top cell '<name>_ctx'; return that top cell's name."""
    layout = kdb.Layout()
    layout.dbu = rules.DBU
    cell = _load(layout, cell_gds)
    end = cell if cell.name == END_CELL else _load(layout, end_gds)
    top = layout.create_cell(f"{cell.name}_ctx")
    w, we, h = _width(cell), _width(end), rules.SLICE_HEIGHT
    placed = []  # where each copy of the cell under test went, to map findings back to it

    def place(c, x, y, mirror_x=False, mirror_y=False):
        # mirror_x flips about the x axis (rows), mirror_y about the y axis (columns)
        if mirror_x and mirror_y:
            t = kdb.DCplxTrans(1, 180, False, x, y)
        elif mirror_x:
            t = kdb.DCplxTrans(1, 0, True, x, y)
        elif mirror_y:
            t = kdb.DCplxTrans(1, 180, True, x, y)
        else:
            t = kdb.DCplxTrans(1, 0, False, x, y)
        top.insert(kdb.DCellInstArray(c.cell_index(), t))
        if c is cell:
            placed.append({"trans": t.to_s(), "where": "between tap cells" if not placed else
                           "in the abutment array"})

    # 1. tap - cell - tap
    place(end, 0, 0)
    place(cell, we, 0)
    place(end, we + w, 0)
    # 2. the array, beside the context row: rows share rails (odd rows flipped), and the middle
    #    column is mirrored left-right
    x0 = 2 * we + w + rules.NWELL_SPACE + 2 * rules.SITE_WIDTH
    for row in range(ARRAY):
        flip = row % 2 == 1
        y = (row + 1) * h if flip else row * h
        x = x0
        place(end, x, y, mirror_x=flip)
        x += we
        for col in range(ARRAY):
            mirror = col % 2 == 1
            place(cell, x + (w if mirror else 0), y, mirror_x=flip, mirror_y=mirror)
            x += w
        place(end, x, y, mirror_x=flip)
    layout.write(str(out))
    out.with_suffix(".json").write_text(json.dumps({"cell": cell.name, "width": w, "placed": placed}))
    return top.name


def locate(ctx_gds: Path, box: tuple[float, float, float, float]) -> str:
    """Say where a finding in the context layout lies, in the cell's own coordinates."""
    info = json.loads(ctx_gds.with_suffix(".json").read_text())
    found = kdb.DBox(*box)
    cell_box = kdb.DBox(0, 0, info["width"], rules.SLICE_HEIGHT)
    for p in info["placed"]:
        t = kdb.DCplxTrans.from_s(p["trans"])
        local = t.inverted() * found
        if cell_box.enlarged(rules.GRID, rules.GRID).overlaps(local) or cell_box.contains(local.center()):
            return (f"({local.left:.3f}, {local.bottom:.3f})-({local.right:.3f}, {local.top:.3f}) um "
                    f"in {info['cell']}, {p['where']}")
    return f"({found.left:.3f}, {found.bottom:.3f})-({found.right:.3f}, {found.top:.3f}) um, outside the cell (in a tap cell)"
