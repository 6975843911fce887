"""What every flow step shares: where things are, how a tool is run, and what a check returns."""
from __future__ import annotations

import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("OBRANCH_BUILD", ROOT / "build"))
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
TECH = PDK / "libs.tech"
MAGICRC = TECH / "magic" / "sky130A.magicrc"
NETGEN_SETUP = TECH / "netgen" / "sky130A_setup.tcl"
KLAYOUT_DECK = TECH / "klayout" / "drc" / "sky130A_mr.drc"
LYP = TECH / "klayout" / "tech" / "sky130A.lyp"
SPICE_LIB = TECH / "combined" / "sky130.lib.spice"
KIT_HD = PDK / "libs.ref" / "sky130_fd_sc_hd"


def model_section(section: str, lib: Path = SPICE_LIB) -> str:
    """The lines of one section of the kit's model library, its includes made absolute.

    ngspice's `.lib FILE SECTION` reads every section's includes before it picks one (about 7 s
    for sky130.lib.spice); the same section's own lines, included directly, load in a fraction
    of a second and give the same models."""
    lines, inside = [], False
    for line in lib.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
        elif words[:2] == [".endl", section]:
            return "\n".join(lines) + "\n"
        elif inside and words[:1] in ([".include"], [".lib"]):
            path = (lib.parent / words[1].strip('"')).resolve()
            lines.append(f'.include "{path}"' if words[0] == ".include" else model_section(words[2], path))
        elif inside:
            lines.append(line)
    raise ToolError(f"{lib} has no section {section!r}")


@dataclass
class Finding:
    """One thing a tool reported: a rule (or category), a sentence, and where (um box) if known."""
    rule: str
    text: str
    where: tuple[float, float, float, float] | None = None

    def place(self) -> str:
        if not self.where:
            return ""
        x0, y0, x1, y1 = self.where
        return f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) um"


@dataclass
class Check:
    """The result of one check. passed is None when the check was not run (see detail)."""
    name: str
    passed: bool | None
    detail: str = ""
    findings: list[Finding] = field(default_factory=list)
    log: str | None = None
    seconds: float = 0
    data: dict = field(default_factory=dict)

    @property
    def status(self) -> str:
        return {True: "pass", False: "FAIL", None: "not run"}[self.passed]

    @classmethod
    def not_run(cls, name: str, why: str) -> "Check":
        return cls(name, None, why)


class ToolError(RuntimeError):
    pass


def run(cmd: list[str], cwd: Path, log: Path, timeout: float = 600, env: dict | None = None) -> str:
    """Run a tool, keep its output in log, return the output; raise ToolError if it fails."""
    t0 = time.time()
    proc = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace", timeout=timeout, env=env)
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise ToolError(f"{cmd[0]} exited with {proc.returncode} after {time.time() - t0:.1f} s; see {log}")
    return proc.stdout


def timed(fn):
    """Decorator: fill Check.seconds with the wall time of the check."""
    def wrapper(*a, **kw):
        t0 = time.time()
        check = fn(*a, **kw)
        check.seconds = time.time() - t0
        return check
    wrapper.__name__, wrapper.__doc__ = fn.__name__, fn.__doc__
    return wrapper
