"""The grader: mark one student script (or a folder of them) against a lab.

Every check is pass, FAIL or "not run" (with the reason); the report is a Markdown table a student
can read, a JSON and JUnit XML summary for course staff, and a PNG of the layout with DRC markers.
Area, delay and energy are given relative to the lab's reference cell, measured the same way."""
from __future__ import annotations

import json
import os
import re
import time
import traceback
import xml.etree.ElementTree as ET
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from . import cells as registry
from . import labchecks
from .chain import check_layout, check_literals, later_checks, reference_report
from .flow import build
from .flow.common import BUILD, Check
from .flow.context import locate
from .picture import render

DRC_CHECKS = ("magic_drc", "klayout_drc")


def lab_cells(lab: int) -> list[registry.Cell]:
    found = [c for c in registry.all_cells() if c.lab == lab and c.has_logic]
    if not found:
        labs = sorted({c.lab for c in registry.all_cells() if c.has_logic})
        raise KeyError(f"there is no lab {lab}; labs: {', '.join(map(str, labs))}")
    return found


def grade(lab: int, submission: Path, out: Path | None = None, liberty: Path | None = None) -> dict:
    """Grade one submission; returns the summary (also written to out as report.{md,json}, junit.xml)."""
    submission = Path(submission)
    out = out or BUILD / "grade" / f"lab{lab}" / submission.stem
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    choices = lab_cells(lab)
    built = build.build(submission, [c.name for c in choices], out)
    if not built.passed:
        checks = [built] + [Check.not_run(n, "the script wrote no usable cell")
                            for n in later_checks(choices[0])]
        cell = None
    else:
        cell = registry.get(built.data["cell"])
        gds = out / f"{cell.name}.gds"
        checks = [built, check_literals(submission)] + check_layout(cell, gds, out)
        checks += labchecks.run(lab, cell, out, checks, liberty)
    summary = _summary(lab, submission, cell, checks, out, time.time() - t0)
    _write(summary, checks, out)
    return summary


def reference_metrics(cell: registry.Cell) -> dict:
    """Area, delay and energy of the lab's reference cell, from its own chain run (run if missing)."""
    return metrics(reference_report(cell))


def metrics(checks: list[dict]) -> dict:
    by = {c["name"]: c for c in checks}
    m = {}
    if by.get("template", {}).get("passed"):
        m["area_um2"] = by["template"]["data"]["area"]
    tt = by.get("function_tt", {})
    if tt.get("passed"):
        m.update({k: tt["data"][k] for k in ("delay_ps", "energy_fj") if k in tt["data"]})
    return m


def _summary(lab, submission, cell, checks, out, seconds) -> dict:
    rows = [asdict(c) for c in checks]
    mine = metrics(rows)
    ref = reference_metrics(cell) if cell else {}
    ratios = {k: round(mine[k] / ref[k], 3) for k in mine if ref.get(k)}
    passed = all(c.passed for c in checks)
    return {"lab": lab, "submission": str(submission), "cell": cell.name if cell else None,
            "passed": passed, "seconds": round(seconds, 1), "metrics": mine, "reference": ref,
            "ratios": ratios, "checks": rows, "out": str(out)}


# ------------------------------------------------------------------------------------- reports
WHAT = {
    "script": "the script runs and writes one cell with the lab's name",
    "literals": "every dimension comes from the rules table",
    "template": "slice template: height, rails, taps, li1 pins, site grid, met2 tracks",
    "pin_access": "a router can reach every pin from a met1 track",
    "kit_xor": "your own drawing: not equal to any sky130_fd_sc_hd cell (XOR)",
    "magic_drc": "Magic DRC (full), cell between tap cells and in a 3 x 3 array",
    "klayout_drc": "the kit's KLayout DRC deck, same placements",
    "lvs": "layout matches the lab's schematic (netgen)",
    "devices": "only nfet_01v8/pfet_01v8, L = 0.15 um, W >= 0.42 um",
    "function_tt": "extracted layout works like the Verilog model, typical corner (25 C, 1.8 V)",
    "function_ss": "extracted layout works like the Verilog model, slow corner (100 C, 1.6 V)",
    "branches": "branch-based: NMOS/PMOS stacks meet only at outputs",
    "transistor_count": "transistor count against the paper's",
    "internal_nodes": "wiring capacitance of the internal nodes, against the reference",
    "liberty_arc": "your Liberty file agrees with the layout re-simulated at table points (10 %)",
}


