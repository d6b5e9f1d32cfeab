"""python -m flindra grade LAB [SCRIPT] | column|drc|lvs|pex|sim CELL RUN_DIR"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from flindra.config import CheckError


def _cell_steps(step: str, cell: str, run_dir: Path) -> int:
    from flindra import cdl, column, drc, grade, lvs, pex
    from flindra.config import cell_dir, spec

    gds = grade.build_cell(grade.reference_script(cell), cell, run_dir / "build")
    if step in ("column", "drc", "lvs"):
        col = column.build_lab_column(cell, gds, run_dir / "column")
        print(f"column {col.describe}: {col.gds}")
        if step == "drc":
            res = drc.run(col.gds, col.topcell, run_dir / "drc")
            print(f"DRC {cell}: {res.summary()}  report {res.report}")
            return 0 if res.clean else 1
        if step == "lvs":
            res = lvs.run(col.flat_gds, col.cdl, col.topcell, run_dir / "lvs")
            ok, why = cdl.check_port_order(cell_dir(cell) / f"{cell}.cdl", cell)
            print(f"LVS {cell}: {res.summary()}; {why}  log {res.log}")
            return 0 if res.match and ok else 1
        return 0
    if step == "pex":
        for c, values in spec()["corners"].items():
            netlist = pex.extract(gds, cell, run_dir / "pex" / c, rc=values["rc"])
            print(f"PEX {cell} {c} (RC {values['rc']}): {netlist}")
        return 0
    # sim: the behaviour check of the lab whose cell this is (limits from spec.yaml)
    labs = [lab for lab in spec()["labs"].values() if lab["cell"] == cell]
    if not labs:
        raise CheckError(f"no lab of spec.yaml judges {cell}: no behaviour limits for it")
    line = grade._check_behaviour(gds, labs[0], run_dir, labs[0]["marks"]["behaviour"])
    print(f"SIM {cell}: {line.reason}")
    return 0 if line.score == line.max else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flindra")
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("grade", help="grade a lab script (default: the reference)")
    g.add_argument("lab")
    g.add_argument("script", nargs="?")
    for step in ("column", "drc", "lvs", "pex", "sim"):
        s = sub.add_parser(step, help=f"{step} of a cell's reference layout")
        s.add_argument("cell")
        s.add_argument("run_dir", type=Path)
    args = ap.parse_args(argv)
    try:
        if args.cmd == "grade":
            from flindra import grade
            return grade.main(args.lab, args.script)
        return _cell_steps(args.cmd, args.cell, args.run_dir)
    except CheckError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
