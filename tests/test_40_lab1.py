"""Lab 1 grader: the reference scores full marks; each deliberate faulty submission (a patch in
labs/lab1/faults/) loses marks in the checks its header names and keeps the others, as a `miss`
with exit code 0 and no ERROR; a submission's own failures (a script that crashes, writes nothing
or writes a GDS KLayout cannot read, a wrong top cell) are misses too; a script the grader cannot
find is an ERROR."""
import re

import klayout.db as db
import pytest

from conftest import CHECKS, assert_fault_graded, grade_faults
from flindra import grade
from flindra.config import REPO, spec

FAULTS = sorted((REPO / "labs" / "lab1" / "faults").glob("*.patch"))
CELL = spec()["labs"]["lab1"]["cell"]


def test_reference_full_marks(ref_grade):
    assert ref_grade.code == 0
    assert set(ref_grade.lines) == CHECKS
    for name, line in ref_grade.lines.items():
        assert not line.error, line.render()
        assert line.score == line.max, line.render()


def test_marks_add_up():
    assert sum(spec()["labs"]["lab1"]["marks"].values()) == 100


def test_faults_exist():
    assert [p.stem for p in FAULTS] == [
        "a_y_labels_swapped", "activ_at_left_edge", "clk_passthrough_off_track",
        "feedback_source_cut", "metal1_sliver_under_m1a", "mn_drain_wire_cut",
        "vdd_label_on_a_pad", "vss_label_on_inner_net"]


@pytest.fixture(scope="module")
def fault_grades(tmp_path_factory):
    return grade_faults("lab1", FAULTS, tmp_path_factory)


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_loses_marks(patch, fault_grades):
    assert_fault_graded(patch, fault_grades[patch.stem])


def test_reasons_a_student_can_act_on(fault_grades):
    """Each fault's miss names what is wrong, in the words of the layout."""
    g = {name: lines for name, (code, lines) in fault_grades.items()}
    # M1.a markers and no other rule (the kit deck runs hierarchically and reports the sliver
    # once per placement it tells apart, not once per copy of the slice in the block)
    sliver = g["metal1_sliver_under_m1a"]["DRC"].reason
    assert re.match(r"\d+ markers? \(M1\.a: \d+\) ", sliver), sliver
    # the brief: with the feedback pair's source node cut the cell shows zero hysteresis
    vh = [r["vh"] for r in g["feedback_source_cut"]["BEHAVIOUR"].data.values()]
    assert max(abs(v) for v in vh) < 0.010, vh
    # two labels on one net: the reason names both labels and the net
    beh = g["vdd_label_on_a_pad"]["BEHAVIOUR"].reason
    assert "labels A and VDD stand on one net" in beh and "gates" in beh, beh
    assert "port VDD" in g["vdd_label_on_a_pad"]["LVS"].reason
    assert "pin VDD" in g["vdd_label_on_a_pad"]["TEMPLATE"].reason
    # exchanged labels and a cut drain wire: the output never switches, a miss with its levels
    for name in ("a_y_labels_swapped", "mn_drain_wire_cut"):
        assert "Y never switched cleanly" in g[name]["BEHAVIOUR"].reason, g[name]["BEHAVIOUR"].render()
    lvs_swap = g["a_y_labels_swapped"]["LVS"].reason
    assert "port Y" in lvs_swap and "port A" in lvs_swap, lvs_swap
    # a supply label on an inner net: the slice LVS finds the port's net unlabelled
    assert "slice with its labels: netlists don't match: port VSS" in g["vss_label_on_inner_net"]["LVS"].reason
    assert "pin VSS" in g["vss_label_on_inner_net"]["TEMPLATE"].reason
    # Activ at the side edge: the side margin, and the enclosures the block's DRC finds
    assert g["activ_at_left_edge"]["TEMPLATE"].reason.startswith("Activ side margins"), \
        g["activ_at_left_edge"]["TEMPLATE"].render()
    drc_reason = g["activ_at_left_edge"]["DRC"].reason
    for rule in ("NW.c", "pSD.c"):
        assert f"{rule}:" in drc_reason, drc_reason


# ---------------------------------------------------------------------------------------------
# the submission's own failures are misses (exit 0); a script the grader cannot find is an ERROR

def _all_miss(code, lines, words):
    assert code == 0, [line.render() for line in lines]
    assert [line.name for line in lines] == ["DRC", "LVS", "BEHAVIOUR", "TEMPLATE"]
    for line in lines:
        assert not line.error and line.score == 0, line.render()
        assert words in line.reason, line.render()


@pytest.mark.parametrize("body,words", [
    ("raise SystemExit('no layout today')\n", "no layout today"),
    ("pass\n", "wrote no GDS"),
    ("import sys\nopen(sys.argv[sys.argv.index('--out') + 1], 'w').write('not a GDS')\n",
     "KLayout cannot read"),
], ids=["crashes", "writes_nothing", "writes_garbage"])
def test_script_that_fails_is_a_miss(tmp_path, body, words):
    """A script that crashes, writes no GDS or writes one KLayout cannot read: every check a
    miss naming the cause, exit 0."""
    bad = tmp_path / "student.py"
    bad.write_text(body)
    code, lines = grade.grade("lab1", bad, run_root=tmp_path / "run")
    _all_miss(code, lines, words)


def test_wrong_top_cell_is_a_miss(tmp_path):
    """A GDS whose top cell has another name: DRC, LVS and BEHAVIOUR miss with the reason, the
    template's own top-cell item fails; nothing is an ERROR."""
    script = tmp_path / "renamed.py"
    script.write_text(
        "import sys\nimport klayout.db as db\n"
        f"ly = db.Layout()\nly.dbu = {spec()['kit']['dbu_um']}\n"
        "ly.create_cell('not_the_cell')\n"
        "ly.write(sys.argv[sys.argv.index('--out') + 1])\n")
    code, lines = grade.grade("lab1", script, run_root=tmp_path / "run")
    by = {line.name: line for line in lines}
    assert code == 0 and not any(line.error for line in lines), [line.render() for line in lines]
    for name in ("DRC", "LVS", "BEHAVIOUR"):
        assert by[name].score == 0 and f"named {CELL}" in by[name].reason, by[name].render()
    assert by["TEMPLATE"].score == 0 and "top cell" in by["TEMPLATE"].reason


def test_missing_script_is_error(tmp_path):
    code, lines = grade.grade("lab1", tmp_path / "none.py", run_root=tmp_path / "run")
    assert code != 0
    assert all(line.error and line.score == 0 for line in lines)


def test_slice_fault_reads_top_cells_and_dbu(tmp_path):
    """slice_fault, just past each term: two top cells; one top cell of another name; the right
    cell at another database unit; the right cell at the kit's unit passes."""
    def gds(names, dbu):
        ly = db.Layout()
        ly.dbu = dbu
        for n in names:
            ly.create_cell(n)
        path = tmp_path / f"{'_'.join(names)}_{dbu}.gds"
        ly.write(str(path))
        return path
    unit = spec()["kit"]["dbu_um"]
    assert grade.slice_fault(gds([CELL], unit), CELL) is None
    assert "want exactly one" in grade.slice_fault(gds([CELL, "other"], unit), CELL)
    assert "want exactly one" in grade.slice_fault(gds(["other"], unit), CELL)
    assert "database unit" in grade.slice_fault(gds([CELL], unit / 2), CELL)
