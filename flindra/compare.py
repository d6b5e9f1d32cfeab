"""fl_tspc_div2_x1 beside the kit's sg13g2_dfrbp_1 wired as a divide-by-2, on the same benches
at the same corners (each at its RC pair), both extracted by the same Magic flow.

    python -m flindra.compare RUN_DIR OUT.yaml          (make compare: labs/lab3/compare.yaml)

Per cell: fmax at every corner (flindra/divider.py fmax), energy per CLK cycle at the bench's
energy frequency and corner (divider.energy), CLK input capacitance by two methods and static
power with CLK held low / high in both Q states (flindra/kitref.py), and the area of the
placement boundary. The kit side is flindra/kitref.py compare(); the library side runs the same
functions on the extracted reference slice. OUT.yaml records the figures, the ratio of the two
fmax per corner, the command and the commit it ran at; the README table and the lab-3 sheet
read it, and tests/test_43_lab3_compare.py measures the figures again.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

import yaml

from flindra import column, divider, kitref, pex
from flindra.config import REPO, CheckError, Miss, spec

LAB = "lab3"


def commit() -> str:
    """The commit the tree is at, with "+ uncommitted changes" if the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise CheckError(f"cannot read the commit: {exc}") from exc
    return head + (" + uncommitted changes" if dirty else "")


def library_side(run_dir: Path, lab: str = LAB) -> dict:
    """The lab's reference slice: drawn by its generator, extracted at each corner's RC, then
    the same measurements as kitref.compare makes on the kit cell."""
    cell = spec()["labs"][lab]["cell"]
    run_dir = Path(run_dir).resolve()
    gds = column.generate_cell(cell, run_dir / "build")
    w, h = kitref.boundary_um(gds, cell)
    b = divider.bench_settings(lab)
    table: dict = {"cell": cell, "boundary_um": [w, h], "area_um2": kitref.area_um2(gds, cell),
                   "corners": {}}
    for corner, c in spec()["corners"].items():
        net = pex.extract(gds, cell, run_dir / "pex" / corner, rc=c["rc"])
        bench = run_dir / corner
        edge = kitref.clk_cap_run(net, cell, corner, bench, lab, "edge")
        ramp = kitref.clk_cap_run(net, cell, corner, bench, lab, "ramp")
        leak = kitref.leakage_cases(net, cell, corner, bench, lab)
        fm = divider.fmax(net, cell, corner, bench / "fmax", lab=lab)
        row = {"rc": str(c["rc"]), "fmax_hz": fm["f_hz"], "clk_cap_f": edge["c_f"],
               "clk_cap_ramp_f": ramp["c_f"], "leakage_w": leak["p_max_w"],
               "leakage_cases": leak["cases"]}
        if corner == b["energy_corner"]:
            en = divider.energy(net, cell, corner, b["energy_f_hz"], bench / "energy", lab=lab)
            row.update(energy_f_hz=b["energy_f_hz"], e_cycle_j=en["e_cycle_j"],
                       e_cycle_j_numpy=en["e_cycle_j_numpy"])
        table["corners"][corner] = row
    return table


def _figures(side: dict) -> dict:
    """The rounded figures of one side, per corner, in the units of the table."""
    out = {"area_um2": round(float(side["area_um2"]), 4),
           "boundary_um": [round(float(v), 3) for v in side["boundary_um"]], "corners": {}}
    for corner, row in side["corners"].items():
        fig = {"rc": row["rc"], "fmax_ghz": round(row["fmax_hz"] / 1e9, 3),
               "clk_cap_ff": round(row["clk_cap_f"] * 1e15, 3),
               "clk_cap_ramp_ff": round(row["clk_cap_ramp_f"] * 1e15, 3),
               "leakage_nw": round(row["leakage_w"] * 1e9, 4),
               "leakage_cases": [{"clk": x["clk"], "q_set": x["q_set"], "held": bool(x["held"]),
                                  "p_nw": round(x["p_w"] * 1e9, 4)} for x in row["leakage_cases"]]}
        if "e_cycle_j" in row:
            fig["energy_f_ghz"] = round(row["energy_f_hz"] / 1e9, 6)
            fig["energy_fj"] = round(row["e_cycle_j"] * 1e15, 3)
        out["corners"][corner] = fig
    return out


def compare(run_dir: Path, lab: str = LAB) -> dict:
    run_dir = Path(run_dir).resolve()
    ours = _figures(library_side(run_dir / "library", lab))
    kit = _figures(kitref.compare(run_dir / "kit", lab))
    ratio = {c: round(ours["corners"][c]["fmax_ghz"] / kit["corners"][c]["fmax_ghz"], 3)
             for c in spec()["corners"]}
    return {"command": "make compare (python -m flindra.compare runs/compare labs/lab3/compare.yaml)",
            "commit": commit(), "lab": lab,
            "cells": {spec()["labs"][lab]["cell"]: ours, kitref.KIT_CELL: kit},
            "fmax_ratio": ratio}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flindra.compare", description=__doc__.split("\n\n")[0])
    ap.add_argument("run_dir", type=Path)
    ap.add_argument("out", type=Path)
    args = ap.parse_args(argv)
    try:
        result = compare(args.run_dir)
    except (CheckError, Miss) as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("# Written by `make compare` (flindra/compare.py); do not edit by hand.\n"
                        + yaml.safe_dump(result, sort_keys=False))
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
