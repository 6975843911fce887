"""LEF: one macro per cell (CLASS CORE on the project's own site, SYMMETRY X Y), its pins with the
shapes drawn on the pin purpose of li1 (signals) or met1 (vdd/vss as POWER/GROUND), and OBS for
all other metal; the site LEF; and the check that a LEF's pins are the layout's pins, read back
by OpenROAD beside the kit's tech LEF.

Coordinates are written with 3 decimals (the 1 nm database unit), so the LEF is byte-stable."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from .. import cells as registry
from .. import rules
from ..corners import VIEWS
from ..flow.common import KIT_HD, Check, Finding, ToolError, run, timed
from .common import SITE, cell_box, site_lef

TECH_LEF = KIT_HD / "techlef" / "sky130_fd_sc_hd__nom.tlef"
# (drawing, pin purpose, label purpose, LEF layer name): the layers a pin or an obstruction is on
LAYERS = ((rules.LI, rules.LI_PIN, rules.LI_LABEL, "li1"),
          (rules.MET1, rules.MET1_PIN, rules.MET1_LABEL, "met1"),
          (rules.MET2, rules.MET2_PIN, rules.MET2_LABEL, "met2"))
POWER = {"vdd": "POWER", "vss": "GROUND"}

Rect = tuple[str, int, int, int, int]      # layer, x0, y0, x1, y1 in database units (1 nm)


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rects(region: kdb.Region) -> list[tuple[int, int, int, int]]:
    out = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids():
            b = part.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def layout_pins(gds: Path) -> tuple[dict[str, list[Rect]], dict[str, kdb.Region], kdb.DBox]:
    """Pin name -> its pin-purpose rectangles, the drawn metal per LEF layer, and the boundary."""
    layout = kdb.Layout()
    layout.read(str(gds))
    if layout.dbu != rules.DBU:
        raise ToolError(f"{gds}: database unit {layout.dbu} um, not {rules.DBU}")
    top = layout.top_cell()
    pins: dict[str, list[Rect]] = {}
    metal = {}
    for drawing, pin_layer, text_layer, name in LAYERS:
        region = kdb.Region(top.begin_shapes_rec(pin_layer.index(layout))).merged()
        metal[name] = kdb.Region(top.begin_shapes_rec(drawing.index(layout))).merged()
        it = top.begin_shapes_rec(text_layer.index(layout))
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                p = it.trans() * s.text.trans.disp
                hit = region.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                for r in _rects(hit):
                    rect = (name,) + r
                    if rect not in pins.setdefault(s.text_string, []):
                        pins[s.text_string].append(rect)
            it.next()
    return {k: sorted(v) for k, v in pins.items()}, metal, cell_box(gds)


def write(cell: registry.Cell, gds: Path, path: Path) -> Path:
    pins, metal, box = layout_pins(gds)
    missing = [p for p in cell.pins if p not in pins]
    if missing:
        raise ToolError(f"{gds}: no pin shape under the label of {', '.join(missing)}")
    w, h = box.width(), box.height()
    if abs(h - rules.SLICE_HEIGHT) > rules.GRID / 2 or box.left or box.bottom:
        raise ToolError(f"{gds}: boundary {box} is not a slice from the origin")
    L = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
         f"  SIZE {w:.3f} BY {h:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for p in cell.pins:
        direction = ("INPUT" if p in cell.inputs else "OUTPUT" if p in cell.outputs else "INOUT")
        L += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {POWER.get(p, 'SIGNAL')} ;"]
        if p in POWER:
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for layer in dict.fromkeys(r[0] for r in pins[p]):
            L.append(f"      LAYER {layer} ;")
            L += [f"        RECT {' '.join(_um(v) for v in r[1:])} ;" for r in pins[p] if r[0] == layer]
        L += ["    END", f"  END {p}"]
    obs = []
    for _, _, _, name in LAYERS:
        pin_region = kdb.Region()
        for p in cell.pins:
            for r in pins[p]:
                if r[0] == name:
                    pin_region.insert(kdb.Box(*r[1:]))
        rects = _rects(metal[name] - pin_region)
        if rects:
            obs.append(f"    LAYER {name} ;")
            obs += [f"      RECT {' '.join(_um(v) for v in r)} ;" for r in rects]
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    L += [f"END {cell.name}", "", "END LIBRARY"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def write_site(path: Path) -> Path:
    """The project's site: one met2 track wide, one slice high."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        "VERSION 5.8 ;", "", f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;",
        f"  SIZE {rules.SITE_WIDTH:.3f} BY {rules.SLICE_HEIGHT:.3f} ;", f"END {SITE}", "",
        "END LIBRARY"]) + "\n")
    return path


