"""Level 1, the sandbox: a bad cell script gets one clear line naming the script and the problem,
and a run over several cells goes on past it."""
from __future__ import annotations

import pytest

from obranch.corners import SANDBOX
from obranch.flow import build
from obranch.flow.common import ROOT

BAD = ROOT / "tests" / "cases" / "bad"

CASES = {
    "raises.py": "raised ZeroDivisionError",
    "no_cell.py": "wrote no GDS file",
    "wrong_name.py": "wrote cell 'my_inverter'; the lab asks for 'inv_1'",
    "two_tops.py": "wrote 2 top cells",
    "empty_cell.py": "is empty",
    "huge_cell.py": "is too large",
    "writes_outside.py": "tried to write outside its folder",
    "reads_project.py": "tried to read a file outside its folder",
    "cell_write_outside.py": "tried to write outside its folder",
    "bad_import.py": "imports os",
    "not_python.py": "is not valid Python",
    "empty_file.py": "the file is empty",
    "not_gds.py": "not a readable GDS",
}


@pytest.mark.parametrize("script", sorted(CASES))
def test_bad_script_gets_a_clear_reason(script, tmp_path):
    check = build.build(BAD / script, "inv_1", tmp_path)
    assert check.passed is False
    assert check.detail.startswith(script), check.detail
    assert CASES[script] in check.detail, check.detail
    assert "\n" not in check.detail and "Traceback" not in check.detail
    assert not (tmp_path / "inv_1.gds").exists()


def test_a_script_that_never_ends_is_stopped(tmp_path, monkeypatch):
    monkeypatch.setitem(SANDBOX, "wall_seconds", 2)
    check = build.build(BAD / "forever.py", "inv_1", tmp_path)
    assert check.passed is False and "did not finish within 2 s" in check.detail


def test_writes_outside_leave_nothing_behind(tmp_path):
    work = tmp_path / "out"
    build.build(BAD / "writes_outside.py", "inv_1", work)
    assert not (tmp_path / "inv_1.gds").exists()


def test_the_reference_builds(tmp_path):
    check = build.build(ROOT / "cells" / "inv_1" / "inv_1.py", "inv_1", tmp_path)
    assert check.passed, check.detail
    assert (tmp_path / "inv_1.gds").exists()


def test_a_run_goes_on_past_a_bad_script(verified):
    """verify() reports the bad script on its cell's line and still checks the others."""
    from obranch.verify import verify
    lines: list[str] = []
    results = verify(["inv_1", "fill_1"], jobs=2, log=lines.append, scripts={"inv_1": BAD / "raises.py"})
    assert results["inv_1"][0].passed is False and "raises.py: raised" in results["inv_1"][0].detail
    assert all(c.passed for c in results["fill_1"])
    assert any(l.startswith("[FAIL] inv_1") and "raises.py" in l for l in lines), lines
    assert any(l.startswith("[PASS] fill_1") for l in lines), lines