def _write(summary: dict, checks: list[Check], out: Path) -> None:
    (out / "report.json").write_text(json.dumps(summary, indent=1, default=str))
    _junit(summary, checks, out / "junit.xml")
    markers, seen = [], {}
    ctx = out / f"{summary['cell']}_ctx.gds" if summary["cell"] else None
    for c in checks:
        if c.name in DRC_CHECKS and c.passed is False:
            for f in c.findings:
                where = locate(ctx, f.where) if f.where and ctx and ctx.exists() else "location unknown"
                # the same error in every copy of the cell is one error for the student
                key = (f.rule, c.name, where.split(" um")[0])
                seen.setdefault(key, [f.text, where, 0])[2] += 1
                if f.where and ctx:
                    markers.append(f.where)
    drc_lines = [f"- **{rule}** ({deck}): {text}; at {where}" + (f" ({n} copies)" if n > 1 else "")
                 for (rule, deck, _), (text, where, n) in seen.items()]
    picture = ""
    if summary["cell"] and (out / f"{summary['cell']}.gds").exists():
        try:
            if markers:
                render(ctx, out / "layout.png", markers=markers)
            else:
                render(out / f"{summary['cell']}.gds", out / "layout.png")
            picture = "![your layout](layout.png)\n"
        except Exception as e:  # a picture must never cost the student the report
            picture = f"(no picture: {e.__class__.__name__})\n"
    lines = [f"# Lab {summary['lab']}: {Path(summary['submission']).name}",
             "", f"Cell: **{summary['cell'] or 'none'}** - result: "
                 f"**{'PASS' if summary['passed'] else 'FAIL'}** ({summary['seconds']} s)", "",
             "| check | result | detail |", "|---|---|---|"]
    for c in checks:
        lines.append(f"| {c.name}: {WHAT.get(c.name, c.data.get('what', ''))} | {c.status} | "
                     f"{c.detail.replace('|', '/')} |")
    if summary["ratios"] or summary["metrics"]:
        lines += ["", "| metric (tt, 25 C, 1.8 V) | yours | reference | yours / reference |",
                  "|---|---|---|---|"]
        units = {"area_um2": "area (um^2)", "delay_ps": "mean delay (ps)",
                 "energy_fj": "mean energy per input change (fJ)"}
        for k, label in units.items():
            if k in summary["metrics"]:
                ref = summary["reference"].get(k)
                lines.append(f"| {label} | {summary['metrics'][k]:.3g} | "
                             f"{'-' if ref is None else f'{ref:.3g}'} | {summary['ratios'].get(k, '-')} |")
    if drc_lines:
        lines += ["", "## DRC errors", "Each names the kit rule, says what it wants, and where "
                  "(in your cell's coordinates, in um).", "", *drc_lines[:60]]
        if len(drc_lines) > 60:
            lines.append(f"- ... and {len(drc_lines) - 60} more (see report.json)")
    lines += ["", picture]
    (out / "report.md").write_text("\n".join(lines))


def _junit(summary: dict, checks: list[Check], path: Path) -> None:
    suite = ET.Element("testsuite", name=f"lab{summary['lab']}.{Path(summary['submission']).stem}",
                       tests=str(len(checks)),
                       failures=str(sum(c.passed is False for c in checks)),
                       skipped=str(sum(c.passed is None for c in checks)))
    for c in checks:
        case = ET.SubElement(suite, "testcase", classname=f"lab{summary['lab']}", name=c.name,
                             time=f"{c.seconds:.2f}")
        if c.passed is False:
            ET.SubElement(case, "failure", message=c.detail).text = \
                "\n".join(f"{f.rule}: {f.text} {f.place()}" for f in c.findings)
        elif c.passed is None:
            ET.SubElement(case, "skipped", message=c.detail)
    ET.ElementTree(suite).write(path, encoding="utf-8", xml_declaration=True)


# --------------------------------------------------------------------------------------- batch
def _safe(lab, sub, out, liberty):
    try:
        return grade(lab, sub, out, liberty)
    except Exception as e:  # one submission must never stop the batch
        return {"lab": lab, "submission": str(sub), "cell": None, "passed": False,
                "error": f"{e.__class__.__name__}: {e}", "trace": traceback.format_exc(),
                "checks": [], "ratios": {}}


def grade_folder(lab: int, folder: Path, out: Path | None = None, jobs: int | None = None,
                 log=print) -> list[dict]:
    """Grade every *.py in folder (one per student) on all cores; write summary.md there."""
    out = out or BUILD / "grade" / f"lab{lab}"
    # natural order, so student2 comes before student10
    subs = sorted(Path(folder).glob("*.py"),
                  key=lambda p: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", p.name)])
    if not subs:
        raise ValueError(f"{folder}: no submissions (*.py)")
    jobs = jobs or len(os.sched_getaffinity(0))
    log(f"grading {len(subs)} submissions for lab {lab} on {jobs} processes")
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_safe, lab, s, out / s.stem, None): s for s in subs}
        results = []
        for f, s in futures.items():
            r = f.result()
            results.append(r)
            failed = [c["name"] for c in r.get("checks", []) if c["passed"] is False]
            log(f"[{'PASS' if r['passed'] else 'FAIL'}] {s.name:<24} {r.get('cell') or '-':<10} "
                f"{r.get('error') or ', '.join(failed)}")
    rows = ["| submission | cell | result | failed checks | area | delay | energy |", "|---" * 7 + "|"]
    for r in results:
        failed = [c["name"] for c in r.get("checks", []) if c["passed"] is False]
        ra = r.get("ratios", {})
        rows.append(f"| {Path(r['submission']).name} | {r.get('cell') or '-'} | "
                    f"{'PASS' if r['passed'] else 'FAIL'} | {', '.join(failed) or r.get('error', '')} | "
                    f"{ra.get('area_um2', '-')} | {ra.get('delay_ps', '-')} | {ra.get('energy_fj', '-')} |")
    (out / "summary.md").write_text(f"# Lab {lab}: {len(results)} submissions "
                                    f"({time.time() - t0:.1f} s on {jobs} processes)\n\n"
                                    "Ratios are yours / the reference, at tt.\n\n" + "\n".join(rows) + "\n")
    log(f"{sum(r['passed'] for r in results)}/{len(results)} pass; {time.time() - t0:.1f} s; "
        f"summary in {out / 'summary.md'}")
    return results
