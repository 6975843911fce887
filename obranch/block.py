"""The library in a real block: obranch_block (block/obranch_block.v) is checked as a netlist
(Icarus, 512 vectors), placed and routed by OpenROAD on the obranch site, merged with the cells'
GDS (built from source in the same run), and checked: Magic DRC (full), the kit's KLayout deck,
netgen LVS against the routed netlist with the cells' hand-written CDL, and OpenSTA at tt and ss.

Everything goes to build/block/; report.md there shows the results and a picture."""
from __future__ import annotations

import json
import os
import re
import time
from dataclasses import asdict
from pathlib import Path

from . import cells as registry
from .corners import CI_CORNERS
from .flow import build, klayout_drc, lvs, magic
from .flow.common import BUILD, KIT_HD, NETGEN_SETUP, ROOT, Check, Finding, ToolError, run, timed
from .picture import render

SRC = ROOT / "block"
TOP = "obranch_block"
TECH_LEF = KIT_HD / "techlef" / "sky130_fd_sc_hd__nom.tlef"
SITE_LEF = ROOT / "lib" / "obranch_site.lef"
FILL = "fill_1"


def _cells() -> list[registry.Cell]:
    return registry.all_cells()


def _liberty(cell: registry.Cell, corner: str) -> Path:
    return cell.folder / f"{cell.name}__{corner}.lib"


@timed
def build_cells(out: Path) -> Check:
    """Build every cell's GDS from its script (in the sandbox, as everywhere)."""
    bad = []
    for c in _cells():
        check = build.build(c.script, c.name, out / "cells")
        if not check.passed:
            bad.append(Finding("build", check.detail))
    return Check("cells", not bad, f"{len(_cells())} cells built from source" if not bad
                 else f"{len(bad)} cells failed to build", bad)


@timed
def netlist_function(out: Path) -> Check:
    """The block's netlist on the cells' Verilog models: every (a, b, cin), all outputs."""
    models = [str(c.verilog) for c in _cells() if c.has_logic]
    try:
        run(["iverilog", "-o", "tb.vvp", str(SRC / "tb_block.v"), str(SRC / f"{TOP}.v"), *models],
            out, out / "iverilog.log")
        text = run(["vvp", "-n", "tb.vvp"], out, out / "vvp.log")
    except ToolError as e:
        return Check("netlist_function", False, str(e))
    m = re.search(r"OBRANCH-BLOCK (\d+) vectors, (\d+) errors", text)
    if not m:
        return Check("netlist_function", False, "the testbench printed no result", log=str(out / "vvp.log"))
    n, err = map(int, m.groups())
    return Check("netlist_function", err == 0 and n == 512,
                 f"{n} vectors (a, b, cin) against a + b + cin, {err} errors", log=str(out / "vvp.log"))


@timed
def place_and_route(out: Path) -> Check:
    logic = [c for c in _cells() if c.has_logic]
    env = dict(os.environ, TECH_LEF=str(TECH_LEF), SITE_LEF=str(SITE_LEF),
               CELL_LEFS=" ".join(str(c.folder / f"{c.name}.lef") for c in _cells()),
               LIBS=" ".join(str(_liberty(c, "tt")) for c in logic),
               NETLIST=str(SRC / f"{TOP}.v"), OUT=str(out), FILL=FILL,
               PHYSICAL=" ".join(c.name for c in _cells() if not c.has_logic))
    try:
        text = run(["openroad", "-exit", "-no_init", str(SRC / "pnr.tcl")], out, out / "openroad.log",
                   env=env)
    except ToolError as e:
        return Check("route", False, str(e), log=str(out / "openroad.log"))
    drv = re.search(r"OBRANCH-DRV (\d+)", text)
    size = re.search(r"OBRANCH-INSTANCES (\d+) OBRANCH-NETS (\d+)", text)
    if not drv or not (out / f"{TOP}.def").exists():
        return Check("route", False, "OpenROAD wrote no routed DEF", log=str(out / "openroad.log"))
    n = int(drv.group(1))
    return Check("route", n == 0, f"{n} routing violations; {size.group(1)} instances, "
                                  f"{size.group(2)} nets", log=str(out / "openroad.log"),
                 data={"instances": int(size.group(1)), "nets": int(size.group(2))})


def merge(out: Path) -> Path:
    """Magic reads the cells' GDS, then the routed DEF, and writes the merged GDS."""
    gds = out / f"{TOP}.gds"
    reads = "\n".join(f"gds read {out / 'cells' / (c.name + '.gds')}" for c in _cells())
    script = f"""
lef read {TECH_LEF}
{reads}
def read {out / (TOP + '.def')}
load {TOP}
select top cell
gds write {gds}
quit -noprompt
"""
    (out / "merge.tcl").write_text(script)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.MAGICRC), "merge.tcl"], out,
        out / "merge.log")
    if not gds.exists():
        raise ToolError(f"Magic wrote no merged GDS; see {out / 'merge.log'}")
    return gds


