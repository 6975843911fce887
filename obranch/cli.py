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
    s = sub.add_parser("stimulus", help="(re)write a cell's stimulus file in tests/cases/stim")
    s.add_argument("cells", nargs="+")
    args = ap.parse_args(argv)

    if args.cmd == "verify":
        from .verify import main as verify_main
        return verify_main(args.cells, args.jobs)
    if args.cmd == "stimulus":
        from . import cells, stimulus
        for name in args.cells:
            c = cells.get(name)
            stimulus.write(c.stimulus, c.inputs, stimulus.tour(c.inputs, c.valid),
                           f"valid domain: {c.valid}" if c.valid else "")
            print(f"wrote {c.stimulus}")
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
