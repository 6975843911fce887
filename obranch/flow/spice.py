"""ngspice: decks for the extracted netlist, the functional check at a corner, and running it."""
from __future__ import annotations

import re
from pathlib import Path

from ..corners import CORNERS, FF, FUNCTION, NS, PS
from .common import Check, Finding, ToolError, model_section, run, timed


def subckt_pins(netlist: Path, name: str) -> list[str]:
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ToolError(f"{netlist} has no subcircuit {name}")
    return [p for p in m.group(1).split() if "=" not in p]


def header(corner: str) -> str:
    section, vdd, temp = CORNERS[corner]
    return (model_section(section) + f'.temp {temp}\n.param vsupply={vdd}\n'
            f".option method=gear reltol=1e-4\n")


def instance(netlist: Path, name: str, inst: str = "Xdut") -> str:
    """An instance of the cell, its pins connected to nets of the same name."""
    return f".include {netlist.resolve()}\n{inst} {' '.join(subckt_pins(netlist, name))} {name}\n"


def pwl(bits: list[int], period: float, slew: float, vdd: float) -> str:
    """A PWL source text holding bit k during [k*period, (k+1)*period), edges of length slew."""
    pts = [(0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * period
            pts += [(t, bits[k - 1] * vdd), (t + slew, bits[k] * vdd)]
    return "PWL(" + " ".join(f"{t:.4e} {v:g}" for t, v in pts) + ")"


def ngspice(deck: str, work: Path, name: str) -> str:
    path = work / f"{name}.sp"
    path.write_text(deck)
    out = run(["ngspice", "-b", path.name], work, work / f"{name}.log")
    if re.search(r"^(Error|.*fatal)", out, re.M | re.I) and "OBRANCH-DONE" not in out:
        raise ToolError(f"ngspice failed on {path}; see {work / (name + '.log')}")
    return out


@timed
def functional(netlist: Path, name: str, inputs: list[str], outputs: list[str],
               vectors: list[tuple[int, ...]], expected: list[dict[str, str]], corner: str,
               work: Path) -> Check:
    """Simulate the extracted netlist on the vectors and compare each sample with Icarus."""
    check_name = f"function_{corner}"
    _, vdd, _ = CORNERS[corner]
    period, slew = FUNCTION["period_ns"] * NS, FUNCTION["slew_ps"] * PS
    step = FUNCTION["step_ps"] * PS
    tstop = len(vectors) * period
    lines = [f"* functional check of {name} at {corner}", header(corner), instance(netlist, name),
             "Vvdd vdd 0 {vsupply}", "Vvss vss 0 0"]
    for i, pin in enumerate(inputs):
        lines.append(f"V{pin} {pin} 0 {pwl([v[i] for v in vectors], period, slew, vdd)}")
    for pin in outputs:
        lines.append(f"Cload_{pin} {pin} 0 {FUNCTION['load_ff']}f")
    probes = " ".join([f"v({p})" for p in outputs] + ["i(Vvdd)"])
    lines += [f".tran {step:.3e} {tstop:.4e}", ".control", "set num_threads=1", "run", f"linearize {probes}",
              f"wrdata {check_name}.dat {probes}", 'echo "OBRANCH-DONE"', ".endc", ".end"]
    try:
        ngspice("\n".join(lines) + "\n", work, check_name)
        rows = _rows(work / f"{check_name}.dat")
    except ToolError as e:
        return Check(check_name, False, str(e))
    samples = _samples(rows, outputs, len(vectors), period, step)
    level = FUNCTION["level"] * vdd
    findings = []
    for k, (got, want) in enumerate(zip(samples, expected)):
        for pin in outputs:
            v = got[pin]
            bit = "1" if v > vdd - level else "0" if v < level else "x"
            if bit != want[pin]:
                state = "".join(map(str, vectors[k]))
                why = (f"{pin} = {v:.2f} V is between the logic levels" if bit == "x"
                       else f"{pin} = {bit} ({v:.2f} V) but the Verilog model gives {want[pin]}")
                findings.append(Finding("function", f"vector {k} ({''.join(inputs)}={state}): {why}"))
    detail = (f"{len(vectors)} vectors match the Verilog model" if not findings
              else f"{len(findings)} of {len(vectors) * len(outputs)} samples differ; first: {findings[0].text}")
    data = {"vectors": len(vectors), "corner": corner}
    if not findings:
        data.update(_metrics(rows, outputs, expected, vdd, period, slew, step))
    return Check(check_name, not findings, detail, findings, str(work / f"{check_name}.log"), data=data)


def _rows(dat: Path) -> list[list[float]]:
    rows = [list(map(float, l.split())) for l in dat.read_text().splitlines() if l.strip()]
    if not rows:
        raise ToolError(f"ngspice wrote no data to {dat}")
    return rows


def _metrics(rows, outputs, expected, vdd, period, slew, step) -> dict:
    """Mean 50 % delay over every output transition, and mean supply energy per input vector
    (the energy drawn from vdd during the vector's period, load included), from the same run."""
    delays, energies = [], []
    per = round(period / step)
    for k in range(1, len(expected)):
        window = rows[k * per: (k + 1) * per + 1]
        for j, pin in enumerate(outputs):
            if expected[k][pin] != expected[k - 1][pin]:
                col = 2 * j + 1
                for a, b in zip(window, window[1:]):
                    if (a[col] - vdd / 2) * (b[col] - vdd / 2) <= 0 and a[col] != b[col]:
                        t = a[0] + (vdd / 2 - a[col]) * (b[0] - a[0]) / (b[col] - a[col])
                        delays.append(t - (k * period + slew / 2))
                        break
        icol = 2 * len(outputs) + 1
        charge = sum((a[icol] + b[icol]) / 2 * (b[0] - a[0]) for a, b in zip(window, window[1:]))
        energies.append(-charge * vdd)
    out = {}
    if delays:
        out["delay_ps"] = sum(delays) / len(delays) / PS
    if energies:
        out["energy_fj"] = sum(energies) / len(energies) / FF
    return out


def _samples(rows: list[list[float]], outputs: list[str], n: int, period: float,
             step: float) -> list[dict[str, float]]:
    out = []
    for k in range(n):
        t = (k + 1) * period - 5 * step
        row = rows[min(int(round(t / step)), len(rows) - 1)]  # linearize: uniform time steps
        # wrdata writes "time value" pairs, one pair per vector
        out.append({p: row[2 * j + 1] for j, p in enumerate(outputs)})
    return out


@timed
def dc_rails(netlist: Path, name: str, work: Path) -> Check:
    """DC test for cells without logic: vdd and vss are separate pins and draw no current."""
    pins = subckt_pins(netlist, name)
    if not {"vdd", "vss"} <= set(pins):
        return Check("dc", False, f"the extracted cell has pins {pins}, not separate vdd and vss")
    _, vdd, _ = CORNERS["tt"]
    deck = "\n".join([f"* DC test of {name}", instance(netlist, name), f"Vvdd vdd 0 {vdd}",
                      "Vvss vss 0 0", ".control", "set num_threads=1", "op", "print i(Vvdd)", 'echo "OBRANCH-DONE"',
                      ".endc", ".end"]) + "\n"
    try:
        out = ngspice(deck, work, "dc")
    except ToolError as e:
        return Check("dc", False, str(e))
    m = re.search(r"i\(vvdd\)\s*=\s*([-+0-9.eE]+)", out, re.I)
    if not m:
        return Check("dc", False, "ngspice printed no supply current", log=str(work / "dc.log"))
    amps = abs(float(m.group(1)))
    limit = FUNCTION["dc_leak_a"]
    return Check("dc", amps < limit, f"supply current {amps:.2e} A at {vdd} V (limit {limit:.0e} A)",
                 log=str(work / "dc.log"))
