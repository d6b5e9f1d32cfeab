"""Small shared helpers for Flindra's klayout.db slice generators.

Units: every generator works in integer database units (dbu, 0.001 um). A value in um enters
through `um()`, which refuses anything off the kit's 5 nm manufacturing grid, so a slice can only
be drawn on the grid. Rule values come from rules/sg13g2.yaml (`rule()`), template values from
spec.yaml (`template()`); derived pitches and offsets are computed here or in the cell script
from those, never typed in.

Layers are looked up by the kit's own layer names ("Activ", "Metal1.text", "TEXT") in the kit's
KLayout layer-properties file, so no layer number is written in a generator.

What is here: the grid guard, layers, rectangles, contact rows, labels, and the slice frame
(Metal1 VDD/VSS rails, NWell, pSD, the Metal2 pass-throughs, the placement boundary). A cell's
own devices and wiring stay in its script, so a fault is a small diff of that script.
"""
from __future__ import annotations

import argparse
import math
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from flindra import config
from flindra.config import CheckError


# ----------------------------------------------------------------------------------------------
# grid and units
# ----------------------------------------------------------------------------------------------

def dbu_um() -> float:
    """The layout database unit in um (spec.yaml kit.dbu_um)."""
    return float(config.spec()["kit"]["dbu_um"])


def grid_dbu() -> int:
    """The kit's manufacturing grid in dbu (spec.yaml kit.grid_um)."""
    step = config.spec()["kit"]["grid_um"] / dbu_um()
    if abs(step - round(step)) > 1e-9:
        raise CheckError(f"grid {config.spec()['kit']['grid_um']} um is not a whole number of dbu")
    return int(round(step))


def um(value: float) -> int:
    """um -> integer dbu; a hard error if the value is off the 5 nm grid."""
    n = round(float(value) / dbu_um())
    if abs(n * dbu_um() - float(value)) > 1e-9:
        raise CheckError(f"{value} um is not a whole number of database units")
    if n % grid_dbu():
        raise CheckError(f"{value} um is off the {config.spec()['kit']['grid_um']} um grid")
    return n


def on_grid(n: int, what: str = "value") -> int:
    """Check an integer dbu value derived in code; a hard error if it is off the grid."""
    if not isinstance(n, int):
        raise CheckError(f"{what}: {n!r} is not an integer number of dbu")
    if n % grid_dbu():
        raise CheckError(f"{what}: {n} dbu is off the {grid_dbu()} dbu grid")
    return n


