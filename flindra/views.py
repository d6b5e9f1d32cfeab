"""`make views`: the views of the central cells, regenerated into a run folder.

    python -m flindra.views RUN_DIR [--jobs N] [--install]

For every cell of spec.yaml `views.cells`, in RUN_DIR:
    gds/<cell>.gds                    the reference generator script's GDS
    pex/<cell>/<corner>/<cell>.pex.spice   Magic extraction at each corner's RC (cells with MOS)
    lef/<cell>.lef, lef/flindra_site.lef   Magic's `lef write` (flindra/lef.py); the site file
    lib/flindra_<liberty>.lib         our Liberty per corner, from our ngspice runs on the
                                      extracted netlists (flindra/charz.py, flindra/charz_seq.py,
                                      flindra/charz_div23.py)
    verilog/<cell>.v                  the model with specify delays read from the typ Liberty
    docs/<cell>.md (+ .png)           the one-page datasheet (flindra/datasheet.py)
    charz/...                         the characterisation run folders (one folder a run)
    views.json                        what was run: command, commit, wall time per step

Each ngspice run is one job of a thread pool of N workers (default: the machine's cores), one
thread a run; a deck that an earlier run of the same views run already ran is not run again
(flindra/sim.py, FLINDRA_SIM_CACHE: a folder in RUN_DIR unless the environment names one).
`--install` copies the regenerated views over the committed ones (INSTALLED);
CI regenerates them into a run folder and compares (tests/test_70_views.py).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flindra.config import REPO, CheckError, Miss, cell_dir, spec

SITE_LEF = REPO / "views" / "flindra_site.lef"


def view_cells() -> list[str]:
    cells = spec()["views"]["cells"]
    if not cells or not all(c in spec()["cells"] for c in cells):
        raise CheckError(f"spec.yaml views.cells names a cell that cells: lacks: {cells}")
    return list(cells)


def kind(cell: str) -> str:
    """tap (no MOS), combinational, sequential or prescaler: spec.yaml views.kinds."""
    kinds = spec()["views"].get("kinds", {})
    if cell not in kinds or kinds[cell] not in ("tap", "combinational", "sequential", "prescaler"):
        raise CheckError(f"spec.yaml views.kinds has no valid kind for {cell}")
    return kinds[cell]


def installed(cell: str | None = None) -> dict[str, Path]:
    """Relative path in a views run folder -> committed file."""
    from flindra import liberty

    out = {"lef/flindra_site.lef": SITE_LEF}
    for corner in spec()["corners"]:
        name = liberty.ours_name(corner)
        out[f"lib/{name}"] = REPO / "views" / name
    for c in view_cells():
        if cell and c != cell:
            continue
        out[f"lef/{c}.lef"] = cell_dir(c) / f"{c}.lef"
        out[f"verilog/{c}.v"] = cell_dir(c) / f"{c}.v"
        out[f"docs/{c}.md"] = REPO / "docs" / "cells" / f"{c}.md"
    return out


class Timer:
    def __init__(self):
        self.steps: dict[str, float] = {}

    def __call__(self, name: str, fn, *args, **kw):
        t0 = time.time()
        try:
            return fn(*args, **kw)
        finally:
            self.steps[name] = round(time.time() - t0, 1)


def build(run_dir: Path, jobs: int | None = None) -> dict:
    """Regenerate every view of the central cells into run_dir; returns the summary."""
    from flindra import grade, lef, liberty, pex

    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    jobs = jobs or os.cpu_count() or 1
    t = Timer()
    t0 = time.time()
    cells = view_cells()
    corners = list(spec()["corners"])

    # 1. GDS of each reference script
    gds: dict[str, Path] = {}
    for c in cells:
        built = t(f"gds {c}", grade.build_cell, grade.reference_script(c), c, run_dir / "build" / c)
        (run_dir / "gds").mkdir(exist_ok=True)
        gds[c] = Path(shutil.copyfile(built, run_dir / "gds" / f"{c}.gds"))

    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=jobs) as outer:
        # 2. extraction (Magic, one run folder each) and LEF, side by side
        pex_jobs = {(c, k): outer.submit(pex.extract, gds[c], c, run_dir / "pex" / c / k,
                                         spec()["corners"][k]["rc"])
                    for c in cells if kind(c) != "tap" for k in corners}
        lef_jobs = {c: outer.submit(lef.write_lef, gds[c], c, run_dir / "lef" / c) for c in cells}
        netlists = {ck: f.result() for ck, f in pex_jobs.items()}
        (run_dir / "lef").mkdir(exist_ok=True)
        for c, f in lef_jobs.items():
            shutil.copyfile(f.result(), run_dir / "lef" / f"{c}.lef")
        shutil.copyfile(SITE_LEF, run_dir / "lef" / SITE_LEF.name)
        t.steps["pex and lef"] = round(time.time() - t0, 1)

        # 3. characterisation: one outer job per cell and corner, its ngspice runs on `pool`
        def one(c: str, k: str) -> dict:
            folder = run_dir / "charz" / c / k
            if kind(c) == "tap":
                from flindra import charz
                return charz.tap_record(c, k, gds[c])
            if kind(c) == "combinational":
                from flindra import charz
                return charz.record(c, k, netlists[(c, k)], gds[c], folder, pool=pool)
            if kind(c) == "prescaler":
                from flindra import charz_div23
                return charz_div23.record(c, k, netlists[(c, k)], gds[c], folder, pool=pool)
            from flindra import charz_seq
            return charz_seq.record(c, k, netlists[(c, k)], gds[c], folder, pool=pool)

        t1 = time.time()
        rec_jobs = {(c, k): outer.submit(one, c, k) for c in cells for k in corners}
        records = {ck: f.result() for ck, f in rec_jobs.items()}
        t.steps["characterisation"] = round(time.time() - t1, 1)

    (run_dir / "lib").mkdir(exist_ok=True)
    libs = {}
    for k in corners:
        libs[k] = liberty.write([records[(c, k)] for c in cells], k,
                                run_dir / "lib" / liberty.ours_name(k))
    (run_dir / "records.json").write_text(json.dumps(
        {f"{c}/{k}": r for (c, k), r in records.items()}, indent=1, default=float))

    # 4. Verilog from the typ Liberty, 5. datasheets
    from flindra import datasheet, verilog
    (run_dir / "verilog").mkdir(exist_ok=True)
    typ = [k for k in corners if spec()["corners"][k]["liberty"].startswith("typ")]
    if len(typ) != 1:
        raise CheckError("spec.yaml corners: want exactly one corner at a typ Liberty corner")
    for c in cells:
        t(f"verilog {c}", verilog.write, c, libs[typ[0]], run_dir / "verilog" / f"{c}.v")
    from flindra.compare import commit
    summary = {"command": "make views (python -m flindra.views RUN_DIR)", "commit": commit(),
               "jobs": jobs, "cells": cells, "corners": corners}
    t("datasheets", datasheet.write_all, run_dir, summary)
    summary["steps_s"] = t.steps
    summary["wall_s"] = round(time.time() - t0, 1)
    (run_dir / "views.json").write_text(json.dumps(summary, indent=1))
    return summary


_NUMBER = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")
# the line that names the run: its commit differs from run to run by design
_RUN_LINE = re.compile(r"at commit [0-9a-f]{7,40}( \+ uncommitted changes)?")


def _decimals(token: str) -> int:
    mant = re.split(r"[eE]", token)[0]
    return len(mant.split(".")[1]) if "." in mant else 0


def compare_text(committed: Path, regenerated: Path, rel: float) -> list[str]:
    """Differences between two rendered text views (Verilog, datasheet): the words must be the
    same; each number within `rel` of the regenerated one, or (a number with decimals) one
    unit of its last printed digit, a rounding step. The commit named on a run line is not compared."""
    for p in (committed, regenerated):
        if not Path(p).is_file():
            raise CheckError(f"view file missing: {p}")
    a = Path(committed).read_text().splitlines()
    b = Path(regenerated).read_text().splitlines()
    if len(a) != len(b):
        return [f"{Path(committed).name}: {len(a)} lines, regenerated {len(b)}"]
    diffs = []
    for n, (la, lb) in enumerate(zip(a, b), 1):
        la, lb = _RUN_LINE.sub("at commit C", la), _RUN_LINE.sub("at commit C", lb)
        if _NUMBER.sub("#", la) != _NUMBER.sub("#", lb):
            diffs.append(f"{Path(committed).name}:{n}: text differs: {la.strip()!r} / {lb.strip()!r}")
            continue
        for x, y in zip(_NUMBER.findall(la), _NUMBER.findall(lb)):
            vx, vy = float(x), float(y)
            d = max(_decimals(x), _decimals(y))
            step = 10.0 ** -d if d else 0.0        # integers: no rounding step
            if abs(vx - vy) > max(rel * abs(vy), step * (1 + 1e-9)):
                diffs.append(f"{Path(committed).name}:{n}: {x} against regenerated {y}")
    return diffs


def install(run_dir: Path) -> list[Path]:
    """Copy the regenerated views of run_dir over the committed files."""
    run_dir = Path(run_dir)
    done = []
    for rel, dest in installed().items():
        src = run_dir / rel
        if not src.is_file():
            raise CheckError(f"views run {run_dir} lacks {rel}")
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dest)
        done.append(dest)
    for png in sorted((run_dir / "docs").glob("*.png")):
        shutil.copyfile(png, REPO / "docs" / "cells" / png.name)
        done.append(REPO / "docs" / "cells" / png.name)
    return done


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flindra.views")
    ap.add_argument("run_dir", type=Path)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--install", action="store_true",
                    help="copy the regenerated views over the committed files")
    args = ap.parse_args(argv)
    from flindra import sim
    own_cache = None
    if not os.environ.get(sim.CACHE_ENV):
        # identical decks of this run (the setup and hold searches of one point, the transition
        # search's first row and the table's last) run once (flindra/sim.py); the folder is
        # removed when the run ends
        args.run_dir.mkdir(parents=True, exist_ok=True)
        own_cache = Path(tempfile.mkdtemp(prefix="simcache.", dir=args.run_dir)).resolve()
        os.environ[sim.CACHE_ENV] = str(own_cache)
    try:
        summary = build(args.run_dir, args.jobs)
        print(json.dumps(summary, indent=1))
        if args.install:
            for p in install(args.run_dir):
                print(f"installed {p.relative_to(REPO)}")
    except CheckError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2
    except Miss as exc:
        print(f"MISS (a reference cell failed): {exc}", file=sys.stderr)
        return 1
    finally:
        if own_cache is not None:
            shutil.rmtree(own_cache, ignore_errors=True)
            os.environ.pop(sim.CACHE_ENV, None)
    return 0


if __name__ == "__main__":
    sys.exit(main())
