"""Characterisation: one ngspice session per cell and corner measures every timing arc of a cell
on its extracted netlist (with parasitic C) over an NLDM grid of input slew x output load.

The bench places one copy of the cell per grid point, each with its own supply source, input
sources and load, and drives all copies with the same vector sequence: an Euler tour of the
valid input states (stimulus.tour), which flips every input from every valid state once in each
direction.  A flip that changes an output is a timing arc with its side inputs at sensitising
values (a non-unate cell shows both senses, under different side states).  ngspice's own `meas`
statements give, per step and grid point:

  delay       input crossing 50 % to output crossing 50 % (CHAR["delay_level"])
  transition  output 20 % to 80 % (CHAR["slew_low"], ["slew_high"])
  energy      the charge the cell's supply delivers over the step's window, times the supply: the
              window runs from CHAR["margin_ns"] before this step's input edge to the same time
              before the next one, so the windows tile the run and a charge the output returns
              through gate coupling is counted where it happens
  input charge  the charge the input source delivers over the window (pin capacitance = Q / V)
  level       every output at the end of every step (the function check of the bench)

Leakage per valid input state comes from an operating point of one more copy per state, held at
that state, in the same session.  Nothing is taken from the kit: the same bench measures a kit
cell's extracted netlist when it is given one (kitcompare).

Energy convention (used by the Liberty writer and the datasheet): `energy` is everything the
supply delivers over the window.  For an output rise this includes the load's C V^2 (half of it
stored in the load, half lost in the pull-up); the Liberty internal energy of a rise is
energy - C_load V^2, of a fall the whole energy (the load's stored half is lost in the pull-down
and was paid at the rise).  Tools add 1/2 C_load V^2 per output toggle as switching energy, so
rise + fall add up to what the supply paid."""
from __future__ import annotations

import json
import math
import os
import re
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from .. import stimulus
from ..corners import CHAR, CORNERS, FF, NS
from .common import ToolError, model_section, run
from .spice import subckt_pins

FET = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet_01v8\S*\s+(.*)$",
                 re.M | re.I)


class CharError(ToolError):
    """The bench ran but a measurement is missing or wrong (e.g. an output that never switches)."""


@dataclass
class Arc:
    """One timing arc: output, input pin, side-input state, and per input edge the tables."""
    output: str
    pin: str
    side: dict[str, int]
    sense: str                                   # positive_unate or negative_unate
    # edge of the output ("rise"/"fall") -> quantity -> [slew][load] (seconds, joules)
    tables: dict[str, dict[str, list[list[float]]]] = field(default_factory=dict)

    def name(self) -> str:
        side = " ".join(f"{k}={v}" for k, v in self.side.items())
        return f"{self.pin} -> {self.output}" + (f" ({side})" if side else "")

    def when(self) -> str:
        return "&".join(k if v else f"!{k}" for k, v in self.side.items())


@dataclass
class Result:
    cell: str
    corner: str
    vdd: float
    temp: float
    slews: list[float]                            # seconds, 20-80 %
    loads: list[float]                            # farads
    arcs: list[Arc]
    pin_cap: dict[str, dict[str, float]]          # pin -> {"rise": F, "fall": F}
    leakage: dict[str, float]                     # state ("A=0 B=1") -> watts
    seconds: float = 0
    steps: int = 0

    def save(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1))
        return path

    @classmethod
    def load(cls, path: Path) -> "Result":
        data = json.loads(path.read_text())
        data["arcs"] = [Arc(**a) for a in data["arcs"]]
        return cls(**data)

    def arc(self, output: str, pin: str, side: dict[str, int] | None = None) -> Arc:
        for a in self.arcs:
            if a.output == output and a.pin == pin and (side is None or a.side == side):
                return a
        raise KeyError(f"{self.cell} has no arc {pin} -> {output} {side or ''}")


# ----------------------------------------------------------------------------------------------
# functions and arcs
# ----------------------------------------------------------------------------------------------
def truth(functions: dict[str, str], inputs: list[str]):
    """A function state -> {output: 0/1} from Liberty-syntax expressions (liberty-parser)."""
    exprs = {o: parse_boolean_function(f) for o, f in functions.items()}

    def f(state: tuple[int, ...]) -> dict[str, int]:
        env = {s: bool(state[inputs.index(s.name)]) for e in exprs.values() for s in e.free_symbols}
        return {o: int(bool(e.subs(env))) for o, e in exprs.items()}
    return f


