"""Damaged copies that LVS alone must fail (tests/damage/*.patch, applied to a copy of the
repository): one device's W just past the tolerance the kit LVS applies to MOS devices, and two
ports swapped in the .subckt line. The lab-1 reference is graded in the copy: LVS loses its
marks, DRC, BEHAVIOUR and TEMPLATE keep theirs."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import apply_patch, patch_header, repo_copy
from flindra.config import REPO

DAMAGE = sorted((REPO / "tests" / "damage").glob("*.patch"))
LINE = re.compile(r"^(DRC|LVS|BEHAVIOUR|TEMPLATE)\s+(\d+)/(\d+)\s+(ok|miss|ERROR)\b")


def grade_in(root: Path) -> tuple[int, dict]:
    proc = subprocess.run([sys.executable, "-m", "flindra", "grade", "lab1"], cwd=root,
                          capture_output=True, text=True, timeout=1800)
    lines = {}
    for line in proc.stdout.splitlines():
        m = LINE.match(line)
        if m:
            lines[m.group(1)] = (int(m.group(2)), int(m.group(3)), m.group(4), line)
    assert set(lines) == {"DRC", "LVS", "BEHAVIOUR", "TEMPLATE"}, proc.stdout + proc.stderr
    return proc.returncode, lines


def test_two_damages():
    assert [p.stem for p in DAMAGE] == ["ports_swapped", "w_past_lvs_tolerance"]


@pytest.mark.parametrize("patch", DAMAGE, ids=[p.stem for p in DAMAGE])
def test_damage_fails_lvs_alone(patch, tmp_path):
    header = patch_header(patch)
    assert header["Must lose marks"] == ["LVS"]
    root = repo_copy(tmp_path / "repo")
    apply_patch(patch, root)
    code, lines = grade_in(root)
    assert code == 0
    score, most, status, text = lines["LVS"]
    assert score == 0 and status == "miss", text
    for name in header["Must keep marks"]:
        score, most, status, text = lines[name]
        assert score == most and status == "ok", text


def test_w_inside_tolerance_still_matches(tmp_path):
    """The other side of the tolerance: 640.0006 nm (relative 9.4e-7, inside 1e-6) matches, so
    the damaged copy above fails by its W and by nothing else."""
    root = repo_copy(tmp_path / "repo")
    cdl = root / "cells" / "fl_schm_inv_x1" / "fl_schm_inv_x1.cdl"
    text = cdl.read_text()
    new = text.replace("MN0 VDD Y n1 VNB sg13_lv_nmos m=1 w=640.00n", "MN0 VDD Y n1 VNB sg13_lv_nmos m=1 w=640.0006n")
    assert new != text
    cdl.write_text(new)
    proc = subprocess.run([sys.executable, "-m", "flindra", "lvs", "fl_schm_inv_x1", str(tmp_path / "run")],
                          cwd=root, capture_output=True, text=True, timeout=900)
    assert proc.returncode == 0 and "netlists match" in proc.stdout, proc.stdout + proc.stderr
