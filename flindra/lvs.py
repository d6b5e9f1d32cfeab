"""LVS sign-off step: the kit's run_lvs.py, verdict read from its log.

run_lvs.py exits 0 on a mismatch, so the verdict is read from the comparison log that the kit
deck writes: exactly one of its two verdict lines must be there. A log with neither (or both),
or no log at all, is a CheckError: undecided is never a pass.
"""
from __future__ import annotations

import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from flindra.config import CheckError, kit_lvs_runner

MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


@dataclass
class LvsResult:
    log: Path
    match: bool
    extracted: Path | None

    def summary(self) -> str:
        return "netlists match" if self.match else "netlists don't match"


def run(gds: Path, netlist: Path, topcell: str, run_dir: Path) -> LvsResult:
    gds, netlist, run_dir = Path(gds), Path(netlist), Path(run_dir)
    for path, what in ((gds, "layout"), (netlist, "netlist")):
        if not path.is_file():
            raise CheckError(f"LVS {what} missing: {path}")
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [
        sys.executable,
        str(kit_lvs_runner()),
        f"--layout={gds.resolve()}",
        f"--netlist={netlist.resolve()}",
        f"--topcell={topcell}",
        f"--run_dir={run_dir.resolve()}",
    ]
    with open(run_dir / "flindra_lvs.out", "w") as out:
        subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT)
    log = run_dir / f"{gds.stem}.log"
    extracted = run_dir / f"{gds.stem}_extracted.cir"
    return LvsResult(log=log, match=read_verdict(log),
                     extracted=extracted if extracted.is_file() else None)


def read_verdict(log: Path) -> bool:
    log = Path(log)
    if not log.is_file():
        raise CheckError(f"LVS log missing: {log}")
    text = log.read_text(errors="replace")
    has_match, has_mismatch = MATCH in text, MISMATCH in text
    if has_match == has_mismatch:
        raise CheckError(
            f"LVS log {log.name} has {'both' if has_match else 'neither'} verdict line(s)"
        )
    return has_match
