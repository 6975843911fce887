"""Stimulus files: one input vector per line, each held for one period.

A cell's stimulus walks every single-input transition from every valid state (an Euler tour of
the input hypercube), so the functional check and characterisation see each arc in both senses."""
from __future__ import annotations

from itertools import product
from pathlib import Path


def valid_states(inputs: list[str], valid: str | None) -> list[tuple[int, ...]]:
    states = list(product((0, 1), repeat=len(inputs)))
    if valid:
        states = [s for s in states if eval(valid, {}, dict(zip(inputs, s)))]  # noqa: S307 (our own cell.json)
    return states


def transitions(inputs: list[str], valid: str | None) -> set[tuple[tuple[int, ...], tuple[int, ...]]]:
    """Every (from, to) pair of valid states that differ in one input."""
    states = set(valid_states(inputs, valid))
    out = set()
    for s in states:
        for i in range(len(inputs)):
            t = tuple(b ^ (j == i) for j, b in enumerate(s))
            if t in states:
                out.add((s, t))
    return out


def tour(inputs: list[str], valid: str | None) -> list[tuple[int, ...]]:
    """A vector sequence taking every transition once (Hierholzer on the symmetric graph)."""
    edges = transitions(inputs, valid)
    states = valid_states(inputs, valid)
    if not edges:
        return states
    adj: dict = {}
    for a, b in sorted(edges):
        adj.setdefault(a, []).append(b)
    start = states[0]
    stack, path = [start], []
    while stack:
        v = stack[-1]
        if adj.get(v):
            stack.append(adj[v].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def write(path: Path, inputs: list[str], vectors: list[tuple[int, ...]], note: str = "") -> None:
    lines = [f"# inputs: {' '.join(inputs)}", "# one vector per line, held for one period"]
    if note:
        lines.append(f"# {note}")
    lines += ["".join(str(b) for b in v) for v in vectors]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read(path: Path, inputs: list[str]) -> list[tuple[int, ...]]:
    """Vectors of a stimulus file; raises ValueError naming the file and line on bad input."""
    if not path.exists():
        raise ValueError(f"{path}: stimulus file missing")
    vectors = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if len(line) != len(inputs) or set(line) - {"0", "1"}:
            raise ValueError(f"{path}:{n}: '{line}' is not {len(inputs)} bits for {' '.join(inputs)}")
        vectors.append(tuple(int(c) for c in line))
    if not vectors:
        raise ValueError(f"{path}: no vectors")
    return vectors
