"""Lab grader: runs a student's (or the reference) generator script in its own run folder and
scores it per check: DRC, LVS, extracted behaviour, template fit.

Each check is all-or-nothing: full marks when every item of it passes, nothing otherwise, with the
failing items as the reason.

Two outcomes score nothing, and they are kept apart so that a course can tell a broken submission
from a broken grader:
- `miss` (flindra.config.Miss, or a check's own verdict): the submission is at fault, and the
  reason says what to change. A script that exits non-zero, runs over its limit, writes no GDS or
  a GDS KLayout cannot read; a GDS without one top cell of the lab's name; a pin label missing,
  split or sharing a net with another pin; an output that never switches; a body on a wrong net;
  markers, mismatches and limits missed. The exit code stays 0.
- `ERROR` (flindra.config.CheckError): the grader could not run or decide: a tool or kit file
  missing, a report or report section missing or garbled, an unparsed line, a bench that did not
  apply the spec, ramp and DC methods that disagree. The exit code is then non-zero.
A crash of the grader itself (any other exception) is not caught: Python's traceback and a
non-zero exit.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from flindra import cdl, column, divider, drc, lvs, pex, pins, prescaler, sim, template
from flindra.config import REPO, RUNS, CheckError, Miss, cell_dir, spec

# Script contract (README "Writing a lab script"): run as `python SCRIPT --out FILE.gds` in its
# own run folder; writes one GDS whose single top cell is the lab's cell. A student's script is
# stopped after this long (a guard against a script that never ends); that is a miss.
SCRIPT_TIMEOUT_S = 300
CHECKS = ("DRC", "LVS", "BEHAVIOUR", "TEMPLATE")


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
    """Run a generator script; return its GDS.

    CheckError if the script file is missing (the grader was pointed at nothing); Miss if the
    script fails, runs over SCRIPT_TIMEOUT_S, or writes no GDS or one that KLayout cannot read."""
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
        raise Miss(f"{script.name} ran over {SCRIPT_TIMEOUT_S} s and was stopped") from exc
    (run_dir / "script.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = (proc.stderr.strip().splitlines() or ["(no output)"])[-1]
        raise Miss(f"{script.name} exited {proc.returncode}: {tail}")
    if not out.is_file() or out.stat().st_size == 0:
        raise Miss(f"{script.name} wrote no GDS at the --out path ({out.name})")
    try:
        db.Layout().read(str(out))
    except RuntimeError as exc:
        raise Miss(f"{script.name} wrote a GDS that KLayout cannot read: {exc}") from exc
    return out


def slice_fault(cell_gds: Path, cell: str) -> str | None:
    """The contract's frame of a slice GDS: one top cell named as the lab's cell, in the kit's
    database unit. None if it holds, else the reason (DRC, LVS and BEHAVIOUR then miss: the
    column and the extraction need that frame; TEMPLATE judges the slice item by item)."""
    ly = db.Layout()
    ly.read(str(cell_gds))
    tops = [c.name for c in ly.top_cells()]
    if tops != [cell]:
        return f"the GDS holds top cell(s) {tops}: want exactly one, named {cell}"
    if abs(ly.dbu - spec()["kit"]["dbu_um"]) > 1e-12:
        return f"the GDS's database unit is {ly.dbu} um: want {spec()['kit']['dbu_um']} um"
    return None


def _check_drc(cell: str, cell_gds: Path, run_dir: Path, marks: int) -> CheckLine:
    """The kit DRC on the lab block: the slice in the lab column and beside other slices in rows,
    R0 and MX (flindra/column.py lab_block_cells)."""
    block = column.build_lab_block(cell, cell_gds, run_dir / "block")
    res = drc.run(block.gds, block.topcell, run_dir / "drc")
    return CheckLine("DRC", marks if res.clean else 0, marks,
                     f"{res.summary()} (block of {block.describe_rows})")


def _check_lvs(cell: str, cell_gds: Path, run_dir: Path, marks: int,
               ties_as_drawn: bool = True) -> CheckLine:
    """The kit LVS twice (the slice alone with its own labels; the lab column, built and written
    into run_dir/column) and the port order.

    A grade (`ties_as_drawn`, the default here) sizes the ntap1 lines of a slice's own NWell
    ties as the slice draws them: a tie's size is not in the template and is not checked
    (flindra/lvs.py). The sign-off of a cell of the library (`python -m flindra lvs CELL`)
    passes False: the hand CDLs exactly as committed."""
    col = column.build_lab_column(cell, cell_gds, run_dir / "column", ties_as_drawn=ties_as_drawn)
    gds, netlist, top = lvs.slice_for_lvs(cell_gds, cell, run_dir / "lvs_slice" / "in",
                                          ties_as_drawn=ties_as_drawn)
    alone = lvs.run(gds, netlist, top, run_dir / "lvs_slice")
    res = lvs.run(col.flat_gds, col.cdl, col.topcell, run_dir / "lvs")
    order_ok, order_reason = cdl.check_port_order(cell_dir(cell) / f"{cell}.cdl", cell)
    ok = alone.match and res.match and order_ok
    hand = (cell_dir(cell) / f"{cell}.cdl").read_text()
    ties = ("; the NWell ties' sizes are taken from the layout, not checked"
            if ties_as_drawn and lvs.own_tie_lines(hand, cell) else "")
    return CheckLine("LVS", marks if ok else 0, marks,
                     f"slice with its labels: {alone.summary()}; column: {res.summary()}; "
                     f"{order_reason}{ties}")


def _check_behaviour(cell_gds: Path, lab_name: str, run_dir: Path, marks: int) -> CheckLine:
    """BEHAVIOUR, shared by every lab: the pin labels first, then the slice extracted at every
    corner (its RC pair), then the measurement of the lab's kind (BEHAVIOUR_KINDS) on those
    netlists."""
    lab = spec()["labs"][lab_name]
    cell = lab["cell"]
    kind = lab.get("kind")
    if kind not in BEHAVIOUR_KINDS:
        raise CheckError(f"spec.yaml lab of {cell}: kind {kind!r} is not one of "
                         f"{', '.join(BEHAVIOUR_KINDS)}")
    label_faults = pins.problems(cell_gds, cell)
    if label_faults:
        return CheckLine("BEHAVIOUR", 0, marks, "pin labels: " + "; ".join(label_faults))
    netlists = {corner: pex.extract(cell_gds, cell, run_dir / "pex" / corner, rc=c["rc"])
                for corner, c in spec()["corners"].items()}
    ok, reason, results = BEHAVIOUR_KINDS[kind](cell, netlists, lab_name, run_dir)
    return CheckLine("BEHAVIOUR", marks if ok else 0, marks, reason, data=results)


def _hysteresis(cell: str, netlists: dict[str, Path], lab_name: str, run_dir: Path):
    """Lab 1's kind: VTH, VTL and hysteresis by ramp and DC sweep at every corner."""
    lab = spec()["labs"][lab_name]
    results = {}
    for corner, netlist in netlists.items():
        ramp = sim.measure(netlist, cell, corner, "ramp", run_dir / "sim" / f"{corner}_ramp")
        dc = sim.measure(netlist, cell, corner, "dc", run_dir / "sim" / f"{corner}_dc")
        sim.check_agreement(ramp, dc, lab["bench"]["agree_v"], corner)
        results[corner] = ramp
    verdicts = sim.judge(results, lab["limits"])
    failed = [v for v in verdicts if not v.ok]
    parts = [f"{c}: VTH {r['vth']:.3f} VTL {r['vtl']:.3f} VH {r['vh']:.3f} V" for c, r in results.items()]
    reason = "; ".join(parts)
    if failed:
        reason += " | fails: " + ", ".join(sim.explain(v) for v in failed)
    return not failed, reason, results


