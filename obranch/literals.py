"""Find literal dimensions: every float written in a Python source outside the two tables.

Dimensions live in rules.py and run settings (volts, seconds, limits) in corners.py; anywhere
else a float literal is a number that bypassed them.  Integers are counts and stay allowed."""
from __future__ import annotations

import ast
from pathlib import Path

from .flow.common import ROOT

TABLES = {ROOT / "obranch" / "rules.py", ROOT / "obranch" / "corners.py"}


def float_literals(source: str) -> list[tuple[int, str]]:
    """(line, text) of each float literal (complex included) in source."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Constant) and isinstance(node.value, (float, complex)):
            found.append((node.lineno, repr(node.value)))
    return sorted(found)


def project_sources() -> list[Path]:
    skip = {"build", ".git"}
    cases = ROOT / "tests" / "cases"  # damaged copies written to break this rule on purpose
    return sorted(p for p in ROOT.rglob("*.py") if not skip & set(p.relative_to(ROOT).parts)
                  and p.resolve() not in TABLES and cases not in p.parents)
