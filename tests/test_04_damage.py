"""Level 2, damage: a damaged copy of a built cell is caught by the check meant to catch it."""
from __future__ import annotations

import pytest

from obranch import cells, damage
from obranch.chain import check_layout


def _checks(name, gds, tmp_path):
    return {c.name: c for c in check_layout(cells.get(name), gds, tmp_path)}


def test_poly_space_below_rule_fails_both_drc_decks(built_gds, tmp_path):
    bad = tmp_path / "nand2.gds"
    what = damage.poly_space(built_gds("nand2"), bad)
    checks = _checks("nand2", bad, tmp_path)
    for deck in ("magic_drc", "klayout_drc"):
        assert checks[deck].passed is False, f"{deck} missed: {what}"
        assert "poly.2" in {f.rule for f in checks[deck].findings}, checks[deck].detail
        assert all(f.where for f in checks[deck].findings), "every DRC finding has a location"


def test_only_contact_of_a_node_removed_fails_lvs(built_gds, tmp_path):
    bad = tmp_path / "nand2.gds"
    what = damage.remove_poly_contact(built_gds("nand2"), bad, "B")
    checks = _checks("nand2", bad, tmp_path)
    assert checks["lvs"].passed is False, f"LVS missed: {what}"
    assert checks["function_tt"].passed is None, "function must not run on a cell that fails LVS"


def test_inputs_of_an_asymmetric_cell_swapped_fail_lvs(built_gds, tmp_path):
    """nand2's A drives the transistor at vss, B the one at Y: swapping them is a different cell."""
    bad = tmp_path / "nand2.gds"
    what = damage.swap_pins(built_gds("nand2"), bad, "A", "B")
    assert _checks("nand2", bad, tmp_path)["lvs"].passed is False, f"LVS missed: {what}"


def test_inner_node_cut_fails_lvs(built_gds, tmp_path):
    bad = tmp_path / "nor3.gds"
    what = damage.cut_inner_node(built_gds("nor3"), bad)
    assert _checks("nor3", bad, tmp_path)["lvs"].passed is False, f"LVS missed: {what}"


@pytest.mark.parametrize("name", ["nand2"])
def test_the_undamaged_cell_passes(verified, name):
    assert all(c.passed for c in verified[name])


def test_shape_against_the_side_fails_the_template_halo(built_gds, tmp_path):
    from obranch.flow.template import check_template
    bad = tmp_path / "inv_1.gds"
    what = damage.shape_at_side(built_gds("inv_1"), bad)
    check = check_template(bad, "inv_1", ["A", "Y"])
    assert check.passed is False, f"template check missed: {what}"
    assert {f.rule for f in check.findings} == {"template.halo"}