def _divider(cell: str, netlists: dict[str, Path], lab_name: str, run_dir: Path):
    """Lab 3's kind: at every corner the highest CLK frequency at which the slice divides by 2
    (a fixed-step search) and whether it divides at the lowest input frequency; each run also
    compares Q with the cell's Verilog model in Icarus."""
    lab = spec()["labs"][lab_name]

    def one_corner(corner: str, netlist: Path) -> dict:
        fm = divider.fmax(netlist, cell, corner, run_dir / "sim" / f"{corner}_fmax", lab=lab_name)
        low_ok, low_reason = divider.low_freq(netlist, cell, corner, run_dir / "sim" / f"{corner}_low",
                                              lab=lab_name)
        fails = [(f, why) for f, ok, why in fm["steps"] if not ok]
        f_fail, why = min(fails, key=lambda x: x[0]) if fails else (None, "")
        return {"fmax_hz": fm["f_hz"], "f_low_ok": low_ok, "f_low_reason": low_reason,
                "fmax_fail_hz": f_fail, "fmax_fail_reason": why}

    # the corners side by side, each in run folders of its own (one ngspice thread each)
    with ThreadPoolExecutor(max_workers=len(netlists)) as pool:
        futures = {c: pool.submit(one_corner, c, n) for c, n in netlists.items()}
        results = {c: f.result() for c, f in futures.items()}
    verdicts = divider.judge(results, lab["limits"])
    failed = [v for v in verdicts if not v.ok]
    reason = divider.describe(results, lab["limits"], divider.bench_settings(lab_name)["f_low_hz"])
    if failed:
        reason += " | fails: " + "; ".join(divider.explain(v, results) for v in failed)
    return not failed, reason, results


