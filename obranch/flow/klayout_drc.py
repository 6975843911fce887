"""The kit's KLayout deck (sky130A_mr.drc) with front-end, back-end and off-grid checks on."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from .common import KLAYOUT_DECK, Check, Finding, ToolError, run, timed


@timed
def drc(gds: Path, top: str, name: str = "klayout_drc") -> Check:
    work = gds.parent.resolve()
    report = work / f"{name}.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(KLAYOUT_DECK), "-rd", f"input={gds.resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
           "-rd", "offgrid=1", "-rd", "thr=1"]
    try:
        run(cmd, work, work / f"{name}.log")
    except ToolError as e:
        return Check(name, False, str(e))
    if not report.exists():
        return Check(name, False, "the KLayout deck wrote no report", log=str(work / f"{name}.log"))
    return read_report(report, name)


def _to_top(db: rdb.ReportDatabase, cell_id: int, box: kdb.DBox) -> kdb.DBox:
    """The deck reports hierarchically: move a box from its cell up to the top cell (through
    the first placement of each cell)."""
    cell = db.cell_by_id(cell_id)
    while cell is not None:
        refs = list(cell.each_reference())
        if not refs:
            break
        box = refs[0].trans * box
        cell = db.cell_by_id(refs[0].parent_cell_id)
    return box


def read_report(report: Path, name: str) -> Check:
    db = rdb.ReportDatabase("")
    db.load(str(report))
    findings = []
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        box = None
        for v in item.each_value():
            for kind in ("box", "polygon", "edge_pair", "edge"):
                if getattr(v, f"is_{kind}")():
                    b = _to_top(db, item.cell_id(), getattr(v, kind)().bbox())
                    box = (round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                    break
            if box:
                break
        findings.append(Finding(cat.name(), cat.description or cat.name(), box))
    n = len(findings)
    rules_hit = sorted({f.rule for f in findings})
    detail = "0 errors" if n == 0 else f"{n} errors: {', '.join(rules_hit)}"
    return Check(name, n == 0, detail, findings, str(report), data={"count": n})
