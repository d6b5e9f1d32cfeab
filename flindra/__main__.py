"""python -m flindra grade LAB [SCRIPT] | column|drc|lvs|pex|sim CELL RUN_DIR"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from flindra.config import CheckError, Miss


def _cell_steps(step: str, cell: str, run_dir: Path) -> int:
    from flindra import column, grade, pex
    from flindra.config import spec

    gds = grade.build_cell(grade.reference_script(cell), cell, run_dir / "build")
    if step == "drc":
        # the grader's DRC: the cell in the lab block (its column and rows of slices side by side)
        line = grade._check_drc(cell, gds, run_dir, 1)
        print(f"DRC {cell}: {line.reason}  reports in {run_dir / 'drc'}")
        return 0 if line.score == line.max else 1
    if step == "lvs":
        # sign-off LVS: the grader's runs (the slice alone with its own labels, the lab column,
        # the port order), against the hand CDLs exactly as committed, ntap1 lines included
        line = grade._check_lvs(cell, gds, run_dir, 1, ties_as_drawn=False)
        print(f"LVS {cell}: {line.reason}  logs in {run_dir / 'lvs_slice'}, {run_dir / 'lvs'}")
        return 0 if line.score == line.max else 1
    if step == "column":
        col = column.build_lab_column(cell, gds, run_dir / "column")
        print(f"column {col.describe}: {col.gds}")
        return 0
    if step == "pex":
        from flindra import cdl
        from flindra.config import cell_dir
        hand = cdl.logical_lines((cell_dir(cell) / f"{cell}.cdl").read_text())
        if not any(ln[:1].upper() == "M" for ln in hand):
            raise CheckError(f"{cell} has no MOS device in its hand CDL: nothing to extract")
        for c, values in spec()["corners"].items():
            netlist = pex.extract(gds, cell, run_dir / "pex" / c, rc=values["rc"])
            print(f"PEX {cell} {c} (RC {values['rc']}): {netlist}")
        return 0
    # sim: the behaviour check of the lab whose cell this is (limits from spec.yaml)
    labs = [name for name, lab in spec()["labs"].items() if lab["cell"] == cell]
    if not labs:
        raise CheckError(f"no lab of spec.yaml judges {cell}: no behaviour limits for it")
    lab = spec()["labs"][labs[0]]
    line = grade._check_behaviour(gds, labs[0], run_dir, lab["marks"]["behaviour"])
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
    except Miss as exc:
        print(f"MISS: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
