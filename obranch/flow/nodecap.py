"""Internal-node capacitance from a Magic-extracted netlist (``<cell>_pex.spice``).

Magic writes the wiring capacitance of a cell as two-terminal C lines between nets (area,
fringe and coupling; the substrate is the vss rail).  An *internal node* is every net that is
not a port of the subcircuit; the rails are ports.  Its capacitance is the sum of every C line
that touches it, so a capacitor between two internal nodes loads, and is counted at, both.
Diffusion (junction) capacitance is not in the C lines: ngspice takes it from the transistors'
ad/as/pd/ps, so these numbers are the wiring part only.

Lab 2 compares the branch-based half adder with the static-CMOS one on these numbers."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

# SPICE scale suffixes as powers of ten; values are returned in fF (10^-15 F).
_SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
_FF = -15
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)
GROUND = {"0", "gnd", "gnd!"}


def value_ff(text: str) -> float:
    """A SPICE capacitance value ('0.105f', '1.2e-15', '3fF', '0') in fF."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a capacitance value: {text!r}")
    mantissa, suffix = float(m.group(1)), (m.group(2) or "").lower()
    return mantissa * 10 ** (_SCALE.get(suffix, 0) - _FF)


@dataclass
class NodeCaps:
    """Capacitance (fF) of each internal node of one cell, and their sum."""
    cell: str
    ports: list[str]
    nodes: dict[str, float] = field(default_factory=dict)

    @property
    def total(self) -> float:
        return sum(self.nodes.values())

    @property
    def count(self) -> int:
        return len(self.nodes)


def _lines(text: str) -> list[str]:
    """Logical lines: comments dropped, '+' continuations joined."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def read(netlist: Path, cell: str | None = None) -> NodeCaps:
    """Per-internal-node capacitance of subcircuit `cell` (default: the first one) of a netlist."""
    name, ports, caps, nets = None, [], {}, set()
    inside = False
    for line in _lines(Path(netlist).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is None and (cell is None or words[1] == cell):
                name, ports, inside = words[1], [w for w in words[2:] if "=" not in w], True
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        terms = [w for w in words if "=" not in w]
        if head.startswith("c") and len(terms) >= 4:
            a, b = terms[1], terms[2]
            c = value_ff(terms[3])
            for node in (a, b):
                nets.add(node)
                caps[node] = caps.get(node, 0) + c
        elif head.startswith("x"):
            nets.update(terms[1:-1])           # X<n> nets... model
        elif head[0] in "rmdv" and len(terms) >= 3:
            nets.update(terms[1:3] if head[0] != "m" else terms[1:5])
    if name is None:
        raise ValueError(f"{netlist}: no subcircuit {cell or ''}".rstrip())
    internal = sorted(n for n in nets if n not in ports and n.lower() not in GROUND)
    return NodeCaps(name, ports, {n: caps.get(n, 0) for n in internal})


@dataclass
class Comparison:
    """Internal-node capacitance of a branch-based cell against its static-CMOS counterpart."""
    bbl: NodeCaps
    cmos: NodeCaps

    @property
    def ratio(self) -> float:
        """Sum over BBL internal nodes / sum over CMOS internal nodes."""
        return self.bbl.total / self.cmos.total if self.cmos.total else float("inf")

    def line(self) -> str:
        """The datasheet line."""
        def part(c: NodeCaps) -> str:
            return f"{c.cell} {c.total:.3f} fF on {c.count} internal nodes"
        return f"internal-node capacitance: {part(self.bbl)}, {part(self.cmos)}; ratio {self.ratio:.2f}"


def compare(bbl: NodeCaps, cmos: NodeCaps) -> Comparison:
    """Pure: the two sums and their ratio (BBL / CMOS)."""
    return Comparison(bbl, cmos)
