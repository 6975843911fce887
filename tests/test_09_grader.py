"""Level 4, the grader: references pass every check, damaged cases fail on the named check,
bad scripts get a clear reason in a report, and a batch marks a folder on all cores."""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

import pytest

from obranch import grade
from obranch.corners import GRADE
from obranch.flow.common import ROOT

CASES = ROOT / "tests" / "cases"


def _by_name(summary):
    return {c["name"]: c for c in summary["checks"]}


def test_reference_passes_every_check_with_ratios_of_one(verified, tmp_path):
    proc = subprocess.run([sys.executable, "-m", "obranch.cli", "grade", "1",
                           str(ROOT / "cells" / "inv_1" / "inv_1.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    summary = json.loads((tmp_path / "report.json").read_text())
    assert summary["passed"] and summary["cell"] == "inv_1"
    print(f"grading inv_1: {summary['seconds']} s")
    assert summary["seconds"] < GRADE["budget_s"], f"{summary['seconds']} s"
    assert {"script", "literals", "template", "magic_drc", "klayout_drc", "lvs", "devices",
            "function_tt", "function_ss", "branches"} <= set(_by_name(summary))
    # the same layout, measured the same way, is the reference to within its own run
    assert summary["ratios"]["area_um2"] == 1
    assert set(summary["ratios"]) == {"area_um2", "delay_ps", "energy_fj"}
    for f in ("report.md", "junit.xml", "layout.png"):
        assert (tmp_path / f).stat().st_size > 0
    junit = ET.parse(tmp_path / "junit.xml").getroot()
    assert junit.get("failures") == "0" and int(junit.get("tests")) == len(summary["checks"])


def test_lab1_poly_space_fails_on_drc(verified, tmp_path):
    summary = grade.grade(1, CASES / "lab1" / "nand2_poly_space.py", tmp_path)
    checks = _by_name(summary)
    assert not summary["passed"]
    for deck in ("magic_drc", "klayout_drc"):
        assert checks[deck]["passed"] is False
        assert {f["rule"] for f in checks[deck]["findings"]} == {"poly.2"}
    report = (tmp_path / "report.md").read_text()
    assert "**poly.2**" in report and "um in nand2" in report  # rule, sentence and location
    junit = ET.parse(tmp_path / "junit.xml").getroot()
    assert junit.get("failures") == "2"


def test_literal_dimension_fails_the_literals_check(verified, tmp_path):
    checks = _by_name(grade.grade(1, CASES / "lab1" / "inv_1_literal.py", tmp_path))
    assert checks["literals"]["passed"] is False and "line 10: 0.63" in checks["literals"]["detail"]


@pytest.mark.parametrize("script,reason", [
    ("raises.py", "raised ZeroDivisionError"),
    ("wrong_name.py", "wrote cell 'my_inverter'"),
    ("two_tops.py", "wrote 2 top cells"),
    ("not_python.py", "is not valid Python"),
    ("writes_outside.py", "tried to write outside its folder"),
])
def test_bad_script_is_reported_and_later_checks_not_run(script, reason, tmp_path):
    summary = grade.grade(1, CASES / "bad" / script, tmp_path)
    checks = summary["checks"]
    assert checks[0]["name"] == "script" and checks[0]["passed"] is False
    assert reason in checks[0]["detail"]
    assert all(c["passed"] is None for c in checks[1:]), "later checks must be 'not run', never passed"
    report = (tmp_path / "report.md").read_text()
    assert reason in report and "not run" in report and "Traceback" not in report


def test_a_cmos_cell_fails_the_branch_check(tmp_path):
    """nand2 drawn as static CMOS would pass LVS against a CMOS schematic, not the branch check:
    check the check itself on a netlist whose inner node joins three transistors."""
    from obranch import cells, labchecks
    net = tmp_path / "shared.spice"
    net.write_text(".subckt nand2 A B Y vdd vss\n"
                   "X0 n1 A vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15\n"
                   "X1 Y B n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15\n"
                   "X2 Y A n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15\n.ends\n")
    check = labchecks.branch_structure(cells.get("nand2"), net)
    assert check.passed is False and "n1 joins 3" in check.detail


def test_batch_grades_a_folder_on_all_cores(verified, tmp_path):
    folder = tmp_path / "submissions"
    folder.mkdir()
    shutil.copy(ROOT / "cells" / "nand2" / "nand2.py", folder / "alice.py")
    shutil.copy(CASES / "lab1" / "nand2_poly_space.py", folder / "bob.py")
    shutil.copy(CASES / "bad" / "raises.py", folder / "carol.py")
    lines: list[str] = []
    results = grade.grade_folder(1, folder, tmp_path / "out", jobs=2, log=lines.append)
    by = {r["submission"].split("/")[-1]: r for r in results}
    assert by["alice.py"]["passed"] and not by["bob.py"]["passed"] and not by["carol.py"]["passed"]
    assert "on 2 processes" in lines[0]
    summary = (tmp_path / "out" / "summary.md").read_text()
    assert "alice.py" in summary and "carol.py" in summary


def test_lab4_c0_and_ci_swapped_fails_lvs(verified, tmp_path):
    summary = grade.grade(4, CASES / "lab4" / "csc0_swapped.py", tmp_path)
    checks = _by_name(summary)
    assert summary["cell"] == "csc0" and not summary["passed"]
    assert checks["lvs"]["passed"] is False
    assert "layout pin CI is wired where the schematic has C0" in checks["lvs"]["detail"]
    assert checks["function_tt"]["passed"] is None  # not run on a layout that is not the schematic


def test_lab4_reference_passes_with_the_paper_count(verified, tmp_path):
    summary = grade.grade(4, ROOT / "cells" / "csc0" / "csc0.py", tmp_path)
    checks = _by_name(summary)
    assert summary["passed"], [c for c in summary["checks"] if not c["passed"]]
    assert checks["transistor_count"]["data"] == {"count": 6, "paper": 6}


def test_lab2_reports_internal_node_capacitance_bbl_against_cmos(verified, tmp_path):
    summary = grade.grade(2, ROOT / "cells" / "ha_bbl" / "ha_bbl.py", tmp_path)
    assert summary["passed"], [c for c in summary["checks"] if not c["passed"]]
    nodes = _by_name(summary)["internal_nodes"]
    assert nodes["data"]["total_ff"] > 0 and nodes["data"]["bbl_over_cmos"] > 0
    assert "BBL/CMOS" in nodes["detail"] and "BBL/CMOS" in (tmp_path / "report.md").read_text()


def test_lab2_internal_node_check_fails_on_doubled_wiring(verified, built_gds, tmp_path):
    """Scale every wiring capacitor of the reference by 2: the check must fail (limit 1.5)."""
    import re
    from obranch import cells, labchecks
    from obranch.chain import cell_dir
    pex = cell_dir("ha_bbl") / "ha_bbl_pex.spice"
    doubled = re.sub(r"^(C\S+ \S+ \S+ )([0-9.]+)f", lambda m: f"{m.group(1)}{2 * float(m.group(2))}f",
                     pex.read_text(), flags=re.M)
    bad = tmp_path / "ha_bbl_pex.spice"
    bad.write_text(doubled)
    check = labchecks.internal_nodes(cells.get("ha_bbl"), bad, [])
    assert check.passed is False and "x2.00 the reference" in check.detail


def test_lab3_liberty_delay_halved_fails_the_liberty_check(verified, tmp_path):
    """The lab-3 reference with the first cell_rise table of its own tt Liberty halved."""
    from obranch.views.damage import halve_delay
    lib = ROOT / "cells" / "maj3i_bbl" / "maj3i_bbl__tt.lib"
    bad = tmp_path / "maj3i_bbl__tt.lib"
    halve_delay(lib, bad)
    summary = grade.grade(3, ROOT / "cells" / "maj3i_bbl" / "maj3i_bbl.py", tmp_path / "bad", bad)
    checks = _by_name(summary)
    assert not summary["passed"] and checks["liberty_arc"]["passed"] is False
    assert "-50 %" in checks["liberty_arc"]["detail"]
    assert all(c["passed"] for c in summary["checks"] if c["name"] != "liberty_arc")
    good = grade.grade(3, ROOT / "cells" / "maj3i_bbl" / "maj3i_bbl.py", tmp_path / "good", lib)
    assert good["passed"], [c for c in good["checks"] if not c["passed"]]
