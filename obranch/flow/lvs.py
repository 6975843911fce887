"""netgen LVS of Magic's extracted netlist against the hand-written CDL schematic."""
from __future__ import annotations

import json
import re
from pathlib import Path

from .common import NETGEN_SETUP, Check, Finding, ToolError, run, timed


@timed
def lvs(layout_spice: Path, schematic: Path, top: str, work: Path, name: str = "lvs",
        physical: bool = False) -> Check:
    """Pass only on a unique match with equal pin lists (netgen exits 0 either way).

    A cell without devices (physical) has nothing to match: it passes on equal pin lists alone,
    with both netlists empty, which netgen reports as 'no elements ... Not checked'."""
    report = work / "lvs.out"
    cmd = ["netgen", "-batch", "lvs", f"{layout_spice.resolve()} {top}", f"{schematic.resolve()} {top}",
           str(NETGEN_SETUP), str(report), "-json"]
    try:
        run(cmd, work, work / "netgen.log")
    except ToolError as e:
        return Check(name, False, str(e))
    return read_result(report, work / "lvs.json", name, physical)


def read_result(report: Path, js: Path, name: str = "lvs", physical: bool = False) -> Check:
    """Read netgen's report: pass only on a unique match with equal pin lists."""
    text = report.read_text() if report.exists() else ""
    findings = []
    unique = "Circuits match uniquely." in text
    if physical and "has no elements" in text:
        unique = True
    # "equivalent" is also printed for the device black boxes: the top cell's own verdict is a
    # pin table with no **Mismatch** and no failed pin matching
    swapped = _pin_mismatches(text)
    pins_ok = ("Cell pin lists are equivalent." in text and not swapped
               and "failed pin matching" not in text)
    if not unique:
        if "do not match" in text:
            findings.append(Finding("lvs.netlist", "the layout's netlist differs from the schematic"))
        else:
            findings.append(Finding("lvs.match", "netgen did not report a unique match"))
    if not pins_ok:
        findings.append(Finding("lvs.pins", "the cell's pins differ from the schematic's " + (
            "(" + ", ".join(f"layout pin {a} is wired where the schematic has {b}" for a, b in swapped) + ")"
            if swapped else "(a pin missing, unconnected or merged)")))
    ok = unique and pins_ok
    final = re.search(r"^Final result:\s*(.*)$", text, re.M)
    if not ok and final:
        findings.append(Finding("lvs.result", "netgen: " + final.group(1).strip()))
    summary = _summary(js)
    if summary:
        findings.append(Finding("lvs.summary", summary))
    detail = "unique match, pins equal" if ok else "; ".join(f.text for f in findings)
    return Check(name, ok, detail, findings, str(report))


def _pin_mismatches(text: str) -> list[tuple[str, str]]:
    """(layout pin, schematic pin) pairs netgen marks **Mismatch** in its pin table."""
    pairs = []
    for line in text.splitlines():
        if "**Mismatch**" in line and "|" in line:
            left, right = (side.replace("**Mismatch**", "").strip() for side in line.split("|", 1))
            if left and right and (left, right) not in pairs:
                pairs.append((left, right))
    return pairs


def _summary(js: Path) -> str:
    """Device and net counts per side from netgen's json, to tell the student what differs."""
    try:
        data = json.loads(js.read_text())
    except (OSError, ValueError):
        return ""
    for circuit in data if isinstance(data, list) else []:
        dev, nets = circuit.get("devices"), circuit.get("nets")
        if dev and nets and (dev[0] != dev[1] or nets[0] != nets[1]):
            return f"layout has {nets[0]} nets and schematic {nets[1]}; devices {dev[0]} vs {dev[1]}"
    return ""
