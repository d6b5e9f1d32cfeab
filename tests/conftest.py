"""Shared fixtures: one graded run of the lab-1 reference, reused by the report tests."""
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from flindra import drc, grade, lvs
from flindra.config import REPO

sys.path.insert(0, str(Path(__file__).parent))


@pytest.fixture(scope="session", autouse=True)
def sim_cache(tmp_path_factory):
    """One FLINDRA_SIM_CACHE folder for the session (flindra/sim.py): a deck that an earlier run
    of the session ran (in this process or in a grader it starts) takes that run's output."""
    from flindra import sim
    old = os.environ.get(sim.CACHE_ENV)
    os.environ[sim.CACHE_ENV] = str(tmp_path_factory.mktemp("simcache"))
    yield Path(os.environ[sim.CACHE_ENV])
    if old is None:
        os.environ.pop(sim.CACHE_ENV, None)
    else:
        os.environ[sim.CACHE_ENV] = old


@pytest.fixture(scope="session")
def ref_grade(tmp_path_factory):
    run = tmp_path_factory.mktemp("grade_lab1_reference")
    code, lines = grade.grade("lab1", None, run_root=run)
    return SimpleNamespace(code=code, lines={line.name: line for line in lines}, run=run)


@pytest.fixture(scope="session")
def ref_grade_lab3(tmp_path_factory):
    run = tmp_path_factory.mktemp("grade_lab3_reference")
    code, lines = grade.grade("lab3", None, run_root=run)
    return SimpleNamespace(code=code, lines={line.name: line for line in lines}, run=run)


def pytest_collection_finish(session):
    """Whether a test of the session (after -k / -m deselection) uses views_run: views_started
    starts the views run only then."""
    session.config.flindra_views_wanted = any("views_run" in getattr(i, "fixturenames", ())
                                              for i in session.items)


@pytest.fixture(scope="session", autouse=True)
def views_started(request, tmp_path_factory, sim_cache):
    """The views regeneration (`python -m flindra.views RUN`: GDS, extraction, LEF,
    characterisation, Liberty, Verilog, datasheets into a fresh run folder), started in a
    process of its own at the session's first test when a collected test uses views_run, so that
    it runs beside the tests before the first that needs it: those run one kit tool or one
    ngspice at a time for long stretches, which leaves cores idle (on 2 cores, 720 of the first
    2532 core-seconds of a clean-clone run at a73405a). It shares the session's FLINDRA_SIM_CACHE.
    When the session ends before it does, its process group is killed."""
    if not getattr(request.config, "flindra_views_wanted", False):
        yield None
        return
    import signal
    run = tmp_path_factory.mktemp("views")
    log = tmp_path_factory.getbasetemp() / "views_run.log"
    with open(log, "w") as out:
        proc = subprocess.Popen([sys.executable, "-m", "flindra.views", str(run)], cwd=REPO,
                                stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                start_new_session=True)
    yield SimpleNamespace(run=run, proc=proc, log=log)
    if proc.poll() is None:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.wait()


@pytest.fixture(scope="session")
def views_run(views_started):
    """The views of the central cells regenerated once per session (views_started): waits for
    the run and fails, with the run's last lines, unless it ended with exit 0 and its summary."""
    assert views_started is not None, "views_run requested but not collected (views_started)"
    return views_result(views_started.proc.wait(), views_started.run, views_started.log)


def views_result(code: int, run: Path, log: Path) -> SimpleNamespace:
    """The views run's folder and summary (its views.json); pytest.fail with the log's last
    lines on a non-zero exit or without a readable summary."""
    import json
    tail = "\n".join(Path(log).read_text().splitlines()[-15:]) if Path(log).is_file() else ""
    if code != 0:
        pytest.fail(f"python -m flindra.views exited {code}:\n{tail}", pytrace=False)
    try:
        summary = json.loads((Path(run) / "views.json").read_text())
    except (OSError, ValueError) as exc:
        pytest.fail(f"python -m flindra.views left no readable views.json ({exc}):\n{tail}",
                    pytrace=False)
    return SimpleNamespace(run=Path(run), summary=summary)


@pytest.fixture(scope="session")
def ref_runs(ref_grade):
    reports = sorted((ref_grade.run / "drc").glob("*_full.lyrdb"))
    logs = [p for p in (ref_grade.run / "lvs").glob("*.log") if not p.name.startswith("lvs_run_")]
    assert len(reports) == 1 and len(logs) == 1, (reports, logs)
    return {
        "drc": drc.read_report(reports[0]),
        "lvs": lvs.LvsResult(log=logs[0], match=lvs.read_verdict(logs[0]), extracted=None),
    }


def sim_workers() -> int:
    """Workers of a test's pool of ngspice runs: one a core (each run one thread), at most 8."""
    return min(8, os.cpu_count() or 1)


