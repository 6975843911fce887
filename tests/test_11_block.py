"""Level 3, the cells in a real block: obranch_block is placed and routed by OpenROAD, and the
merged GDS passes both DRC decks and LVS; OpenSTA reads the Liberty at tt and ss."""
from __future__ import annotations

from obranch.block import run_block
from obranch.flow.common import BUILD


def test_block_routes_and_passes_every_check(capsys):
    with capsys.disabled():
        print()
        checks = run_block(BUILD / "block", log=lambda line: print(line, flush=True))
    by = {c.name: c for c in checks}
    failed = [f"{c.name}: {c.detail}" for c in checks if not c.passed]
    assert not failed, "\n".join(failed)
    assert {"netlist_function", "cells", "route", "magic_drc", "klayout_drc", "lvs",
            "sta_tt", "sta_ss"} <= set(by)
    assert by["sta_ss"].data["arrival_ns"] > by["sta_tt"].data["arrival_ns"], "ss is slower than tt"
    assert (BUILD / "block" / "report.md").exists() and (BUILD / "block" / "obranch_block.png").exists()
