"""Damaged copies that LVS alone must fail (tests/damage/<lab>/*.patch, applied to a copy of the
repository), the same two for every lab of spec.yaml: one device's W just past the tolerance the
kit LVS applies to MOS devices, and two ports swapped in the .subckt line. The set of labs is
spec.yaml's, so a lab added there without its two damages fails here. In each damaged copy the
sign-off LVS step (`python -m flindra lvs CELL`) exits 1 and the lab's reference is graded:
LVS loses its marks, DRC, BEHAVIOUR and TEMPLATE keep theirs."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import apply_patch, lvs_step, patch_header, repo_copy
from flindra.config import REPO, spec

LABS = list(spec()["labs"])
KINDS = ["ports_swapped", "w_past_lvs_tolerance"]
DAMAGE = [(lab, REPO / "tests" / "damage" / lab / f"{kind}.patch") for lab in LABS for kind in KINDS]
IDS = [f"{lab}-{p.stem}" for lab, p in DAMAGE]
LINE = re.compile(r"^(DRC|LVS|BEHAVIOUR|TEMPLATE)\s+(\d+)/(\d+)\s+(ok|miss|ERROR)\b")


def cell_of(lab: str) -> str:
    return spec()["labs"][lab]["cell"]


def grade_in(root: Path, lab: str) -> tuple[int, dict, str]:
    proc = subprocess.run([sys.executable, "-m", "flindra", "grade", lab], cwd=root,
                          capture_output=True, text=True, timeout=1800)
    lines = {}
    for line in proc.stdout.splitlines():
        m = LINE.match(line)
        if m:
            lines[m.group(1)] = (int(m.group(2)), int(m.group(3)), m.group(4), line)
    return proc.returncode, lines, proc.stdout + proc.stderr


def damages_found(lab: str, root: Path = REPO) -> list[str]:
    return sorted(p.stem for p in (root / "tests" / "damage" / lab).glob("*.patch"))


@pytest.mark.parametrize("lab", LABS)
def test_two_damages_per_lab(lab):
    """Each lab of spec.yaml has exactly the two damages, each a patch to its cell's hand CDL."""
    have = damages_found(lab)
    assert have == KINDS, f"tests/damage/{lab}: {have}"
    cdl = f"cells/{cell_of(lab)}/{cell_of(lab)}.cdl"
    for kind in KINDS:
        text = (REPO / "tests" / "damage" / lab / f"{kind}.patch").read_text()
        assert re.findall(r"^\+\+\+ b/(\S+)", text, re.M) == [cdl], (lab, kind)


def test_a_lab_without_its_damages_is_found(tmp_path):
    """The garbled input of the check above: a lab folder with one damage, and none at all."""
    (tmp_path / "tests" / "damage" / "lab1").mkdir(parents=True)
    (tmp_path / "tests" / "damage" / "lab1" / "ports_swapped.patch").write_text("x")
    assert damages_found("lab1", tmp_path) != KINDS
    assert damages_found("nolab", tmp_path) == []


@pytest.fixture(scope="module")
def damaged_runs(tmp_path_factory):
    """Each damage applied to a repository copy of its own; there, the sign-off LVS step and the
    lab's grade, half the cores' worth of copies at a time."""
    def one(item):
        lab, patch = item
        base = tmp_path_factory.mktemp(f"{lab}-{patch.stem}")
        root = repo_copy(base / "repo")
        apply_patch(patch, root)
        step = lvs_step(root, cell_of(lab), base / "lvs")
        return step, grade_in(root, lab)

    workers = max(1, (os.cpu_count() or 2) // 2)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(IDS, pool.map(one, DAMAGE)))


@pytest.mark.parametrize("lab,patch", DAMAGE, ids=IDS)
def test_damage_fails_lvs_alone(lab, patch, damaged_runs):
    header = patch_header(patch)
    assert header["Must lose marks"] == ["LVS"]
    assert sorted(header["Must keep marks"]) == ["BEHAVIOUR", "DRC", "TEMPLATE"]
    step, (code, lines, out) = damaged_runs[f"{lab}-{patch.stem}"]
    assert step.returncode == 1, step.stdout + step.stderr
    want = "differ from spec order" if patch.stem == "ports_swapped" else "netlists don't match"
    assert want in step.stdout, step.stdout
    assert code == 0 and set(lines) == {"DRC", "LVS", "BEHAVIOUR", "TEMPLATE"}, out
    score, most, status, text = lines["LVS"]
    assert score == 0 and status == "miss", text
    assert want in text, text
    for name in header["Must keep marks"]:
        score, most, status, text = lines[name]
        assert score == most and status == "ok", text


# the other side of the tolerance, per lab: a W inside 1e-6 relative still matches, so the
# damaged copies above fail by their W and by nothing else
INSIDE = {
    "fl_schm_inv_x1": ("MN0 VDD Y n1 VNB sg13_lv_nmos m=1 w=640.00n",
                       "MN0 VDD Y n1 VNB sg13_lv_nmos m=1 w=640.0006n"),      # relative 9.4e-7
    "fl_tspc_div2_x1": ("MN3 Y CLK n2 VNB sg13_lv_nmos m=1 w=935.00n",
                        "MN3 Y CLK n2 VNB sg13_lv_nmos m=1 w=935.0009n"),     # relative 9.6e-7
    "fl_div23_x1": ("MN2 n1c Q2 VSS VNB sg13_lv_nmos m=1 w=160.00n",
                    "MN2 n1c Q2 VSS VNB sg13_lv_nmos m=1 w=160.0001n"),       # relative 6.3e-7
}


def test_inside_case_for_every_lab():
    assert set(INSIDE) == {cell_of(lab) for lab in LABS}


@pytest.mark.parametrize("cell", sorted(INSIDE))
def test_w_inside_tolerance_still_matches(tmp_path, cell):
    old, new = INSIDE[cell]
    root = repo_copy(tmp_path / "repo")
    cdl = root / "cells" / cell / f"{cell}.cdl"
    text = cdl.read_text()
    changed = text.replace(old, new)
    assert changed != text
    cdl.write_text(changed)
    proc = lvs_step(root, cell, tmp_path / "run")
    assert proc.returncode == 0 and "netlists match" in proc.stdout, proc.stdout + proc.stderr