def repo_copy(dest: Path) -> Path:
    """A copy of the tracked (and untracked, not ignored) files of the repository."""
    files = subprocess.run(
        ["git", "ls-files", "--cached", "--others", "--exclude-standard"],
        cwd=REPO, capture_output=True, text=True, check=True,
    ).stdout.split()
    for rel in files:
        src = REPO / rel
        if src.is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            (dest / rel).write_bytes(src.read_bytes())
    return dest


def truncated_copy(src: Path, dest: Path) -> Path:
    """A garbled input: the first third of a file (a GDS cut short), written to dest."""
    data = Path(src).read_bytes()
    Path(dest).write_bytes(data[: len(data) // 3])
    return Path(dest)


def apply_patch(patch: Path, root: Path) -> None:
    subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(root), "-i", str(patch)],
                   check=True, capture_output=True, text=True)


def patch_header(patch: Path) -> dict:
    """The header of a deliberate test bug: 'Must lose marks:' and 'Must keep marks:' lines."""
    head = patch.read_text().split("\n--- ", 1)[0]
    assert "deliberate test bug" in "\n".join(head.lower().splitlines()[:5]), patch
    fields = {}
    for line in head.splitlines():
        for key in ("Must lose marks:", "Must keep marks:"):
            if line.startswith(key):
                fields[key[:-1]] = [w.strip() for w in line[len(key):].split(",") if w.strip()]
    return fields


CHECKS = {"DRC", "LVS", "BEHAVIOUR", "TEMPLATE"}


def grade_faults(lab: str, faults: list[Path], factory) -> dict:
    """Every fault patch of a lab graded once, each applied to a copy of the lab's reference
    script in a run folder of its own, half the cores' worth at a time (each grade runs its DRC,
    LVS and behaviour side by side). Returns {fault name: (exit code, {check: CheckLine})}."""
    from concurrent.futures import ThreadPoolExecutor

    from flindra.config import spec

    cell = spec()["labs"][lab]["cell"]
    rel = Path("cells") / cell / f"{cell}.py"

    def one(patch: Path):
        root = factory.mktemp(patch.stem)
        (root / rel).parent.mkdir(parents=True)
        (root / rel).write_bytes((REPO / rel).read_bytes())
        apply_patch(patch, root)
        code, lines = grade.grade(lab, root / rel, run_root=root / "run")
        return code, {line.name: line for line in lines}

    workers = max(1, (os.cpu_count() or 2) // 2)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {p.stem: pool.submit(one, p) for p in faults}
        return {name: f.result() for name, f in futures.items()}


def assert_fault_graded(patch: Path, graded: tuple) -> None:
    """A fault loses marks in the checks its header names and keeps the others, as a miss with
    exit code 0 and no ERROR."""
    header = patch_header(patch)
    lose, keep = set(header["Must lose marks"]), set(header["Must keep marks"])
    assert lose and lose | keep == CHECKS and not lose & keep, header
    code, by_name = graded
    rendered = [line.render() for line in by_name.values()]
    assert code == 0, rendered
    assert not any(line.error for line in by_name.values()), rendered
    for name in lose:
        assert by_name[name].score < by_name[name].max, by_name[name].render()
    for name in keep:
        assert by_name[name].score == by_name[name].max, by_name[name].render()


def shown_pair(reason: str, sense: str, unit: str = "V") -> tuple[str, str]:
    """The measured figure and its limit as a reason prints them (flindra.config.versus):
    "<value> <unit> (must be <sense> <limit> <unit>)"."""
    import re
    m = re.search(rf"(-?[\d.]+) {unit} \(must be {sense} (-?[\d.]+) {unit}\)", reason)
    assert m, f"no '<value> {unit} (must be {sense} <limit> {unit})' in: {reason}"
    return m.group(1), m.group(2)


def lvs_step(root: Path, cell: str, run: Path) -> subprocess.CompletedProcess:
    """The sign-off LVS step (`python -m flindra lvs CELL RUN`) run in the tree `root`."""
    return subprocess.run([sys.executable, "-m", "flindra", "lvs", cell, str(run)], cwd=root,
                          capture_output=True, text=True, timeout=900)


def block_in_copies(patches: list[Path], factory) -> dict[str, subprocess.CompletedProcess]:
    """The block flow (`python -m flindra.block RUN`) in a copy of the repository for each patch,
    the patch applied; all side by side. {patch stem: the finished process}."""
    from concurrent.futures import ThreadPoolExecutor

    def one(patch):
        base = factory.mktemp(patch.stem)
        root = repo_copy(base / "repo")
        apply_patch(patch, root)
        return subprocess.run([sys.executable, "-m", "flindra.block", str(base / "run")],
                              cwd=root, capture_output=True, text=True, timeout=1800)

    with ThreadPoolExecutor(max_workers=max(1, len(patches))) as pool:
        return dict(zip([p.stem for p in patches], pool.map(one, patches)))