def _prescaler(cell: str, netlists: dict[str, Path], lab_name: str, run_dir: Path):
    """Lab 4's kind: at every corner and in each modulus (MC low, MC high) the highest CLK
    frequency at which the slice divides by that modulus (a fixed-step search) and whether it
    divides at the lowest input frequency; and the MC changes of the model-compare runs. Each
    run compares Q with the cell's Verilog model in Icarus."""
    lab = spec()["labs"][lab_name]
    moduli = prescaler.settings(lab_name)["moduli"]

    def one_corner(corner: str, netlist: Path) -> dict:
        out: dict = {}
        base = run_dir / "sim" / corner
        for mc in (0, 1):
            key = prescaler.mod_key(moduli[mc])
            fm = prescaler.fmax(netlist, cell, corner, base / f"fmax_mc{mc}", lab_name, mc)
            low_ok, low_reason = prescaler.low_freq(netlist, cell, corner, base / f"low_mc{mc}",
                                                    lab_name, mc)
            fails = [(f, why) for f, ok, why in fm["steps"] if not ok]
            f_fail, why = min(fails, key=lambda x: x[0]) if fails else (None, "")
            out[key] = {"mc": mc, "fmax_hz": fm["f_hz"], "f_low_ok": low_ok,
                        "f_low_reason": low_reason, "fmax_fail_hz": f_fail, "fmax_fail_reason": why}
        sw = prescaler.switch_runs(netlist, cell, corner, base / "switch", lab_name)
        out["switch"] = {f"{a}{b}": {"ok": r["divides"], "reason": r["reason"]}
                         for (a, b), r in sw.items()}
        return out

    with ThreadPoolExecutor(max_workers=len(netlists)) as pool:
        futures = {c: pool.submit(one_corner, c, n) for c, n in netlists.items()}
        results = {c: f.result() for c, f in futures.items()}
    verdicts = prescaler.judge(results, lab["limits"])
    failed = [v for v in verdicts if not v.ok]
    reason = prescaler.describe(results, lab["limits"], prescaler.settings(lab_name)["f_low_hz"])
    if failed:
        reason += " | fails: " + "; ".join(prescaler.explain(v, results) for v in failed)
    return not failed, reason, results


BEHAVIOUR_KINDS = {"hysteresis": _hysteresis, "divider": _divider, "prescaler": _prescaler}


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

    def guarded(name: str, fn, *args) -> CheckLine:
        try:
            return fn(*args)
        except Miss as exc:
            return CheckLine(name, 0, marks[name.lower()], str(exc))
        except CheckError as exc:
            return CheckLine(name, 0, marks[name.lower()], str(exc), error=True)

    def all_lines(reason: str, error: bool) -> list[CheckLine]:
        return [CheckLine(n, 0, marks[n.lower()], reason, error=error) for n in CHECKS]

    try:
        cell_gds = build_cell(script, cell, run_dir / "build")
    except Miss as exc:
        return 0, all_lines(f"no layout: {exc}", error=False)
    except CheckError as exc:
        return 1, all_lines(f"cannot run: {exc}", error=True)

    fault = slice_fault(cell_gds, cell)
    if fault is not None:
        lines = [CheckLine(n, 0, marks[n.lower()], fault) for n in CHECKS[:3]]
    else:
        # the three kit-tool checks side by side, each in run folders of its own
        with ThreadPoolExecutor(max_workers=3) as pool:
            futures = [
                pool.submit(guarded, "DRC", _check_drc, cell, cell_gds, run_dir, marks["drc"]),
                pool.submit(guarded, "LVS", _check_lvs, cell, cell_gds, run_dir, marks["lvs"]),
                pool.submit(guarded, "BEHAVIOUR", _check_behaviour, cell_gds, lab_name, run_dir,
                            marks["behaviour"]),
            ]
            lines = [f.result() for f in futures]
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
