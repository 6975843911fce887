"""Level 0, technology: the rules table agrees with the kit's own decks, and the slice template
is consistent with it."""
from __future__ import annotations

import math
import re

import pytest

from obranch import rules
from obranch.flow.common import KLAYOUT_DECK, TECH

MAGIC_TECH = TECH / "magic" / "sky130A.tech"
# Entries that describe obranch's own choices or units, not a kit rule value.
OWN = ("template.", "techlef.", "gds.dbu", "x.1")


def _klayout_values() -> dict[str, set[float]]:
    """rule -> values stated in the deck's messages, e.g. 'poly.2 : min. poly spacing : 0.21um'."""
    out: dict[str, set[float]] = {}
    for m in re.finditer(r'"([a-z0-9]+\.[0-9a-z_]+)\s*:[^"]*?:\s*([0-9.]+)um', KLAYOUT_DECK.read_text()):
        out.setdefault(m.group(1), set()).add(float(m.group(2)))
    return out


def _magic_values() -> dict[str, set[float]]:
    """rule -> values (um) of the Magic DRC statements whose message names the rule."""
    text = MAGIC_TECH.read_text().replace("\\\n", " ")
    drc = text[text.index("\ndrc\n"):]
    out: dict[str, set[float]] = {}
    for line in drc.splitlines():
        m = re.search(r'"[^"]*\(([^()]+)\)\s*"\s*$', line)
        if not m:
            continue
        nums = [float(n) / 1000 for n in re.findall(r"\s(\d+)\s", line.split('"')[0])]
        for rule in re.split(r"\s*\+\s*|,\s*", m.group(1)):
            out.setdefault(rule.replace("diff/tap", "difftap").strip(), set()).update(nums)
    return out


KLAYOUT, MAGIC = _klayout_values(), _magic_values()
# Kit rules that neither deck codes as a number (Magic draws npc and implants itself): named here
# so that the test below fails, and they join the checked ones, the day a deck states them.
UNCODED = {"NPC_ENC_PC": "licon.15", "SDM_WIDTH": "nsd.1"}
KIT_RULES = {k: v for k, v in rules.TABLE.items() if not v.rule.startswith(OWN) and k not in UNCODED}


def test_uncoded_rules_are_still_uncoded():
    for name, rule in UNCODED.items():
        assert rules.TABLE[name].rule == rule
        assert rule not in KLAYOUT and rule not in MAGIC, f"{rule} is now in a deck: check {name}"


@pytest.mark.parametrize("name", sorted(KIT_RULES))
def test_rule_value_is_the_kits(name):
    """Each entry equals a value the kit states for its rule (KLayout deck or Magic tech)."""
    dim = rules.TABLE[name]
    kit = {dim.rule, dim.rule.replace("met1.", "m1.").replace("met2.", "m2."), dim.rule + "_a"}
    found = set().union(*(KLAYOUT.get(r, set()) | MAGIC.get(r, set()) for r in kit))
    assert found, f"{name}: rule {dim.rule} is stated in neither kit deck"
    assert any(math.isclose(float(dim), v) for v in found), \
        f"{name} = {float(dim)} but the kit states {sorted(found)} for {dim.rule}"


def test_every_entry_is_tagged_and_on_grid():
    for name, dim in rules.TABLE.items():
        assert re.fullmatch(r"[a-z0-9_]+(\.[0-9a-z_]+)+", dim.rule), f"{name}: bad rule tag {dim.rule}"
        if not dim.what.endswith("(um^2)") and name not in ("DBU",):
            steps = float(dim) / rules.GRID
            assert math.isclose(steps, round(steps)), f"{name} = {float(dim)} is off the 0.005 um grid"


def test_layers_match_the_kit_layer_table():
    """Each layer's name and GDS pair are as in the kit's KLayout layer properties."""
    names = set(re.findall(r"<name>([^<]+)</name>", (TECH / "klayout" / "tech" / "sky130A.lyp").read_text()))
    for key, layer in rules.LAYERS.items():
        assert f"{layer.name} - {layer.layer}/{layer.datatype}" in names, f"{key} {layer} not in the kit's table"


def test_slice_template():
    h = rules.SLICE_HEIGHT
    assert math.isclose(h / rules.MET1_PITCH, rules.SLICE_TRACKS), "height is whole met1 pitches"
    assert rules.SITE_WIDTH == rules.MET2_PITCH
    assert rules.NDIFF_Y1_MAX > rules.NDIFF_Y0 + rules.FET_W_MIN, "room for a minimum nfet"
    assert rules.PDIFF_Y1 - rules.PDIFF_Y0_MIN > rules.FET_W_MIN, "room for a minimum pfet"
    assert rules.COLUMN >= rules.GATE_PITCH / 2, "a contact fits between two gates on columns"
