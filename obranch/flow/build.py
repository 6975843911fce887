"""Run one cell script (a reference or a student's) in a sandbox and collect the one cell it wrote.

The script is untrusted: it runs in a fresh folder holding only itself and the rules table, in its
own process with time, memory and file-size limits, under an audit hook that refuses reads
outside its folder and Python's own library, writes outside its folder (KLayout's own
read and write of layouts and cells included), subprocesses and sockets.  Every way a
script can go wrong ends in a failing Check with a one-line reason, never in a traceback of ours.
"""
from __future__ import annotations

import ast
import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from .. import rules
from ..corners import SANDBOX
from .common import Check, timed

ALLOWED_IMPORTS = {"klayout.db", "klayout", "rules", "math"}
SANDBOX_TAG = "OBRANCH-SANDBOX:"

# Runs inside the child before the script: refuse writes outside the folder, processes, sockets.
_GUARD = f"""
import os, sys, runpy
_home = os.path.realpath(os.getcwd())
def _inside(p):
    try:
        return os.path.realpath(os.fspath(p)).startswith(_home + os.sep)
    except Exception:
        return False
def _deny(why):
    sys.stderr.write("{SANDBOX_TAG} " + why + "\\n"); sys.stderr.flush(); os._exit(97)
import site
import klayout.db as _kdb
# klayout may sit in a site folder of its own (a .pth entry), so its package folder is readable too
_readable = [_home, os.path.realpath(os.path.dirname(_kdb.__file__))] + [
    os.path.realpath(p) for p in {{sys.prefix, sys.base_prefix, *site.getsitepackages()}}]
def _may_read(p):
    try:
        q = os.path.realpath(os.fspath(p))
    except Exception:
        return False
    return any(q == r or q.startswith(r + os.sep) for r in _readable)
def _hook(event, args):
    if event == "open" and isinstance(args[0], (str, bytes, os.PathLike)):
        if args[1] not in (None, "r", "rb", "rt"):
            if not _inside(args[0]): _deny("tried to write outside its folder: " + str(args[0]))
        elif not _may_read(args[0]):
            _deny("tried to read a file outside its folder: " + str(args[0]))
    elif event in ("os.remove", "os.rename", "os.rmdir", "os.mkdir", "os.chmod", "os.symlink", "os.link", "shutil.rmtree", "os.truncate"):
        if not _inside(args[0]): _deny("tried to change a file outside its folder: " + str(args[0]))
    elif event in ("subprocess.Popen", "os.system", "os.exec", "os.posix_spawn", "os.fork", "os.spawn"):
        _deny("tried to start another program (" + event + ")")
    elif event in ("socket.connect", "socket.bind"):
        _deny("tried to use the network")
sys.addaudithook(_hook)
def _guarded(cls, method, what):
    original = getattr(cls, method)
    def checked(self, path, *a):
        if not _inside(path): _deny(what + str(path))
        return original(self, path, *a)
    setattr(cls, method, checked)
for _cls in (_kdb.Layout, _kdb.Cell):
    _guarded(_cls, "write", "tried to write outside its folder: ")
    _guarded(_cls, "read", "tried to read a file outside its folder: ")
sys.argv = [sys.argv[1]]
runpy.run_path(sys.argv[0], run_name="__main__")
"""


def _limits():
    def apply():
        cpu, mem, fsize = SANDBOX["cpu_seconds"], SANDBOX["memory_bytes"], SANDBOX["file_bytes"]
        resource.setrlimit(resource.RLIMIT_CPU, (cpu, cpu))
        resource.setrlimit(resource.RLIMIT_AS, (mem, mem))
        resource.setrlimit(resource.RLIMIT_FSIZE, (fsize, fsize))
        os.setsid()
    return apply


def check_imports(source: str) -> list[str]:
    """Names a script imports beyond klayout.db, the rules table and math."""
    bad = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            bad += [a.name for a in node.names if a.name not in ALLOWED_IMPORTS]
        elif isinstance(node, ast.ImportFrom):
            mod = node.module or ""
            full = [f"{mod}.{a.name}" for a in node.names]
            if mod not in ALLOWED_IMPORTS and not all(f in ALLOWED_IMPORTS for f in full):
                bad.append(mod)
    return bad


def _last_error(stderr: str, script_name: str) -> str:
    lines = [l for l in stderr.strip().splitlines() if l.strip()]
    where = ""
    for l in lines:
        if script_name in l and "line" in l:
            where = " (" + l.strip().split(",")[1].strip() + ")"
    return (lines[-1].strip() if lines else "no message") + where


