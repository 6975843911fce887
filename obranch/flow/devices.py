"""Devices check on the extracted netlist: only nfet_01v8/pfet_01v8, L = 0.15 um, W >= 0.42 um."""
from __future__ import annotations

import re
from pathlib import Path

from .. import rules
from .common import Check, Finding, timed


def read_devices(spice: Path) -> list[dict]:
    """Transistors of an ext2spice netlist: name, terminals, model, w, l (um)."""
    devices = []
    text = spice.read_text().replace("\n+", " ")
    for line in text.splitlines():
        parts = line.split()
        if not parts or not parts[0][0] in "XxMm":
            continue
        params = dict(p.split("=", 1) for p in parts if "=" in p)
        pos = [p for p in parts[1:] if "=" not in p]
        devices.append({"name": parts[0], "nodes": pos[:-1], "model": pos[-1] if pos else "",
                        "w": float(params.get("w", "nan")), "l": float(params.get("l", "nan"))})
    return devices


@timed
def check_devices(spice: Path, name: str = "devices") -> Check:
    devices = read_devices(spice)
    allowed = {rules.NFET, rules.PFET}
    findings = []
    tol = rules.GRID / 2
    for d in devices:
        if d["model"] not in allowed:
            findings.append(Finding("devices.model", f"{d['name']} is a {d['model']}; only "
                                                     f"{rules.NFET} and {rules.PFET} are allowed"))
            continue
        if abs(d["l"] - rules.FET_L) > tol:
            findings.append(Finding("poly.1a", f"{d['name']} has L = {d['l']:g} um; "
                                               f"the labs use L = {rules.FET_L:g} um"))
        if d["w"] < rules.FET_W_MIN - tol:
            findings.append(Finding("difftap.2", f"{d['name']} has W = {d['w']:g} um, below "
                                                 f"{rules.FET_W_MIN:g} um"))
    n = sum(1 for d in devices if d["model"] == rules.NFET)
    p = sum(1 for d in devices if d["model"] == rules.PFET)
    if not devices:
        findings.append(Finding("devices.none", "the extracted netlist has no transistor"))
    detail = f"{n} nfet + {p} pfet" + ("" if not findings else f"; {len(findings)} problems")
    return Check(name, not findings, detail, findings, str(spice), data={"nfet": n, "pfet": p})
