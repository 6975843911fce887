"""Damaged copies of a built cell, each of which one check must catch.

Every function reads a cell's GDS, changes one thing and writes the copy; it returns a sentence
saying what it did, so a test failure names the damage."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import rules


def _open(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def _region(layout: kdb.Layout, cell: kdb.Cell, layer: rules.Layer) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(layer.index(layout))).merged()


def _um(layout: kdb.Layout, v: float) -> int:
    return round(v / layout.dbu)


def poly_space(gds: Path, out: Path) -> str:
    """Widen a gate's poly over the channel (off the diffusion) towards its right neighbour until
    the two are one grid step closer than poly.2 allows."""
    layout, cell = _open(gds)
    poly = _region(layout, cell, rules.POLY)
    diff = _region(layout, cell, rules.DIFF)
    gates = sorted((p.bbox() for p in poly.each() if (p.bbox() & diff.bbox()).area() > 0),
                   key=lambda b: b.left)
    for a, b in zip(gates, gates[1:]):
        gap = _um(layout, rules.POLY_SPACE - rules.GRID)
        if b.left - a.right <= gap:
            continue
        # the channel between the two diffusion rows, kept poly.4 away from both
        rows = sorted((d.bbox() for d in diff.each()), key=lambda d: d.bottom)
        y0 = rows[0].top + _um(layout, rules.POLY_DIFF_SPACE)
        y1 = rows[-1].bottom - _um(layout, rules.POLY_DIFF_SPACE)
        stub = kdb.Box(a.right - 1, y0, b.left - gap, y1)
        cell.shapes(rules.POLY.index(layout)).insert(stub)
        layout.write(str(out))
        return f"poly widened to {rules.POLY_SPACE - rules.GRID:.3f} um from its neighbour (poly.2)"
    raise ValueError(f"{gds}: no two gates far enough apart to damage")


def remove_poly_contact(gds: Path, out: Path, pin: str) -> str:
    """Remove the licon that is the only contact from pin's li1 to its gate poly."""
    layout, cell = _open(gds)
    li_pin = _pin_shape(layout, cell, pin)
    poly = _region(layout, cell, rules.POLY)
    licons = cell.shapes(rules.LICON.index(layout))
    hits = [s for s in licons.each() if li_pin.interacting(kdb.Region(s.bbox())).count()
            and poly.interacting(kdb.Region(s.bbox())).count()]
    if len(hits) != 1:
        raise ValueError(f"{gds}: pin {pin} has {len(hits)} poly contacts, not one")
    licons.erase(hits[0])
    layout.write(str(out))
    return f"the only poly contact of {pin} removed"


def swap_pins(gds: Path, out: Path, a: str, b: str) -> str:
    """Swap the names of two pins (their label texts), as if the inputs were wired crossed."""
    layout, cell = _open(gds)
    for layer in (rules.LI_LABEL, rules.MET1_LABEL):
        shapes = cell.shapes(layer.index(layout))
        for s in list(shapes.each()):
            if s.is_text() and s.text_string in (a, b):
                t = s.text
                t.string = b if s.text_string == a else a
                shapes.replace(s, t)
    layout.write(str(out))
    return f"pins {a} and {b} swapped"


def cut_inner_node(gds: Path, out: Path) -> str:
    """Cut the diffusion of an uncontacted inner node of a stack (between two gates)."""
    layout, cell = _open(gds)
    poly = _region(layout, cell, rules.POLY)
    diff = _region(layout, cell, rules.DIFF)
    licon = _region(layout, cell, rules.LICON)
    inner = (diff - poly).each()
    for piece in inner:
        r = kdb.Region(piece)
        touching = poly.interacting(r.sized(1)).count()
        if touching >= 2 and not licon.interacting(r).count():
            cut = piece.bbox()
            cell.shapes(rules.DIFF.index(layout)).clear()
            for p in (diff - kdb.Region(cut)).each():
                cell.shapes(rules.DIFF.index(layout)).insert(p)
            layout.write(str(out))
            return "an inner node of a stack cut out of the diffusion"
    raise ValueError(f"{gds}: no uncontacted inner node between two gates")


def _pin_shape(layout: kdb.Layout, cell: kdb.Cell, pin: str) -> kdb.Region:
    pins = kdb.Region(cell.begin_shapes_rec(rules.LI_PIN.index(layout)))
    texts = [s for s in cell.shapes(rules.LI_LABEL.index(layout)).each()
             if s.is_text() and s.text_string == pin]
    if not texts:
        raise ValueError(f"no li1 pin {pin}")
    at = texts[0].text.trans.disp
    li = _region(layout, cell, rules.LI)
    hit = pins.interacting(kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
    return li.interacting(hit)


def shape_at_side(gds: Path, out: Path) -> str:
    """Add a li1 shape touching the cell's left side halfway up (a neighbour could short to it)."""
    layout, cell = _open(gds)
    b = _region(layout, cell, rules.BOUNDARY).bbox()
    y = b.center().y
    w = _um(layout, rules.LI_WIDTH)
    cell.shapes(rules.LI.index(layout)).insert(kdb.Box(b.left, y - w, b.left + w, y + w))
    layout.write(str(out))
    return "li1 drawn against the cell's left side"