@dataclass
class Step:
    k: int                         # 1-based step number; its input edge is at edge(k)
    pin: str
    rising: bool                   # the input's edge
    before: dict[str, int]
    after: dict[str, int]
    side: dict[str, int]
    state: tuple[int, ...]         # input state after the step


def walk(inputs: list[str], valid: str | None, switching) -> list[tuple[int, ...]]:
    """A short vector sequence that takes every switching transition (switching(a, b) is true)
    at least once: take an untaken one from where we are, else go by the shortest path of single
    flips (inside the valid domain) to the nearest state that has one.  Deterministic."""
    states = stimulus.valid_states(inputs, valid)
    edges = sorted(stimulus.transitions(inputs, valid))
    todo = {e for e in edges if switching(*e)}
    nbrs: dict = {}
    for a, b in edges:
        nbrs.setdefault(a, []).append(b)
    cur = states[0]
    path = [cur]
    while todo:
        nxt = [b for b in nbrs.get(cur, []) if (cur, b) in todo]
        if nxt:
            todo.discard((cur, nxt[0]))
            cur = nxt[0]
            path.append(cur)
            continue
        prev, queue, found = {cur: None}, [cur], None
        while queue and found is None:       # breadth-first search for a state with work left
            a = queue.pop(0)
            for b in nbrs.get(a, []):
                if b not in prev:
                    prev[b] = a
                    if any(e[0] == b for e in todo):
                        found = b
                        break
                    queue.append(b)
        if found is None:
            raise CharError(f"transitions {sorted(todo)} cannot be reached inside the valid domain")
        hop, b = [], found
        while b != cur:
            hop.append(b)
            b = prev[b]
        path += hop[::-1]
        cur = found
    return path


def steps(inputs: list[str], outputs: list[str], functions: dict[str, str],
          valid: str | None) -> tuple[tuple[int, ...], list[Step]]:
    """The initial state and the steps of a walk over every switching transition, with the
    outputs the function gives before and after each step."""
    missing = [o for o in outputs if o not in functions]
    if missing:
        raise CharError(f"no function for output(s) {', '.join(missing)} in cell.json")
    f = truth(functions, inputs)
    tour = walk(inputs, valid, lambda a, b: f(a) != f(b))
    out = []
    for k, (a, b) in enumerate(zip(tour, tour[1:]), 1):
        i = next(j for j in range(len(inputs)) if a[j] != b[j])
        side = {p: b[j] for j, p in enumerate(inputs) if j != i}
        out.append(Step(k, inputs[i], bool(b[i]), f(a), f(b), side, b))
    idle = sorted(set(inputs) - {s.pin for s in out})
    if idle:
        raise CharError(f"input(s) {', '.join(idle)} never change an output")
    return tour[0], out


def grid(netlist: Path, subckt: str, ports: dict[str, str], inputs: list[str]) -> list[float]:
    """Output loads (F): CHAR["fanouts"] times the estimated input capacitance of the cell's
    largest input, from its gate widths (rounded to CHAR["load_digits"] digits)."""
    text = netlist.read_text().replace("\n+", " ")
    width = {p: 0 for p in inputs}
    for m in FET.finditer(text):
        gate = ports.get(m.group(2))
        w = re.search(r"\bw=([0-9.eE+-]+)", m.group(5))
        if gate in width and w:
            width[gate] += float(w.group(1))
    est = max(width.values()) * CHAR["gate_cap_ff_per_um"]
    if est <= 0:
        raise CharError(f"{netlist}: no transistor gate on any input of {subckt}")
    digits = CHAR["load_digits"] - 1 - math.floor(math.log10(est))
    unit = round(est, digits)
    return [float(f"{fo * unit * FF:.6g}") for fo in CHAR["fanouts"]]


def slews() -> list[float]:
    return [s * NS for s in CHAR["slews_ns"]]


