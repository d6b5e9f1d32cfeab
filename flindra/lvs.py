"""LVS sign-off step: the kit's run_lvs.py, verdict read from its log.

run_lvs.py exits 0 on a mismatch, so the verdict is read from the comparison log that the kit
deck writes: exactly one of its two verdict lines must be there. A log with neither (or both),
or no log at all, is a CheckError: undecided is never a pass. The error messages of the
comparison (e.g. "Port mismatch '$3' vs. 'VSS'") are read from the LVS database beside the log
and put into the result's summary.

Two LVS runs judge a lab slice:
- the slice alone, with its own labels (`slice_for_lvs`): the kit deck runs in strict port mode
  (a schematic port's net must carry a label of the port's name in the layout), so a pin label on
  the wrong net loses LVS. The slice has no taps, so its body pins VPB (the NWell) and VNB (the
  substrate) carry no label; a wrapper cell and a wrapper subckt make them internal nets, which
  the comparison still matches by what they connect (every PMOS body on one NWell net, every
  NMOS body on the substrate);
- the column (flindra/column.py): the slices abutted, the rails joined, the taps tying each
  NWell island.

The NWell ties a taller slice draws itself (ntap1, docs/template.md "Taller slices") are compared
in one of two ways, chosen by the caller:
- sign-off of a cell of the library (`python -m flindra lvs CELL`, `ties_as_drawn=False`, the
  default): the hand CDL exactly as committed, its ntap1 lines included; the kit LVS compares a
  tie's A and P within a relative 1e-6, so a tie drawn at another size loses LVS;
- grading a lab script (flindra/grade.py, `ties_as_drawn=True`): the hand CDL with its ntap1
  lines sized as the student's slice draws its ties (cdl_with_drawn_ties). A tie's size is not in
  the template, so correct slices draw ties of many sizes: in a grade the tie's size is taken
  from the layout and not checked; that each island holds a tie between VDD and its body net is.
"""
from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from flindra import config
from flindra.cdl import subckt_ports
from flindra import layout as L
from flindra.layout import read_gds
from flindra.config import CheckError, Miss, kit_lvs_runner

MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


BODY_PINS = ("VPB", "VNB")
SLICE_SUFFIX = "_slice"


@dataclass
class LvsResult:
    log: Path
    match: bool
    extracted: Path | None
    messages: list[str] = field(default_factory=list)   # the comparison's error messages

    def summary(self) -> str:
        if self.match:
            return "netlists match"
        if not self.messages:
            return "netlists don't match"
        shown = [explain(m) for m in self.messages[:4]]
        more = len(self.messages) - len(shown)
        return "netlists don't match: " + "; ".join(shown) + (f"; {more} more" if more > 0 else "")


_PORT = re.compile(r"^Port mismatch '([^']*)' vs\. '([^']*)'$")


def explain(message: str) -> str:
    """A comparison message in the words of the layout: which port, which label."""
    m = _PORT.match(message)
    if not m:
        return message
    layout, port = m.group(1), m.group(2)
    if layout.startswith("$"):
        return f"port {port}: the layout net that LVS pairs with it has no label"
    return f"port {port}: the layout net that LVS pairs with it is labelled {layout}"


