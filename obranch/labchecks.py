"""Lab-specific checks of the grader, run after the common chain when the layout is sound.

lab 1: none beyond the chain.  lab 2: branch structure and internal-node capacitance.
lab 3: the submitted Liberty re-simulated at table points.  lab 4: transistor counts."""
from __future__ import annotations

from pathlib import Path

from . import cells as registry
from .cells import Cell
from .chain import cell_dir, reference_report
from .corners import GRADE
from .flow import devices, nodecap
from .flow.common import Check, Finding

# The paper's transistor counts (Table I) for the carry-select boxes.
PAPER_COUNTS = {"csc0": 6, "csc0_cmos": 10, "csc1": 12, "csc1_cmos": 18}
# Lab 2 builds the half adder twice: each is measured against the other.
COUNTERPART = {"ha_bbl": "ha_cmos", "ha_cmos": "ha_bbl"}


def is_bbl(cell: Cell) -> bool:
    """Branch-based cells: every lab cell except the static-CMOS and mirror counterparts."""
    return not cell.name.endswith(("_cmos", "_mirror"))


def branch_structure(cell: Cell, lvs_netlist: Path) -> Check:
    """In a branch-based cell every node inside a stack (a net that is no port and drives no gate)
    joins exactly two transistors of one type in series; a shared inner node is static CMOS."""
    devs = devices.read_devices(lvs_netlist)
    ports = set(cell.pins)
    gates = {d["nodes"][1] for d in devs}
    touch: dict[str, list[str]] = {}
    for d in devs:
        for node in (d["nodes"][0], d["nodes"][2]):
            touch.setdefault(node, []).append(d["model"])
    findings = []
    for node, models in sorted(touch.items()):
        if node in ports or node in gates:
            continue
        if len(models) != 2 or len(set(models)) != 1:
            findings.append(Finding("bbl.branch", f"inner node {node} joins {len(models)} transistor "
                                                  f"terminals; a branch node joins exactly two"))
    detail = ("every inner node joins two transistors in series: branches meet only at outputs"
              if not findings else f"{len(findings)} shared inner nodes; first: {findings[0].text}")
    return Check("branches", not findings, detail, findings)


def transistor_count(cell: Cell, lvs_netlist: Path) -> Check:
    n = len(devices.read_devices(lvs_netlist))
    paper = PAPER_COUNTS.get(cell.name)
    if paper is None:
        return Check("transistor_count", True, f"{n} transistors", data={"count": n})
    ok = n <= paper
    return Check("transistor_count", ok, f"{n} transistors; the paper's count is {paper}"
                 + ("" if ok else " - remove the branches that serve never-happen inputs"),
                 data={"count": n, "paper": paper})


def _energy(checks: list) -> float | None:
    for c in checks:
        c = c if isinstance(c, dict) else c.__dict__
        if c["name"] == "function_tt" and c["passed"]:
            return c["data"].get("energy_fj")
    return None


def internal_nodes(cell: Cell, pex: Path, checks: list[Check]) -> Check:
    """Lab 2: extracted wiring capacitance of the internal nodes (every net but ports and rails),
    per node and summed, against the reference; BBL against static CMOS, with energy too.
    Fails when the sum exceeds GRADE['nodecap_limit'] x the reference's."""
    mine = nodecap.read(pex, cell.name)
    ref = nodecap.read(cell_dir(cell.name) / f"{cell.name}_pex.spice", cell.name)
    other = registry.get(COUNTERPART[cell.name])
    other_checks = reference_report(other)
    theirs = nodecap.read(cell_dir(other.name) / f"{other.name}_pex.spice", other.name)
    bbl, cmos = (mine, theirs) if cell.name.endswith("_bbl") else (theirs, mine)
    ratio = mine.total / ref.total if ref.total else float("inf")
    limit = GRADE["nodecap_limit"]
    nodes = ", ".join(f"{n} {c:.2f}" for n, c in sorted(mine.nodes.items(), key=lambda kv: -kv[1]))
    e_mine, e_other = _energy(checks), _energy(other_checks)
    energy = ""
    if e_mine and e_other:
        e_bbl, e_cmos = (e_mine, e_other) if cell.name.endswith("_bbl") else (e_other, e_mine)
        energy = f"; energy per input change BBL/CMOS {e_bbl / e_cmos:.2f} (reported, not graded)"
    detail = (f"{mine.total:.2f} fF on {mine.count} internal nodes ({nodes}); x{ratio:.2f} the "
              f"reference (limit x{limit}); BBL/CMOS {bbl.total / cmos.total:.2f} "
              f"({bbl.cell} {bbl.total:.2f} fF, {cmos.cell} {cmos.total:.2f} fF){energy}")
    return Check("internal_nodes", ratio <= limit, detail,
                 data={"nodes": mine.nodes, "total_ff": mine.total, "reference_ff": ref.total,
                       "bbl_over_cmos": bbl.total / cmos.total})


def liberty(cell: Cell, out: Path, path: Path | None) -> Check:
    """Lab 3: the student's Liberty (tt) is re-simulated on the extracted layout at table points;
    every arc within 10 % (see obranch.views.liberty.liberty_arc_check)."""
    from .views.liberty import liberty_arc_check
    if path is None:
        return Check("liberty_arc", False, "lab 3 asks for your tt Liberty file too "
                                           "(obranch grade 3 SCRIPT --liberty FILE)")
    if not Path(path).exists():
        return Check("liberty_arc", False, f"{path}: no such Liberty file")
    work = out / "liberty_check"
    work.mkdir(exist_ok=True)
    return liberty_arc_check(cell, out / f"{cell.name}_pex.spice", Path(path), "tt", work)


def run(lab: int, cell: Cell, out: Path, checks: list[Check], liberty_path: Path | None) -> list[Check]:
    lvs_ok = any(c.name == "lvs" and c.passed for c in checks)
    lvs_net = out / f"{cell.name}_lvs.spice"
    extra: list[str] = []
    if lab in (1, 2, 4) and is_bbl(cell):
        extra.append("branches")
    if lab == 4:
        extra.append("transistor_count")
    if lab == 2 and cell.name in COUNTERPART:
        extra.append("internal_nodes")
    if lab == 3:
        extra.append("liberty_arc")
    if not lvs_ok:
        return [Check.not_run(n, "needs a layout that passes LVS") for n in extra]
    result = []
    if "branches" in extra:
        result.append(branch_structure(cell, lvs_net))
    if "transistor_count" in extra:
        result.append(transistor_count(cell, lvs_net))
    if "internal_nodes" in extra:
        result.append(internal_nodes(cell, out / f"{cell.name}_pex.spice", checks))
    if "liberty_arc" in extra:
        result.append(liberty(cell, out, liberty_path))
    return result
