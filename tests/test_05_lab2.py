"""Lab 2: the half adder built twice, branch-based (ha_bbl) and static CMOS (ha_cmos), both
through the whole chain, and the internal-node capacitance the grader compares between them."""
from __future__ import annotations

import re

import pytest

from obranch import cells, labchecks
from obranch.chain import cell_dir
from obranch.corners import CI_CORNERS
from obranch.flow import nodecap
from obranch.flow.common import ROOT
from obranch.flow.devices import read_devices
from obranch.rules import NFET, PFET

LAB2 = {"ha_bbl": 16, "ha_cmos": 14}            # transistors
TINY = ROOT / "tests" / "cases" / "lab2" / "nodecap_tiny.spice"


def _pex(name: str):
    return cell_dir(name) / f"{name}_pex.spice"


def _cdl_inner_nets(name: str) -> set[str]:
    """Nets of the hand-written schematic that are not ports."""
    text = cells.get(name).cdl.read_text()
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            nets.update(words[1:5])
    return nets - set(cells.get(name).pins)


@pytest.mark.parametrize("name", sorted(LAB2))
def test_lab2_cell_passes_every_check(verified, name):
    checks = verified[name]
    failed = [f"{c.name}: {c.status}: {c.detail}" for c in checks if not c.passed]
    assert not failed, "\n".join(failed)
    expected = {"script", "template", "pin_access", "magic_drc", "klayout_drc", "lvs", "devices"}
    expected |= {f"function_{c}" for c in CI_CORNERS}
    assert expected <= {c.name for c in checks}


@pytest.mark.parametrize("name,count", sorted(LAB2.items()))
def test_lab2_transistor_count_from_extraction(verified, name, count):
    assert all(c.passed for c in verified[name])
    models = [d["model"] for d in read_devices(cell_dir(name) / f"{name}_lvs.spice")]
    assert len(models) == count
    assert models.count(NFET) == models.count(PFET) == count // 2


@pytest.mark.parametrize("name", sorted(LAB2))
def test_lab2_cell_definition_and_pins(name):
    c = cells.get(name)
    assert c.lab == 2 and c.kit == "sky130_fd_sc_hd__ha_1"
    assert c.inputs == ["A", "B"] and c.outputs == ["SUM", "COUT"]
    assert c.function == {"SUM": "A^B", "COUT": "A&B"}
    subckt = re.search(rf"^\.subckt\s+{name}\s+(.*)$", c.cdl.read_text(), re.M | re.I)
    assert subckt and subckt.group(1).split() == ["A", "B", "SUM", "COUT", "vdd", "vss"]
    module = re.search(rf"module\s+{name}\s*\((.*?)\)\s*;", c.verilog.read_text(), re.S)
    assert module and [p.split()[-1] for p in module.group(1).split(",")] == ["A", "B", "SUM", "COUT"]


def test_lab2_stimulus_walks_every_arc():
    for name in LAB2:
        lines = [ln for ln in cells.get(name).stimulus.read_text().splitlines()
                 if ln and not ln.startswith("#")]
        assert len({(a, b) for a, b in zip(lines, lines[1:])}) == 2 * 2 ** 2


def test_lab2_only_the_bbl_cell_has_branch_structure(verified):
    assert all(c.passed for n in LAB2 for c in verified[n])
    bbl = labchecks.branch_structure(cells.get("ha_bbl"), cell_dir("ha_bbl") / "ha_bbl_lvs.spice")
    cmos = labchecks.branch_structure(cells.get("ha_cmos"), cell_dir("ha_cmos") / "ha_cmos_lvs.spice")
    assert bbl.passed, bbl.detail
    assert not cmos.passed                 # m, the OAI's NMOS inner node, joins three transistors


@pytest.mark.parametrize("name", sorted(LAB2))
def test_nodecap_finds_the_internal_nodes(verified, name):
    assert all(c.passed for c in verified[name])
    caps = nodecap.read(_pex(name), name)
    assert set(caps.ports) == set(cells.get(name).pins)
    # every non-port net of the schematic is an internal node of the layout, and no other
    assert caps.count == len(_cdl_inner_nets(name)) > 0
    assert all(v > 0 for v in caps.nodes.values()), caps.nodes
    assert caps.total == pytest.approx(sum(caps.nodes.values())) and caps.total > 0


def test_nodecap_compares_bbl_with_cmos(verified):
    assert all(c.passed for n in LAB2 for c in verified[n])
    bbl, cmos = nodecap.read(_pex("ha_bbl")), nodecap.read(_pex("ha_cmos"))
    cmp = nodecap.compare(bbl, cmos)
    assert cmp.ratio == pytest.approx(bbl.total / cmos.total) and cmp.ratio > 0
    line = cmp.line()
    assert "ha_bbl" in line and "ha_cmos" in line and f"{cmp.ratio:.2f}" in line
    print(line)


def test_nodecap_exact_on_a_hand_written_netlist():
    caps = nodecap.read(TINY)
    assert caps.cell == "tiny" and caps.ports == ["vss", "vdd", "A", "Y"]
    in_af = {n: round(v * 1000) for n, v in caps.nodes.items()}     # fF -> aF, exact integers
    assert in_af == {"n1": 850, "n2": 1600, "n3": 1000, "n4": 0}
    assert round(caps.total * 1000) == 3450
    other = nodecap.read(TINY, "other")
    assert other.ports == ["vss", "vdd", "Z"] and round(other.nodes["z1"] * 1000) == 3000
    assert round(nodecap.compare(other, caps).ratio * 1000) == round(3000 * 1000 / 3450)


def test_nodecap_values_and_errors(tmp_path):
    assert [round(nodecap.value_ff(t) * 1000) for t in ("0.10522f", "1.2e-15", "3fF", "100a", "0")] \
        == [105, 1200, 3000, 100, 0]
    with pytest.raises(ValueError):
        nodecap.value_ff("lots")
    with pytest.raises(ValueError):
        nodecap.read(TINY, "missing")
