"""Level 3, views: the committed LEF, Liberty, Verilog specify numbers, datasheets and the kit
report equal the ones regenerated from source; every cell's arcs re-simulate within 10 % of its
Liberty tables; LEF pins are the layout's pin shapes; OpenSTA, Yosys/ABC and OpenROAD read the
views; damaged copies (a LEF pin moved, a Liberty delay halved) and a cell whose output never
switches are caught."""
from __future__ import annotations

import difflib
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from obranch import cells, rules
from obranch.chain import cell_dir
from obranch.corners import CHAR, CI_CORNERS, VIEWS
from obranch.flow import characterise as char
from obranch.flow.common import ROOT
from obranch.views import damage, lef, liberty, specify
from obranch.views.common import Paths, kit_report, library, site_lef
from obranch.views.generate import generate

ALL = [c.name for c in cells.all_cells()]
LOGIC = [c.name for c in cells.all_cells() if c.has_logic]
LAB1 = [c.name for c in cells.all_cells() if c.lab == 1]
CASES = ROOT / "tests" / "cases" / "views"


@pytest.fixture(scope="session")
def regenerated(verified, tmp_path_factory):
    """Every view regenerated from the verified build into a scratch checkout: (root, errors)."""
    root = tmp_path_factory.mktemp("regenerated")
    t0 = time.time()
    bad = generate(None, CI_CORNERS, None, root, log=lambda line: print(line, flush=True))
    print(f"views regenerated in {time.time() - t0:.1f} s on {len(os.sched_getaffinity(0))} processes")
    return root, bad


def _views(name: str, root: Path) -> list[Path]:
    p = Paths(name, root)
    if not cells.get(name).has_logic:
        return [p.lef()]
    return [p.lef(), p.verilog(), p.datasheet()] + [p.lib(k) for k in CI_CORNERS]


def _same(committed: Path, fresh: Path) -> str:
    """'' if equal byte for byte, else why (with the first lines of a diff)."""
    if not committed.exists():
        return f"{committed.relative_to(ROOT)} is not committed"
    if not fresh.exists():
        return f"{fresh} was not regenerated"
    a, b = committed.read_text(), fresh.read_text()
    if a == b:
        return ""
    diff = list(difflib.unified_diff(a.splitlines(), b.splitlines(), "committed", "regenerated",
                                     lineterm="", n=0))
    return f"{committed.relative_to(ROOT)} differs from the regenerated view:\n" + "\n".join(diff[:12])


def test_regeneration_has_no_errors(regenerated):
    _, bad = regenerated
    assert not bad, "\n".join(f"{n}: {e}" for n, errs in bad.items() for e in errs)


@pytest.mark.parametrize("name", ALL)
def test_committed_views_equal_regenerated(regenerated, name):
    root, _ = regenerated
    problems = [why for f in _views(name, ROOT)
                if (why := _same(f, root / f.relative_to(ROOT)))]
    assert not problems, "\n".join(problems)


def test_shared_views_equal_regenerated(regenerated):
    root, _ = regenerated
    files = [site_lef(), kit_report(), ROOT / "reports" / "lab_comparison.md"] + \
        [library(k) for k in CI_CORNERS]
    problems = [why for f in files if (why := _same(f, root / f.relative_to(ROOT)))]
    assert not problems, "\n".join(problems)


def test_lab_report_holds_every_lab_group():
    text = (ROOT / "reports" / "lab_comparison.md").read_text()
    for lab in ("Lab 2", "Lab 3", "Lab 4: Carry-select box CS-C0", "Lab 4: Carry-select box CS-C1"):
        assert f"## {lab}" in text
    assert "| maj3i_bbl | maj3i_mirror | sky130_fd_sc_hd__maj3_1 |" in text
    assert "internal-node wiring C" in text and "the paper's count" in text


def test_comparison_catches_a_changed_view(regenerated, tmp_path):
    """The equality check itself fails on a copy that differs in one table entry."""
    root, _ = regenerated
    bad = tmp_path / "nand2__tt.lib"
    damage.halve_delay(Paths("nand2").lib("tt"), bad)
    assert "differs" in _same(Paths("nand2").lib("tt"), bad)
    assert _same(Paths("nand2").lib("tt"), root / "cells" / "nand2" / "nand2__tt.lib") == ""


