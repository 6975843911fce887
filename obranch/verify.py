"""Verify reference cells in parallel (one process per cell, nproc at a time) and summarise."""
from __future__ import annotations

import os
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import cells as registry
from .chain import cell_dir, run_chain, write_report
from .flow.context import END_CELL
from .flow.common import BUILD, Check


def _one(name: str, script=None) -> tuple[str, list[Check], float]:
    t0 = time.time()
    out = cell_dir(name) if script is None else BUILD / "other_scripts" / name
    try:
        checks = run_chain(registry.get(name), script, out)
    except Exception as e:  # a crash of ours must not stop the other cells
        checks = [Check("internal", False, f"{e.__class__.__name__}: {e}",
                        log="".join(traceback.format_exc()))]
    write_report(name, checks, out)
    return name, checks, time.time() - t0


def _line(name: str, checks: list[Check], seconds: float) -> str:
    failed = [c for c in checks if c.passed is False]
    status = "PASS" if not failed and all(c.passed for c in checks) else "FAIL"
    why = "; ".join(f"{c.name}: {c.detail}" for c in failed)
    return f"[{status}] {name:<12} {seconds:5.1f} s  {why}"


def verify(names: list[str], jobs: int | None = None, log=print,
           scripts: dict | None = None) -> dict[str, list[Check]]:
    """Check cells; scripts maps a cell name to a script to use instead of its reference."""
    scripts = scripts or {}
    jobs = jobs or len(os.sched_getaffinity(0))
    names = names or [c.name for c in registry.all_cells()]
    results: dict[str, list[Check]] = {}
    t0 = time.time()
    log(f"verifying {len(names)} cells on {jobs} processes")
    # The end cell frames every other cell in its context, so it is built first.
    if END_CELL in names or not (cell_dir(END_CELL) / f"{END_CELL}.gds").exists():
        name, checks, s = _one(END_CELL)
        log(_line(name, checks, s))
        if END_CELL in names:
            results[name] = checks
    rest = [n for n in names if n not in results]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_one, n, scripts.get(n)) for n in rest]
        for f in as_completed(futures):
            name, checks, s = f.result()
            results[name] = checks
            log(_line(name, checks, s))
    write_summary(results, time.time() - t0)
    log(f"{sum(all(c.passed for c in cs) for cs in results.values())}/{len(results)} cells pass; "
        f"wall time {time.time() - t0:.1f} s; summary in {BUILD / 'verify.md'}")
    return results


def write_summary(results: dict[str, list[Check]], seconds: float) -> None:
    names = sorted(results)
    checks = []
    for cs in results.values():
        for c in cs:
            if c.name not in checks:
                checks.append(c.name)
    rows = ["| cell | " + " | ".join(checks) + " |", "|---" * (len(checks) + 1) + "|"]
    for n in names:
        by = {c.name: c for c in results[n]}
        rows.append(f"| {n} | " + " | ".join(by[c].status if c in by else "-" for c in checks) + " |")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "verify.md").write_text(f"# Verification of {len(names)} cells ({seconds:.1f} s)\n\n"
                                     + "\n".join(rows) + "\n")


def main(names: list[str], jobs: int | None) -> int:
    try:
        for n in names:
            registry.get(n)
    except KeyError as e:
        print(f"obranch verify: {e.args[0]}", file=sys.stderr)
        return 2
    results = verify(names, jobs)
    return 0 if all(all(c.passed for c in cs) for cs in results.values()) else 1
