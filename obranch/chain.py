"""The verification chain of one cell: build, place in context, both DRCs, extract, LVS, devices,
and the extracted functional simulation at each CI corner (or a DC test for cells without logic).

A later step that needs an earlier one to pass is reported as "not run" with the reason."""
from __future__ import annotations

import json
import time
from dataclasses import asdict
from pathlib import Path

from . import stimulus
from .cells import Cell
from .corners import CI_CORNERS
from .flow import build, context, devices, kitxor, klayout_drc, lvs, magic, spice, template, verilog
from .literals import float_literals
from .flow.common import BUILD, Check, Finding, ToolError


def cell_dir(name: str) -> Path:
    return BUILD / "cells" / name


def later_checks(cell: Cell, corners=CI_CORNERS) -> list[str]:
    return ["literals", "template", "pin_access", "kit_xor", "magic_drc", "klayout_drc", "lvs", "devices"] + \
        ([f"function_{c}" for c in corners] if cell.has_logic else ["dc"])


def run_chain(cell: Cell, script: Path | None = None, out: Path | None = None,
              corners=CI_CORNERS) -> list[Check]:
    """All checks of one cell; script defaults to the cell's reference script."""
    out = out or cell_dir(cell.name)
    out.mkdir(parents=True, exist_ok=True)
    built = build.build(script or cell.script, cell.name, out)
    if not built.passed:
        return [built] + [Check.not_run(n, "the script wrote no usable cell")
                          for n in later_checks(cell, corners)]
    return [built, check_literals(script or cell.script)] + \
        check_layout(cell, out / f"{cell.name}.gds", out, corners)


def check_literals(script: Path) -> Check:
    """Every dimension must come from the rules table: no float literal in the script."""
    found = float_literals(Path(script).read_text())
    if not found:
        return Check("literals", True, "no literal dimension; every number comes from the rules table")
    lines = ", ".join(f"line {n}: {t}" for n, t in found[:5])
    return Check("literals", False, f"{len(found)} literal dimensions ({lines}); take them from the "
                                    f"rules table", [Finding("literals", f"line {n}: {t}") for n, t in found])


def check_layout(cell: Cell, gds: Path, out: Path, corners=CI_CORNERS) -> list[Check]:
    """Template, DRC in context, LVS, devices and function of a cell's GDS (files go to out)."""
    later = later_checks(cell, corners)[4:]
    pins = cell.inputs + cell.outputs
    checks: list[Check] = [template.check_template(gds, cell.name, pins),
                           template.check_pin_access(gds, cell.name, pins),
                           kitxor.check_no_lookalike(gds, cell.name, kitxor.library())]
    end_gds = cell_dir(context.END_CELL) / f"{context.END_CELL}.gds"
    ctx = out / f"{cell.name}_ctx.gds"
    top = context.write_context(gds, end_gds, ctx)
    checks.append(magic.drc(ctx, top))
    checks.append(klayout_drc.drc(ctx, top))

    try:
        lvs_net, pex_net = magic.extract(gds, cell.name, out)
    except ToolError as e:
        checks.append(Check("lvs", False, f"extraction failed: {e}"))
        return checks + [Check.not_run(n, "extraction failed") for n in later[3:]]
    checks.append(lvs.lvs(lvs_net, cell.cdl, cell.name, out, physical=not cell.has_logic))
    if cell.has_logic:
        checks.append(devices.check_devices(lvs_net))
    else:
        checks.append(_no_devices(lvs_net))
    if not checks[-2].passed:
        why = "LVS failed: the layout is not the schematic, so its simulation would mean nothing"
        return checks + [Check.not_run(n, why) for n in later[4:]]
    if not cell.has_logic:
        checks.append(spice.dc_rails(pex_net, cell.name, out))
        return checks
    try:
        vectors = stimulus.read(cell.stimulus, cell.inputs)
        expected = verilog.reference(cell.verilog, cell.name, cell.inputs, cell.outputs, vectors, out)
    except (ValueError, ToolError) as e:
        return checks + [Check(f"function_{c}", False, str(e)) for c in corners]
    for corner in corners:
        check = spice.functional(pex_net, cell.name, cell.inputs, cell.outputs, vectors,
                                 expected, corner, out)
        if cell.valid:  # the stimulus stays inside the cell's valid input domain: say so
            check.detail += f" (valid input domain only: {cell.valid})"
            check.data["valid"] = cell.valid
        checks.append(check)
    return checks


def _no_devices(netlist: Path) -> Check:
    found = devices.read_devices(netlist)
    return Check("devices", not found, "no devices, as a cell without logic should have"
                 if not found else f"{len(found)} devices in a cell meant to have none")


def write_report(cell: str, checks: list[Check], out: Path) -> Path:
    path = out / "report.json"
    path.write_text(json.dumps({"cell": cell, "time": time.strftime("%Y-%m-%d %H:%M:%S"),
                                "checks": [asdict(c) for c in checks]}, indent=1, default=str))
    return path


def reference_report(cell: Cell) -> list[dict]:
    """The checks of a reference cell from its last chain run, run again if missing or older
    than its script."""
    report = cell_dir(cell.name) / "report.json"
    if report.exists() and report.stat().st_mtime >= cell.script.stat().st_mtime:
        checks = json.loads(report.read_text())["checks"]
        if all(c["passed"] for c in checks):
            return checks
    checks = run_chain(cell)
    write_report(cell.name, checks, cell_dir(cell.name))
    return [asdict(c) for c in checks]
