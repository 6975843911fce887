"""PNG pictures of layouts (with DRC markers when there are any), drawn with the kit's colours."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from .flow.common import LYP

MARKER = (255, 0)          # a layer no kit layer uses, for DRC markers
PIXELS_PER_UM = 120
MAX_PIXELS = 2400


def render(gds: Path, png: Path, top: str | None = None,
           markers: list[tuple[float, float, float, float]] | None = None) -> Path:
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(top) if top else layout.top_cell()
    if markers:
        li = layout.layer(*MARKER)
        grow = 1 / PIXELS_PER_UM * 4  # make a zero-width marker visible
        for x0, y0, x1, y1 in markers:
            cell.shapes(li).insert(kdb.DBox(x0 - grow, y0 - grow, x1 + grow, y1 + grow))
    view = lay.LayoutView()
    idx = view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.load_layer_props(str(LYP))
    if markers:
        props = lay.LayerPropertiesNode()
        props.source = f"{MARKER[0]}/{MARKER[1]}@1"
        props.name = "DRC errors"
        props.frame_color = props.fill_color = 0xFF0000
        props.dither_pattern = 1
        props.width = 3
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(cell.dbbox())
    box = cell.dbbox()
    scale = min(PIXELS_PER_UM, MAX_PIXELS / max(box.width(), box.height()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), int(box.width() * scale) + 1, int(box.height() * scale) + 1)
    del idx
    return png
