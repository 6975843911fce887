"""Kit comparison: the sky130_fd_sc_hd counterpart of a cell (cell.json "kit") is cut out of the
kit's GDS, extracted with the same Magic deck as our cells and measured by the same bench in the
same run, at the same load grid as our cell.  Only the kit's pin names and logic functions are
read from its Liberty file (to know what to drive and what to expect); no kit number is used.

The report puts area, delay, energy, input capacitance and leakage side by side with ratios."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from .. import rules, stimulus
from ..corners import CHAR, FF, FJ, NW, PS
from ..flow import characterise as char
from ..flow import magic
from ..flow.characterise import Result, truth
from ..flow.common import KIT_HD, ToolError
from .common import fmt
from .lef import openroad_read
from .liberty import parse_liberty

KIT_GDS = KIT_HD / "gds" / "sky130_fd_sc_hd.gds"
KIT_LEF = KIT_HD / "lef" / "sky130_fd_sc_hd.lef"
KIT_LIB = KIT_HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_definition(kit: str) -> tuple[list[str], dict[str, str]]:
    """Inputs and output functions of a kit cell, from its group in the kit's tt Liberty file
    (the group is cut out at its braces and read by liberty-parser)."""
    text = KIT_LIB.read_text()
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(kit)}"?\s*\)\s*\{{', text, re.M)
    if not m:
        raise ToolError(f"{KIT_LIB} has no cell {kit}")
    depth, i = 0, m.end() - 1
    for i in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
    lib = parse_liberty("library (kit) {\n" + text[m.start():i + 1] + "\n}\n")
    cell = lib.get_group("cell", kit)
    inputs, functions = [], {}
    for pin in cell.get_groups("pin"):
        name, direction = str(pin.args[0]).strip('"'), str(pin["direction"]).strip('"')
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            functions[name] = str(pin["function"]).strip('"')
    return inputs, functions


def extract(kit: str, work: Path) -> tuple[Path, float]:
    """The kit cell cut out of the kit GDS and extracted by our Magic deck; returns its netlist
    with parasitic C and its area (um^2, from the kit LEF's SIZE as OpenROAD reads it)."""
    work.mkdir(parents=True, exist_ok=True)
    src = kdb.Layout()
    src.read(str(KIT_GDS))
    cell = src.cell(kit)
    if cell is None:
        raise ToolError(f"{KIT_GDS} has no cell {kit}")
    out = kdb.Layout()
    out.dbu = src.dbu
    out.create_cell(kit).copy_tree(cell)
    gds = work / f"{kit}.gds"
    out.write(str(gds))
    _, pex = magic.extract(gds, kit, work)
    macros, _ = openroad_read([KIT_LEF], work, "kit_lef")
    if kit not in macros:
        raise ToolError(f"{KIT_LEF} has no macro {kit}")
    w, h = macros[kit]["size"]
    return pex, w * h * rules.DBU * rules.DBU


def match_outputs(cell, kit_inputs: list[str], kit_functions: dict[str, str]) -> dict[str, tuple[str, bool]]:
    """Our output -> (kit output, inverted?) by comparing truth tables over the valid states."""
    if sorted(kit_inputs) != sorted(cell.inputs):
        raise ToolError(f"{cell.name}: inputs {cell.inputs} but {cell.kit} has {kit_inputs}")
    ours = truth(cell.function, cell.inputs)
    theirs = truth(kit_functions, cell.inputs)
    states = stimulus.valid_states(cell.inputs, cell.valid)
    out = {}
    for o in cell.outputs:
        for k in kit_functions:
            same = [ours(s)[o] == theirs(s)[k] for s in states]
            if all(same) or not any(same):
                out[o] = (k, not any(same))
                break
        else:
            raise ToolError(f"{cell.name}: output {o} matches no output of {cell.kit}")
    return out


def measure(cell, our_pex: Path, corner: str, work: Path) -> tuple[Result, float, dict]:
    """The kit counterpart of a cell measured at corner on our cell's load grid: its result,
    its area and the output map (our output -> (kit output, inverted))."""
    kit_inputs, kit_functions = kit_definition(cell.kit)
    outputs = match_outputs(cell, kit_inputs, kit_functions)
    pex, kit_area = extract(cell.kit, work)
    ports = {p: p for p in kit_inputs + list(kit_functions)} | KIT_POWER
    loads = char.grid(our_pex, cell.name, {p: p for p in cell.pins}, cell.inputs)
    res = char.simulate(pex, cell.kit, ports, kit_inputs, list(kit_functions), kit_functions,
                        cell.valid, corner, work, loads)
    return res, kit_area, outputs


def summary(res: Result, outputs: list[str] | None = None) -> dict[str, float]:
    """At the stated table point: worst and mean delay (s), mean supply energy per output
    transition (J), largest input capacitance (F), mean leakage over the states (W)."""
    si, li = CHAR["ref_slew"], CHAR["ref_load"]
    arcs = [a for a in res.arcs if outputs is None or a.output in outputs]
    d = [a.tables[e]["delay"][si][li] for a in arcs for e in ("rise", "fall")]
    en = [a.tables[e]["energy"][si][li] for a in arcs for e in ("rise", "fall")]
    return {"delay_max": max(d), "delay_mean": sum(d) / len(d), "energy": sum(en) / len(en),
            "cap": max(max(c.values()) for c in res.pin_cap.values()),
            "leakage": sum(res.leakage.values()) / len(res.leakage)}


ROWS = (("count", "transistors", 1), ("area", "area (um^2)", 1), ("delay_max", "worst delay (ps)", PS),
        ("delay_mean", "mean delay (ps)", PS), ("energy", "energy per transition (fJ)", FJ),
        ("cap", "largest input capacitance (fF)", FF), ("leakage", "mean leakage (nW)", NW))


def report(entries: list[dict], path: Path) -> Path:
    """entries: {cell, kit, area, kit_area, ours: Result, theirs: Result, outputs}."""
    si, li = CHAR["ref_slew"], CHAR["ref_load"]
    L = ["# Kit comparison", "",
         "Each obranch cell beside its sky130_fd_sc_hd counterpart. Both are extracted from their own",
         "GDS by the same Magic deck (with parasitic C) and measured by the same ngspice bench in the",
         "same run (`make`), at tt (25 C, 1.8 V), at the same input slew and the same output load:",
         f"input slew {fmt(CHAR['slews_ns'][si])} ns (20-80 %), load = the obranch cell's",
         f"{fmt(CHAR['fanouts'][li])} x estimated unit input capacitance (given per cell). Nothing is",
         "copied from the kit's own tables. Delay is the 50 %-50 % delay over every arc and both",
         "edges; energy is what the supply delivers per output transition (including C_load V^2 on",
         "a rise), averaged over arcs and edges; leakage is averaged over the input states; area is",
         "the cell's boundary (the kit's from its LEF). Ratio = obranch / kit.", "",
         "| cell | kit cell | load (fF) | quantity | obranch | kit | ratio |",
         "|---|---|---|---|---|---|---|"]
    for e in entries:
        ours = summary(e["ours"])
        theirs = summary(e["theirs"], [k for k, _ in e["outputs"].values()])
        ours["area"], theirs["area"] = e["area"], e["kit_area"]
        ours["count"], theirs["count"] = e["count"], e["kit_count"]
        load = fmt(e["ours"].loads[li] / FF)
        for key, label, unit in ROWS:
            a, b = ours[key] / unit, theirs[key] / unit
            L.append(f"| {e['cell']} | {e['kit']} | {load} | {label} | {fmt(a, 3)} | {fmt(b, 3)} | "
                     f"{fmt(a / b, 3) if b else '-'} |")
    inverted = [(e["cell"], e["kit"], o, k) for e in entries for o, (k, inv) in e["outputs"].items() if inv]
    if inverted:
        L += ["", "Polarity: these outputs are the complement of the kit cell's, so the two are not",
              "drop-in replacements; each pair is measured arc for arc (the same input edge, the",
              "output edge each cell really makes), and a non-inverting use of the obranch cell would",
              "add an inverter stage that the numbers above do not include:", ""]
        L += [f"- {c} `{o}` = NOT {kit} `{k}`" for c, kit, o, k in inverted]
    # the kit's PMOS is the high-Vt pfet_01v8_hvt, obranch's the plain pfet_01v8 (the project's
    # device rule): that, not the layout, sets most of the leakage ratio
    other = {(e["kit"], m) for e in entries if "kit_models" in e for m in e["kit_models"] - e["models"]}
    if other:
        L += ["", "Devices: the kit cells use models that obranch cells do not (obranch draws only",
              "nfet_01v8 and pfet_01v8, as the project's device rule says). A high-Vt PMOS leaks far",
              "less and switches a little slower, so the leakage ratios above mostly measure the",
              "device choice, not the layout:", ""]
        L += [f"- {kit}: `{m}`" for kit, m in sorted(other)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path
