"""Magic: full DRC, and extraction of an LVS netlist and a netlist with parasitic capacitance."""
from __future__ import annotations

import re
from pathlib import Path

from .common import MAGICRC, Check, Finding, ToolError, run, timed

_MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC)]


def _magic(script: str, cwd: Path, name: str) -> str:
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    return run(_MAGIC + [str(tcl)], cwd, cwd / f"{name}.log")


@timed
def drc(gds: Path, top: str, name: str = "magic_drc") -> Check:
    """drc(full) on top; one Finding per error box, with the rule named in Magic's message."""
    work = gds.parent
    script = f"""
gds read {gds.name}
load {top}
select top cell
expand
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
puts "OBRANCH-COUNT $n"
puts "OBRANCH-SCALE [cif scale out]"
foreach {{why boxes}} [drc listall why] {{
    foreach b $boxes {{ puts "OBRANCH-ERR {{$why}} $b" }}
}}
"""
    try:
        out = _magic(script, work, name)
    except ToolError as e:
        return Check(name, False, str(e))
    return parse_drc(out, name, str(work / f"{name}.log"))


def parse_drc(out: str, name: str, log: str) -> Check:
    count = re.search(r"OBRANCH-COUNT (\d+)", out)
    scale = re.search(r"OBRANCH-SCALE ([0-9.eE+-]+)", out)
    if not count or not scale:
        return Check(name, False, "Magic did not report a DRC count (see log)", log=log)
    s = float(scale.group(1))
    findings = []
    for m in re.finditer(r"OBRANCH-ERR \{(.*)\} (-?\d+) (-?\d+) (-?\d+) (-?\d+)", out):
        why = m.group(1)
        rule = re.search(r"\(([^()]*)\)\s*$", why)
        x0, y0, x1, y1 = (round(int(v) * s, 3) for v in m.group(2, 3, 4, 5))
        findings.append(Finding(rule.group(1) if rule else "magic", why, (x0, y0, x1, y1)))
    n = int(count.group(1))
    rules_hit = sorted({f.rule for f in findings})
    detail = "0 errors" if n == 0 else f"{n} errors: {', '.join(rules_hit)}"
    return Check(name, n == 0 and not findings, detail, findings, log, data={"count": n})


def extract(gds: Path, top: str, out_dir: Path) -> tuple[Path, Path]:
    """Write <top>_lvs.spice (devices only) and <top>_pex.spice (with all coupling capacitance)."""
    script = f"""
gds read {gds.name}
load {top}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {top}_lvs.spice
ext2spice cthresh 0
ext2spice -o {top}_pex.spice
"""
    _magic(script, gds.parent, "extract")
    lvs, pex = out_dir / f"{top}_lvs.spice", out_dir / f"{top}_pex.spice"
    if not lvs.exists() or not pex.exists():
        raise ToolError(f"Magic wrote no netlist for {top}; see {out_dir / 'extract.log'}")
    return lvs, pex