def grid_floor(n: int) -> int:
    """Round a derived dbu value down onto the grid (used where centring can give half steps)."""
    g = grid_dbu()
    return (n // g) * g


def grid_ceil(n: float) -> int:
    """Round a derived dbu value up onto the grid (e.g. a length an area rule asks for)."""
    g = grid_dbu()
    return int(math.ceil(n / g - 1e-9)) * g


def rule(key: str) -> int:
    """A rule-table value (rules/sg13g2.yaml) in dbu."""
    return um(config.rule(key))


def rule_name(key: str) -> str:
    """The kit's name of a rule-table entry (its `rule:`), e.g. 'Act.b' for Act_b."""
    table = config.rules()
    if key not in table:
        raise CheckError(f"rule table has no entry {key!r}")
    return str(table[key]["rule"])


def rule_area(key: str) -> float:
    """A rule-table area (um2) in dbu2."""
    return config.rule(key) / (dbu_um() ** 2)


def template() -> dict:
    return config.spec()["template"]


def tpl(key: str) -> int:
    """A template length (spec.yaml template.<key>) in dbu."""
    return um(template()[key])


def read_gds(path: Path | str, what: str = "slice GDS") -> db.Layout:
    """Read a GDS into a new layout; CheckError if the file is missing or KLayout cannot read
    it (a file that cannot be read is never a pass)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{what} missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:          # KLayout's readers raise RuntimeError with their message
        raise CheckError(f"{what} unreadable: {path}: {exc}") from exc
    return layout


# ----------------------------------------------------------------------------------------------
# layers by the kit's names
# ----------------------------------------------------------------------------------------------

def kit_layer_file() -> Path:
    path = config.kit_klayout_tech() / "sg13g2.lyp"
    if not path.is_file():
        raise CheckError(f"missing kit file: {path}")
    return path


@lru_cache(maxsize=None)
def _kit_layers() -> dict[str, tuple[int, int]]:
    """name.purpose -> (layer, datatype), read from the kit's layer-properties file."""
    table: dict[str, tuple[int, int]] = {}
    root = ET.parse(kit_layer_file()).getroot()
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source:
            continue
        spec_part = source.split("@")[0].strip().split()[-1]
        if "/" not in spec_part:
            continue
        layer, datatype = spec_part.split("/")
        table[name.strip()] = (int(layer), int(datatype))
    if not table:
        raise CheckError(f"no layers found in {kit_layer_file()}")
    return table


def layer(name: str) -> tuple[int, int]:
    """(layer, datatype) of a kit layer by name: 'Activ' (drawing), 'Metal1.text', 'TEXT'."""
    key = name if "." in name else f"{name}.drawing"
    table = _kit_layers()
    if key not in table:
        raise CheckError(f"the kit has no layer {key!r}")
    return table[key]


# ----------------------------------------------------------------------------------------------
# derived pitches (from rule entries, never typed in)
# ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pitches:
    cont: int          # contact pitch in a row: Cnt.a + Cnt.b
    cont_to_gate: int  # contact centre to gate centre, minimum: Cnt.a/2 + Cnt.f + Gat.a/2
    cont_to_act: int   # contact centre to Activ edge: Cnt.a/2 + Cnt.c
    m1_cont_half: int  # half width of a Metal1 line over a contact (M1.c each side): Cnt.a/2 + M1.c
    m1_endcap: int     # Metal1 beyond a contact at a line end: M1.c1


def pitches() -> Pitches:
    half_cont = on_grid(rule("Cnt_a") // 2, "Cnt.a/2")
    return Pitches(
        cont=rule("Cnt_a") + rule("Cnt_b"),
        cont_to_gate=on_grid(half_cont + rule("Cnt_f") + rule("Gat_a") // 2, "contact to gate"),
        cont_to_act=half_cont + rule("Cnt_c"),
        m1_cont_half=half_cont + rule("M1_c"),
        m1_endcap=rule("M1_c1"),
    )


def cont_count(length: int) -> int:
    """How many contacts fit in a row on `length` dbu of Activ (Cnt.c each end, Cnt.b apart)."""
    free = length - 2 * rule("Cnt_c")
    n = (free + rule("Cnt_b")) // (rule("Cnt_a") + rule("Cnt_b"))
    return max(int(n), 0)


def cont_centres(lo: int, hi: int, align: str = "centre") -> list[int]:
    """Centres of the most contacts that fit in a row in Activ from lo to hi (dbu).

    align: "centre" (the row centred, rounded down onto the grid), "low" (first contact Cnt.c
    from lo) or "high" (last contact Cnt.c from hi).
    """
    n = cont_count(hi - lo)
    if n < 1:
        raise CheckError(f"no contact fits in {hi - lo} dbu of Activ")
    p = pitches()
    span = n * rule("Cnt_a") + (n - 1) * rule("Cnt_b")
    if align == "centre":
        start = grid_floor(lo + (hi - lo - span) // 2)
    elif align == "low":
        start = lo + rule("Cnt_c")
    elif align == "high":
        start = hi - rule("Cnt_c") - span
    else:
        raise CheckError(f"unknown contact alignment {align!r}")
    first = on_grid(start + rule("Cnt_a") // 2, "contact")
    return [first + i * p.cont for i in range(n)]


# ----------------------------------------------------------------------------------------------
# a slice under construction
# ----------------------------------------------------------------------------------------------

class Slice:
    """One slice cell (R0, origin at the bottom-left corner of the slice frame)."""

    def __init__(self, name: str, rows: int | None = None):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = dbu_um()
        self.cell = self.layout.create_cell(name)
        self.w = tpl("slice_width")
        self.rows = slice_rows(name) if rows is None else rows
        self.row_h = tpl("slice_height")
        self.h = self.rows * self.row_h          # the whole slice (k rows)
        self._t = db.Trans()                     # drawing frame: the slice (see row())
        if self.w % tpl("x_grid"):
            raise CheckError("template slice_width is not a multiple of x_grid")

    # -- rows of a taller slice (docs/template.md "Taller slices") ------------------------------
    def row(self, j: int) -> "Slice":
        """Draw in row j's own frame from now on: x as the slice's, y 0..row_h from the row's
        VSS rail to its VDD rail, as a one-row slice in R0 is drawn. Row 0 is R0; row 1 is
        mirrored (MX) above it, and so on, so that neighbouring rows share a rail."""
        if not 0 <= j < self.rows:
            raise CheckError(f"{self.name} has rows 0..{self.rows - 1}, not {j}")
        self._t = row_trans(j, self.row_h)
        return self

    def whole(self) -> "Slice":
        """Draw in the slice's own frame again (y 0..h)."""
        self._t = db.Trans()
        return self

    # -- primitives -----------------------------------------------------------------------------
    def _li(self, name: str) -> int:
        lay, dt = layer(name)
        return self.layout.layer(lay, dt)

    def rect(self, lname: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        """A rectangle (dbu) on a kit layer; corners in any order, every value on the grid."""
        for v in (x0, y0, x1, y1):
            on_grid(v, f"{lname} rectangle")
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if box.width() <= 0 or box.height() <= 0:
            raise CheckError(f"empty {lname} rectangle {box}")
        self.cell.shapes(self._li(lname)).insert(box.transformed(self._t))
        return box

    def label(self, lname: str, text: str, x: int, y: int) -> None:
        on_grid(x, f"label {text}")
        on_grid(y, f"label {text}")
        p = self._t * db.Point(x, y)
        t = db.Text(text, db.Trans(p.x, p.y))
        t.halign, t.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
        self.cell.shapes(self._li(lname)).insert(t)

    def pin(self, text: str, box: db.Box, x: int | None = None, y: int | None = None) -> None:
        """A Metal1 pin: a Metal1.pin shape over `box` and a Metal1.text label inside it."""
        self.rect("Metal1.pin", box.left, box.bottom, box.right, box.top)
        cx = x if x is not None else grid_floor(box.center().x)
        cy = y if y is not None else grid_floor(box.center().y)
        self.label("Metal1.text", text, cx, cy)

    # -- contacts -------------------------------------------------------------------------------
    def cont(self, cx: int, cy: int) -> db.Box:
        """One contact centred at (cx, cy)."""
        half = rule("Cnt_a") // 2
        return self.rect("Cont", cx - half, cy - half, cx + half, cy + half)

    def cont_column(self, cx: int, lo: int, hi: int, align: str = "centre") -> tuple[int, int]:
        """A vertical row of contacts at x=cx in Activ spanning y lo..hi (the Activ edges).

        Returns (bottom, top) of the contacts, for the Metal1 over them.
        """
        ys = cont_centres(lo, hi, align)
        half = rule("Cnt_a") // 2
        for cy in ys:
            self.cont(cx, cy)
        return ys[0] - half, ys[-1] + half

    def cont_row(self, cy: int, lo: int, hi: int, align: str = "centre") -> tuple[int, int]:
        """A horizontal row of contacts at y=cy in Activ spanning x lo..hi."""
        xs = cont_centres(lo, hi, align)
        half = rule("Cnt_a") // 2
        for cx in xs:
            self.cont(cx, cy)
        return xs[0] - half, xs[-1] + half

    # -- the frame ------------------------------------------------------------------------------
    def frame(self, *, psd: bool = True) -> None:
        """The template parts every slice has (docs/template.md).

        Metal1 rails centred on every row edge (VSS at the bottom edge in R0, then VDD and VSS
        alternating up a taller slice), in each row the NWell from nwell_bottom to the row's VDD
        edge over the full width and the pSD from psd_bottom to psd_top (a tap slice passes
        psd=False: its N+ tie sits where the pSD would be), the Metal2 pass-throughs over the
        full height and the placement boundary.
        """
        t = template()
        half_rail = on_grid(tpl("rail_width") // 2, "half rail")
        for i, (y, net) in enumerate(rail_nets(self.rows, self.row_h)):
            self.whole()
            self.rect("Metal1", 0, y - half_rail, self.w, y + half_rail)
            self.rect("Metal1.pin", 0, y - half_rail, self.w, y + half_rail)
            self.label("Metal1.text", net, grid_floor(self.w // 2), y)
        for j in range(self.rows):
            self.row(j)
            self.rect("NWell", 0, tpl("nwell_bottom"), self.w, self.row_h)
            if psd:
                self.rect("pSD", 0, tpl("psd_bottom"), self.w, tpl("psd_top"))
        self.whole()
        pw = um(t["passthrough"]["width"])
        for _name, x in passthrough_tracks().items():
            self.rect("Metal2", x - pw // 2, 0, x + pw // 2, self.h)
        self.rect("prBoundary.boundary", 0, 0, self.w, self.h)

    # -- limits ---------------------------------------------------------------------------------
    def rail_inner(self) -> tuple[int, int]:
        """y of the inner edges of a row's bottom (VSS) and top (VDD) rails, in the row's frame."""
        half_rail = on_grid(tpl("rail_width") // 2, "half rail")
        return half_rail, self.row_h - half_rail

    # -- output ---------------------------------------------------------------------------------
    def write(self, path: Path | str) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        self.layout.write(str(path), opt)
        return path


def texts(layout: db.Layout, cell: db.Cell, lname: str) -> list[tuple[str, db.Point]]:
    """(string, position in the cell's frame) of every text label on the kit layer `lname`
    ("Metal1.text", "TEXT") in `cell` and below it; none if the layout has no such layer."""
    li = layout.find_layer(*layer(lname))
    out: list[tuple[str, db.Point]] = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return out


def slice_rows(cell: str) -> int:
    """How many rows of the slice height a cell's slice is tall (spec.yaml cells.<cell>.rows,
    1 if the cell has none or is not in spec.yaml)."""
    entry = config.spec().get("cells", {}).get(cell) or {}
    rows = entry.get("rows", 1)
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise CheckError(f"spec.yaml cells.{cell}.rows = {rows!r}: want a whole number >= 1")
    return rows


def row_trans(j: int, row_h: int) -> db.Trans:
    """Row j's frame in its slice: row 0 as drawn (R0), row 1 mirrored about its own middle and
    one row up (MX), alternating, so that neighbouring rows share a rail."""
    if j % 2 == 0:
        return db.Trans(0, j * row_h)
    return db.Trans(db.Trans.M0, 0, (j + 1) * row_h)


def rail_nets(rows: int, row_h: int) -> list[tuple[int, str]]:
    """(y, net) of every rail of a slice of `rows` rows in R0, bottom-up: spec.yaml
    template.rails.bottom at y=0, then the top net and the bottom net alternating."""
    t = template()["rails"]
    return [(i * row_h, t["bottom"] if i % 2 == 0 else t["top"]) for i in range(rows + 1)]


def passthrough_tracks() -> dict[str, int]:
    """Pass-through name -> track centre x (dbu); each on the x grid offset by half a pitch."""
    t = template()
    pitch = tpl("x_grid")
    pw = um(t["passthrough"]["width"])
    tracks = {}
    for name, x in t["passthrough"]["tracks"].items():
        xc = um(x)
        if (xc - pitch // 2) % pitch:
            raise CheckError(f"pass-through {name} at {x} um is off the Metal2 track grid")
        if xc - pw // 2 < 0 or xc + pw // 2 > tpl("slice_width"):
            raise CheckError(f"pass-through {name} at {x} um does not fit in the slice")
        tracks[name] = xc
    xs = sorted(tracks.values())
    for a, b in zip(xs, xs[1:]):
        if b - a - pw < rule("Mn_b"):
            raise CheckError("pass-through tracks closer than M2.b")
    if pw < rule("Mn_a"):
        raise CheckError("pass-through narrower than M2.a")
    return tracks


def access_tracks() -> list[int]:
    """The x (dbu) of the slice's Metal2 tracks a router may drop a Via1 on: the template's x
    grid offset by half a pitch (the pass-through grid), less the pass-through tracks. A Metal2
    pad on any of them keeps M2.b from the pass-throughs (checked here)."""
    pitch, w = tpl("x_grid"), tpl("slice_width")
    through = set(passthrough_tracks().values())
    pad_half = rule("V1_a") // 2 + rule("Mn_c")
    pw_half = um(template()["passthrough"]["width"]) // 2
    out = []
    for x in range(pitch // 2, w, pitch):
        if x in through:
            continue
        if any(abs(x - t) - pad_half - pw_half < rule("Mn_b") for t in through):
            raise CheckError(f"a Via1 pad on the track at {x} dbu is closer than M2.b to a "
                             "pass-through")
        out.append(x)
    return out


def via1_m1_half() -> tuple[int, int]:
    """Half the Metal1 a Via1 needs around its centre: (V1.a/2 + V1.c, V1.a/2 + V1.c1), the
    least half extent on one axis and the endcap half extent on the other."""
    half = on_grid(rule("V1_a") // 2, "V1.a/2")
    return half + rule("V1_c"), half + rule("V1_c1")


def generator_main(build, cell: str, argv=None) -> Path:
    """The command line every generator script shares: `python SCRIPT --out FILE.gds`."""
    ap = argparse.ArgumentParser(description=f"Draw the {cell} slice (klayout.db).")
    ap.add_argument("--out", default=str(config.RUNS / "cells" / f"{cell}.gds"),
                    help="GDS file to write (default: runs/cells/<cell>.gds)")
    args = ap.parse_args(argv)
    path = build().write(args.out)
    print(path)
    return path


def supply_spines(layout: db.Layout, cell: db.Cell, rows: int) -> int:
    """Join the rails of each supply of a taller slice, as a column's power spines do
    (flindra/column.py power_spines): a Metal1 spine beside the slice, M1.e clear of its edge
    (template.rails.bottom on the left, .top on the right), with a stub to each of its rails.
    Only a supply with two or more rails gets one (a one-row slice gets none). The checks that
    see a slice alone (pin labels, its LVS, its extraction) add them, so that the rails of one
    net are one net there as in every column. Returns the number of spines added."""
    half = on_grid(tpl("rail_width") // 2, "half rail")
    wid, gap, w = tpl("rail_width"), rule("M1_e"), tpl("slice_width")
    t = template()["rails"]
    li = layout.layer(*layer("Metal1"))
    added = 0
    for net, (x0, x1, edge) in {t["bottom"]: (-gap - wid, -gap, 0),
                                t["top"]: (w + gap, w + gap + wid, w)}.items():
        ys = [y for y, n in rail_nets(rows, tpl("slice_height")) if n == net]
        if len(ys) < 2:
            continue
        shapes = cell.shapes(li)
        shapes.insert(db.Box(x0, min(ys) - half, x1, max(ys) + half))
        for y in ys:
            shapes.insert(db.Box(min(x0, edge), y - half, max(x1, edge), y + half))
        added += 1
    return added


def flatten_keeping_device_labels(ly: db.Layout, top: db.Cell) -> None:
    """Flatten `top` and drop every text label in it but the kit's device-recognition labels
    (TEXT layer, e.g. "well", "sub!"): the flat copies for LVS then put their own pin labels."""
    top.flatten(-1, True)
    keep = ly.find_layer(*layer("TEXT"))
    for li in ly.layer_indexes():
        if li == keep:
            continue
        shapes = top.shapes(li)
        for s in [s for s in shapes.each() if s.is_text()]:
            shapes.erase(s)