def read_messages(lvsdb: Path) -> list[str]:
    """The error messages (M(E B('...'))) of a KLayout LVS database, in file order."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        return []
    out = []
    for m in re.finditer(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", lvsdb.read_text(errors="replace")):
        out.append(re.sub(r"\\(.)", r"\1", m.group(1)))
    return out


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
    match = read_verdict(log)
    return LvsResult(log=log, match=match, extracted=extracted if extracted.is_file() else None,
                     messages=[] if match else read_messages(run_dir / f"{gds.stem}.lvsdb"))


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


# ----------------------------------------------------------------------------------------------
# a slice's own NWell tie (taller slices): in a grade its size is taken from the layout

_RTAP = re.compile(r"^(R\S*)\s+(\S+)\s+(\S+)\s+ntap1\b(.*)$", re.I)


def drawn_nwell_ties(layout: db.Layout, cell: str) -> list[tuple[float, float]]:
    """(A um2, P um) of each N+ tie the kit LVS would extract as ntap1 in `cell`: N+ Activ (Activ
    outside pSD) inside an NWell that holds the kit's TEXT label "well", one per merged region,
    sorted. The slice draws the tie; the hand CDL names the device (RNTAP VDD VPB ntap1)."""
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"no cell {cell} to measure ties in")

    def region(name: str) -> db.Region:
        li = layout.find_layer(*L.layer(name))
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    labels = [db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)
              for s, p in L.texts(layout, top, "TEXT") if s.lower() == "well"]
    wells = region("NWell").interacting(db.Region(labels)) if labels else db.Region()
    ties = ((region("Activ") - region("pSD")) & wells).merged()
    d = layout.dbu
    return sorted((round(p.area() * d * d, 6), round(p.perimeter() * d, 6)) for p in ties.each())


def drawn_ties_by_island(layout: db.Layout, cell: str) -> list[list[tuple[float, float]]]:
    """The ties of drawn_nwell_ties grouped by NWell island (a merged NWell region holding a
    "well" label), the islands bottom-up (by their lowest y), each island's ties sorted. An
    island without a drawn tie gives an empty list."""
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"no cell {cell} to measure ties in")

    def region(name: str) -> db.Region:
        li = layout.find_layer(*L.layer(name))
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    labels = db.Region([db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)
                        for s, p in L.texts(layout, top, "TEXT") if s.lower() == "well"])
    nplus = region("Activ") - region("pSD")
    d = layout.dbu
    out = []
    for well in sorted(region("NWell").interacting(labels).each(), key=lambda p: p.bbox().bottom):
        ties = (nplus & db.Region(well)).merged()
        out.append(sorted((round(p.area() * d * d, 6), round(p.perimeter() * d, 6))
                          for p in ties.each()))
    return out


def _tie_lines(lines: list[str], cell: str) -> list[tuple[int, re.Match]]:
    """(index, match) of each ntap1 line inside the .subckt `cell` of a CDL's lines."""
    out, inside = [], False
    for i, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside:
            m = _RTAP.match(line.strip())
            if m:
                out.append((i, m))
    return out


def own_tie_lines(text: str, cell: str) -> int:
    """How many ntap1 lines the .subckt `cell` of a CDL text holds (a slice's own NWell ties)."""
    return len(_tie_lines(text.splitlines(), cell))


