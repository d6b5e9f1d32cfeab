"""Lab 3 grader (the TSPC divide-by-2 slice): the reference scores full marks; each deliberate
faulty submission (a patch in labs/lab3/faults/) loses marks in the checks its header names and
keeps the others, as a `miss` with exit code 0 and no ERROR; the reasons name what is wrong.
Lab 1's grader is tests/test_40_lab1.py; the behaviour step per lab kind is flindra/grade.py
BEHAVIOUR_KINDS."""
import pytest

from conftest import CHECKS, assert_fault_graded, grade_faults
from flindra import grade
from flindra.config import REPO, CheckError, spec

LAB = "lab3"
FAULTS = sorted((REPO / "labs" / LAB / "faults").glob("*.patch"))


def test_reference_full_marks(ref_grade_lab3):
    assert ref_grade_lab3.code == 0
    assert set(ref_grade_lab3.lines) == CHECKS
    for line in ref_grade_lab3.lines.values():
        assert not line.error, line.render()
        assert line.score == line.max, line.render()


def test_reference_reports_each_corner(ref_grade_lab3):
    beh = ref_grade_lab3.lines["BEHAVIOUR"]
    assert set(beh.data) == set(spec()["corners"])
    for corner, r in beh.data.items():
        assert r["f_low_ok"] is True and r["fmax_hz"] > 0, (corner, r)
        assert f"{corner}: fmax" in beh.reason


def test_marks_add_up():
    assert sum(spec()["labs"][LAB]["marks"].values()) == 100


def test_lab_kinds():
    assert spec()["labs"]["lab1"]["kind"] == "hysteresis"
    assert spec()["labs"][LAB]["kind"] == "divider"
    assert spec()["labs"]["lab4"]["kind"] == "prescaler"
    assert set(grade.BEHAVIOUR_KINDS) == {"hysteresis", "divider", "prescaler"}


def test_unknown_lab_kind_is_an_error(monkeypatch, tmp_path):
    bad = {**spec(), "labs": {**spec()["labs"], LAB: {**spec()["labs"][LAB], "kind": "nokind"}}}
    monkeypatch.setattr(grade, "spec", lambda path=None: bad)
    with pytest.raises(CheckError, match="nokind"):
        grade._check_behaviour(tmp_path / "x.gds", LAB, tmp_path, 30)


def test_faults_exist():
    assert [p.stem for p in FAULTS] == [
        "qb_feedback_cut", "rst_passthrough_off_track", "stage3_clock_on_qb", "y_node_long_wire"]


@pytest.fixture(scope="module")
def fault_grades(tmp_path_factory):
    return grade_faults(LAB, FAULTS, tmp_path_factory)


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_loses_marks(patch, fault_grades):
    assert_fault_graded(patch, fault_grades[patch.stem])


def test_reasons_a_student_can_act_on(fault_grades):
    g = {name: lines for name, (code, lines) in fault_grades.items()}
    # no feedback, or stage 3 unclocked: Q does not divide at the bottom of the fmax search
    for name in ("qb_feedback_cut", "stage3_clock_on_qb"):
        reason = g[name]["BEHAVIOUR"].reason
        assert "does not divide by 2 at" in reason, g[name]["BEHAVIOUR"].render()
    # the long wire on Y: it still divides, slower than the pass mark at both corners
    reason = g["y_node_long_wire"]["BEHAVIOUR"].reason
    for corner in spec()["corners"]:
        assert f"{corner}: fmax" in reason and "(must be at least the pass mark " in reason, reason
    fails = reason.split("| fails:")[1]
    assert all(f"{c}: fmax" in fails for c in spec()["corners"]), reason
    # the pass-through off its track: the template names the track
    assert g["rst_passthrough_off_track"]["TEMPLATE"].reason.startswith("RST pass-through"), \
        g["rst_passthrough_off_track"]["TEMPLATE"].render()