# ----------------------------------------------------------------------------------------------
# Liberty against a fresh simulation
# ----------------------------------------------------------------------------------------------
def _arc_check(name: str):
    c = cells.get(name)
    pex = cell_dir(name) / f"{name}_pex.spice"
    return liberty.liberty_arc_check(c, pex, Paths(name).lib("tt"), "tt",
                                     cell_dir(name) / "arc_check")


@pytest.fixture(scope="session")
def arc_checks(verified):
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return dict(zip(LOGIC, pool.map(_arc_check, LOGIC)))


@pytest.mark.parametrize("name", LOGIC)
def test_arcs_resimulate_within_tolerance_of_liberty(arc_checks, name):
    check = arc_checks[name]
    assert check.passed, check.detail + "\n" + "\n".join(f.text for f in check.findings[:8])
    assert check.data["points"], "the check compared no table point"


def test_halved_liberty_delay_is_caught(verified, tmp_path):
    bad = tmp_path / "nor3__tt.lib"
    what = damage.halve_delay(Paths("nor3").lib("tt"), bad)
    check = liberty.liberty_arc_check("nor3", cell_dir("nor3") / "nor3_pex.spice", bad, "tt", tmp_path)
    assert check.passed is False, f"the arc check missed: {what}"
    assert any("cell_rise" in f.text and "-50 %" in f.text for f in check.findings), check.detail


def test_liberty_tables_hold_no_unmeasured_entry(verified):
    res = char.Result.load(Paths("inv_1").data("tt"))
    res.arcs[0].tables["rise"]["delay"][0][0] = math.nan
    with pytest.raises(char.CharError, match="unmeasured"):
        liberty.cell_groups(cells.get("inv_1"), res, 1)


def test_output_that_never_switches_names_arc_and_corner(tmp_path):
    """A nand2 whose pull-down drains into a dead node: a clear error, and no Liberty file."""
    c = cells.get("nand2")
    with pytest.raises(char.CharError) as e:
        char.characterise(c, CASES / "nand2_stuck.spice", "ss", tmp_path)
    text = str(e.value)
    assert "nand2 at ss" in text and "never switches" in text, text
    assert re.search(r"arc [AB] rise -> Y", text), text


# ----------------------------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ALL)
def test_lef_pins_are_the_layout_pins(verified, name, tmp_path):
    check = lef.pin_check(name, Paths(name).lef(), cell_dir(name) / f"{name}.gds", tmp_path)
    assert check.passed, check.detail


def test_moved_lef_pin_is_caught(verified, tmp_path):
    bad = tmp_path / "nand2.lef"
    what = damage.move_lef_pin(Paths("nand2").lef(), bad, "A", rules.SITE_WIDTH)
    check = lef.pin_check("nand2", bad, cell_dir("nand2") / "nand2.gds", tmp_path)
    assert check.passed is False, f"the LEF check missed: {what}"
    assert any("pin A" in f.text for f in check.findings), check.detail


def test_openroad_reads_every_lef_on_the_site(verified, tmp_path):
    lefs = [site_lef()] + [Paths(n).lef() for n in ALL]
    macros, log = lef.openroad_read(lefs, tmp_path)
    assert not lef.warnings(log), "\n".join(lef.warnings(log))
    for n in ALL:
        assert macros[n]["site"] == "obranch", f"{n} is on site {macros[n]['site']}"


