"""Level 2, cells: every reference cell passes every check of the chain (no false failures)."""
from __future__ import annotations

import pytest

from obranch import cells
from obranch.corners import CI_CORNERS

NAMES = [c.name for c in cells.all_cells()]


@pytest.mark.parametrize("name", NAMES)
def test_reference_cell_passes_every_check(verified, name):
    checks = verified[name]
    failed = [f"{c.name}: {c.status}: {c.detail}" for c in checks if not c.passed]
    assert not failed, "\n".join(failed)
    expected = {"script", "literals", "template", "pin_access", "kit_xor", "magic_drc", "klayout_drc", "lvs", "devices"}
    expected |= {f"function_{c}" for c in CI_CORNERS} if cells.get(name).has_logic else {"dc"}
    assert expected <= {c.name for c in checks}


def test_lab1_is_complete():
    assert {"inv_1", "inv_4", "nand2", "nor3"} <= {c.name for c in cells.all_cells() if c.lab == 1}