# ----------------------------------------------------------------------------------------------
# the bench
# ----------------------------------------------------------------------------------------------
def period(corner: str, slew: float, fanout: float) -> float:
    """How long each vector is held at one grid point: long enough for the slowest output to
    settle (checked), short where the load is small so the run does not idle."""
    base, per_fo = CHAR["period_ns"][corner]
    return base * NS + slew / (CHAR["slew_high"] - CHAR["slew_low"]) + per_fo * fanout * NS


def _edge(k: int, period: float) -> float:
    return CHAR["settle_ns"] * NS + (k - 1) * period


def _pwl_points(pin: str, start: tuple[int, ...], inputs: list[str], st: list[Step],
               period: float, slew: float, vdd: float) -> str:
    i = inputs.index(pin)
    ramp = slew / (CHAR["slew_high"] - CHAR["slew_low"])
    v = start[i] * vdd
    pts = [(0, v)]
    for s in st:
        if s.pin == pin:
            t = _edge(s.k, period)
            pts += [(t, v), (t + ramp, s.state[i] * vdd)]
            v = s.state[i] * vdd
    return " ".join(f"{t:.6e} {x:.6g}" for t, x in pts)


def canonical(netlist: Path, out: Path) -> Path:
    """A copy of an extracted netlist with the elements of each subcircuit sorted by their text
    and renamed in that order.  Magic writes the parasitic capacitors in a different order from
    run to run; the order changes ngspice's sums in the last bits, and a committed table value
    could flip in its last written digit.  Sorted, the bench is the same every time."""
    lines = netlist.read_text().replace("\n+", " ").splitlines()
    result, body = [], None
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            result.append(line)
            body = []
        elif low.startswith(".ends") and body is not None:
            body.sort(key=lambda l: (l[0].upper(), l.split(None, 1)[1] if " " in l else ""))
            count: dict[str, int] = {}
            for l in body:
                kind = l[0].upper()
                count[kind] = count.get(kind, 0) + 1
                result.append(f"{kind}{count[kind] - 1}_c " + (l.split(None, 1)[1] if " " in l else ""))
            result.append(line)
            body = None
        elif body is not None and low and not low.startswith("*"):
            body.append(_oriented(line.strip()))
        else:
            result.append(line)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(result) + "\n")
    return out


def _oriented(line: str) -> str:
    """A capacitor with its two nodes in name order; a transistor with drain and source in name
    order (and its ad/as, pd/ps with them): the same element however Magic wrote it."""
    t = line.split()
    if t[0][0] in "Cc" and len(t) >= 4 and t[2] < t[1]:
        t[1], t[2] = t[2], t[1]
    elif t[0][0] in "Xx" and len(t) >= 6 and "fet" in t[5] and t[3] < t[1]:
        t[1], t[3] = t[3], t[1]
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        t = t[:6] + [swap.get(x.split("=")[0], x.split("=")[0]) + "=" + x.split("=", 1)[1]
                     if "=" in x else x for x in t[6:]]
    if t[0][0] in "Xx" and len(t) >= 6 and "fet" in t[5]:
        t = t[:6] + sorted(t[6:])
    return " ".join(t)


def _instance(subckt: str, order: list[str], ports: dict[str, str]) -> str:
    nets = []
    for p in order:
        role = ports.get(p)
        if role is None:
            raise CharError(f"{subckt}: port {p} has no connection in the bench "
                            f"(known: {', '.join(sorted(ports))})")
        nets.append("0" if role == "vss" else role)
    return f"Xdut {' '.join(nets)} {subckt}"


def _integrator(node: str, source: str) -> list[str]:
    """A node whose voltage times CHAR["integrator_f"] is the charge through a source so far: a
    current-controlled current source into a capacitor, integrated by the simulator's own method
    (so it agrees with the circuit's charge; meas integ on the coarse time points does not)."""
    return [f"F{node} 0 {node} {source} 1", f"C{node} {node} 0 {CHAR['integrator_f']:g}",
            f"R{node} {node} 0 {CHAR['integrator_ohm']:g}"]


