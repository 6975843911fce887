"""Lab 4, carry-select boxes: csc0 and csc1 (branch-based, never-happen branches removed) and their
static-CMOS counterparts csc0_cmos and csc1_cmos.

- every cell passes the whole chain at tt and ss (on its valid input domain);
- the transistor counts of the extracted netlists, beside the paper's Table I (6/10, 12/18);
- a switch-level walk of each hand-written CDL proves the networks: on every valid state exactly
  one network joins Y to a rail, the right one; the branch cells fight on some never-happen state,
  the CMOS cells are right on every state;
- the Verilog models and the stimulus cover the valid domain (every state, every transition);
- csc0 with C0 and the incoming carry CI swapped fails."""
from __future__ import annotations

from itertools import product

import pytest

from obranch import cells, rules, stimulus
from obranch.chain import cell_dir, run_chain
from obranch.corners import CI_CORNERS
from obranch.flow import verilog
from obranch.flow.devices import read_devices

LAB4 = ["csc0", "csc1", "csc0_cmos", "csc1_cmos"]
BBL = ["csc0", "csc1"]
CMOS = ["csc0_cmos", "csc1_cmos"]
PAPER = {"csc0": 6, "csc0_cmos": 10, "csc1": 12, "csc1_cmos": 18}  # Table I
# Ours.  The CMOS cells give Y, the complement of the carry, like the branch cells: one AOI21
# (6) and AOI21 + inverter + AOI21 (14).  The paper's 10 and 18 are INV + NAND2 + NAND2 and
# INV + NAND2 + NAND3 + NAND3, which give the true carry.
COUNTS = {"csc0": 6, "csc0_cmos": 6, "csc1": 12, "csc1_cmos": 14}
SWAPPED = cells.CASES / "lab4" / "csc0_swapped.py"


def carry(name: str, s: dict) -> int:
    if name.startswith("csc0"):
        return s["C0"] | (s["C1"] & s["CI"])
    return s["A0"] | (s["A1"] & (s["B0"] | (s["B1"] & s["CI"])))


def all_states(cell):
    return [dict(zip(cell.inputs, v)) for v in product((0, 1), repeat=len(cell.inputs))]


def is_valid(cell, s: dict) -> bool:
    return bool(eval(cell.valid, {}, dict(s)))  # noqa: S307 (our own cell.json)


def cdl_devices(cell) -> list[tuple[str, str, str, str]]:
    """(drain, gate, source, model) of each transistor of the hand-written schematic."""
    out = []
    for line in cell.cdl.read_text().splitlines():
        parts = line.split()
        if parts and parts[0][0] in "Xx":
            d, g, s, _, model = parts[1:6]
            out.append((d, g, s, model))
    return out


def switch_level(devs, state: dict) -> dict[str, set[int]]:
    """Rails each net reaches through conducting transistors (a fixed point over the stages):
    {net: {0}} pulled low, {1} pulled high, {0, 1} a fight, {} floating."""
    value = {"vdd": 1, "vss": 0, **state}
    while True:
        reach: dict[str, set[int]] = {}
        for rail, model in ((1, rules.PFET), (0, rules.NFET)):
            on = [(d, s) for d, g, s, m in devs
                  if m == model and g in value and value[g] == (0 if rail else 1)]
            seen, todo = {"vdd" if rail else "vss"}, ["vdd" if rail else "vss"]
            while todo:
                net = todo.pop()
                for d, s in on:
                    for a, b in ((d, s), (s, d)):
                        if a == net and b not in seen:
                            seen.add(b)
                            todo.append(b)
            for net in seen:
                reach.setdefault(net, set()).add(rail)
        new = {n: next(iter(r)) for n, r in reach.items() if len(r) == 1 and n not in value}
        if not new:
            return reach
        value.update(new)


def test_lab4_is_complete():
    lab4 = {c.name: c for c in cells.all_cells() if c.lab == 4}
    assert set(LAB4) <= set(lab4)
    for name in LAB4:
        c = lab4[name]
        assert c.outputs == ["Y"] and c.valid and c.kit is None
        assert c.inputs == (["C0", "C1", "CI"] if name.startswith("csc0") else ["A0", "A1", "B0", "B1", "CI"])
    assert lab4["csc0"].valid == lab4["csc0_cmos"].valid == "C0 <= C1"
    assert lab4["csc1"].valid == lab4["csc1_cmos"].valid == "A0 <= A1 and B0 <= B1"


