"""Damaged copies that LVS alone must fail (tests/damage/<lab>/*.patch, applied to a copy of the
repository), the same two for every lab's cell: one device's W just past the tolerance the kit
LVS applies to MOS devices, and two ports swapped in the .subckt line. The lab's reference is
graded in the copy: LVS loses its marks, DRC, BEHAVIOUR and TEMPLATE keep theirs."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import apply_patch, patch_header, repo_copy
from flindra.config import REPO

LABS = ["lab1", "lab3"]
DAMAGE = [(lab, p) for lab in LABS for p in sorted((REPO / "tests" / "damage" / lab).glob("*.patch"))]
LINE = re.compile(r"^(DRC|LVS|BEHAVIOUR|TEMPLATE)\s+(\d+)/(\d+)\s+(ok|miss|ERROR)\b")


def grade_in(root: Path, lab: str) -> tuple[int, dict]:
    proc = subprocess.run([sys.executable, "-m", "flindra", "grade", lab], cwd=root,
                          capture_output=True, text=True, timeout=1800)
    lines = {}
    for line in proc.stdout.splitlines():
        m = LINE.match(line)
        if m:
            lines[m.group(1)] = (int(m.group(2)), int(m.group(3)), m.group(4), line)
    assert set(lines) == {"DRC", "LVS", "BEHAVIOUR", "TEMPLATE"}, proc.stdout + proc.stderr
    return proc.returncode, lines


@pytest.mark.parametrize("lab", LABS)
def test_two_damages_per_lab(lab):
    assert [p.stem for lb, p in DAMAGE if lb == lab] == ["ports_swapped", "w_past_lvs_tolerance"]


@pytest.mark.parametrize("lab,patch", DAMAGE, ids=[f"{lab}-{p.stem}" for lab, p in DAMAGE])
def test_damage_fails_lvs_alone(lab, patch, tmp_path):
    header = patch_header(patch)
    assert header["Must lose marks"] == ["LVS"]
    root = repo_copy(tmp_path / "repo")
    apply_patch(patch, root)
    code, lines = grade_in(root, lab)
    assert code == 0
    score, most, status, text = lines["LVS"]
    assert score == 0 and status == "miss", text
    for name in header["Must keep marks"]:
        score, most, status, text = lines[name]
        assert score == most and status == "ok", text


# the other side of the tolerance, per lab: a W inside 1e-6 relative still matches, so the
# damaged copies above fail by their W and by nothing else
INSIDE = [
    ("fl_schm_inv_x1", "MN0 VDD Y n1 VNB sg13_lv_nmos m=1 w=640.00n",
     "MN0 VDD Y n1 VNB sg13_lv_nmos m=1 w=640.0006n"),           # relative 9.4e-7
    ("fl_tspc_div2_x1", "MN3 Y CLK n2 VNB sg13_lv_nmos m=1 w=935.00n",
     "MN3 Y CLK n2 VNB sg13_lv_nmos m=1 w=935.0009n"),           # relative 9.6e-7
]


@pytest.mark.parametrize("cell,old,new", INSIDE, ids=[c for c, _o, _n in INSIDE])
def test_w_inside_tolerance_still_matches(tmp_path, cell, old, new):
    root = repo_copy(tmp_path / "repo")
    cdl = root / "cells" / cell / f"{cell}.cdl"
    text = cdl.read_text()
    changed = text.replace(old, new)
    assert changed != text
    cdl.write_text(changed)
    proc = subprocess.run([sys.executable, "-m", "flindra", "lvs", cell, str(tmp_path / "run")],
                          cwd=root, capture_output=True, text=True, timeout=900)
    assert proc.returncode == 0 and "netlists match" in proc.stdout, proc.stdout + proc.stderr