def cdl_with_drawn_ties(text: str, cell: str, ties: list[tuple[float, float]],
                        islands: list[list[tuple[float, float]]] | None = None) -> str:
    """The hand CDL text with the ntap1 line(s) of `cell` sized as drawn: for grading only (see
    the module's docstring; sign-off compares the hand CDL as committed). The kit LVS compares a
    tie's A and P within a relative 1e-6, so a student's slice drawn differently would otherwise
    lose LVS over the size of its tie, which the template does not set; the circuit (a tie
    between those nets) stays the hand CDL's.

    `ties`: (A um2, P um) per drawn tie (drawn_nwell_ties); `islands`: the same ties grouped by
    island (drawn_ties_by_island), when known. A hand CDL whose ntap1 lines all join the same two
    nets (one NWell island): one line per drawn tie between those nets. A hand CDL whose ntap1
    lines name k pairs of nets (a slice of k islands, its lines bottom-up in the cell's own
    frame, the first on VPB), given the ties of k islands: island i's ties between the nets of
    pair i. Any other case (the islands drawn do
    not match the hand CDL's): every drawn tie between the first pair's nets, so that LVS finds
    the difference. Without a drawn tie, or without an ntap1 line, the text is returned
    unchanged (LVS then finds the missing tie)."""
    flat = list(ties)
    if islands is not None and sorted(t for isl in islands for t in isl) != sorted(flat):
        raise CheckError(f"{cell}: the ties by island are not the drawn ties")
    if not flat:
        return text
    lines = text.splitlines()
    found = _tie_lines(lines, cell)
    if not found:
        return text
    name = found[0][1].group(1)
    pairs: list[tuple[str, str]] = []
    for _i, m in found:
        if (m.group(2), m.group(3)) not in pairs:
            pairs.append((m.group(2), m.group(3)))
    if len(pairs) > 1 and islands is not None and len(islands) == len(pairs):
        sized = [(a, b, t) for (a, b), isl in zip(pairs, islands) for t in isl]
    else:
        sized = [(pairs[0][0], pairs[0][1], t) for t in flat]
    at = {i for i, _m in found}
    out = []
    for i, line in enumerate(lines):
        if i == found[0][0]:
            out += [f"{name}{'' if k == 0 else f'_{k}'} {a} {b} ntap1 A={area:.6g}p P={perim:.6g}u"
                    for k, (a, b, (area, perim)) in enumerate(sized)]
        if i not in at:
            out.append(line)
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def slice_for_lvs(cell_gds: Path, cell: str, out_dir: Path,
                  ties_as_drawn: bool = False) -> tuple[Path, Path, str]:
    """The slice alone for LVS, with its own labels: (GDS, CDL, top cell).

    The GDS holds a wrapper cell `<cell>_slice` with the slice flattened into it, every label as
    drawn. The CDL is the cell's hand CDL and a wrapper subckt whose ports are the cell's pins
    without the bodies, in spec.yaml order, instancing the cell by its pin names with its bodies
    on the internal nets VPB_body and VNB_body. The hand CDL is taken as committed; with
    `ties_as_drawn` (grading) its ntap1 lines are sized as the slice draws its ties
    (cdl_with_drawn_ties: the tie's size is then not compared). A slice GDS without a top cell
    of the lab's name is the student's fault (Miss); a missing file or hand CDL is a CheckError.
    """
    out_dir = Path(out_dir)
    ly = read_gds(cell_gds)
    hand = config.cell_dir(cell) / f"{cell}.cdl"
    if not hand.is_file():
        raise CheckError(f"hand CDL missing for {cell}: {hand}")
    tops = [c.name for c in ly.top_cells()]
    if tops != [cell]:
        raise Miss(f"the slice's top cells are {tops}: want exactly one, named {cell}")
    hand_text = hand.read_text()
    if ties_as_drawn:
        hand_text = cdl_with_drawn_ties(hand_text, cell, drawn_nwell_ties(ly, cell),
                                        drawn_ties_by_island(ly, cell))
    top = f"{cell}{SLICE_SUFFIX}"
    if ly.has_cell(top):
        raise Miss(f"the slice GDS holds a cell named {top}: rename it")
    wrapper = ly.create_cell(top)
    wrapper.insert(db.CellInstArray(ly.cell(cell).cell_index(), db.Trans()))
    wrapper.flatten(-1, True)
    # a taller slice's rails of one supply, joined as a column joins them (no-op for one row)
    L.supply_spines(ly, wrapper, L.slice_rows(cell))
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{top}.gds"
    ly.write(str(gds))
    ports = [p for p in config.spec()["cells"][cell]["pins"] if p not in BODY_PINS]
    # the instance's nets by the hand CDL's pin names, in the order it declares them (that order
    # is held to spec.yaml by the port-order check, flindra/cdl.py)
    nets = [f"{p}_body" if p in BODY_PINS else p for p in subckt_ports(hand, cell)]
    cdl = out_dir / f"{top}.cdl"
    cdl.write_text(
        f"* {cell} alone for LVS: the hand CDL"
        + (" (its ntap1 lines sized as drawn)" if ties_as_drawn else " as committed")
        + " and a wrapper whose body pins are internal nets\n"
        + hand_text.rstrip() + "\n\n"
        + f".SUBCKT {top} {' '.join(ports)}\nX0 {' '.join(nets)} {cell}\n.ENDS\n")
    return gds, cdl, top
