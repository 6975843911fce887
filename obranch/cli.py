"""obranch command line: verify reference cells, write stimulus files (more verbs join here)."""
from __future__ import annotations

import argparse
import sys


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="obranch", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    v = sub.add_parser("verify", help="run the whole check chain on reference cells")
    v.add_argument("cells", nargs="*", help="cell names (default: all)")
    v.add_argument("-j", "--jobs", type=int, default=None, help="parallel cells (default: nproc)")
    g = sub.add_parser("grade", help="grade a student's script (or a folder of them) against a lab")
    g.add_argument("lab", type=int)
    g.add_argument("submission", help="a script, or a folder with one script per student")
    g.add_argument("--out", default=None, help="report folder (default build/grade/lab<N>/...)")
    g.add_argument("--liberty", default=None, help="the student's Liberty file (lab 3)")
    g.add_argument("-j", "--jobs", type=int, default=None, help="parallel submissions (default: nproc)")
    w = sub.add_parser("views", help="regenerate LEF, Liberty, Verilog specify, datasheets, kit report")
    w.add_argument("cells", nargs="*", help="cell names (default: all)")
    w.add_argument("--corners", nargs="+", default=None, help="corners (default: tt ss)")
    w.add_argument("-j", "--jobs", type=int, default=None, help="parallel sessions (default: nproc)")
    s = sub.add_parser("stimulus", help="(re)write a cell's stimulus file in tests/cases/stim")
    s.add_argument("cells", nargs="+")
    args = ap.parse_args(argv)

    if args.cmd == "verify":
        from .verify import main as verify_main
        return verify_main(args.cells, args.jobs)
    if args.cmd == "grade":
        return _grade(args)
    if args.cmd == "views":
        from .corners import CI_CORNERS
        from .views.generate import main as views_main
        return views_main(args.cells, args.corners or list(CI_CORNERS), args.jobs)
    if args.cmd == "stimulus":
        from . import cells, stimulus
        for name in args.cells:
            c = cells.get(name)
            stimulus.write(c.stimulus, c.inputs, stimulus.tour(c.inputs, c.valid),
                           f"valid domain: {c.valid}" if c.valid else "")
            print(f"wrote {c.stimulus}")
        return 0
    return 2


def _grade(args) -> int:
    from pathlib import Path

    from . import grade
    sub = Path(args.submission)
    out = Path(args.out) if args.out else None
    try:
        if sub.is_dir():
            results = grade.grade_folder(args.lab, sub, out, args.jobs)
            return 0 if all(r["passed"] for r in results) else 1
        if not sub.exists():
            raise ValueError(f"{sub}: no such file")
        r = grade.grade(args.lab, sub, out, Path(args.liberty) if args.liberty else None)
    except (KeyError, ValueError) as e:
        print(f"obranch grade: {e.args[0]}", file=sys.stderr)
        return 2
    for c in r["checks"]:
        status = {True: "pass", False: "FAIL", None: "not run"}[c["passed"]]
        print(f"  {status:<8} {c['name']:<16} {c['detail']}")
    ratios = ", ".join(f"{k} x{v}" for k, v in r["ratios"].items())
    print(f"{'PASS' if r['passed'] else 'FAIL'} {sub.name} ({r['cell']}) in {r['seconds']} s"
          + (f"; vs reference: {ratios}" if ratios else "") + f"; report: {r['out']}/report.md")
    return 0 if r["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
