"""Level 0: no literal dimension anywhere but the rules table (and run settings in corners.py)."""
from __future__ import annotations

from obranch.literals import float_literals, project_sources
from obranch.flow.common import ROOT


def test_no_float_literal_outside_the_tables():
    bad = [f"{p.relative_to(ROOT)}:{line}: {text}" for p in project_sources()
           for line, text in float_literals(p.read_text())]
    assert not bad, "literal dimensions outside rules.py:\n" + "\n".join(bad)


def test_the_scanner_finds_a_literal():
    src = (ROOT / "tests" / "cases" / "lab1" / "inv_1_literal.py").read_text()
    assert [line for line, _ in float_literals(src)], "the damaged case has a literal; it must be found"


def test_scanner_covers_the_cell_scripts():
    names = {p.name for p in project_sources()}
    assert {"inv_1.py", "nand2.py", "nor3.py", "inv_4.py"} <= names
