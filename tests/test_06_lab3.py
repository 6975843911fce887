"""Lab 3: the inverting majority voter, branch-based (12 transistors) against the mirror carry
gate (10), both through the whole chain, with the pin order the lab-6 TMR latch relies on."""
from __future__ import annotations

import re

import pytest

from obranch import cells
from obranch.chain import cell_dir
from obranch.corners import CI_CORNERS
from obranch.flow.devices import read_devices
from obranch.rules import NFET, PFET

LAB3 = {"maj3i_bbl": 12, "maj3i_mirror": 10}


@pytest.mark.parametrize("name", sorted(LAB3))
def test_lab3_cell_passes_every_check(verified, name):
    checks = verified[name]
    failed = [f"{c.name}: {c.status}: {c.detail}" for c in checks if not c.passed]
    assert not failed, "\n".join(failed)
    expected = {"script", "magic_drc", "klayout_drc", "lvs", "devices"}
    expected |= {f"function_{c}" for c in CI_CORNERS}
    assert expected <= {c.name for c in checks}


@pytest.mark.parametrize("name,count", sorted(LAB3.items()))
def test_lab3_transistor_count_from_extraction(verified, name, count):
    assert all(c.passed for c in verified[name])
    devices = read_devices(cell_dir(name) / f"{name}_lvs.spice")
    models = [d["model"] for d in devices]
    assert len(devices) == count
    assert models.count(NFET) == models.count(PFET) == count // 2


@pytest.mark.parametrize("name", sorted(LAB3))
def test_lab3_cell_definition(name):
    c = cells.get(name)
    assert c.lab == 3
    assert c.kit == "sky130_fd_sc_hd__maj3_1"
    assert c.inputs == ["A", "B", "C"] and c.outputs == ["Y"]
    assert c.function == {"Y": "!((A&B)|(B&C)|(A&C))"}


@pytest.mark.parametrize("name", sorted(LAB3))
def test_lab3_port_order_is_stable(name):
    """The TMR latch of lab 6 instantiates the voter by position."""
    c = cells.get(name)
    subckt = re.search(rf"^\.subckt\s+{name}\s+(.*)$", c.cdl.read_text(), re.M | re.I)
    assert subckt and subckt.group(1).split() == ["A", "B", "C", "Y", "vdd", "vss"]
    module = re.search(rf"module\s+{name}\s*\((.*?)\)\s*;", c.verilog.read_text(), re.S)
    assert module
    ports = [p.split()[-1] for p in module.group(1).split(",")]
    assert ports == ["A", "B", "C", "Y"]


def test_lab3_stimulus_walks_every_arc():
    for name in LAB3:
        lines = [ln for ln in cells.get(name).stimulus.read_text().splitlines()
                 if ln and not ln.startswith("#")]
        arcs = {(a, b) for a, b in zip(lines, lines[1:])}
        assert len(arcs) == 3 * 2 ** 3  # every single-input transition from every state, once