# ----------------------------------------------------------------------------------------------
# reading back with OpenROAD
# ----------------------------------------------------------------------------------------------
def openroad_read(lefs: list[Path], work: Path, name: str = "lef_read") -> tuple[dict, str]:
    """Read the kit's tech LEF and the given LEFs with OpenROAD; return
    {macro: {"size": (w, h) dbu, "site": str, "pins": {pin: [Rect]}}} and OpenROAD's log."""
    work.mkdir(parents=True, exist_ok=True)
    reads = "\n".join(f"read_lef {Path(p).resolve()}" for p in [TECH_LEF] + list(lefs))
    tcl = work / f"{name}.tcl"
    tcl.write_text(reads + """
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    set site [$m getSite]
    puts "OBRANCH-MACRO [$m getName] [$m getWidth] [$m getHeight] [expr {$site eq "NULL" ? "-" : [$site getName]}]"
    foreach t [$m getMTerms] {
      foreach p [$t getMPins] {
        foreach b [$p getGeometry] {
          puts "OBRANCH-PIN [$m getName] [$t getName] [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
        }
      }
    }
  }
}
""")
    log = run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], work, work / f"{name}.log")
    macros: dict = {}
    for m in re.finditer(r"^OBRANCH-MACRO (\S+) (\d+) (\d+) (\S+)$", log, re.M):
        macros[m.group(1)] = {"size": (int(m.group(2)), int(m.group(3))), "site": m.group(4), "pins": {}}
    for m in re.finditer(r"^OBRANCH-PIN (\S+) (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", log, re.M):
        rect = (m.group(3),) + tuple(int(v) for v in m.group(4, 5, 6, 7))
        macros[m.group(1)]["pins"].setdefault(m.group(2), []).append(rect)
    return macros, log


def warnings(log: str) -> list[str]:
    return [l for l in log.splitlines() if re.match(r"\[(WARNING|ERROR)", l)]


@timed
def pin_check(cell, lef: Path, gds: Path, work: Path, site: Path | None = None) -> Check:
    """The LEF's pins (as OpenROAD reads them) are the layout's pin shapes, rectangle for
    rectangle (VIEWS["lef_tolerance_um"]), and its size is the layout's boundary."""
    name = "lef_pins"
    c = registry.get(cell) if isinstance(cell, str) else cell
    try:
        pins, _, box = layout_pins(gds)
        macros, log = openroad_read([site or site_lef(), lef], work, f"lef_{c.name}")
    except ToolError as e:
        return Check(name, False, str(e))
    findings = [Finding("lef.read", w) for w in warnings(log)]
    macro = macros.get(c.name)
    if macro is None:
        return Check(name, False, f"OpenROAD found no macro {c.name} in {lef}", findings)
    tol = round(VIEWS["lef_tolerance_um"] / rules.DBU)
    want_size = (round(box.width() / rules.DBU), round(box.height() / rules.DBU))
    if macro["size"] != want_size:
        findings.append(Finding("lef.size", f"SIZE {macro['size']} nm, layout boundary {want_size} nm"))
    for p in c.pins:
        got, want = sorted(macro["pins"].get(p, [])), pins.get(p, [])
        same = len(got) == len(want) and all(
            g[0] == w[0] and all(abs(a - b) <= tol for a, b in zip(g[1:], w[1:])) for g, w in zip(got, want))
        if not same:
            findings.append(Finding("lef.pin", f"pin {p}: LEF {got or 'none'} but layout {want} (nm)"))
    extra = sorted(set(macro["pins"]) - set(c.pins))
    if extra:
        findings.append(Finding("lef.pin", f"LEF pins not in the cell: {', '.join(extra)}"))
    ok = not findings
    return Check(name, ok, f"{len(c.pins)} pins equal to the layout's pin shapes" if ok else
                 f"{len(findings)} problems; first: {findings[0].text}", findings, str(work / f"lef_{c.name}.log"))
