"""Reading the hand CDL: the .subckt line's port order, checked against spec.yaml.

The kit LVS matches top-level ports by name, so a .subckt line whose ports are in another order
still passes it; this check is what holds the order to the specification.
"""
from __future__ import annotations

from pathlib import Path

from flindra.config import CheckError, spec


def logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise CheckError("CDL starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(cdl: Path, cell: str) -> list[str]:
    """Ports of `.subckt cell ...` in the order written."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise CheckError(f"CDL missing: {cdl}")
    found = None
    for line in logical_lines(cdl.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) >= 2 and words[1] == cell:
            if found is not None:
                raise CheckError(f"{cdl}: .subckt {cell} defined twice")
            found = [w for w in words[2:] if "=" not in w]
    if found is None:
        raise CheckError(f"{cdl}: no .subckt {cell}")
    return found


def check_port_order(cdl: Path, cell: str) -> tuple[bool, str]:
    """(ok, reason): the .subckt ports equal spec.yaml cells.<cell>.pins, in order."""
    want = list(spec()["cells"][cell]["pins"])
    have = subckt_ports(cdl, cell)
    if have == want:
        return True, f"ports in spec order ({' '.join(want)})"
    return False, f"ports {' '.join(have)} differ from spec order {' '.join(want)}"
