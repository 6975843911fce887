"""The Verilog model's specify block: its path delays are rewritten from the tt Liberty file at the
stated table point (CHAR["ref_slew"], CHAR["ref_load"]); nothing else in the file changes.

A path `(A => Y) = (rise, fall);` (also `*>`, `+=>`, `-=>`, with or without `if (...)`) gets the
largest cell_rise and cell_fall over the Liberty timing groups of A -> Y.  A Liberty arc without
a path, or a path without a Liberty arc, is an error: the hand-written model must list them."""
from __future__ import annotations

import re
from pathlib import Path

from ..corners import CHAR
from ..flow.common import ToolError
from .liberty import read, timing_groups

PATH = re.compile(r"(?P<pre>(?:if\s*\([^;]*?\)\s*)?\(\s*(?P<src>\w+)\s*[-+]?[*=]>\s*(?P<dst>\w+)\s*\)"
                  r"\s*=\s*\()(?P<nums>[^)]*)(?P<post>\))")


def delays(lib_path: Path, cell: str) -> dict[tuple[str, str], tuple[float, float]]:
    """(input, output) -> (rise, fall) in ns at the stated table point."""
    si, li = CHAR["ref_slew"], CHAR["ref_load"]
    out: dict[tuple[str, str], tuple[float, float]] = {}
    for g in timing_groups(read(lib_path), cell):
        r, f = (float(g["tables"][q][si][li]) for q in ("cell_rise", "cell_fall"))
        old = out.get((g["pin"], g["output"]), (r, f))
        out[g["pin"], g["output"]] = (max(r, old[0]), max(f, old[1]))
    return out


def rewrite(verilog: Path, lib_path: Path, cell: str) -> bool:
    """Rewrite the numbers of the specify block in place; True if the file changed."""
    text = verilog.read_text()
    m = re.search(r"\bspecify\b(.*?)\bendspecify\b", text, re.S)
    if not m:
        raise ToolError(f"{verilog}: no specify block")
    d = delays(lib_path, cell)
    used = set()

    def sub(p: re.Match) -> str:
        key = (p.group("src"), p.group("dst"))
        if key not in d:
            raise ToolError(f"{verilog}: specify path {key[0]} -> {key[1]} has no arc in {lib_path}")
        used.add(key)
        return f"{p.group('pre')}{d[key][0]:.3f}, {d[key][1]:.3f}{p.group('post')}"

    block = PATH.sub(sub, m.group(1))
    missing = sorted(set(d) - used)
    if missing:
        raise ToolError(f"{verilog}: the specify block has no path for "
                        + ", ".join(f"{a} -> {b}" for a, b in missing))
    new = text[:m.start(1)] + block + text[m.end(1):]
    if new != text:
        verilog.write_text(new)
    return new != text