@timed
def block_lvs(out: Path) -> Check:
    """netgen: Magic's extraction of the merged GDS against the routed Verilog (with power) and
    the cells' hand-written CDL."""
    gds = out / f"{TOP}.gds"
    try:
        lvs_net, _ = magic.extract(gds, TOP, out)
    except ToolError as e:
        return Check("lvs", False, str(e))
    cdl = out / "cells.cdl"
    cdl.write_text("\n".join(c.cdl.read_text() for c in _cells()))
    script = out / "lvs.tcl"
    script.write_text(f"""set c1 [readnet spice {lvs_net}]
set c2 [readnet verilog {out / (TOP + '_pwr.v')}]
readnet spice {cdl} $c2
lvs "$c1 {TOP}" "$c2 {TOP}" {NETGEN_SETUP} {out / 'lvs.out'} -json
""")
    try:
        run(["netgen", "-batch", "source", str(script)], out, out / "netgen.log")
    except ToolError as e:
        return Check("lvs", False, str(e))
    return lvs.read_result(out / "lvs.out", out / "lvs.json", "lvs")


@timed
def sta(out: Path, corner: str) -> Check:
    """OpenSTA with the project's Liberty at a corner: worst path, and no warning about
    unconstrained paths or cells missing from the libraries."""
    logic = [c for c in _cells() if c.has_logic]
    script = out / f"sta_{corner}.tcl"
    reads = "\n".join(f"read_liberty {_liberty(c, corner)}" for c in logic)
    script.write_text(f"""{reads}
read_verilog {SRC / (TOP + '.v')}
link_design {TOP}
read_sdc {SRC / 'constraints.sdc'}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -unconstrained -path_delay max -digits 3
check_setup -verbose
report_wns
report_tns
exit
""")
    try:
        text = run(["sta", "-no_init", "-exit", str(script)], out, out / f"sta_{corner}.log")
    except ToolError as e:
        return Check(f"sta_{corner}", False, str(e))
    findings = [Finding("sta", l.strip()) for l in text.splitlines()
                if re.search(r"warning|error|unconstrained|not found|no liberty", l, re.I)]
    arrival = re.search(r"^\s*([0-9.]+)\s+data arrival time", text, re.M)
    wns = re.search(r"wns\s+(-?[0-9.]+)", text)
    ok = not findings and arrival is not None
    detail = (f"worst path {float(arrival.group(1)):.3f} ns" if arrival else "no path reported") + \
        (f", wns {wns.group(1)}" if wns else "") + ("" if not findings else f"; {findings[0].text}")
    return Check(f"sta_{corner}", ok, detail, findings, str(out / f"sta_{corner}.log"),
                 data={"arrival_ns": float(arrival.group(1)) if arrival else None})


def run_block(out: Path | None = None, log=print) -> list[Check]:
    out = out or BUILD / "block"
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    checks: list[Check] = []

    def step(check: Check) -> Check:
        checks.append(check)
        log(f"[{check.status:>7}] {check.name:<16} {check.seconds:6.1f} s  {check.detail}")
        return check

    step(netlist_function(out))
    if not step(build_cells(out)).passed:
        return checks
    if not step(place_and_route(out)).passed:
        return checks
    try:
        gds = merge(out)
    except ToolError as e:
        step(Check("merge", False, str(e)))
        return checks
    step(magic.drc(gds, TOP))
    step(klayout_drc.drc(gds, TOP))
    step(block_lvs(out))
    for corner in CI_CORNERS:
        step(sta(out, corner))
    try:
        render(gds, out / f"{TOP}.png")
    except Exception as e:  # the picture is a courtesy; the checks above stand without it
        log(f"no picture: {e}")
    _report(checks, out, time.time() - t0)
    log(f"block: {sum(bool(c.passed) for c in checks)}/{len(checks)} checks pass in "
        f"{time.time() - t0:.1f} s; report in {out / 'report.md'}")
    return checks


def _report(checks: list[Check], out: Path, seconds: float) -> None:
    route = next((c for c in checks if c.name == "route"), None)
    size = f"{route.data['instances']} instances, {route.data['nets']} nets" if route and route.data else ""
    lines = [f"# {TOP}: placed, routed and checked ({seconds:.0f} s)", "",
             f"A 4-bit carry-select adder and one instance of every other cell ({size}); "
             "netlist `block/obranch_block.v`.", "", "| check | result | detail |", "|---|---|---|"]
    lines += [f"| {c.name} | {c.status} | {c.detail} |" for c in checks]
    lines += ["", f"![routed block]({TOP}.png)", ""]
    (out / "report.md").write_text("\n".join(lines))
    (out / "report.json").write_text(json.dumps([asdict(c) for c in checks], indent=1, default=str))


if __name__ == "__main__":
    import sys
    sys.exit(0 if all(c.passed for c in run_block()) else 1)
