"""DRC sign-off step: the kit's run_drc.py, verdict read from its report database.

The kit runner is run with main and extra (maximal) rules and density off: density belongs to
the capstone's full run (UNMET.md). The verdict is a count of markers per rule read from the
merged report database (*_full.lyrdb), never from the runner's exit code. A report that is
missing, unparsable, or lacks the categories of either deck is a CheckError, never a pass.
"""
from __future__ import annotations

import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from flindra.config import CheckError, kit_drc_runner

# Categories that each deck always writes into the report: their absence means that deck did
# not run (e.g. --disable_extra_rules drops the maximal deck's NW, pSD, Gat and Cnt rules).
MAIN_DECK_PROBES = ("M1.a", "M1.b", "Act.a", "Gat.a", "LU.b")
EXTRA_DECK_PROBES = ("NW.a", "NW.c", "Gat.c", "Cnt.c", "pSD.c")
# runs of the kit runner when KLayout crashes with a signal and writes no report (the last
# attempt's crash is a CheckError, as any run without a report)
CRASH_ATTEMPTS = 2


@dataclass
class DrcResult:
    report: Path
    counts: Counter = field(default_factory=Counter)
    categories: int = 0

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        if self.clean:
            return f"0 markers in {self.categories} rules"
        worst = ", ".join(f"{rule}: {n}" for rule, n in sorted(self.counts.items()))
        return f"{self.total} marker{'' if self.total == 1 else 's'} ({worst})"


def run(gds: Path, topcell: str, run_dir: Path) -> DrcResult:
    """Run the kit DRC (main + extra rules, no density) on `gds` and read its report."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"DRC input missing: {gds}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [
        sys.executable,
        str(kit_drc_runner()),
        f"--path={gds.resolve()}",
        f"--topcell={topcell}",
        f"--run_dir={run_dir.resolve()}",
        "--no_density",
    ]
    for attempt in range(1, CRASH_ATTEMPTS + 1):
        for old in run_dir.glob("*.lyrdb"):       # no report of an earlier run is read
            old.unlink()
        log = run_dir / "flindra_drc.out"
        with open(log, "w") as out:
            proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT)
        reports = sorted(run_dir.glob("*_full.lyrdb"))
        # a KLayout crash (a signal, seen once in the routed block's deep-mode run) writes no
        # report: the same run once more, its output kept beside; a crash is never a pass
        if reports or "ERROR: Signal number:" not in log.read_text(errors="replace"):
            break
        log.rename(run_dir / f"flindra_drc.crash{attempt}.out")
    # run_drc.py exits 1 when it found violations and also when it crashed: the report decides.
    if len(reports) != 1:
        raise CheckError(
            f"DRC wrote {len(reports)} full report databases in {run_dir} (exit {proc.returncode})"
        )
    return read_report(reports[0])


def read_report(report: Path) -> DrcResult:
    """Markers per rule from a KLayout report database; strict about its shape."""
    report = Path(report)
    if not report.is_file() or report.stat().st_size == 0:
        raise CheckError(f"DRC report missing or empty: {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as exc:
        raise CheckError(f"DRC report unparsable: {report}: {exc}") from exc
    if root.tag != "report-database":
        raise CheckError(f"DRC report has root <{root.tag}>, not <report-database>")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise CheckError("DRC report lacks its <categories> or <items> section")
    names = {c.findtext("name", "").strip() for c in cats_el.findall("category")}
    for probe in MAIN_DECK_PROBES + EXTRA_DECK_PROBES:
        if probe not in names:
            raise CheckError(f"DRC report lacks rule {probe}: a deck did not run")
    counts: Counter = Counter()
    for item in items_el.findall("item"):
        cat = (item.findtext("category") or "").strip().strip("'\"")
        if not cat:
            raise CheckError("DRC report has a marker without a rule")
        mult = item.findtext("multiplicity")
        try:
            counts[cat] += int(mult) if mult else 1
        except ValueError as exc:
            raise CheckError(f"DRC report: unparsable multiplicity {mult!r}") from exc
    return DrcResult(report=report, counts=counts, categories=len(names))
