"""Lab 1 grader: the reference scores full marks; each deliberate faulty submission (a patch in
labs/lab1/faults/) loses marks in the checks its header names and keeps the others."""
from pathlib import Path

import pytest

from conftest import apply_patch, patch_header
from flindra import grade
from flindra.config import REPO, spec

FAULTS = sorted((REPO / "labs" / "lab1" / "faults").glob("*.patch"))
CHECKS = {"DRC", "LVS", "BEHAVIOUR", "TEMPLATE"}


def test_reference_full_marks(ref_grade):
    assert ref_grade.code == 0
    assert set(ref_grade.lines) == CHECKS
    for name, line in ref_grade.lines.items():
        assert not line.error, line.render()
        assert line.score == line.max, line.render()


def test_marks_add_up():
    assert sum(spec()["labs"]["lab1"]["marks"].values()) == 100


def test_faults_exist():
    assert [p.stem for p in FAULTS] == ["clk_passthrough_off_track", "feedback_source_cut",
                                        "metal1_sliver_under_m1a"]


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_loses_marks(patch, tmp_path):
    header = patch_header(patch)
    lose, keep = set(header["Must lose marks"]), set(header["Must keep marks"])
    assert lose and lose | keep == CHECKS and not lose & keep, header
    cell = spec()["labs"]["lab1"]["cell"]
    rel = Path("cells") / cell / f"{cell}.py"
    (tmp_path / rel).parent.mkdir(parents=True)
    (tmp_path / rel).write_bytes((REPO / rel).read_bytes())
    apply_patch(patch, tmp_path)
    code, lines = grade.grade("lab1", tmp_path / rel, run_root=tmp_path / "run")
    by_name = {line.name: line for line in lines}
    assert code == 0, [line.render() for line in lines]
    for name in lose:
        assert by_name[name].score < by_name[name].max, by_name[name].render()
    for name in keep:
        assert by_name[name].score == by_name[name].max, by_name[name].render()
    if patch.stem == "metal1_sliver_under_m1a":
        # one marker in each of the column's two copies of the slice, and no other rule
        assert by_name["DRC"].reason.startswith("2 markers (M1.a: 2)"), by_name["DRC"].render()
    if patch.stem == "feedback_source_cut":
        # the brief: with the feedback pair's source node cut the cell shows zero hysteresis
        vh = [r["vh"] for r in by_name["BEHAVIOUR"].data.values()]
        assert max(abs(v) for v in vh) < 0.010, vh


def test_script_that_crashes_is_error(tmp_path):
    bad = tmp_path / "bad.py"
    bad.write_text("raise SystemExit('no layout today')\n")
    code, lines = grade.grade("lab1", bad, run_root=tmp_path / "run")
    assert code != 0
    assert all(line.error and line.score == 0 for line in lines)


def test_script_that_writes_nothing_is_error(tmp_path):
    bad = tmp_path / "empty.py"
    bad.write_text("pass\n")
    code, lines = grade.grade("lab1", bad, run_root=tmp_path / "run")
    assert code != 0 and all(line.error for line in lines)
