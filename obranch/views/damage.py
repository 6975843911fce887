"""Damaged copies of views, each of which a view check must catch (tests, and the grader's lab-3
"Liberty delay halved").  Each function writes the copy and returns a sentence saying what it did."""
from __future__ import annotations

import re
from pathlib import Path

from ..corners import VIEWS
from .common import fmt


def halve_delay(lib: Path, out: Path, table: str = "cell_rise") -> str:
    """Halve every value of the first `table` group (e.g. cell_rise) in a Liberty file."""
    text = lib.read_text()
    m = re.search(rf"\b{table}\s*\([^)]*\)\s*\{{.*?values\s*\((.*?)\);", text, re.S)
    if not m:
        raise ValueError(f"{lib}: no {table} table")
    halved = re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?",
                    lambda n: fmt(float(n.group(0)) / 2, VIEWS["digits"]), m.group(1))
    out.write_text(text[:m.start(1)] + halved + text[m.end(1):])
    return f"the first {table} table of {lib.name} halved"


def move_lef_pin(lef: Path, out: Path, pin: str, dx_um: float) -> str:
    """Move every rectangle of one pin in a LEF file by dx_um along x (off its layout shape)."""
    text = lef.read_text()
    m = re.search(rf"^  PIN {re.escape(pin)}\n(.*?)^  END {re.escape(pin)}\n", text, re.S | re.M)
    if not m:
        raise ValueError(f"{lef}: no pin {pin}")

    def shift(r: re.Match) -> str:
        x0, y0, x1, y1 = (float(v) for v in r.group(1, 2, 3, 4))
        return f"RECT {x0 + dx_um:.3f} {y0:.3f} {x1 + dx_um:.3f} {y1:.3f} ;"
    body = re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", shift, m.group(1))
    out.write_text(text[:m.start(1)] + body + text[m.end(1):])
    return f"pin {pin} of {lef.name} moved by {dx_um} um"
