"""The cell registry: one folder per cell under cells/, holding every view of it.

cells/<name>/cell.json says what the cell is (lab, pins, function, kit counterpart); beside it
live the reference script <name>.py, the hand-written schematic <name>.cdl, the Verilog model
<name>.v and the generated views (LEF, Liberty, datasheet)."""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .flow.common import ROOT

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"


@dataclass
class Cell:
    name: str
    lab: int
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str] = field(default_factory=dict)
    kind: str = "logic"            # "logic", or "physical" for cells without logic (taps, fill)
    kit: str | None = None         # the sky130_fd_sc_hd cell measured beside it
    description: str = ""
    valid: str | None = None       # a Python expression over the inputs: the valid input domain
    folder: Path = CELLS

    @property
    def script(self) -> Path:
        return self.folder / f"{self.name}.py"

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"

    @property
    def stimulus(self) -> Path:
        return CASES / "stim" / f"{self.name}.stim"

    @property
    def pins(self) -> list[str]:
        return self.inputs + self.outputs + ["vdd", "vss"]

    @property
    def has_logic(self) -> bool:
        return self.kind == "logic"


def load(folder: Path) -> Cell:
    data = json.loads((folder / "cell.json").read_text())
    return Cell(folder=folder, **data)


def all_cells() -> list[Cell]:
    return sorted((load(p.parent) for p in CELLS.glob("*/cell.json")), key=lambda c: (c.lab, c.name))


def get(name: str) -> Cell:
    folder = CELLS / name
    if not (folder / "cell.json").exists():
        known = ", ".join(c.name for c in all_cells())
        raise KeyError(f"no cell '{name}' (known: {known})")
    return load(folder)