@pytest.mark.parametrize("name", LAB4)
def test_passes_every_check_at_tt_and_ss(verified, name):
    checks = verified[name]
    failed = [f"{c.name}: {c.status}: {c.detail}" for c in checks if not c.passed]
    assert not failed, "\n".join(failed)
    ran = {c.name for c in checks}
    assert {"lvs", "devices", "magic_drc", "klayout_drc"} | {f"function_{c}" for c in CI_CORNERS} <= ran
    for c in checks:
        if c.name.startswith("function_"):
            assert c.data.get("valid") == cells.get(name).valid and "valid input domain only" in c.detail


@pytest.mark.parametrize("name", LAB4)
def test_transistor_count_from_the_extracted_netlist(verified, name):
    assert all(c.passed for c in verified[name] if c.name == "lvs")
    devs = read_devices(cell_dir(name) / f"{name}_lvs.spice")
    n = sum(d["model"] == rules.NFET for d in devs)
    p = sum(d["model"] == rules.PFET for d in devs)
    assert (n + p, n, p) == (COUNTS[name], COUNTS[name] // 2, COUNTS[name] // 2)
    assert len(cdl_devices(cells.get(name))) == COUNTS[name]
    if name in BBL:
        assert n + p == PAPER[name], "the branch cells match the paper's count"
    else:
        assert n + p <= PAPER[name], "the CMOS cells use no more transistors than the paper's"


@pytest.mark.parametrize("name", LAB4)
def test_networks_switch_level(name):
    cell = cells.get(name)
    devs = cdl_devices(cell)
    fights = []
    for s in all_states(cell):
        reach = switch_level(devs, s)
        y = reach.get("Y", set())
        if is_valid(cell, s) or name in CMOS:
            assert y == {1 - carry(name, s)}, f"{name} at {s}: Y reaches {y or 'no rail'}"
            for net in {g for _, g, _, _ in devs} - set(cell.inputs):
                assert len(reach.get(net, set())) == 1, f"{name} at {s}: {net} is not driven"
        elif y == {0, 1}:
            fights.append(s)
    if name in BBL:
        assert fights, "the branch cell leaves out the never-happen branches, so some invalid state fights"


@pytest.mark.parametrize("name", LAB4)
def test_stimulus_covers_the_valid_domain(name):
    cell = cells.get(name)
    vectors = stimulus.read(cell.stimulus, cell.inputs)
    valid = set(stimulus.valid_states(cell.inputs, cell.valid))
    assert set(vectors) == valid, "every vector valid, every valid state visited"
    assert len(valid) < 2 ** len(cell.inputs)
    steps = set(zip(vectors, vectors[1:]))
    assert stimulus.transitions(cell.inputs, cell.valid) <= steps, "every valid single-input transition"


@pytest.mark.parametrize("name", LAB4)
def test_verilog_model_on_and_off_the_valid_domain(name, tmp_path):
    cell = cells.get(name)
    states = all_states(cell)
    vectors = [tuple(s[i] for i in cell.inputs) for s in states]
    got = verilog.reference(cell.verilog, name, cell.inputs, cell.outputs, vectors, tmp_path)
    for s, out in zip(states, got):
        if is_valid(cell, s) or name in CMOS:
            assert out["Y"] == str(1 - carry(name, s)), f"{name} at {s}"
        else:
            assert out["Y"] == "x", f"{name} at {s}: the branch cell is not defined there"


def test_csc0_with_c0_and_ci_swapped_fails(verified, tmp_path):
    """The swap is a different cell on the valid domain: at C0=0, C1=0, CI=1 the carry is 0, but
    the swapped cell's C0 branch (now driven by CI) pulls Y low against the C1 branch."""
    assert all(c.passed for c in verified["csc0"])
    checks = {c.name: c for c in run_chain(cells.get("csc0"), script=SWAPPED, out=tmp_path)}
    assert checks["script"].passed and checks["magic_drc"].passed and checks["klayout_drc"].passed, \
        "only the pin names differ: the layout itself is sound"
    caught = [n for n in ("lvs", *(f"function_{c}" for c in CI_CORNERS)) if checks.get(n) and checks[n].passed is False]
    assert caught, "neither LVS nor the function check caught C0 and CI swapped: " + \
        "; ".join(f"{n}: {c.status}: {c.detail}" for n, c in checks.items())
