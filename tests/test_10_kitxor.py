"""Level 2: no project cell equals a kit cell (KLayout XOR of diff, poly, li1, met1 against every
sky130_fd_sc_hd cell of the same width); prints the closest kit cell of each project cell."""
from __future__ import annotations

from obranch import cells
from obranch.flow import kitxor


def test_every_cell_differs_from_the_kit(verified, built_gds, capsys):
    kit = kitxor.library()
    rows = []
    for c in cells.all_cells():
        check = kitxor.check_no_lookalike(built_gds(c.name), c.name, kit)
        assert check.passed, check.detail
        rows.append(f"{c.name:<14} {check.detail}")
    with capsys.disabled():
        print("\nkit XOR (diff, poly, li1, met1), closest sky130_fd_sc_hd cell per project cell:")
        print("\n".join(rows))


def test_an_identical_cell_is_caught(built_gds):
    """The check against a 'kit' holding the very same layout must fail."""
    gds = built_gds("nand2")
    check = kitxor.check_no_lookalike(gds, "nand2", kitxor.library(gds))
    assert check.passed is False and "identical to nand2" in check.detail
