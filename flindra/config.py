"""Where things are: the repository, the kit, the specification and the rule table.

Every corner, voltage, temperature and limit comes from spec.yaml; every drawn dimension comes
from rules/sg13g2.yaml (kit rules) or from spec.yaml (template). Nothing here holds a number of
its own.
"""
from __future__ import annotations

import os
import shutil
from functools import lru_cache
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parent.parent
SPEC_FILE = REPO / "spec.yaml"
RULES_FILE = REPO / "rules" / "sg13g2.yaml"
CELLS = REPO / "cells"
RUNS = REPO / "runs"

KIT_NAME = "ihp-sg13g2"


class CheckError(RuntimeError):
    """A check that could not run or could not decide: a tool, a file, a report section, an
    unparsed line. Never a pass; the grader prints ERROR and exits non-zero."""


class Miss(Exception):
    """The check ran and the submitted layout fails it, for a reason a student can act on (a
    pin label on the wrong net, an output that never switches, a script that crashes). The
    grader prints `miss` with this reason, scores nothing for the check and exits 0."""


SENSES = ("at least", "at most")


def versus(value: float, limit: float, sense: str, unit: str, digits: int = 3,
           scale: float = 1.0, name: str = "") -> str:
    """A measured value set against its limit in a reason: "0.1204 V (must be at most
    0.1200 V)", or with the limit's `name`, "6.6299 GHz (must be at least the pass mark
    6.6300 GHz)". `sense` names the side of the limit on which the value must lie; both figures
    (divided by `scale`) print with `digits` decimals, or more, until they print differently."""
    if sense not in SENSES:
        raise CheckError(f"a limit's sense is one of {SENSES}, not {sense!r}")
    v, lim = value / scale, limit / scale
    d = digits
    while float(f"{v:.{d}f}") == float(f"{lim:.{d}f}") and d < 12:    # -0.000 is 0.000 too
        d += 1
    return f"{v:.{d}f} {unit} (must be {sense} {name + ' ' if name else ''}{lim:.{d}f} {unit})"


def rail_short(qmax: float | None, qmin: float | None, hi: float, lo: float) -> str:
    """Which of Q's levels misses its rail, in words: "high only 1.0796 V (must be at least
    1.0800 V)", "low only ...", both joined by "and"; "" when neither does. A level passed as
    None is not judged."""
    out = []
    if qmax is not None and qmax < hi:
        out.append(f"high only {versus(qmax, hi, 'at least', 'V')}")
    if qmin is not None and qmin > lo:
        out.append(f"low only {versus(qmin, lo, 'at most', 'V')}")
    return " and ".join(out)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set: the kit cannot be found")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise CheckError(f"the kit {KIT_NAME} is not under PDK_ROOT ({root})")
    return path


def kit_klayout_tech() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "tech"


def kit_drc_runner() -> Path:
    return _must_exist(kit_klayout_tech() / "drc" / "run_drc.py")


def kit_lvs_runner() -> Path:
    return _must_exist(kit_klayout_tech() / "lvs" / "run_lvs.py")


def kit_drc_json_files() -> tuple[Path, Path]:
    """The two rule-value files the kit DRC deck loads: (tech file, default file).

    The deck merges them as tech.merge(default): a key in the default file wins.
    """
    tech = kit_klayout_tech()
    return (
        tech.parent / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json",
        tech / "drc" / "rule_decks" / "sg13g2_tech_default.json",
    )


def kit_spiceinit() -> Path:
    return _must_exist(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit")


def kit_mos_corner_lib() -> Path:
    return _must_exist(pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib")


def kit_magicrc() -> Path:
    return _must_exist(pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc")


def kit_python() -> str:
    """The Python that the kit's run_drc.py / run_lvs.py are run with (it has klayout, docopt)."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise CheckError("no Python for the kit runners (PYTHON_EXE unset, python3 not found)")
    return exe


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise CheckError(f"tool not found on PATH: {name}")
    return path


def _must_exist(path: Path) -> Path:
    if not path.exists():
        raise CheckError(f"missing kit file: {path}")
    return path


@lru_cache(maxsize=None)
def _load_yaml(path: str) -> dict:
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"missing file: {p}")
    with open(p) as fh:
        data = yaml.safe_load(fh)
    if not isinstance(data, dict):
        raise CheckError(f"{p} does not hold a mapping")
    return data


def spec(path: Path | None = None) -> dict:
    return _load_yaml(str(path or os.environ.get("FLINDRA_SPEC") or SPEC_FILE))


def rules(path: Path | None = None) -> dict:
    return _load_yaml(str(path or os.environ.get("FLINDRA_RULES") or RULES_FILE))


def rule(name: str) -> float:
    """Value (um or um2) of one rule-table entry, by its key."""
    table = rules()
    if name not in table:
        raise CheckError(f"rule table has no entry {name!r}")
    return float(table[name]["value"])


def cell_dir(cell: str) -> Path:
    return CELLS / cell