# ----------------------------------------------------------------------------------------------
# OpenSTA, Yosys/ABC, Verilog
# ----------------------------------------------------------------------------------------------
def _tool(cmd: list[str], script: str, tmp_path: Path) -> str:
    tcl = tmp_path / "script"
    tcl.write_text(script)
    proc = subprocess.run(cmd + [str(tcl)], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=300,
                          env=dict(os.environ, TMPDIR=str(tmp_path)))
    assert proc.returncode == 0, proc.stdout[-3000:]
    return proc.stdout


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_opensta_reads_every_liberty_and_times_a_path_through_each_lab1_cell(corner, tmp_path):
    libs = [Paths(n).lib(corner) for n in LOGIC]
    reads = "\n".join(f"read_liberty {p}" for p in libs)
    out = _tool(["sta", "-no_init", "-no_splash", "-exit"], f"""{reads}
read_liberty {library(corner)}
read_verilog {CASES / 'lab1_chain.v'}
link_design lab1_chain
create_clock -name clk -period 10
set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
report_checks -from [get_ports a] -to [get_ports y] -digits 4
""", tmp_path)
    noise = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
    assert not noise, "\n".join(noise)
    for inst, cell in (("u1", "inv_1"), ("u2", "nand2"), ("u3", "nor3"), ("u4", "inv_4")):
        assert re.search(rf"{inst}/Y \({cell}\)", out), f"no path through {inst} ({cell}):\n{out}"
    assert {"inv_1", "inv_4", "nand2", "nor3"} <= set(LAB1)


def test_yosys_abc_maps_onto_the_library(tmp_path):
    """ABC maps with its classic mapper (the library has no buffer, which &nf needs)."""
    lib = library("tt")
    out = _tool(["yosys", "-s"], f"""read_verilog {CASES / 'logic.v'}
synth -top logic
abc -liberty {lib} -script +strash;map
opt_clean
stat -liberty {lib}
""", tmp_path)
    used = set(re.findall(r"^\s+\d+\s+[\d.]+\s+(\w+)$", out, re.M)) - {"cells"}
    ours = set(LOGIC)
    assert used and used <= ours, f"mapped onto {used or 'nothing'}:\n{out[-2000:]}"
    restricted = {c.name for c in cells.all_cells() if c.valid}
    assert not used & restricted, f"cells with a valid-input domain must be dont_use: {used & restricted}"


def test_specify_rewrite_needs_every_arc(tmp_path):
    v = tmp_path / "nand2.v"
    v.write_text(Paths("nand2").verilog().read_text().replace("(B => Y)", "(B => Q)"))
    with pytest.raises(Exception, match="B -> Q|no path for B -> Y"):
        specify.rewrite(v, Paths("nand2").lib("tt"), "nand2")


# ----------------------------------------------------------------------------------------------
# budget and kit comparison
# ----------------------------------------------------------------------------------------------
def test_characterising_a_lab1_cell_fits_the_budget(verified, tmp_path):
    """nor3 (the lab-1 cell with the most arcs) at tt, all arcs, model load included, one core."""
    c = cells.get("nor3")
    t0 = time.time()
    res = char.characterise(c, cell_dir("nor3") / "nor3_pex.spice", "tt", tmp_path)
    seconds = time.time() - t0
    print(f"nor3 at tt: {len(res.arcs)} arcs, {res.steps} steps, {seconds:.1f} s")
    assert seconds < CHAR["budget_s"], f"{seconds:.1f} s"


def test_kit_comparison_has_every_lab1_cell():
    text = kit_report().read_text()
    for name in LAB1:
        kit = cells.get(name).kit
        rows = [l for l in text.splitlines() if l.startswith(f"| {name} | {kit} |")]
        assert len(rows) >= 5, f"{name}: {len(rows)} rows in {kit_report()}"
        assert all(re.search(r"\| [\d.e+-]+ \| [\d.e+-]+ \| [\d.e+-]+ \|$", r) for r in rows), rows


def test_model_section_includes_the_kit_files_of_that_section_only():
    """The decks include one section of the kit's model library directly (ngspice's .lib reads
    every section first); each corner's own FET parameters, files that exist, no other corner."""
    from obranch.flow.common import ToolError, model_section
    for corner in ("tt", "ss", "ff"):
        text = model_section(corner)
        files = [Path(l.split('"')[1]) for l in text.splitlines() if l.startswith(".include")]
        assert files and all(f.is_file() for f in files)
        assert any(f.name == f"parameters_fet_{corner}.spice" for f in files)
        assert not any(f.name.startswith("parameters_fet_") and f.name != f"parameters_fet_{corner}.spice"
                       for f in files)
    with pytest.raises(ToolError, match="no section 'zz'"):
        model_section("zz")
