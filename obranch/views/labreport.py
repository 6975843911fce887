"""reports/lab_comparison.md: the cells each lab compares, side by side, from one views run.

Lab 2 ha_bbl / ha_cmos (and the kit's ha_1), lab 3 maj3i_bbl / maj3i_mirror / the kit's maj3_1,
lab 4 csc0 / csc0_cmos and csc1 / csc1_cmos with the paper's counts.  Every cell of a group is
read at the same input slew and the same output load (the first cell's stated load; the others'
tables are interpolated in load), at tt."""
from __future__ import annotations

from pathlib import Path

from ..chain import cell_dir
from ..corners import CHAR, FF, FJ, NW, PS
from ..flow import nodecap
from ..flow.characterise import Result
from ..labchecks import COUNTERPART, PAPER_COUNTS
from .common import fmt

GROUPS = [
    (2, "Half adder: branch-based against static CMOS", ["ha_bbl", "ha_cmos"], "sky130_fd_sc_hd__ha_1"),
    (3, "Inverting majority voter: branches, mirror gate and the kit's (non-inverting) maj3_1",
     ["maj3i_bbl", "maj3i_mirror"], "sky130_fd_sc_hd__maj3_1"),
    (4, "Carry-select box CS-C0, valid inputs only", ["csc0", "csc0_cmos"], None),
    (4, "Carry-select box CS-C1, valid inputs only", ["csc1", "csc1_cmos"], None),
]


def _interp(xs: list[float], ys: list[float], x: float) -> float:
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1] or i == len(xs) - 2:
            t = (x - xs[i]) / (xs[i + 1] - xs[i])
            return ys[i] + t * (ys[i + 1] - ys[i])
    return ys[0]


def at_load(res: Result, load: float, outputs: list[str] | None = None) -> dict[str, float]:
    """Worst and mean delay, mean energy per transition over every arc and edge at the stated
    slew and the given load; largest input capacitance; mean leakage."""
    si = CHAR["ref_slew"]
    arcs = [a for a in res.arcs if outputs is None or a.output in outputs]
    d = [_interp(res.loads, a.tables[e]["delay"][si], load) for a in arcs for e in ("rise", "fall")]
    en = [_interp(res.loads, a.tables[e]["energy"][si], load) for a in arcs for e in ("rise", "fall")]
    return {"delay_max": max(d), "delay_mean": sum(d) / len(d), "energy": sum(en) / len(en),
            "cap": max(max(c.values()) for c in res.pin_cap.values()),
            "leakage": sum(res.leakage.values()) / len(res.leakage)}


ROWS = (("count", "transistors", 1, 0), ("area", "area (um^2)", 1, 3),
        ("delay_max", "worst delay (ps)", PS, 3), ("delay_mean", "mean delay (ps)", PS, 3),
        ("energy", "energy per transition (fJ)", FJ, 3), ("cap", "largest input capacitance (fF)", FF, 3),
        ("leakage", "mean leakage (nW)", NW, 3), ("nodecap", "internal-node wiring C (fF)", FF, 3))


def write(cells: dict[str, dict], kits: dict[str, dict], path: Path) -> Path:
    """cells: name -> {"res": tt Result, "area": um^2, "count": n}; kits: kit name -> the same,
    plus "outputs" (the kit outputs that match ours) and "inverted" (ours are their complement)."""
    si, li = CHAR["ref_slew"], CHAR["ref_load"]
    L = ["# Lab comparisons", "",
         "The cells each lab compares, side by side, measured in one run (`make`) by the same bench",
         "on their extracted netlists with parasitic C, at tt (25 C, 1.8 V), input slew "
         f"{fmt(CHAR['slews_ns'][si])} ns and one output load per group (the first cell's",
         f"{fmt(CHAR['fanouts'][li])} x unit load; the others' tables interpolated in load).  Energy per",
         "transition is what the supply delivers over an arc's window, averaged over every arc and",
         "edge (see the datasheets); the BBL/CMOS energy ratios are reported, not graded.  Cells with",
         "a valid input domain are measured on it only.", ""]
    for lab, title, names, kit in GROUPS:
        if not all(n in cells for n in names):
            continue
        load = cells[names[0]]["res"].loads[li]
        cols = names + ([kit] if kit and kit in kits else [])
        data = {}
        for n in cols:
            src = cells.get(n) or kits[n]
            d = at_load(src["res"], load, src.get("outputs"))
            d["area"], d["count"] = src["area"], src["count"]
            if n in COUNTERPART:
                d["nodecap"] = nodecap.read(cell_dir(n) / f"{n}_pex.spice", n).total * FF
            data[n] = d
        L += [f"## Lab {lab}: {title}", "", f"Load {fmt(load / FF)} fF.", "",
              "| quantity | " + " | ".join(cols) + " | " + f"{names[0]} / {names[1]} |",
              "|---" * (len(cols) + 2) + "|"]
        for key, label, unit, _ in ROWS:
            if not any(key in data[n] for n in cols):
                continue
            vals = [fmt(data[n][key] / unit, 3) if key in data[n] else "-" for n in cols]
            a, b = data[names[0]].get(key), data[names[1]].get(key)
            ratio = fmt(a / b, 3) if a is not None and b else "-"
            L.append(f"| {label} | " + " | ".join(vals) + f" | {ratio} |")
        if any(n in PAPER_COUNTS for n in names):
            L.append(f"| the paper's count (Table I) | " + " | ".join(
                str(PAPER_COUNTS.get(n, "-")) for n in cols) + " | - |")
        if kit and kit in kits and kits[kit]["inverted"]:
            L += ["", f"{kit} is non-inverting: its arcs give the complement of ours; each is measured "
                      "arc for arc, and a non-inverting use of ours would add an inverter."]
        L.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))
    return path
