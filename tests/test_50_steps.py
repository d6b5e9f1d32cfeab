"""The sign-off steps as commands (`make drc|lvs|pex|sim CELL=...` run these): each exits
non-zero on a miss and on an error. Faults come from labs/lab1/faults, applied to a copy."""
import subprocess
import sys

import pytest

from conftest import apply_patch, repo_copy
from flindra.config import REPO

FAULTS = REPO / "labs" / "lab1" / "faults"


def step(root, name, cell, run):
    return subprocess.run([sys.executable, "-m", "flindra", name, cell, str(run)], cwd=root,
                          capture_output=True, text=True, timeout=900)


@pytest.mark.parametrize("fault,name", [("metal1_sliver_under_m1a", "drc"),
                                        ("feedback_source_cut", "lvs"),
                                        ("feedback_source_cut", "sim")])
def test_step_fails_on_a_miss(tmp_path, fault, name):
    root = repo_copy(tmp_path / "repo")
    apply_patch(FAULTS / f"{fault}.patch", root)
    proc = step(root, name, "fl_schm_inv_x1", tmp_path / "run")
    assert proc.returncode == 1, proc.stdout + proc.stderr


def test_sim_and_pex_of_a_cell_without_devices_are_errors(tmp_path):
    for name in ("pex", "sim"):
        proc = step(REPO, name, "fl_tap", tmp_path / name)
        assert proc.returncode == 2 and "ERROR" in proc.stderr, proc.stdout + proc.stderr


def test_sim_passes_on_the_reference(tmp_path):
    proc = step(REPO, "sim", "fl_schm_inv_x1", tmp_path / "run")
    assert proc.returncode == 0, proc.stdout + proc.stderr
