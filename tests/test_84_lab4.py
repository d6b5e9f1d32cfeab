"""Lab 4 grader (the TSPC 2/3 prescaler slice fl_div23_x1): the reference scores full marks; each
deliberate faulty submission (a patch in labs/lab4/faults/) loses marks in the checks its header
names and keeps the others, as a `miss` with exit code 0 and no ERROR; the reasons name what is
wrong. The behaviour step is flindra/grade.py `_prescaler` (flindra/prescaler.py)."""
import pytest

from conftest import CHECKS, assert_fault_graded, grade_faults
from flindra import grade, prescaler
from flindra.config import REPO, spec

LAB = "lab4"
FAULTS = sorted((REPO / "labs" / LAB / "faults").glob("*.patch"))


@pytest.fixture(scope="module")
def ref_grade_lab4(tmp_path_factory):
    run = tmp_path_factory.mktemp("grade_lab4_reference")
    code, lines = grade.grade(LAB, None, run_root=run)
    return code, {line.name: line for line in lines}


def test_reference_full_marks(ref_grade_lab4):
    code, lines = ref_grade_lab4
    assert code == 0
    assert set(lines) == CHECKS
    for line in lines.values():
        assert not line.error, line.render()
        assert line.score == line.max, line.render()


def test_reference_reports_each_corner_and_modulus(ref_grade_lab4):
    beh = ref_grade_lab4[1]["BEHAVIOUR"]
    assert set(beh.data) == set(spec()["corners"])
    for corner, r in beh.data.items():
        for key in prescaler.MODULI_KEYS:
            assert r[key]["f_low_ok"] is True and r[key]["fmax_hz"] > 0, (corner, key, r)
            assert f"{key} fmax" in beh.reason
        assert all(x["ok"] for x in r["switch"].values()), r["switch"]
        assert f"{corner}: div2 fmax" in beh.reason


def test_marks_add_up():
    assert sum(spec()["labs"][LAB]["marks"].values()) == 100


def test_faults_exist():
    assert [p.stem for p in FAULTS] == [
        "clk_passthrough_off_track", "mc_clk_labels_swapped", "mc_gate_cut", "q_node_long_wire"]


@pytest.fixture(scope="module")
def fault_grades(tmp_path_factory):
    return grade_faults(LAB, FAULTS, tmp_path_factory)


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_loses_marks(patch, fault_grades):
    assert_fault_graded(patch, fault_grades[patch.stem])


def test_reasons_a_student_can_act_on(fault_grades):
    g = {name: lines for name, (code, lines) in fault_grades.items()}
    # MC and CLK swapped: the kit LVS names the ports, the bench's clock drives the gating
    assert "MC" in g["mc_clk_labels_swapped"]["LVS"].reason, g["mc_clk_labels_swapped"]["LVS"].render()
    # the MC gate cut: it divides by 2 whatever MC says, the divide-by-3 check names it
    reason = g["mc_gate_cut"]["BEHAVIOUR"].reason
    assert "divide by 3" in reason, reason
    # the load on Q: it still divides, slower than a pass mark (divide by 2 at ss)
    reason = g["q_node_long_wire"]["BEHAVIOUR"].reason
    assert "(must be at least the pass mark " in reason, reason
    # the pass-through off its track: the template names the track
    assert g["clk_passthrough_off_track"]["TEMPLATE"].reason.startswith("CLK pass-through"), \
        g["clk_passthrough_off_track"]["TEMPLATE"].render()