@timed
def build(script: Path, cell_name: str | list[str], out_dir: Path) -> Check:
    """Run script in a sandbox; on success out_dir/<cell>.gds holds its one cell, and the Check's
    data names the cell.  cell_name may list several names the script may choose from."""
    name = "script"
    names = [cell_name] if isinstance(cell_name, str) else list(cell_name)
    cell_name = names[0] if len(names) == 1 else "<cell>"
    script = Path(script)
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        source = script.read_text()
    except (OSError, UnicodeDecodeError) as e:
        return Check(name, False, f"{script.name}: cannot be read as text ({e.__class__.__name__})")
    if not source.strip():
        return Check(name, False, f"{script.name}: the file is empty")
    try:
        bad = check_imports(source)
    except SyntaxError as e:
        return Check(name, False, f"{script.name}: is not valid Python (line {e.lineno}: {e.msg})")
    if bad:
        return Check(name, False, f"{script.name}: imports {', '.join(sorted(set(bad)))}; "
                                  f"only klayout.db, the rules table and math are allowed")

    with tempfile.TemporaryDirectory(prefix="obranch-") as tmp:
        work = Path(tmp)
        shutil.copy(script, work / script.name)
        shutil.copy(Path(rules.__file__), work / "rules.py")
        env = {"PATH": "/usr/bin:/bin", "HOME": str(work), "PYTHONDONTWRITEBYTECODE": "1",
               "PYTHONPATH": str(work)}
        try:
            proc = subprocess.run([sys.executable, "-s", "-c", _GUARD, script.name], cwd=work,
                                  env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  errors="replace", timeout=SANDBOX["wall_seconds"],
                                  preexec_fn=_limits())
        except subprocess.TimeoutExpired:
            return Check(name, False, f"{script.name}: did not finish within "
                                      f"{SANDBOX['wall_seconds']} s")
        (out_dir / "script.log").write_text(proc.stdout + proc.stderr)
        if SANDBOX_TAG in proc.stderr:
            why = proc.stderr.split(SANDBOX_TAG, 1)[1].strip().splitlines()[0]
            return Check(name, False, f"{script.name}: {why}")
        if proc.returncode != 0:
            if proc.returncode < 0 or "MemoryError" in proc.stderr:
                return Check(name, False, f"{script.name}: was stopped by a resource limit "
                                          f"(signal {-proc.returncode}, or out of memory)")
            return Check(name, False, f"{script.name}: raised {_last_error(proc.stderr, script.name)}")
        gds = sorted(p for p in work.iterdir() if p.suffix.lower() in (".gds", ".gds2", ".gdsii"))
        if not gds:
            return Check(name, False, f"{script.name}: wrote no GDS file (call layout.write(\"{cell_name}.gds\"))")
        if len(gds) > 1:
            return Check(name, False, f"{script.name}: wrote {len(gds)} GDS files "
                                      f"({', '.join(p.name for p in gds)}); write exactly one")
        return _collect(gds[0], script.name, names, out_dir)


def _collect(gds: Path, script_name: str, names: list[str], out_dir: Path) -> Check:
    name = "script"
    cell_name = names[0] if len(names) == 1 else " or ".join(names)
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        return Check(name, False, f"{script_name}: wrote {gds.name}, which is not a readable GDS "
                                  f"({str(e).splitlines()[0][:120]})")
    tops = [c.name for c in layout.top_cells()]
    if len(tops) != 1:
        return Check(name, False, f"{script_name}: wrote {len(tops)} top cells "
                                  f"({', '.join(tops) or 'none'}); write exactly one, named {cell_name}")
    top = layout.top_cell()
    if top.name not in names:
        return Check(name, False, f"{script_name}: wrote cell '{top.name}'; the lab asks for '{cell_name}'")
    cell_name = top.name
    if top.bbox().empty() or top.is_empty():
        return Check(name, False, f"{script_name}: cell {cell_name} is empty")
    box = top.dbbox()
    if box.area() > rules.MAX_CELL_AREA or layout.cells() > SANDBOX["max_cells"]:
        return Check(name, False, f"{script_name}: cell {cell_name} is too large "
                                  f"({box.width():.2f} x {box.height():.2f} um, {layout.cells()} cells)")
    dest = out_dir / f"{cell_name}.gds"
    shutil.copy(gds, dest)
    return Check(name, True, f"{script_name} wrote one cell {cell_name}",
                 data={"gds": str(dest), "cell": cell_name})
