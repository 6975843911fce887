"""The slice template as a check: boundary, rails, taps, li1 pins and the met2 track grid.

Reads the cell's GDS with klayout.db; every finding names the template rule it breaks and where."""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as kdb

from .. import rules
from .common import Check, Finding, timed


def _region(layout: kdb.Layout, cell: kdb.Cell, layer: rules.Layer) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(layer.index(layout))).merged()


def _texts(layout: kdb.Layout, cell: kdb.Cell, layer: rules.Layer) -> dict[str, list[kdb.Point]]:
    out: dict[str, list[kdb.Point]] = {}
    it = cell.begin_shapes_rec(layer.index(layout))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            out.setdefault(s.text_string, []).append(it.trans() * s.text.trans.disp)
        it.next()
    return out


def bands_of(b: kdb.Box, um) -> kdb.Region:
    """The rail bands: the strips along the bottom and top edges that flipped slices share."""
    bands = kdb.Region()
    for y in (b.bottom, b.top):
        bands.insert(kdb.Box(b.left - b.width(), y - um(rules.SDM_HALF), b.right + b.width(),
                             y + um(rules.SDM_HALF)))
    return bands


def _rule_of(value: float) -> str:
    return next((d.rule for d in rules.TABLE.values() if d == value and "." in d.rule
                 and not d.rule.startswith("template")), "its spacing rule")


def _whole(v: float, unit: float) -> bool:
    return math.isclose(v / unit, round(v / unit), abs_tol=rules.DBU / unit)


@timed
def check_template(gds: Path, cell_name: str, pins: list[str], name: str = "template") -> Check:
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    dbu = layout.dbu
    um = lambda v: round(v / dbu)  # noqa: E731
    findings: list[Finding] = []

    def fail(rule: str, text: str, box: kdb.Box | None = None):
        where = None if box is None else tuple(round(c * dbu, 3) for c in (box.left, box.bottom, box.right, box.top))
        findings.append(Finding(rule, text, where))

    bnd = _region(layout, cell, rules.BOUNDARY)
    if bnd.count() != 1 or not bnd.is_box():
        fail("template.boundary", f"draw one boundary rectangle on {rules.BOUNDARY.name} "
                                  f"({rules.BOUNDARY.layer}/{rules.BOUNDARY.datatype})")
        return Check(name, False, findings[0].text, findings)
    b = bnd.bbox()
    w, h = b.width() * dbu, b.height() * dbu
    if b.left != 0 or b.bottom != 0:
        fail("template.origin", "the boundary must start at (0, 0)", b)
    if not math.isclose(h, rules.SLICE_HEIGHT, abs_tol=dbu):
        fail("template.height", f"the cell is {h:.3f} um tall; the slice is {rules.SLICE_HEIGHT:.2f} um", b)
    if not _whole(w, rules.SITE_WIDTH):
        fail("template.site", f"the width {w:.3f} um is not a whole number of "
                              f"{rules.SITE_WIDTH:.2f} um sites", b)

    met1 = _region(layout, cell, rules.MET1)
    met1_labels = _texts(layout, cell, rules.MET1_LABEL)
    half = um(rules.RAIL_WIDTH / 2)
    for rail, y in (("vss", 0), ("vdd", b.height())):
        want = kdb.Region(kdb.Box(0, y - half, b.width(), y + half))
        if not (want - met1).is_empty():
            fail("template.rail", f"{rail} must be met1 {rules.RAIL_WIDTH:.2f} um wide along the "
                                  f"whole {'bottom' if y == 0 else 'top'} edge", want.bbox())
        if not any(want.bbox().contains(p) for p in met1_labels.get(rail, [])):
            fail("template.rail_pin", f"the {rail} rail needs a {rail} label on "
                                      f"{rules.MET1_LABEL.name}", want.bbox())

    tap = _region(layout, cell, rules.TAP)
    licon = _region(layout, cell, rules.LICON)
    for kind, sdm, y in (("substrate (p+)", rules.PSDM, 0), ("n-well (n+)", rules.NSDM, b.height())):
        near = kdb.Region(kdb.Box(0, y - um(rules.SDM_HALF), b.width(), y + um(rules.SDM_HALF)))
        taps = tap & _region(layout, cell, sdm) & near
        if (taps & licon).is_empty() and w >= rules.TAP_MIN_SITES * rules.SITE_WIDTH:
            fail("template.tap", f"the {'bottom' if y == 0 else 'top'} edge needs a contacted "
                                 f"{kind} tap under its rail", near.bbox())

    for layer in (rules.LICON, rules.MCON):
        for c in (_region(layout, cell, layer) & bands_of(b, um)).each():
            x = c.bbox().center().x * dbu - rules.MET2_OFFSET
            if not _whole(x, rules.SITE_WIDTH):
                fail("template.tap_grid", f"{layer.name.split('.')[0]} on a rail must sit on the site "
                                          f"grid (x = {rules.MET2_OFFSET:.2f} + k x {rules.SITE_WIDTH:.2f} "
                                          f"um) to meet the contacts of the slice flipped onto it", c.bbox())

    li = _region(layout, cell, rules.LI)
    li_pins = _region(layout, cell, rules.LI_PIN)
    labels = _texts(layout, cell, rules.LI_LABEL)
    for pin in pins:
        spots = labels.get(pin, [])
        if not spots:
            fail("template.pin", f"pin {pin} has no label on {rules.LI_LABEL.name}")
            continue
        p = spots[0]
        dot = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        shape = li_pins.interacting(dot)
        if shape.is_empty():
            fail("template.pin", f"the {pin} label is not on a {rules.LI_PIN.name} shape", dot.bbox())
        elif not (shape - li).is_empty():
            fail("template.pin", f"the {pin} pin shape is not covered by li1", shape.bbox())

    # Abutment halo: away from the rail bands, nothing may come closer to a side than half its
    # spacing rule, so that any two template cells abut cleanly, in either orientation.
    bands = bands_of(b, um)
    for layer, space in ((rules.DIFF, rules.DIFF_SPACE), (rules.TAP, rules.DIFF_SPACE),
                         (rules.POLY, rules.POLY_SPACE), (rules.LI, rules.LI_SPACE),
                         (rules.MET1, rules.MET1_SPACE), (rules.MET2, rules.MET2_SPACE)):
        inner = kdb.Region(b.enlarged(-um(space / 2), 0) if b.width() > um(space) else kdb.Box())
        outside = _region(layout, cell, layer) - bands - inner
        for poly in outside.each():
            fail("template.halo", f"{layer.name.split('.')[0]} within {space / 2:.3f} um of the cell's "
                                  f"side: a neighbour's shape could break {_rule_of(space)}", poly.bbox())

    met2 = _region(layout, cell, rules.MET2)
    for poly in met2.each():
        x = poly.bbox().center().x * dbu - rules.MET2_OFFSET
        if not _whole(x, rules.MET2_PITCH) or poly.bbox().width() * dbu > rules.MET2_PITCH - rules.MET2_SPACE:
            fail("template.met2", f"met2 must run on the bit-line tracks (x = "
                                  f"{rules.MET2_OFFSET:.2f} + k x {rules.MET2_PITCH:.2f} um)", poly.bbox())

    ok = not findings
    detail = (f"{w:.2f} x {h:.2f} um ({round(w / rules.SITE_WIDTH)} sites), rails, taps and "
              f"{len(pins)} li1 pins in place" if ok else
              f"{len(findings)} problems; first: {findings[0].text}")
    return Check(name, ok, detail, findings, data={"width": round(w, 3), "height": round(h, 3),
                                                   "area": round(w * h, 4)})


