"""Lab grader: runs a student's (or the reference) generator script in its own run folder and
scores it per check: DRC, LVS, extracted behaviour, template fit.

Each check is all-or-nothing: full marks when every item of it passes, nothing otherwise, with the
failing items as the reason. A check that cannot run (missing tool or file, crash, time-out,
unparsed or undecided report) prints ERROR with the cause and scores nothing, and the grader's
exit code is then non-zero. A student's wrong layout is a score, not an error: the exit code is 0
when every check ran, whatever the marks.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from flindra import cdl, column, drc, lvs, pex, sim, template
from flindra.config import REPO, RUNS, CheckError, cell_dir, spec

# Script contract (README "Writing a lab script"): run as `python SCRIPT --out FILE.gds` in its
# own run folder; writes one GDS whose single top cell is the lab's cell. A student's script is
# stopped after this long (a guard against a script that never ends); that is an ERROR.
SCRIPT_TIMEOUT_S = 300


@dataclass
class CheckLine:
    name: str
    score: int
    max: int
    reason: str
    error: bool = False
    data: dict | None = None     # measured values behind the line (BEHAVIOUR: per corner)

    def render(self) -> str:
        status = "ERROR" if self.error else ("ok" if self.score == self.max else "miss")
        return f"{self.name:<10} {self.score:>3}/{self.max:<3} {status:<5} {self.reason}"


def reference_script(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.py"


def build_cell(script: Path, cell: str, run_dir: Path) -> Path:
    """Run a generator script; return its GDS. CheckError if it fails or writes nothing."""
    script = Path(script).resolve()
    if not script.is_file():
        raise CheckError(f"script missing: {script}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{cell}.gds"
    if out.exists():
        out.unlink()
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPO), env.get("PYTHONPATH")]))
    try:
        proc = subprocess.run(
            [sys.executable, str(script), "--out", str(out)],
            cwd=run_dir, capture_output=True, text=True, timeout=SCRIPT_TIMEOUT_S, env=env,
        )
    except subprocess.TimeoutExpired as exc:
        raise CheckError(f"{script.name} ran over {SCRIPT_TIMEOUT_S} s") from exc
    (run_dir / "script.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = (proc.stderr.strip().splitlines() or ["(no output)"])[-1]
        raise CheckError(f"{script.name} exited {proc.returncode}: {tail}")
    if not out.is_file() or out.stat().st_size == 0:
        raise CheckError(f"{script.name} wrote no GDS at {out.name}")
    return out


def _check_drc(col: column.Column, run_dir: Path, marks: int) -> CheckLine:
    res = drc.run(col.gds, col.topcell, run_dir / "drc")
    return CheckLine("DRC", marks if res.clean else 0, marks, f"{res.summary()} (column {col.describe})")


def _check_lvs(col: column.Column, cell: str, run_dir: Path, marks: int) -> CheckLine:
    res = lvs.run(col.flat_gds, col.cdl, col.topcell, run_dir / "lvs")
    order_ok, order_reason = cdl.check_port_order(cell_dir(cell) / f"{cell}.cdl", cell)
    ok = res.match and order_ok
    return CheckLine("LVS", marks if ok else 0, marks, f"{res.summary()}; {order_reason}")


def _check_behaviour(cell_gds: Path, lab: dict, run_dir: Path, marks: int) -> CheckLine:
    cell = lab["cell"]
    results = {}
    for corner, c in spec()["corners"].items():
        netlist = pex.extract(cell_gds, cell, run_dir / "pex" / corner, rc=c["rc"])
        ramp = sim.measure(netlist, cell, corner, "ramp", run_dir / "sim" / f"{corner}_ramp")
        dc = sim.measure(netlist, cell, corner, "dc", run_dir / "sim" / f"{corner}_dc")
        sim.check_agreement(ramp, dc, lab["bench"]["agree_v"], corner)
        results[corner] = ramp
    verdicts = sim.judge(results, lab["limits"])
    failed = [v for v in verdicts if not v.ok]
    parts = [f"{c}: VTH {r['vth']:.3f} VTL {r['vtl']:.3f} VH {r['vh']:.3f} V" for c, r in results.items()]
    reason = "; ".join(parts)
    if failed:
        reason += " | fails: " + ", ".join(f"{v.corner} {v.term} {v.value:.3f} vs {v.limit:.3f}" for v in failed)
    return CheckLine("BEHAVIOUR", 0 if failed else marks, marks, reason, data=results)


def _check_template(cell_gds: Path, cell: str, marks: int) -> CheckLine:
    items = template.check(cell_gds, cell)
    failed = [f"{i}: {r}" for i, ok, r in items if not ok]
    if failed:
        return CheckLine("TEMPLATE", 0, marks, "; ".join(failed))
    return CheckLine("TEMPLATE", marks, marks, f"{len(items)} items fit")


def grade(lab_name: str, script: Path | None = None, run_root: Path | None = None) -> tuple[int, list[CheckLine]]:
    labs = spec()["labs"]
    if lab_name not in labs:
        raise SystemExit(f"unknown lab {lab_name!r}; labs: {', '.join(labs)}")
    lab = labs[lab_name]
    cell = lab["cell"]
    marks = lab["marks"]
    script = Path(script) if script else reference_script(cell)
    run_dir = Path(run_root or RUNS / "grade" / lab_name / script.stem)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    lines: list[CheckLine] = []
    try:
        cell_gds = build_cell(script, cell, run_dir / "build")
    except CheckError as exc:
        for name in ("DRC", "LVS", "BEHAVIOUR", "TEMPLATE"):
            lines.append(CheckLine(name, 0, marks[name.lower()], f"cannot run: {exc}", error=True))
        return 1, lines

    def guarded(name: str, fn, *args) -> CheckLine:
        try:
            return fn(*args)
        except CheckError as exc:
            return CheckLine(name, 0, marks[name.lower()], str(exc), error=True)

    try:
        col = column.build_lab_column(cell, cell_gds, run_dir / "column")
    except CheckError as exc:
        col = None
        col_error = exc
    with ThreadPoolExecutor(max_workers=2) as pool:
        if col is not None:
            f_drc = pool.submit(guarded, "DRC", _check_drc, col, run_dir, marks["drc"])
            f_lvs = pool.submit(guarded, "LVS", _check_lvs, col, cell, run_dir, marks["lvs"])
        f_beh = pool.submit(guarded, "BEHAVIOUR", _check_behaviour, cell_gds, lab, run_dir, marks["behaviour"])
        if col is not None:
            lines += [f_drc.result(), f_lvs.result()]
        else:
            lines += [CheckLine(n, 0, marks[n.lower()], f"column: {col_error}", error=True) for n in ("DRC", "LVS")]
        lines.append(f_beh.result())
    lines.append(guarded("TEMPLATE", _check_template, cell_gds, cell, marks["template"]))
    return (1 if any(line.error for line in lines) else 0), lines


def main(lab_name: str, script: str | None) -> int:
    code, lines = grade(lab_name, Path(script) if script else None)
    cell = spec()["labs"][lab_name]["cell"]
    print(f"{lab_name}: {cell} from {script or reference_script(cell).relative_to(cell_dir(cell).parent.parent)}")
    for line in lines:
        print(line.render())
    total = sum(line.score for line in lines)
    most = sum(line.max for line in lines)
    print(f"{'TOTAL':<10} {total:>3}/{most:<3}")
    return code
