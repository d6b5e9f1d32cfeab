"""Columns of slices: the GDS, the flat copy for LVS and the matching column CDL.

A column stacks slices bottom-up at the slice height, each R0 or MX (mirrored about its own
horizontal centre line), and orientations must alternate so that neighbours share a rail
(docs/template.md): R0 has VSS at the bottom and VDD at the top, MX the other way round.
Every NWell island (the slices sharing a VDD rail) must hold a tap slice. Beside the slices the
column has two Metal1 power spines that join its VSS rails (left) and its VDD rails (right):
without them each rail would be a net of its own.

The flat copy for LVS is the column flattened with the slices' own text labels replaced by
column-level labels: VDD and VSS on every rail, the pass-through names on Metal2 text, and each
slice's signal pins renamed NAME_i (i = the slice's position, 0 at the bottom) at the
transformed position of the slice's own label. Device-recognition labels of the kit (TEXT layer,
e.g. "well" and "sub!" of a tap slice) stay.

The column CDL includes each cell's hand CDL, as committed (sign-off) or with the NWell ties a
slice draws itself sized as drawn (grading: `ties_as_drawn`, lvs.cdl_with_drawn_ties; see
flindra/lvs.py), and instances it once per slice. Supplies VDD/VSS
and the pass-throughs are the column's ports with the signal pins; each NWell island's body
net (VPB) and the substrate (VNB) are internal nets.

A block (build_block) places such columns side by side, column k at x = k * slice width, every
row in one orientation across all columns and the rows alternating as in a column. It exists for
the DRC: slices beside each other in a row, in R0 and in MX (lab_block_cells). The NWell of a
row runs across all its slices, so a block's NWell island is a pair of rows sharing a VDD rail
(or one row at an end) across all columns, and it must hold a tap slice in some column. The
block's power spines stand outside the whole block. A block has no flat copy or CDL: LVS runs
on the single lab column (flat_for_lvs, column_cdl and write raise CheckError for a block;
write_gds writes its GDS).

CLI:
    python -m flindra.column --cells fl_tap:R0,fl_schm_inv_x1:MX,fl_schm_inv_x1:R0,fl_tap:MX \
        --out DIR [--top NAME]
builds each cell with its generator (cells/<cell>/<cell>.py) into DIR/cells and writes
DIR/NAME.gds, DIR/NAME_flat.gds and DIR/NAME.cdl; it exits 1 if a pass-through is not one
continuous track (which the kit's LVS cannot see), 2 on an error.
"""
from __future__ import annotations

import argparse
import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from flindra import config
from flindra import layout as L
from flindra.cdl import subckt_ports
from flindra.config import CheckError, Miss

ORIENTATIONS = ("R0", "MX")
SUPPLIES = ("VDD", "VSS")
BODIES = {"VPB": "nwell", "VNB": "substrate"}
SUBSTRATE_NET = "VNB_sub"


@dataclass
class Entry:
    gds: Path
    orient: str
    cell: str = ""                       # the slice's top cell (read from the GDS)
    labels: list[tuple[str, db.Point]] = field(default_factory=list)  # Metal1/Metal2 text
    ties_nwell: bool = False             # has the kit's NWell-tie label ("well", TEXT layer)
    rows: int = 1                        # rows of the slice height (spec.yaml cells.<cell>.rows)
    tie_rows: frozenset = frozenset()    # rows (as drawn, 0 at the bottom) holding a "well" label

    def row_orients(self) -> list[str]:
        """Orientation of each of the slice's rows as placed, bottom-up. Drawn, row j is R0
        when j is even and MX when odd; placed MX, the slice is mirrored whole, so its rows come
        in reverse order, each flipped."""
        drawn = ["R0" if j % 2 == 0 else "MX" for j in range(self.rows)]
        if self.orient == "R0":
            return drawn
        return ["MX" if o == "R0" else "R0" for o in reversed(drawn)]

    def placed_tie_rows(self) -> set[int]:
        """Rows (as placed, 0 at the slice's bottom) that hold an NWell tie."""
        if self.orient == "R0":
            return set(self.tie_rows)
        return {self.rows - 1 - j for j in self.tie_rows}


