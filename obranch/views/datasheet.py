"""Datasheet: one Markdown page per cell (cells/<cell>/datasheet.md) with a picture of the layout
(a PNG rendered into build/views/<cell>/, linked, never committed), the function, pins,
transistor count, area, and the extracted figures at tt beside ss at the stated table point."""
from __future__ import annotations

import os
from pathlib import Path

from .. import rules
from ..corners import CHAR, CORNERS, FF, FJ, NW, PS
from ..chain import cell_dir
from ..flow import nodecap
from ..flow.characterise import Result
from ..flow.common import ROOT
from ..flow.devices import read_devices
from ..picture import render
from .common import Paths, area, cell_box, fmt
from .kitcompare import summary

def transistors(netlist: Path) -> dict[str, int]:
    count: dict[str, int] = {}
    for d in read_devices(netlist):
        model = d["model"].replace("sky130_fd_pr__", "")
        count[model] = count.get(model, 0) + 1
    return count


def lab_rows(cell) -> list[str]:
    """The lab's own datasheet lines: lab 4 the paper's transistor count; lab 2 the internal-node
    capacitance and the energy per transition, branch-based against static CMOS."""
    from ..labchecks import COUNTERPART, PAPER_COUNTS
    rows = []
    if cell.name in PAPER_COUNTS:
        rows.append(f"| the paper's count (Table I) | {PAPER_COUNTS[cell.name]} transistors |")
    other = COUNTERPART.get(cell.name)
    if other:
        caps = {n: nodecap.read(cell_dir(n) / f"{n}_pex.spice", n) for n in (cell.name, other)}
        bbl, cmos = sorted(caps, key=lambda n: not n.endswith("_bbl"))
        rows.append(f"| internal nodes | {nodecap.compare(caps[bbl], caps[cmos]).line()} (BBL / CMOS, "
                    "extracted wiring C) |")
        data = {n: Paths(n).data("tt") for n in (bbl, cmos)}
        if all(p.exists() for p in data.values()):
            e = {n: summary(Result.load(p))["energy"] for n, p in data.items()}
            rows.append(f"| energy per transition, tt | {bbl} {fmt(e[bbl] / FJ, 3)} fJ, {cmos} "
                        f"{fmt(e[cmos] / FJ, 3)} fJ; ratio {fmt(e[bbl] / e[cmos], 3)} (BBL / CMOS, mean "
                        "over every arc and edge at the stated point; reported, not graded) |")
    return rows


def _corner(c: str) -> str:
    _, vdd, temp = CORNERS[c]
    return f"{c} ({fmt(temp)} C, {fmt(vdd)} V)"


def write(cell, gds: Path, lvs: Path, results: dict[str, Result], paths: Paths) -> Path:
    """results: corner -> Result for tt and ss (or any corners, tt first)."""
    corners = list(results)
    tt = results[corners[0]]
    si, li = CHAR["ref_slew"], CHAR["ref_load"]
    box = cell_box(gds)
    fets = transistors(lvs)
    png = render(gds, paths.png())
    extra = lab_rows(cell)
    # the link is relative to the checkout's cell folder (also when writing a scratch copy)
    link = Path(os.path.relpath(png, ROOT / "cells" / cell.name)).as_posix()
    slew, load = tt.slews[si], tt.loads[li]
    L = [f"# {cell.name}", "", cell.description, "",
         f"![layout of {cell.name}]({link})", "",
         f"*Layout picture: `{link}`, rendered by `make` (build/ is not committed).*", "",
         "| | |", "|---|---|",
         f"| lab | {cell.lab} |",
         "| function | " + "; ".join(f"{o} = {cell.function[o]}" for o in cell.outputs) + " |",
         f"| size | {box.width():.3f} um x {box.height():.3f} um = {fmt(area(gds))} um^2 "
         f"({round(box.width() / rules.SITE_WIDTH)} sites of {fmt(rules.SITE_WIDTH)} um) |",
         f"| transistors | {sum(fets.values())} (" + ", ".join(f"{n} {m}" for m, n in sorted(fets.items())) + ") |"]
    L += extra
    if cell.kit:
        L.append(f"| kit counterpart | {cell.kit} (measured beside it: reports/kit_comparison.md) |")
    if cell.valid:
        L.append(f"| valid inputs | `{cell.valid}` only: states and transitions outside it are never "
                 "simulated and have no timing, power or leakage entry; the Liberty cell is "
                 "dont_use, so synthesis does not pick it for other inputs |")
    L += ["", "## Pins", "", "| pin | direction | layer | " +
          " | ".join(f"C {c} (fF)" for c in corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for p in cell.pins:
        direction = "input" if p in cell.inputs else "output" if p in cell.outputs else \
            ("power" if p == "vdd" else "ground")
        layer = "met1" if p in ("vdd", "vss") else "li1"
        caps = [fmt(max(results[c].pin_cap[p].values()) / FF, 3) if p in cell.inputs else "-"
                for c in corners]
        L.append(f"| {p} | {direction} | {layer} | " + " | ".join(caps) + " |")
    L += ["", "Input capacitance: the charge the input source delivers over a full transition",
          "of the pin, divided by the supply (larger of rise and fall), at the point below.", "",
          f"## Timing and energy at input slew {fmt(slew / PS)} ps (20-80 %), load {fmt(load / FF)} fF", "",
          f"Extracted netlist with parasitic C, ngspice; the load is {fmt(CHAR['fanouts'][li])} x the",
          "estimated unit input capacitance (the Liberty files hold the whole grid).", "",
          "| arc | output edge | " + " | ".join(f"delay {c} (ps)" for c in corners) + " | "
          + " | ".join(f"transition {c} (ps)" for c in corners) + " | "
          + " | ".join(f"energy {c} (fJ)" for c in corners) + " |",
          "|---|---|" + "---|" * (3 * len(corners))]
    for a in tt.arcs:
        for edge in ("rise", "fall"):
            row = {q: [] for q in ("delay", "transition", "energy")}
            for c in corners:
                arc = results[c].arc(a.output, a.pin, a.side)
                for q, unit in (("delay", PS), ("transition", PS), ("energy", FJ)):
                    row[q].append(fmt(arc.tables[edge][q][si][li] / unit, 3))
            L.append(f"| {a.name()} | {edge} | " + " | ".join(row["delay"]) + " | "
                     + " | ".join(row["transition"]) + " | " + " | ".join(row["energy"]) + " |")
    L += ["", "Energy: everything the supply delivers over the arc's window, from just before the",
          "input edge to just before the next one (a rise includes C_load V^2; the Liberty",
          "internal energy is this minus C_load V^2 on a rise and all of it on a fall).", "",
          "## Leakage", "", "| inputs | " + " | ".join(f"{c} (nW)" for c in corners) + " |",
          "|---|" + "---|" * len(corners)]
    for state in tt.leakage:
        L.append(f"| {state} | " + " | ".join(fmt(results[c].leakage[state] / NW, 3) for c in corners) + " |")
    L += ["", "Corners: " + "; ".join(_corner(c) for c in corners) + ". Generated by `make` "
          "(`python3 -m obranch.cli views`) from the cell's script; do not edit."]
    path = paths.datasheet()
    path.write_text("\n".join(L) + "\n")
    return path