def deck(netlist: Path, subckt: str, ports: dict[str, str], inputs: list[str], outputs: list[str],
         start: tuple[int, ...], st: list[Step], states: list[tuple[int, ...]], corner: str,
         slew_list: list[float], loads: list[float], points: list[tuple[int, int]],
         periods: dict[tuple[int, int], float]) -> str:
    """The bench: one copy of the cell, its supply and input sources each with a charge
    integrator; a .control script that holds each state for an operating point (leakage), then
    for each grid point alters the load and the input ramps and runs the transient with its
    measurements, each block headed by an OBRANCH- marker."""
    section, vdd, temp = CORNERS[corner]
    margin = CHAR["margin_ns"] * NS
    vh = CHAR["delay_level"] * vdd
    lo, hi = CHAR["slew_low"] * vdd, CHAR["slew_high"] * vdd
    first = points[0]

    def held(si: int, li: int) -> float:
        return periods[si, li]
    lines = [f"* characterisation of {subckt} at {corner}", model_section(section),
             f".temp {temp}", f".option method=gear reltol={CHAR['reltol']} trtol={CHAR['trtol']} noinit",
             f".include {netlist.resolve()}",
             _instance(subckt, subckt_pins(netlist, subckt), ports),
             f"Vvdd vdd 0 {vdd}"] + _integrator("q", "vvdd")
    for p in inputs:
        lines.append(f"V{p} {p} 0 PWL({_pwl_points(p, start, inputs, st, held(*first), slew_list[first[0]], vdd)})")
        lines += _integrator(f"c_{p}", f"v{p}")
    for o in outputs:
        lines.append(f"Cl_{o} {o} 0 {loads[first[1]]:.6e}")
    # ngspice runs its BSIM4 models on two OpenMP threads unless told otherwise (OMP_NUM_THREADS
    # is not enough); with one session per core their spin-waits slow every session many times
    ctl = [".control", "set noaskquit", "set num_threads=1"]
    for n, state in enumerate(states):
        ctl += [f"alter @v{p}[pwl] = [ 0 {b * vdd:.6g} 1 {b * vdd:.6g} ]" for p, b in zip(inputs, state)]
        ctl += ["op", f'echo "OBRANCH-STATE {n}"', "print i(vvdd)"]
    for si, li in points:
        per = held(si, li)
        meas = []
        bounds = [_edge(s.k, per) - margin for s in st] + [_edge(len(st) + 1, per) - margin]
        for n, t in enumerate(bounds):
            meas.append(f"meas tran q_{n} find v(q) at={t:.6e}")
            meas += [f"meas tran c_{n}_{p} find v(c_{p}) at={t:.6e}" for p in inputs]
        for s in st:
            t0 = _edge(s.k, per)
            end = t0 + per - margin
            edge_in = "rise" if s.rising else "fall"
            for o in outputs:
                meas.append(f"meas tran l_{s.k}_{o} find v({o}) at={end:.6e}")
                if s.before[o] == s.after[o]:
                    continue
                edge_out = "rise" if s.after[o] else "fall"
                a, b = (lo, hi) if s.after[o] else (hi, lo)
                meas.append(f"meas tran d_{s.k}_{o} trig v({s.pin}) val={vh:.6g} td={t0:.6e} {edge_in}=1 "
                            f"targ v({o}) val={vh:.6g} td={t0:.6e} {edge_out}=1")
                meas.append(f"meas tran t_{s.k}_{o} trig v({o}) val={a:.6g} td={t0:.6e} {edge_out}=1 "
                            f"targ v({o}) val={b:.6g} td={t0:.6e} {edge_out}=1")
        tstop = _edge(len(st) + 1, per)
        ctl += [f"alter cl_{o} = {loads[li]:.6e}" for o in outputs]
        ctl += [f"alter @v{p}[pwl] = [ {_pwl_points(p, start, inputs, st, per, slew_list[si], vdd)} ]"
                for p in inputs]
        ctl += [f'echo "OBRANCH-POINT {si} {li}"',
                f"tran {CHAR['step_ps']}p {tstop:.6e} 0 {CHAR['max_step_ps']}p"] + meas
    ctl += ['echo "OBRANCH-DONE"', ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def _values(out: str) -> dict[str, float]:
    vals = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(rf"^\s*([a-z]\w*)\s*=\s*{NUM}", out, re.M | re.I)}
    vals.update({f"i({m.group(1).lower()})": float(m.group(2))
                 for m in re.finditer(rf"^\s*i\((\w+)\)\s*=\s*{NUM}", out, re.M | re.I)})
    return vals