@dataclass
class Column:
    top: str
    entries: list[Entry]
    layout: db.Layout
    h: int
    w: int
    gds: Path | None = None              # set by write()
    flat_gds: Path | None = None
    cdl: Path | None = None

    @property
    def topcell(self) -> str:
        return self.top

    @property
    def describe(self) -> str:
        return ", ".join(f"{e.cell}:{e.orient}" for e in self.entries)

    @property
    def describe_rows(self) -> str:
        """The rows bottom-up, each its slices left to right and its orientation, e.g.
        "3 x 4 slices, rows bottom-up: fl_tap|fl_tap|fl_schm_inv_x1 R0; ..."."""
        rows: list[list[str]] = [[] for _ in self.row_orients()]
        for _k, i, e in self.placed():
            for j in range(e.rows):
                rows[i + j].append(e.cell if e.rows == 1 else f"{e.cell}[{j + 1}/{e.rows}]")
        body = "; ".join(f"{'|'.join(cells)} {o}" for cells, o in zip(rows, self.row_orients()))
        return f"{self.ncols} x {len(rows)} slices, rows bottom-up: {body}"

    # -- shape of the placement (one column here; Block overrides) ------------------------------
    @property
    def ncols(self) -> int:
        return 1

    @property
    def width(self) -> int:
        """Width of the placed slices (dbu): ncols slice widths."""
        return self.ncols * self.w

    def row_orients(self) -> list[str]:
        """Orientation of each row, bottom-up (a slice of k rows gives k of them)."""
        return [o for e in self.entries for o in e.row_orients()]

    def placed(self) -> list[tuple[int, int, Entry]]:
        """(column k, row i, entry) of every placed slice; i is the slice's lowest row."""
        return [(0, i, e) for i, e in zip(_first_rows(self.entries), self.entries)]

    def single_column(self, what: str) -> None:
        """Guard of the steps that exist for one column only (flat copy, CDL)."""

    # -- which rail is where --------------------------------------------------------------------
    def rails(self) -> list[tuple[int, str]]:
        """(y, net) of every rail of the column, bottom-up."""
        t = L.template()["rails"]
        out = []
        for i, orient in enumerate(self.row_orients()):
            bottom = t["bottom"] if orient == "R0" else t["top"]
            top = t["top"] if orient == "R0" else t["bottom"]
            if i == 0:
                out.append((0, bottom))
            out.append(((i + 1) * self.h, top))
        return out

    def nwell_islands(self) -> list[int]:
        """Island index of each row (of each slice, in a column): NWells merge only across a
        shared VDD rail.

        The NWell is at the VDD side of a slice; row i joins the island of row i-1 when its
        bottom rail is VDD (MX), i.e. when the two share that rail.
        """
        islands: list[int] = []
        for i, orient in enumerate(self.row_orients()):
            joins = i > 0 and orient == "MX"
            islands.append(islands[-1] if joins else (islands[-1] + 1 if islands else 0))
        return islands


@dataclass
class Block(Column):
    """Columns of slices side by side (build_block): column k at x = k * w.

    `stacks[k]` is column k bottom-up; `entries` holds every slice, column by column. Every row
    has one orientation across all columns, so rails() and nwell_islands() are per row and hold
    for the whole block width. No flat copy or CDL: a block is for the DRC only.
    """
    stacks: list[list[Entry]] = field(default_factory=list)

    @property
    def describe(self) -> str:
        return " | ".join("[" + ", ".join(f"{e.cell}:{e.orient}" for e in stack) + "]"
                          for stack in self.stacks)

    @property
    def ncols(self) -> int:
        return len(self.stacks)

    def row_orients(self) -> list[str]:
        return [o for e in self.stacks[0] for o in e.row_orients()]

    def placed(self) -> list[tuple[int, int, Entry]]:
        return [(k, i, e) for k, stack in enumerate(self.stacks)
                for i, e in zip(_first_rows(stack), stack)]

    def single_column(self, what: str) -> None:
        raise CheckError(f"{what}: {self.top} is a block of {self.ncols} columns; the flat copy "
                         "and CDL exist for one column only (LVS runs on the lab column)")


