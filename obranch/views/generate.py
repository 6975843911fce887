"""Regenerate every view of every cell from its verified build (`obranch views`).

Needs `obranch verify` to have passed for the cell (its GDS and extracted netlists in
build/cells/<cell>/).  Characterisation runs one process per cell and corner (nproc at a time),
the kit counterparts at tt in the same run; then, per cell: LEF, Liberty per corner, the
Verilog specify numbers from tt, the datasheet; and the site LEF and the kit comparison report.
Per-session times go to build/views/timing.md."""
from __future__ import annotations

import json
import os
import shutil
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import cells as registry
from ..chain import cell_dir
from ..corners import CHAR, CI_CORNERS
from ..flow import characterise as char
from ..flow.common import ROOT, ToolError
from ..flow.devices import read_devices
from . import datasheet, kitcompare, labreport, lef, liberty, specify
from .common import VIEW_BUILD, Paths, area, kit_report, library, site_lef


def _built(name: str) -> tuple[Path, Path, Path]:
    """GDS, LVS and PEX netlists of a cell that passed the chain; ToolError otherwise."""
    out = cell_dir(name)
    report = out / "report.json"
    if not report.exists():
        raise ToolError(f"{name}: not verified yet (no {report}); run `obranch verify {name}` first")
    failed = [c["name"] for c in json.loads(report.read_text())["checks"] if c["passed"] is not True]
    if failed:
        raise ToolError(f"{name}: the chain did not pass ({', '.join(failed)}); no views from it")
    return out / f"{name}.gds", out / f"{name}_lvs.spice", out / f"{name}_pex.spice"


def _task(kind: str, name: str, corner: str):
    """One ngspice session: our cell (kind "cell") or its kit counterpart ("kit")."""
    t0 = time.time()
    try:
        cell = registry.get(name)
        _, _, pex = _built(name)
        work = VIEW_BUILD / name / f"{kind}_{corner}"
        if kind == "cell":
            res = char.characterise(cell, pex, corner, work)
            res.save(Paths(name).data(corner))
            return kind, name, corner, res, None, time.time() - t0
        res, kit_area, outputs = kitcompare.measure(cell, pex, corner, work)
        res.save(VIEW_BUILD / name / f"kit_{corner}.json")
        return kind, name, corner, (res, kit_area, outputs), None, time.time() - t0
    except ToolError as e:
        return kind, name, corner, None, str(e), time.time() - t0
    except Exception as e:  # a crash of ours must not stop the other sessions
        return kind, name, corner, None, f"{e.__class__.__name__}: {e}\n{traceback.format_exc()}", \
            time.time() - t0


def _lab_report(all_cells, built, results, root: Path) -> None:
    """reports/lab_comparison.md from this run's tt results (see labreport)."""
    ours, kits = {}, {}
    for c in all_cells:
        if ("cell", c.name, "tt") in results and c.name in built:
            ours[c.name] = {"res": results["cell", c.name, "tt"], "area": area(built[c.name][0]),
                            "count": len(read_devices(built[c.name][1]))}
        if ("kit", c.name, "tt") in results and c.kit not in kits:
            res, kit_area, outputs = results["kit", c.name, "tt"]
            kit_pex = VIEW_BUILD / c.name / "kit_tt" / f"{c.kit}_pex.spice"
            kits[c.kit] = {"res": res, "area": kit_area, "count": len(read_devices(kit_pex)),
                           "outputs": [k for k, _ in outputs.values()],
                           "inverted": any(inv for _, inv in outputs.values())}
    labreport.write(ours, kits, root / "reports" / "lab_comparison.md")