def _blocks(out: str, marker: str) -> dict[tuple[int, ...], dict[str, float]]:
    """The values printed after each OBRANCH-<marker> line, keyed by the marker's numbers."""
    parts = re.split(rf"^OBRANCH-{marker} ([\d ]+)$", out, flags=re.M)
    blocks = {}
    for head, body in zip(parts[1::2], parts[2::2]):
        body = re.split(r"^OBRANCH-", body, flags=re.M)[0]
        blocks[tuple(int(x) for x in head.split())] = _values(body)
    return blocks


def simulate(netlist: Path, subckt: str, ports: dict[str, str], inputs: list[str],
             outputs: list[str], functions: dict[str, str], valid: str | None, corner: str,
             work: Path, loads: list[float], points: list[tuple[int, int]] | None = None,
             name: str | None = None, slew_list: list[float] | None = None) -> Result:
    """Run the bench at the given grid points (default: all) and return the tables.

    Raises CharError naming the arc, the corner and the grid point when an output does not do
    what the function says (never switches, switches late, or ends between the rails)."""
    t_start = time.time()
    name = name or subckt
    _, vdd, temp = CORNERS[corner]
    slew_list = slew_list or slews()
    points = points or [(si, li) for si in range(len(slew_list)) for li in range(len(loads))]
    ref = (CHAR["ref_slew"], CHAR["ref_load"])
    cap_point = ref if ref in points else points[0]
    start, st = steps(inputs, outputs, functions, valid)
    states = stimulus.valid_states(inputs, valid)
    periods = {(si, li): period(corner, slew_list[si], loads[li] / loads[0] * CHAR["fanouts"][0])
               for si, li in points}
    work.mkdir(parents=True, exist_ok=True)
    netlist = canonical(netlist, work / f"{subckt}_sorted.spice")
    text = deck(netlist, subckt, ports, inputs, outputs, start, st, states, corner,
                slew_list, loads, points, periods)
    sp = work / f"char_{corner}.sp"
    sp.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = work / f"char_{corner}.log"
    out = run(["ngspice", "-b", sp.name], work, log, env=env)
    if "OBRANCH-DONE" not in out:
        raise CharError(f"{name} at {corner}: ngspice stopped early; see {log}")
    at_point = _blocks(out, "POINT")
    at_state = _blocks(out, "STATE")
    where = f"{name} at {corner}"

    def get(vals: dict, key: str, what: str) -> float:
        key = key.lower()
        if key not in vals:
            raise CharError(f"{where}: {what}: ngspice could not measure it (see {log})")
        return vals[key]

    def point(si: int, li: int) -> dict:
        if (si, li) not in at_point:
            raise CharError(f"{where}: no results for grid point ({si}, {li}) (see {log})")
        return at_point[si, li]

    errors = []
    for s in st:                                   # the function check first: clearest errors
        for si, li in points:
            for o in outputs:
                v = get(point(si, li), f"l_{s.k}_{o}", f"level of {o} after step {s.k}")
                want = s.after[o] * vdd
                if abs(v - want) > CHAR["settled"] * vdd:
                    edge = "rise" if s.rising else "fall"
                    arc = f"{s.pin} {edge} -> {o} ({_side(s.side)})"
                    old = s.before[o] * vdd
                    mid = CHAR["delay_level"] * vdd
                    kind = ("moves although the function says it holds" if old == want
                            else "never switches" if (v > mid) == (old > mid)
                            else "does not settle within the step")
                    errors.append(f"{where}: arc {arc}: {o} {kind}: it is at {v:.3f} V at the end "
                                  f"of the step, the function gives {want:g} V "
                                  f"(slew {slew_list[si] / NS:g} ns, load {loads[li] / FF:g} fF)")
    if errors:
        more = f"\n... {len(errors) - 4} more" if len(errors) > 4 else ""
        raise CharError("\n".join(errors[:4]) + more)

    arcs: dict[tuple, Arc] = {}
    n_s, n_l = len(slew_list), len(loads)
    for s in st:
        for o in outputs:
            if s.before[o] == s.after[o]:
                continue
            key = (o, s.pin, tuple(sorted(s.side.items())))
            sense = "positive_unate" if s.after[o] == int(s.rising) else "negative_unate"
            arc = arcs.setdefault(key, Arc(o, s.pin, dict(s.side), sense))
            if arc.sense != sense:
                raise CharError(f"{where}: arc {arc.name()} is both positive and negative unate")
            edge = "rise" if s.after[o] else "fall"
            tab = arc.tables.setdefault(edge, {q: [[math.nan] * n_l for _ in range(n_s)]
                                               for q in ("delay", "transition", "energy")})
            for si, li in points:
                vals = point(si, li)
                label = (f"arc {s.pin} {'rise' if s.rising else 'fall'} -> {o} {edge} "
                         f"({_side(s.side)}) at slew {slew_list[si] / NS:g} ns, load {loads[li] / FF:g} fF")
                d = get(vals, f"d_{s.k}_{o}", f"{label}: delay")
                t = get(vals, f"t_{s.k}_{o}", f"{label}: transition")
                q = (get(vals, f"q_{s.k}", f"{label}: supply charge") -
                     get(vals, f"q_{s.k - 1}", f"{label}: supply charge")) * CHAR["integrator_f"]
                per = periods[si, li]
                if not (0 < d < per and 0 < t < per):
                    raise CharError(f"{where}: {label}: delay {d / NS:g} ns / transition {t / NS:g} ns "
                                    f"is not inside the {per / NS:g} ns step")
                tab["delay"][si][li], tab["transition"][si][li] = d, t
                tab["energy"][si][li] = -q * vdd
    for arc in arcs.values():
        if set(arc.tables) != {"rise", "fall"}:
            raise CharError(f"{where}: arc {arc.name()} switches only one way")
    pin_cap: dict[str, dict[str, float]] = {p: {} for p in inputs}
    vals = point(*cap_point)
    for s in st:
        q = (get(vals, f"c_{s.k}_{s.pin}", f"input charge of {s.pin}") -
             get(vals, f"c_{s.k - 1}_{s.pin}", f"input charge of {s.pin}")) * CHAR["integrator_f"]
        edge = "rise" if s.rising else "fall"
        pin_cap[s.pin][edge] = max(pin_cap[s.pin].get(edge, 0), abs(q) / vdd)
    leakage = {}
    for n, state in enumerate(states):
        vals = at_state.get((n,), {})
        leakage[_side(dict(zip(inputs, state)))] = -get(vals, "i(vvdd)", f"leakage in state {n}") * vdd
    res = Result(name, corner, vdd, temp, slew_list, loads, list(arcs.values()), pin_cap, leakage,
                 steps=len(st))
    res.seconds = time.time() - t_start
    return res


def _side(side: dict[str, int]) -> str:
    return " ".join(f"{k}={v}" for k, v in side.items())


def check_grid(res: Result) -> None:
    """The load grid must cover FO1..FO8 of the measured input capacitance of the largest input."""
    cmax = max(max(c.values()) for c in res.pin_cap.values())
    fo1, fo8 = cmax, 8 * cmax
    if not (res.loads[0] <= fo1 and res.loads[-1] >= fo8):
        raise CharError(f"{res.cell} at {res.corner}: loads {res.loads[0] / FF:g}..{res.loads[-1] / FF:g} fF "
                        f"do not cover FO1..FO8 of its input capacitance {cmax / FF:.3g} fF; "
                        f"adjust CHAR['gate_cap_ff_per_um'] in corners.py")


def characterise(cell, pex: Path, corner: str, work: Path) -> Result:
    """All arcs of a registry cell at one corner, on its extracted netlist."""
    ports = {p: p for p in cell.inputs + cell.outputs + ["vdd", "vss"]}
    loads = grid(pex, cell.name, ports, cell.inputs)
    res = simulate(pex, cell.name, ports, cell.inputs, cell.outputs, cell.function, cell.valid,
                   corner, work, loads)
    check_grid(res)
    return res