def _first_rows(entries: list[Entry]) -> list[int]:
    """The lowest row of each slice of a stack, bottom-up."""
    out, i = [], 0
    for e in entries:
        out.append(i)
        i += e.rows
    return out


def _slice_trans(i: int, orient: str, h: int, x: int = 0, rows: int = 1) -> db.Trans:
    """A slice of `rows` rows with its lowest row at row i: R0, or mirrored whole (MX)."""
    if orient == "R0":
        return db.Trans(x, i * h)
    return db.Trans(db.Trans.M0, x, (i + rows) * h)   # mirror about y=0, then up its height


def _read_slice(path: Path) -> tuple[db.Layout, db.Cell]:
    if not Path(path).is_file():
        raise CheckError(f"slice GDS missing: {path}")
    ly = db.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: want one top cell, found {[c.name for c in tops]}")
    if abs(ly.dbu - L.dbu_um()) > 1e-12:
        raise CheckError(f"{path}: database unit {ly.dbu} um, want {L.dbu_um()}")
    return ly, tops[0]


NWELL_TIE_LABEL = "well"          # the kit LVS's ntap1 label (TEXT layer), see fl_tap.py


def _tie_rows(ly: db.Layout, cell: db.Cell, rows: int) -> frozenset:
    """The rows (as drawn) whose area holds the kit's NWell-tie label."""
    h = L.tpl("slice_height")
    return frozenset(min(max(p.y // h, 0), rows - 1) for s, p in L.texts(ly, cell, "TEXT")
                     if s.lower() == NWELL_TIE_LABEL)


def _pin_labels(ly: db.Layout, cell: db.Cell) -> list[tuple[str, db.Point]]:
    return L.texts(ly, cell, "Metal1.text") + L.texts(ly, cell, "Metal2.text")


def build(cells: list[tuple[Path | str, str]], top: str = "fl_column") -> Column:
    """Stack (slice GDS, R0|MX) bottom-up into a new layout with top cell `top`.

    The column-level power spines (power_spines) make each supply one net. A column with an
    NWell island that no tap slice ties is refused.
    """
    if not cells:
        raise CheckError("a column needs at least one slice")
    h, w = L.tpl("slice_height"), L.tpl("slice_width")
    entries = []
    for gds, orient in cells:
        if orient not in ORIENTATIONS:
            raise CheckError(f"orientation {orient!r}: want one of {ORIENTATIONS}")
        entries.append(Entry(Path(gds), orient))
    col = db.Layout()
    col.dbu = L.dbu_um()
    _place(col, col.create_cell(top), [(0, 0, e) for e in entries], h, w)
    column = Column(top, entries, col, h, w)
    orients = column.row_orients()
    if any(a == b for a, b in zip(orients, orients[1:])):
        raise CheckError("row orientations must alternate (R0, MX, R0, ...) so that "
                         f"neighbours share a rail: the column's rows are {', '.join(orients)}")
    _refuse_untapped(column)
    power_spines(column)
    return column


def _refuse_untapped(column: Column) -> None:
    """Tap policy: every NWell island holds a tie. An untied island that lies inside one
    slice (a taller slice's own island) is that slice's fault: Miss. Otherwise CheckError (the
    column itself was composed against the policy)."""
    bare = untapped_islands(column)
    if not bare:
        return
    islands = column.nwell_islands()
    for n in bare:
        rows = [i for i, x in enumerate(islands) if x == n]
        for _k, i, e in column.placed():
            if i <= rows[0] and rows[-1] < i + e.rows:
                raise Miss(f"{e.cell}: its NWell island at rows {rows[0] - i + 1}..{rows[-1] - i + 1} "
                           "of the slice lies inside the slice and no tie holds it: draw an N+ tie "
                           "under the inner VDD rail with the kit's 'well' TEXT label "
                           "(docs/template.md, Taller slices)")
    named = ", ".join(
        f"{n} (rows {', '.join(str(i) for i, x in enumerate(islands) if x == n)})" for n in bare)
    raise CheckError(f"NWell island(s) {named} hold no tap slice in any column (tap policy, "
                     "docs/template.md)")


def _place(ly: db.Layout, top_cell: db.Cell, placed: list[tuple[int, int, Entry]],
           h: int, w: int) -> None:
    """Copy each slice GDS into `ly` once and instance it at (column k, row i) in `top_cell`;
    fills each Entry's cell, rows, labels, tie_rows and ties_nwell. The i of `placed` is not
    read: each column k is stacked from the bottom in the order given."""
    loaded: dict[Path, db.Cell] = {}
    done: dict[Path, Entry] = {}
    for _k, _i, e in placed:
        key = e.gds.resolve()
        if key not in loaded:
            src_ly, src = _read_slice(e.gds)
            if ly.cell(src.name) is not None:
                raise CheckError(f"two different slice GDS files define cell {src.name}")
            target = ly.create_cell(src.name)
            target.copy_tree(src)
            loaded[key] = target
            e.rows = L.slice_rows(src.name)
            e.labels = _pin_labels(src_ly, src)
            e.tie_rows = _tie_rows(src_ly, src, e.rows)
            e.ties_nwell = bool(e.tie_rows)
            done[key] = e
        else:
            d = done[key]
            e.rows, e.labels, e.tie_rows, e.ties_nwell = d.rows, d.labels, d.tie_rows, d.ties_nwell
        e.cell = loaded[key].name
    # rows are known now: each stack's slices from the bottom
    firsts: dict[int, int] = {}
    for k, _i, e in placed:
        i = firsts.get(k, 0)
        firsts[k] = i + e.rows
        top_cell.insert(db.CellInstArray(loaded[e.gds.resolve()].cell_index(),
                                         _slice_trans(i, e.orient, h, k * w, e.rows)))


def build_block(stacks: list[list[tuple[Path | str, str]]], top: str = "fl_block") -> Block:
    """Place columns side by side, column k at x = k * slice width, each a bottom-up list of
    (slice GDS, R0|MX) as build() takes.

    Refused (CheckError): no column or an empty one, columns of unequal height, a row whose
    slices differ in orientation, rows that do not alternate, an NWell island (a pair of rows
    sharing a VDD rail across all columns, or one row at an end) with no tap slice in any
    column. Rails of abutting slices join; the power spines stand outside the whole block.
    """
    if not stacks or any(not s for s in stacks):
        raise CheckError("a block needs at least one column of at least one slice")
    h, w = L.tpl("slice_height"), L.tpl("slice_width")
    grid: list[list[Entry]] = []
    for k, stack in enumerate(stacks):
        column = []
        for gds, orient in stack:
            if orient not in ORIENTATIONS:
                raise CheckError(f"column {k}: orientation {orient!r}: want one of {ORIENTATIONS}")
            column.append(Entry(Path(gds), orient))
        grid.append(column)
    ly = db.Layout()
    ly.dbu = L.dbu_um()
    placed = [(k, 0, e) for k, column in enumerate(grid) for e in column]
    _place(ly, ly.create_cell(top), placed, h, w)
    per_col = [[o for e in column for o in e.row_orients()] for column in grid]
    heights = [len(o) for o in per_col]
    if len(set(heights)) != 1:
        raise CheckError(f"the columns of a block must have equal heights, got {heights} rows")
    for i in range(heights[0]):
        row = [per_col[k][i] for k in range(len(grid))]
        if len(set(row)) != 1:
            raise CheckError(f"row {i} mixes orientations {row}: every slice of a row must have "
                             "the row's orientation (the rails and NWell run along the row)")
    rows = per_col[0]
    for a, b in zip(rows, rows[1:]):
        if a == b:
            raise CheckError("row orientations must alternate (R0, MX, R0, ...) so that "
                             "neighbouring rows share a rail")
    block = Block(top, [e for _k, _i, e in placed], ly, h, w, stacks=grid)
    _refuse_untapped(block)
    power_spines(block)
    return block


def untapped_islands(column: Column) -> list[int]:
    """NWell islands that no slice ties (no ntap1 label in any of its slices, in any column)."""
    islands = column.nwell_islands()
    tied = {islands[i + j] for _k, i, e in column.placed() for j in e.placed_tie_rows()}
    return sorted(set(islands) - tied)


def passthrough_problems(column: Column) -> list[str]:
    """Each pass-through must be one Metal2 piece along the whole column, touching no other.

    In a block this holds for each column's tracks (x + k * slice width); its problems start
    with "column k: ".

    LVS cannot see this: a pass-through carries no device in a column, so a moved, cut or
    joined track leaves only floating nets, which the kit's LVS purges (docs/template.md).
    """
    ly = column.layout
    li = ly.find_layer(*L.layer("Metal2"))
    m2 = db.Region(ly.cell(column.top).begin_shapes_rec(li)).merged() if li is not None else db.Region()
    pw = L.um(L.template()["passthrough"]["width"])
    height = len(column.row_orients()) * column.h
    problems = []
    for k in range(column.ncols):
        where = f"column {k}: " if isinstance(column, Block) else ""
        for name, xt in L.passthrough_tracks().items():
            x = xt + k * column.w
            want = db.Region(db.Box(x - pw // 2, 0, x + pw // 2, height))
            pieces = m2.interacting(want)
            if pieces.count() != 1 or not (pieces ^ want).is_empty():
                problems.append(f"{where}{name}: Metal2 at x {x * L.dbu_um():.2f} um is not one "
                                f"track over y 0..{height * L.dbu_um():.2f} um "
                                f"({pieces.count()} pieces)")
    return problems


def power_spines(column: Column) -> None:
    """Column-level Metal1 spines that join the column's rails of each supply.

    The slices' rails of one net are separate stripes (VDD and VSS alternate up the column),
    so without a connection each rail is a net of its own. A spine runs beside the column,
    the bottom-rail net of R0 (VSS) on the left, the top-rail net (VDD) on the right, as wide
    as a rail and M1.e (the wide-metal space) clear of the slice edge, with a stub to each of
    its rails; the other net's rail ends face it across that space. In a block the spines
    stand left of column 0 and right of the last column (a row's rails run across the block).
    """
    t = L.template()["rails"]
    half = L.on_grid(L.tpl("rail_width") // 2, "half rail")
    wid, gap = L.tpl("rail_width"), L.rule("M1_e")
    right = column.width
    sides = {t["bottom"]: (-gap - wid, -gap, 0), t["top"]: (right + gap, right + gap + wid, right)}
    li = column.layout.layer(*L.layer("Metal1"))
    shapes = column.layout.cell(column.top).shapes(li)
    for net, (x0, x1, edge) in sides.items():
        ys = [y for y, n in column.rails() if n == net]
        if not ys:
            continue
        shapes.insert(db.Box(x0, min(ys) - half, x1, max(ys) + half))
        for y in ys:
            shapes.insert(db.Box(min(x0, edge), y - half, max(x1, edge), y + half))


def signal_pins(cell: str, labels: list[str]) -> list[str]:
    """A cell's signal pins: spec.yaml's pin list less supplies and bodies (else its labels)."""
    cells = config.spec().get("cells", {})
    if cell in cells:
        pins = cells[cell]["pins"]
    else:
        pins = list(dict.fromkeys(labels))
    return [p for p in pins if p not in SUPPLIES and p not in BODIES]


def flat_for_lvs(column: Column) -> db.Layout:
    """A flattened copy of the column with column-level labels only (see the module doc).
    CheckError for a block."""
    column.single_column("flat_for_lvs")
    ly = db.Layout()
    ly.assign(column.layout)
    top = ly.cell(column.top)
    L.flatten_keeping_device_labels(ly, top)
    m1t = ly.layer(*L.layer("Metal1.text"))
    m2t = ly.layer(*L.layer("Metal2.text"))

    def put(li: int, text: str, x: int, y: int) -> None:
        top.shapes(li).insert(db.Text(text, db.Trans(x, y)))

    mid = L.grid_floor(column.w // 2)
    for y, net in column.rails():
        put(m1t, net, mid, y)
    for name, x in L.passthrough_tracks().items():
        put(m2t, name, x, L.grid_floor(column.h // 2))
    for i, (row, e) in enumerate(zip(_first_rows(column.entries), column.entries)):
        trans = _slice_trans(row, e.orient, column.h, 0, e.rows)
        sig = set(signal_pins(e.cell, [t for t, _ in e.labels]))
        for text, p in e.labels:
            if text in sig:
                q = trans * p
                put(m1t, f"{text}_{i}", q.x, q.y)
    return ly


def _cell_cdl(cell: str) -> Path:
    path = config.cell_dir(cell) / f"{cell}.cdl"
    if not path.is_file():
        raise CheckError(f"hand CDL missing for {cell}: {path}")
    return path


def column_cdl(column: Column, ties_as_drawn: bool = False) -> str:
    """The column CDL: the cells' hand CDL texts and a top subckt instancing them. The hand CDLs
    as committed; with `ties_as_drawn` (grading) each cell's ntap1 lines sized as its slice draws
    its ties (lvs.cdl_with_drawn_ties). CheckError for a block."""
    column.single_column("column_cdl")
    from flindra.lvs import cdl_with_drawn_ties, drawn_nwell_ties, drawn_ties_by_island

    texts, pins_of = [], {}
    for cell in dict.fromkeys(e.cell for e in column.entries):
        text = _cell_cdl(cell).read_text()
        if ties_as_drawn:
            # grading: a slice's own NWell ties sized as the slice draws them
            text = cdl_with_drawn_ties(text, cell, drawn_nwell_ties(column.layout, cell),
                                       drawn_ties_by_island(column.layout, cell))
        # nets by pin name, in the order the CDL declares: the order itself is held to
        # spec.yaml by LVS's port-order check (flindra/cdl.py), not here
        pins_of[cell] = subckt_ports(_cell_cdl(cell), cell)
        texts.append(text.rstrip() + "\n")
    islands = column.nwell_islands()
    ports = list(SUPPLIES) + list(L.passthrough_tracks())
    inst = []
    for i, (row, e) in enumerate(zip(_first_rows(column.entries), column.entries)):
        sig = signal_pins(e.cell, [t for t, _ in e.labels])
        wells = sorted({islands[row + j] for j in range(e.rows)})
        # VPB is the island of the slice's drawn row 0 (placed MX, its top row); a slice of
        # several islands holds the others inside (its hand CDL ties each with its own ntap1,
        # on nets of its own), so no other slice may stand in them
        vpb = islands[row + (0 if e.orient == "R0" else e.rows - 1)]
        if len(wells) > 1:
            others = {islands[r] for k, (r2, e2) in enumerate(zip(_first_rows(column.entries),
                                                                   column.entries))
                      if k != i for r in range(r2, r2 + e2.rows)}
            shared = [w for w in wells if w != vpb and w in others]
            if shared:
                raise CheckError(f"{e.cell} (slice {i}): its NWell islands {shared} reach other "
                                 "slices; the hand CDL holds them inside the cell")
        nets = []
        for p in pins_of[e.cell]:
            if p in SUPPLIES:
                nets.append(p)
            elif p == "VPB":
                nets.append(f"VPB_nw{vpb}")
            elif p == "VNB":
                nets.append(SUBSTRATE_NET)
            else:
                nets.append(f"{p}_{i}")
                if p not in sig:
                    raise CheckError(f"{e.cell}: pin {p} is neither supply, body nor signal")
                ports.append(f"{p}_{i}")
        inst.append(f"X{i} {' '.join(nets)} {e.cell}")
    head = [
        "* Flindra column, bottom-up: " + ", ".join(f"{e.cell}:{e.orient}" for e in column.entries),
        "* Body nets: VPB_nw<k> = NWell island k, " + SUBSTRATE_NET + " = the substrate.",
        "",
    ]
    top = [f".SUBCKT {column.top} {' '.join(ports)}", *inst, ".ENDS", ""]
    return "\n".join(head) + "\n".join(texts) + "\n" + "\n".join(top)


def write(column: Column, out_dir: Path | str, ties_as_drawn: bool = False) -> dict[str, Path]:
    """Write NAME.gds, NAME_flat.gds (for LVS) and NAME.cdl (column_cdl, `ties_as_drawn` as
    there) into out_dir (a column only: a block has no flat copy or CDL, see write_gds)."""
    column.single_column("write")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    paths = {
        "gds": out / f"{column.top}.gds",
        "flat": out / f"{column.top}_flat.gds",
        "cdl": out / f"{column.top}.cdl",
    }
    column.layout.write(str(paths["gds"]))
    flat_for_lvs(column).write(str(paths["flat"]))
    paths["cdl"].write_text(column_cdl(column, ties_as_drawn))
    column.gds, column.flat_gds, column.cdl = paths["gds"], paths["flat"], paths["cdl"]
    return paths


def write_gds(column: Column, out_dir: Path | str) -> Path:
    """Write NAME.gds only (a column or a block) into out_dir; sets column.gds."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{column.top}.gds"
    column.layout.write(str(path))
    column.gds = path
    return path


TAP_CELL = "fl_tap"


def lab_column_cells(cell: str) -> list[tuple[str, str]]:
    """The column a lab cell is checked in: the cell in both orientations, one tap slice in
    each NWell island that the cell does not hold itself, bottom-up.

    A slice of an odd number of rows (one, as the Schmitt slice): fl_tap R0, cell MX, cell R0,
    fl_tap MX. A slice of an even number of rows has VSS at both edges and its own NWell
    islands inside: fl_tap MX, cell R0, cell MX, fl_tap R0; the tap slices at the ends tie the
    end islands (each a single tap row) and the substrate (docs/template.md, Taller slices)."""
    if L.slice_rows(cell) % 2 == 0:
        return [(TAP_CELL, "MX"), (cell, "R0"), (cell, "MX"), (TAP_CELL, "R0")]
    return [(TAP_CELL, "R0"), (cell, "MX"), (cell, "R0"), (TAP_CELL, "MX")]


def build_lab_column(cell: str, cell_gds: Path | str, out_dir: Path | str,
                     top: str | None = None, ties_as_drawn: bool = False) -> Column:
    """Build and write the lab column around a (student's) slice GDS; the tap slice is drawn by
    its own generator into out_dir/cells. Returns the written Column (gds, flat_gds, cdl; the
    CDL as column_cdl with `ties_as_drawn`)."""
    out = Path(out_dir)
    tap = generate_cell(TAP_CELL, out / "cells")
    gds = {TAP_CELL: tap, cell: Path(cell_gds)}
    col = build([(gds[c], o) for c, o in lab_column_cells(cell)], top=top or f"{cell}_column")
    write(col, out, ties_as_drawn)
    return col


def lab_block_cells(cell: str) -> list[list[tuple[str, str]]]:
    """The block a lab cell is checked in by the DRC, columns left to right.

    A slice of an even number of rows (taller slices, docs/template.md): four columns C1, C1,
    CT, C1 with C1 = lab_column_cells and CT tap slices only (see the code below).

    A slice of an odd number of rows: three columns C1, C1, C2.

    C1 = [fl_tap R0, cell MX, cell R0, fl_tap MX] (= lab_column_cells) and
    C2 = [cell R0, fl_tap MX, fl_tap R0, cell MX], bottom-up. The rows, left to right, are
        row 0 (R0): T | T | S
        row 1 (MX): S | S | T
        row 2 (R0): S | S | T
        row 3 (MX): T | T | S
    so the cell stands beside the cell (rows 1, 2), left of a tap (rows 1, 2) and right of a
    tap (rows 0, 3), and a tap beside a tap (rows 0, 3), each in R0 and in MX. Rows 0-1 and
    2-3 share a VDD rail: the two NWell islands, each with taps (C1's in rows 0 and 3, C2's in
    rows 1 and 2). The cell also stands at both outer edges of the block, facing the power
    spines (column 0, rows 1-2; column 2, rows 0 and 3), as it does in the column.
    """
    c1 = lab_column_cells(cell)
    rows = L.slice_rows(cell)
    if rows % 2 == 0:
        # C1 = [T MX, S R0, S MX, T R0]; CT = tap slices only, MX and R0 alternating, as tall.
        # Rows (bottom-up): T|T|T|T, then 2 x rows rows of S|S|T|S, then T|T|T|T: the slice
        # beside itself, left and right of taps, and at both outer edges of the block, placed
        # R0 (lower slice) and MX (upper slice); its own islands meet taps of column 2.
        ct = [(TAP_CELL, "MX" if j % 2 == 0 else "R0") for j in range(2 + 2 * rows)]
        return [c1, list(c1), ct, list(c1)]
    c2 = [(cell, "R0"), (TAP_CELL, "MX"), (TAP_CELL, "R0"), (cell, "MX")]
    return [c1, list(c1), c2]


def build_lab_block(cell: str, cell_gds: Path | str, out_dir: Path | str,
                    top: str | None = None) -> Block:
    """Build the lab block (lab_block_cells) around a (student's) slice GDS and write
    out_dir/<top>.gds (default top: <cell>_block); the tap slice is drawn by its own generator
    into out_dir/cells. Returns the Block with .gds set, for the kit DRC."""
    out = Path(out_dir)
    tap = generate_cell(TAP_CELL, out / "cells")
    gds = {TAP_CELL: tap, cell: Path(cell_gds)}
    blk = build_block([[(gds[c], o) for c, o in stack] for stack in lab_block_cells(cell)],
                      top=top or f"{cell}_block")
    write_gds(blk, out)
    return blk


def generate_cell(cell: str, out_dir: Path | str, script: Path | None = None) -> Path:
    """Run a cell's generator (cells/<cell>/<cell>.py, its build()) and write its GDS."""
    script = Path(script) if script else config.cell_dir(cell) / f"{cell}.py"
    if not script.is_file():
        raise CheckError(f"generator missing for {cell}: {script}")
    spec_ = importlib.util.spec_from_file_location(f"flindra_cell_{cell}", script)
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    return mod.build().write(Path(out_dir) / f"{cell}.gds")


def parse_cells(text: str) -> list[tuple[str, str]]:
    out = []
    for item in text.split(","):
        item = item.strip()
        if not item:
            continue
        cell, _, orient = item.partition(":")
        out.append((cell, orient or "R0"))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flindra.column", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", required=True,
                    help="bottom-up list CELL:ORIENT,... (ORIENT R0 or MX), e.g. fl_tap:R0,fl_schm_inv_x1:MX")
    ap.add_argument("--out", required=True, help="output folder (use runs/... or /tmp)")
    ap.add_argument("--top", default="fl_column", help="top cell / subckt name")
    args = ap.parse_args(argv)
    out = Path(args.out)
    items = parse_cells(args.cells)
    gds = {cell: generate_cell(cell, out / "cells") for cell in dict.fromkeys(c for c, _ in items)}
    column = build([(gds[c], o) for c, o in items], top=args.top)
    for kind, path in write(column, out).items():
        print(f"{kind}: {path}")
    problems = passthrough_problems(column)
    for p in problems:
        print(f"pass-through: {p}")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except CheckError as exc:
        print(f"flindra.column: {exc}")
        raise SystemExit(2)