def _access_point(pin: kdb.Region, met1: kdb.Region, mcons: kdb.Region, layout: kdb.Layout,
                  height: int) -> kdb.Point | None:
    """A point on a met1 track where a router can drop an mcon on the pin: the mcon inside the pin's
    li1, its met1 pad (either orientation allowed by met1.4/met1.5) clear of all other met1 by
    met1.2, and the mcon clear of other mcons by ct.2."""
    dbu = layout.dbu
    um = lambda v: round(v / dbu)  # noqa: E731
    half = um(rules.MCON_SIZE / 2)
    pads = [(half + um(rules.MET1_ENC_MCON_1D), half + um(rules.MET1_ENC_MCON)),
            (half + um(rules.MET1_ENC_MCON), half + um(rules.MET1_ENC_MCON_1D))]
    box = pin.bbox()
    step = um(rules.GRID)
    k = 0
    while True:
        y = um(rules.MET1_OFFSET + k * rules.MET1_PITCH)
        k += 1
        if y > min(box.top, height):
            return None
        if y < box.bottom:
            continue
        for x in range(box.left + half, box.right - half + 1, step):
            cut = kdb.Region(kdb.Box(x - half, y - half, x + half, y + half))
            if not (cut - pin).is_empty():
                continue
            if not mcons.interacting(cut.sized(um(rules.MCON_SPACE) - 1)).is_empty():
                continue
            for hx, hy in pads:
                pad = kdb.Region(kdb.Box(x - hx, y - hy, x + hx, y + hy))
                if met1.interacting(pad.sized(um(rules.MET1_SPACE) - 1)).is_empty():
                    return kdb.Point(x, y)


@timed
def check_pin_access(gds: Path, cell_name: str, pins: list[str], name: str = "pin_access") -> Check:
    """Every li1 pin offers a router an access point on a met1 track (see _access_point)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    met1 = _region(layout, cell, rules.MET1)
    mcons = _region(layout, cell, rules.MCON)
    li = _region(layout, cell, rules.LI)
    li_pins = _region(layout, cell, rules.LI_PIN)
    labels = _texts(layout, cell, rules.LI_LABEL)
    height = round(rules.SLICE_HEIGHT / layout.dbu)
    findings, points = [], {}
    for pin in pins:
        spots = labels.get(pin, [])
        if not spots:
            findings.append(Finding("pin_access", f"pin {pin} has no li1 label"))
            continue
        p = spots[0]
        dot = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        shape = li.interacting(li_pins.interacting(dot))
        ap = _access_point(shape & li_pins.interacting(dot), met1, mcons, layout, height)
        if ap is None:
            b = shape.bbox()
            findings.append(Finding("pin_access", f"pin {pin}: no met1 track where a router can land an "
                                                  f"mcon and its met1 pad clear of the cell's own met1",
                                    tuple(round(c * layout.dbu, 3) for c in (b.left, b.bottom, b.right, b.top))))
        else:
            points[pin] = (round(ap.x * layout.dbu, 3), round(ap.y * layout.dbu, 3))
    ok = not findings
    detail = (f"every pin reachable from a met1 track ({len(points)} pins)" if ok
              else f"{len(findings)} pins unreachable; first: {findings[0].text}")
    return Check(name, ok, detail, findings, data={"points": points})
