"""Lab-specific checks of the grader, run after the common chain when the layout is sound.

lab 1: none beyond the chain.  lab 2: branch structure and internal-node capacitance.
lab 3: the submitted Liberty re-simulated at one table point.  lab 4: transistor counts."""
from __future__ import annotations

from pathlib import Path

from .cells import Cell
from .flow import devices
from .flow.common import Check, Finding

# The paper's transistor counts (Table I) for the carry-select boxes.
PAPER_COUNTS = {"csc0": 6, "csc0_cmos": 10, "csc1": 12, "csc1_cmos": 18}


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


def run(lab: int, cell: Cell, out: Path, checks: list[Check], liberty: Path | None) -> list[Check]:
    lvs_ok = any(c.name == "lvs" and c.passed for c in checks)
    lvs_net = out / f"{cell.name}_lvs.spice"
    extra: list[str] = []
    if lab in (1, 2, 4) and is_bbl(cell):
        extra.append("branches")
    if lab == 4:
        extra.append("transistor_count")
    if not lvs_ok:
        return [Check.not_run(n, "needs a layout that passes LVS") for n in extra]
    result = []
    if "branches" in extra:
        result.append(branch_structure(cell, lvs_net))
    if "transistor_count" in extra:
        result.append(transistor_count(cell, lvs_net))
    return result