def generate(names: list[str] | None = None, corners=CI_CORNERS, jobs: int | None = None,
             root: Path = ROOT, log=print) -> dict[str, list[str]]:
    """Write the views of the named cells (default: all) at the corners; returns cell -> errors.

    root is the checkout to write into (a scratch copy in the tests); build data stays in
    build/views/."""
    t0 = time.time()
    all_cells = registry.all_cells()
    names = names or [c.name for c in all_cells]
    cells = [registry.get(n) for n in names]
    jobs = jobs or len(os.sched_getaffinity(0))
    errors: dict[str, list[str]] = {n: [] for n in names}
    built = {}
    for c in cells:
        try:
            built[c.name] = _built(c.name)
        except ToolError as e:
            errors[c.name].append(str(e))
    lef.write_site(site_lef(root))
    for c in cells:
        if c.name in built:
            try:
                lef.write(c, built[c.name][0], Paths(c.name, root).lef())
            except ToolError as e:
                errors[c.name].append(str(e))
    tasks = [("cell", c.name, k) for c in cells if c.has_logic and c.name in built for k in corners]
    tasks += [("kit", c.name, "tt") for c in cells if c.kit and c.name in built and "tt" in corners]
    log(f"characterising {len(tasks)} cell-corner sessions on {jobs} processes")
    results: dict[tuple[str, str, str], object] = {}
    seconds: dict[tuple[str, str, str], float] = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for f in as_completed([pool.submit(_task, *t) for t in tasks]):
            kind, name, corner, res, err, s = f.result()
            seconds[kind, name, corner] = s
            if err:
                errors[name].append(err)
                log(f"[FAIL] {kind} {name} {corner} {s:5.1f} s  {err.splitlines()[0]}")
            else:
                results[kind, name, corner] = res
                log(f"[ ok ] {kind} {name} {corner} {s:5.1f} s")
    for c in cells:
        if not c.has_logic or errors[c.name]:
            continue
        paths = Paths(c.name, root)
        try:
            gds, lvs, _ = built[c.name]
            a = area(gds)
            for k in corners:
                liberty.write(c, results["cell", c.name, k], a, paths.lib(k))
            if "tt" in corners:
                if root != ROOT:
                    shutil.copyfile(c.verilog, paths.verilog())
                specify.rewrite(paths.verilog(), paths.lib("tt"), c.name)
            if set(CI_CORNERS) <= set(corners):
                datasheet.write(c, gds, lvs, {k: results["cell", c.name, k] for k in CI_CORNERS}, paths)
        except ToolError as e:
            errors[c.name].append(str(e))
    logic = [c for c in all_cells if c.has_logic]
    for k in corners:
        parts, missing = [], []
        for c in logic:
            data = Paths(c.name).data(k)
            if c.name in errors and errors[c.name] or not data.exists():
                missing.append(c.name)
                continue
            res = results.get(("cell", c.name, k)) or char.Result.load(data)
            gds = built[c.name][0] if c.name in built else cell_dir(c.name) / f"{c.name}.gds"
            parts.append((c, res, area(gds)))
        if missing:
            log(f"library {library(k, root)} not written: no characterisation of {', '.join(missing)} at {k}")
        else:
            liberty.write_library(parts, k, library(k, root))
    kit_cells = [c for c in all_cells if c.kit]
    if "tt" in corners and {c.name for c in kit_cells} <= set(names):
        missing = [c.name for c in kit_cells if ("kit", c.name, "tt") not in results
                   or ("cell", c.name, "tt") not in results]
        if missing:
            log(f"kit comparison not written: no measurement for {', '.join(missing)}")
        else:
            entries = []
            for c in kit_cells:
                res, kit_area, outputs = results["kit", c.name, "tt"]
                kit_pex = VIEW_BUILD / c.name / "kit_tt" / f"{c.kit}_pex.spice"
                entries.append({"cell": c.name, "kit": c.kit, "area": area(built[c.name][0]),
                                 "kit_area": kit_area, "ours": results["cell", c.name, "tt"],
                                 "theirs": res, "outputs": outputs,
                                 "count": len(read_devices(built[c.name][1])),
                                 "kit_count": len(read_devices(kit_pex)),
                                 "models": {d["model"] for d in read_devices(built[c.name][1])},
                                 "kit_models": {d["model"] for d in read_devices(kit_pex)}})
            kitcompare.report(entries, kit_report(root))
            _lab_report(all_cells, built, results, root)
    _timing(seconds, results, time.time() - t0, jobs)
    bad = {n: e for n, e in errors.items() if e}
    log(f"views of {len(names) - len(bad)}/{len(names)} cells written in {time.time() - t0:.1f} s"
        + (f"; failed: {', '.join(bad)}" if bad else ""))
    return bad


def _timing(seconds: dict, results: dict, wall: float, jobs: int) -> None:
    rows = ["| session | cell | corner | steps | arcs | wall s |", "|---|---|---|---|---|---|"]
    for (kind, name, corner), s in sorted(seconds.items()):
        res = results.get((kind, name, corner))
        res = res[0] if isinstance(res, tuple) else res
        rows.append(f"| {kind} | {name} | {corner} | {res.steps if res else '-'} | "
                    f"{len(res.arcs) if res else '-'} | {s:.1f} |")
    VIEW_BUILD.mkdir(parents=True, exist_ok=True)
    (VIEW_BUILD / "timing.md").write_text(
        f"# Characterisation times ({jobs} processes, {wall:.1f} s wall; budget "
        f"{CHAR['budget_s']:g} s per cell and corner on one core)\n\n" + "\n".join(rows) + "\n")


def main(names: list[str], corners: list[str], jobs: int | None) -> int:
    try:
        for n in names:
            registry.get(n)
    except KeyError as e:
        print(f"obranch views: {e.args[0]}")
        return 2
    bad = generate(names, tuple(corners), jobs)
    for name, errs in bad.items():
        for e in errs:
            print(f"{name}: {e}")
    return 1 if bad else 0
