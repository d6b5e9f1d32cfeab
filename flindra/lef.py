"""LEF of a cell, written by Magic from its GDS, read back and held against the GDS.

    write_lef(gds, cell, run_dir) -> <run_dir>/<cell>.lef     Magic's own `lef write`
    write_site_lef(run_dir) -> <run_dir>/flindra_site.lef     the hand site file, checked, copied
    read_lef(path) -> Lef                                     MACRO/SITE/PIN/PORT/OBS/RECT reader
    check_lef_against_gds(lef, gds, cell)                     Miss naming each pin that is wrong
    check_site_lef(path)                                      the site against spec.yaml
    compare_lef(committed, regenerated) -> [differences]      text after normalising whitespace
    python -m flindra.lef GDS CELL RUNDIR                     write, then check (exit 1 miss, 2 error)

Writing. KLayout copies the cell's tree into a fresh layout, flattens it and writes
`<cell>.flat.gds`; it also reads the prBoundary (one rectangle) and every Metal1 text label of a
pin. Magic 8.3 (magic/lef.tcl, the kit magicrc, PDK=ihp-sg13g2) reads that GDS, makes each pin
label a port (the labels of one name share a port: fl_tspc_div2_x1's two VSS rails are one pin),
gives each port its class and use (spec.yaml views.lef: DIRECTION from the cell's function,
VDD USE POWER, VSS USE GROUND), sets the macro properties LEFclass, LEFsite, LEFsymmetry
(spec.yaml template.site) and FIXED_BBOX (the prBoundary: SIZE, ORIGIN 0 0) and runs
`lef write <cell>.lef -nomaster`. Magic writes each pin with the Metal1 connected to its label,
and all other metal (the rest of the Metal1, the Metal2 pass-throughs) as OBS; `-nomaster` keeps
GatPoly (the kit's masterslice layer) out of pins and OBS. No LEF text is written here. Magic
8.3.629 puts no date, user, host or path in the file, so nothing is stripped from it: the file
is Magic's as written (tests/test_60_lef.py regenerates each cell's LEF and compares it with the
committed one).

What Magic writes for fl_tspc_div2_x1's VSS: one PIN VSS with two PORTs, one per rail with the
Metal1 joined to it. Nothing in the macro joins the two: they join outside the slice (the
column's VSS spine, flindra/column.py, or a placer's supply straps across the rows).

Reading. A small reader of what Magic writes and the site file: header statements, SITE (CLASS,
SYMMETRY, SIZE), MACRO (CLASS, FOREIGN, ORIGIN, SIZE, SYMMETRY, SITE, PROPERTY), PIN (DIRECTION,
USE, antenna and other one-line statements, PORT), PORT and OBS geometry (LAYER, RECT), END
LIBRARY. A missing or empty file, a file cut short (no END LIBRARY), a statement it does not
know, a POLYGON or VIA (not read here) or a number that does not parse raise CheckError.

Checking against the GDS (klayout.db on a flattened copy; connectivity as flindra/pins.py:
Activ less GatPoly, GatPoly, Cont, Metal1 drawing, Metal1 text labels on Metal1). Each is a
problem naming the pin or the statement; all problems are raised together as one Miss:
  - one MACRO, named as the cell; CLASS, SITE and SYMMETRY as spec.yaml template.site;
    ORIGIN 0 0; SIZE equal to the prBoundary to the database unit;
  - every pin of spec.yaml cells.<cell>.pins (bodies excepted) present once, with its DIRECTION
    and USE (spec.yaml views.lef), and no other pin;
  - every pin RECT on LAYER Metal1, inside the GDS's Metal1 drawing (8/0), on a net that carries
    a Metal1 text label of the pin's name (not on another net's Metal1);
  - VDD and VSS: every rail of the net (a taller slice has several) inside the pin's shapes;
  - every merged piece of metal of the GDS meets a shape of its layer in the LEF (a pin or OBS).
A LEF that cannot be read and a GDS that is missing or unreadable raise CheckError.
"""
from __future__ import annotations

import difflib
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from flindra.config import REPO, CheckError, Miss, kit_magicrc, spec, tool

LEF_TCL = REPO / "magic" / "lef.tcl"
BODY_PINS = ("VPB", "VNB")
# metal layers of the kit's LEF layer names whose GDS shapes must appear in the LEF
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


# --------------------------------------------------------------------------------------------
# the spec's view of a cell's pins and site

def pin_roles(cell: str) -> dict[str, tuple[str, str]]:
    """pin -> (direction, use), lower case, for every pin of spec.yaml cells.<cell>.pins without
    the bodies: the supplies from views.lef.supplies, the signals from views.lef.signals.<cell>
    (USE SIGNAL). CheckError if the spec leaves one out."""
    cells = spec().get("cells") or {}
    if cell not in cells or not cells[cell].get("pins"):
        raise CheckError(f"spec.yaml has no pins for cell {cell}")
    lef = (spec().get("views") or {}).get("lef") or {}
    supplies = lef.get("supplies") or {}
    signals = (lef.get("signals") or {})
    if cell not in signals:
        raise CheckError(f"spec.yaml views.lef.signals has no entry for {cell}")
    roles: dict[str, tuple[str, str]] = {}
    for pin in cells[cell]["pins"]:
        if pin in BODY_PINS:
            continue
        if pin in supplies:
            roles[pin] = (str(supplies[pin]["direction"]).lower(), str(supplies[pin]["use"]).lower())
        elif pin in (signals[cell] or {}):
            roles[pin] = (str(signals[cell][pin]).lower(), "signal")
        else:
            raise CheckError(f"spec.yaml views.lef gives no direction for pin {pin} of {cell}")
    return roles


def site_spec() -> dict:
    """name, class, symmetry (tuple) and size (w, h um) of the site (spec.yaml template)."""
    t = spec()["template"]
    s = t["site"]
    return {"name": str(s["name"]), "class": str(s["class"]).upper(),
            "symmetry": tuple(str(s["symmetry"]).upper().split()),
            "size": (float(t["slice_width"]), float(t["slice_height"]))}


def site_lef_path() -> Path:
    return REPO / spec()["views"]["lef"]["site_file"]


# --------------------------------------------------------------------------------------------
# reading

@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    def text(self) -> str:
        return f"{self.layer} ({self.x1:g} {self.y1:g} {self.x2:g} {self.y2:g})"


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    ports: list[list[Rect]] = field(default_factory=list)

    @property
    def rects(self) -> list[Rect]:
        return [r for port in self.ports for r in port]


@dataclass
class Macro:
    name: str
    cls: str = ""
    site: str = ""
    symmetry: tuple = ()
    origin: tuple | None = None
    size: tuple | None = None
    pins: list[Pin] = field(default_factory=list)
    obs: list[Rect] = field(default_factory=list)


@dataclass
class Site:
    name: str
    cls: str = ""
    symmetry: tuple = ()
    size: tuple | None = None


@dataclass
class Lef:
    path: Path
    macros: list[Macro] = field(default_factory=list)
    sites: list[Site] = field(default_factory=list)


_HEADER = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE"}
_MACRO_SKIP = {"FOREIGN", "PROPERTY", "SOURCE", "EEQ", "FIXEDMASK"}
_PIN_SKIP = {"SHAPE", "NETEXPR", "MUSTJOIN", "TAPERRULE", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY"}


class _Tokens:
    def __init__(self, text: str, name: str):
        self.name = name
        words: list[str] = []
        for line in text.splitlines():
            words += line.split("#", 1)[0].split()
        self.w = words
        self.i = 0

    def more(self) -> bool:
        return self.i < len(self.w)

    def next(self, what: str) -> str:
        if self.i >= len(self.w):
            raise CheckError(f"{self.name}: ends inside {what} (file cut short?)")
        self.i += 1
        return self.w[self.i - 1]

    def statement(self, what: str) -> list[str]:
        """The words up to the next ';' (not included)."""
        out = []
        while True:
            w = self.next(what)
            if w == ";":
                return out
            if w.endswith(";"):
                out.append(w[:-1])
                return out
            out.append(w)

    def end(self, name: str, what: str) -> None:
        got = self.next(what)
        if got != name:
            raise CheckError(f"{self.name}: END {got} closes {what}, not {name}")


def _num(tok: _Tokens, word: str) -> float:
    try:
        value = float(word)
    except ValueError:
        raise CheckError(f"{tok.name}: not a number: {word!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise CheckError(f"{tok.name}: not a finite number: {word!r}")
    return value


def _geometry(tok: _Tokens, what: str) -> list[Rect]:
    """LAYER/RECT statements up to END (PORT or OBS)."""
    rects: list[Rect] = []
    layer = None
    while True:
        w = tok.next(what).upper()
        if w == "END":
            return rects
        words = tok.statement(what)
        if w == "LAYER":
            if not words:
                raise CheckError(f"{tok.name}: LAYER without a name in {what}")
            layer = words[0]
        elif w == "RECT":
            if layer is None:
                raise CheckError(f"{tok.name}: RECT before any LAYER in {what}")
            if words and words[0].upper() == "MASK":
                words = words[2:]
            if len(words) != 4:
                raise CheckError(f"{tok.name}: RECT with {len(words)} numbers in {what}")
            x1, y1, x2, y2 = (_num(tok, v) for v in words)
            rects.append(Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif w == "CLASS" and what.startswith("PORT"):
            continue
        else:
            raise CheckError(f"{tok.name}: {w} in {what} is not read here (LAYER and RECT only)")


def _pin(tok: _Tokens, name: str) -> Pin:
    pin = Pin(name)
    what = f"PIN {name}"
    while True:
        w = tok.next(what).upper()
        if w == "END":
            tok.end(name, what)
            return pin
        if w == "PORT":
            pin.ports.append(_geometry(tok, f"PORT of {what}"))
            continue
        words = tok.statement(what)
        if w == "DIRECTION":
            pin.direction = " ".join(words).lower()
        elif w == "USE":
            pin.use = " ".join(words).lower()
        elif w.startswith("ANTENNA") or w in _PIN_SKIP:
            continue
        else:
            raise CheckError(f"{tok.name}: statement {w} in {what} is not read here")


def _pair(tok: _Tokens, words: list[str], what: str, sep: str | None = None) -> tuple:
    if sep:
        if len(words) != 3 or words[1].upper() != sep:
            raise CheckError(f"{tok.name}: {what} {' '.join(words)} is not 'a {sep} b'")
        words = [words[0], words[2]]
    if len(words) != 2:
        raise CheckError(f"{tok.name}: {what} wants two numbers, has {' '.join(words)!r}")
    return (_num(tok, words[0]), _num(tok, words[1]))


def _macro(tok: _Tokens, name: str) -> Macro:
    m = Macro(name)
    what = f"MACRO {name}"
    while True:
        w = tok.next(what).upper()
        if w == "END":
            tok.end(name, what)
            return m
        if w == "PIN":
            m.pins.append(_pin(tok, tok.next(what)))
            continue
        if w == "OBS":
            m.obs += _geometry(tok, f"OBS of {what}")
            continue
        words = tok.statement(what)
        if w == "CLASS":
            m.cls = " ".join(words).upper()
        elif w == "SITE":
            m.site = words[0] if words else ""
        elif w == "SYMMETRY":
            m.symmetry = tuple(x.upper() for x in words)
        elif w == "ORIGIN":
            m.origin = _pair(tok, words, "ORIGIN")
        elif w == "SIZE":
            m.size = _pair(tok, words, "SIZE", "BY")
        elif w in _MACRO_SKIP:
            continue
        else:
            raise CheckError(f"{tok.name}: statement {w} in {what} is not read here")


def _site(tok: _Tokens, name: str) -> Site:
    s = Site(name)
    what = f"SITE {name}"
    while True:
        w = tok.next(what).upper()
        if w == "END":
            tok.end(name, what)
            return s
        words = tok.statement(what)
        if w == "CLASS":
            s.cls = " ".join(words).upper()
        elif w == "SYMMETRY":
            s.symmetry = tuple(x.upper() for x in words)
        elif w == "SIZE":
            s.size = _pair(tok, words, "SIZE", "BY")
        else:
            raise CheckError(f"{tok.name}: statement {w} in {what} is not read here")


def read_lef(path: Path) -> Lef:
    """Read a LEF file (see the module docstring for what is read). CheckError if it is
    missing, empty, cut short (no END LIBRARY) or holds what the reader does not know."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"LEF missing: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise CheckError(f"LEF is empty: {path}")
    tok = _Tokens(text, path.name)
    lef = Lef(path)
    while tok.more():
        w = tok.next("the library").upper()
        if w == "END":
            if tok.next("END LIBRARY").upper() != "LIBRARY":
                raise CheckError(f"{path.name}: END outside a MACRO or SITE")
            if tok.more():
                raise CheckError(f"{path.name}: text after END LIBRARY")
            if not lef.macros and not lef.sites:
                raise CheckError(f"{path.name}: no MACRO and no SITE")
            return lef
        if w == "MACRO":
            lef.macros.append(_macro(tok, tok.next("MACRO")))
        elif w == "SITE":
            lef.sites.append(_site(tok, tok.next("SITE")))
        elif w in _HEADER:
            tok.statement(w)
        else:
            raise CheckError(f"{path.name}: statement {w} is not read here")
    raise CheckError(f"{path.name}: no END LIBRARY (file cut short?)")


# --------------------------------------------------------------------------------------------
# the GDS side

@dataclass
class GdsView:
    dbu: float
    boundary: object                  # db.Box of the prBoundary
    metals: dict                      # layer name -> merged db.Region of its drawing
    pin_metal1: dict                  # pin name -> db.Region: Metal1 of the nets its labels stand on
    rows: int


def _flat_copy(gds: Path, cell: str):
    import klayout.db as db

    from flindra import layout as L
    src = L.read_gds(Path(gds), "GDS")
    if not src.has_cell(cell):
        tops = sorted(c.name for c in src.top_cells())
        raise Miss(f"{Path(gds).name} has no cell {cell} (top cells: {', '.join(tops) or 'none'})")
    lay = db.Layout()
    lay.dbu = src.dbu
    top = lay.create_cell(cell)
    top.copy_tree(src.cell(cell))
    top.flatten(True)
    if top.bbox().empty():
        raise Miss(f"{cell} in {Path(gds).name} is empty")
    return lay, top


def _boundary(lay, top, cell: str):
    import klayout.db as db

    from flindra import layout as L
    li = lay.find_layer(*L.layer("prBoundary.boundary"))
    boxes = list(db.Region(top.shapes(li)).merged().each()) if li is not None else []
    if len(boxes) != 1 or not boxes[0].is_box():
        raise Miss(f"{cell}: the slice needs one prBoundary rectangle (found {len(boxes)} shapes)")
    return boxes[0].bbox()


def gds_view(gds: Path, cell: str) -> GdsView:
    """What the LEF is held against: the prBoundary, the merged metal of each METALS layer and,
    per pin name, the Metal1 drawing of every net that carries a Metal1 text label of it."""
    import klayout.db as db

    from flindra import layout as L
    lay, top = _flat_copy(gds, cell)
    boundary = _boundary(lay, top, cell)

    metals = {}
    for name in METALS:
        li = lay.find_layer(*L.layer(name))
        if li is not None:
            metals[name] = db.Region(top.shapes(li)).merged()

    from flindra.pins import front_end_nets
    l2n, metal1, text = front_end_nets(lay, top)
    circuit = l2n.netlist().circuit_by_name(cell)
    if circuit is None:
        raise CheckError(f"KLayout extracted no circuit {cell}")
    text_li = l2n.layer_index(text)
    pin_metal1: dict[str, db.Region] = {}
    for net in circuit.each_net():
        names = {t.string for t in l2n.texts_of_net(net, text_li, True).each()}
        for name in names:
            region = pin_metal1.setdefault(name, db.Region())
            region += l2n.shapes_of_net(net, metal1, True)
    for name in pin_metal1:
        pin_metal1[name] = pin_metal1[name].merged()
    return GdsView(lay.dbu, boundary, metals, pin_metal1, L.slice_rows(cell))


# --------------------------------------------------------------------------------------------
# checking

def _box(r: Rect, dbu: float):
    import klayout.db as db
    return db.Box(*(round(v / dbu) for v in (r.x1, r.y1, r.x2, r.y2)))


def _um(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".")


def lef_problems(lef: Path, gds: Path, cell: str) -> list[str]:
    """Every way the LEF `lef` differs from the GDS and the spec (module docstring), one
    sentence each, naming the pin or statement; [] if none. CheckError if either cannot be read."""
    import klayout.db as db

    from flindra import layout as L
    lib = read_lef(lef)
    roles = pin_roles(cell)
    view = gds_view(gds, cell)
    dbu = view.dbu
    problems: list[str] = []
    names = [m.name for m in lib.macros]
    if names != [cell]:
        return [f"the LEF has macros {names or 'none'}: it must have one, MACRO {cell}"]
    m = lib.macros[0]
    site = site_spec()
    if m.cls != site["class"]:
        problems.append(f"CLASS is {m.cls or 'missing'}, not {site['class']}")
    if m.site != site["name"]:
        problems.append(f"SITE is {m.site or 'missing'}, not {site['name']}")
    if m.symmetry != site["symmetry"]:
        problems.append(f"SYMMETRY is {' '.join(m.symmetry) or 'missing'}, not {' '.join(site['symmetry'])}")
    b = view.boundary
    if m.origin is None or any(round(v / dbu) != 0 for v in m.origin) or b.left != 0 or b.bottom != 0:
        problems.append(f"ORIGIN is {m.origin}, the prBoundary's corner at "
                        f"({_um(b.left, dbu)}, {_um(b.bottom, dbu)}): both must be 0 0")
    if m.size is None or (round(m.size[0] / dbu), round(m.size[1] / dbu)) != (b.width(), b.height()):
        got = "missing" if m.size is None else f"{m.size[0]:g} BY {m.size[1]:g}"
        problems.append(f"SIZE is {got}, the prBoundary is {_um(b.width(), dbu)} BY {_um(b.height(), dbu)}")

    metal1 = view.metals.get("Metal1", db.Region())
    half_rail = L.tpl("rail_width") // 2
    for name, (direction, use) in roles.items():
        found = [p for p in m.pins if p.name == name]
        if not found:
            problems.append(f"pin {name} is missing from the LEF")
            continue
        if len(found) > 1:
            problems.append(f"pin {name} appears {len(found)} times in the LEF")
            continue
        pin = found[0]
        if pin.direction != direction:
            problems.append(f"pin {name}: DIRECTION {pin.direction.upper() or 'missing'}, not {direction.upper()}")
        if pin.use != use:
            problems.append(f"pin {name}: USE {pin.use.upper() or 'missing'}, not {use.upper()}")
        if not pin.rects:
            problems.append(f"pin {name} has no shape")
        net = view.pin_metal1.get(name, db.Region())
        for r in pin.rects:
            if r.layer != "Metal1":
                problems.append(f"pin {name}: a shape on {r.layer}, not Metal1: {r.text()}")
                continue
            box = db.Region(_box(r, dbu))
            if not (box - metal1).is_empty():
                problems.append(f"pin {name}: RECT {r.text()} lies off the GDS's Metal1 drawing")
            elif not (box - net).is_empty():
                problems.append(f"pin {name}: RECT {r.text()} lies on Metal1 that is not the net of "
                                f"its label {name}")
        if use in ("power", "ground"):
            shapes = db.Region([_box(r, dbu) for r in pin.rects if r.layer == "Metal1"])
            for y, rail_net in L.rail_nets(view.rows, L.tpl("slice_height")):
                if rail_net != name:
                    continue
                rail = db.Region(db.Box(0, y - half_rail, L.tpl("slice_width"), y + half_rail))
                if not (rail - shapes).is_empty():
                    problems.append(f"pin {name}: its shapes do not hold its rail at y = {_um(y, dbu)} um")
    for pin in m.pins:
        if pin.name not in roles:
            problems.append(f"pin {pin.name} of the LEF is not a pin of {cell} (spec.yaml cells.{cell}.pins)")
        elif roles[pin.name][1] == "signal" and pin.rects and via_site(m, pin, dbu) is None:
            problems.append(f"pin {pin.name}: no Via1 fits its Metal1 on a Metal2 track a router can "
                            "reach (layout.access_tracks: the x grid less the pass-throughs)")

    lef_shapes: dict[str, db.Region] = {}
    for r in [r for p in m.pins for r in p.rects] + m.obs:
        lef_shapes.setdefault(r.layer, db.Region()).insert(_box(r, dbu))
    for layer_name, region in view.metals.items():
        mine = lef_shapes.get(layer_name, db.Region())
        for poly in region.each():
            if (db.Region(poly) & mine).is_empty():
                bb = poly.bbox()
                problems.append(f"{layer_name} of the GDS at ({_um(bb.left, dbu)} {_um(bb.bottom, dbu)} "
                                f"{_um(bb.right, dbu)} {_um(bb.top, dbu)}) is in no pin and no OBS of the LEF")
    return problems


def via_site(macro: Macro, pin: Pin, dbu: float) -> tuple[int, int] | None:
    """A place (x, y in dbu) for a router's Via1 on the pin, as OpenROAD's detailed router
    found them in the block (docs/block.md): the cut centred on a Metal2 track the slice leaves
    free (layout.access_tracks, whose pads keep M2.b from the pass-throughs), the Via1's Metal1
    (the cut with V1.c on two opposite sides and V1.c1 on the other two, either way round)
    overlapping or touching the pin's Metal1 (the router fills what lies between with Metal1),
    and M1.b from the Metal1 of every other pin and of the OBS; the Via1's Metal2 pad (the cut
    with M2.c) M2.b from every Metal2 of the macro (the pass-throughs and any other). The lowest
    such place on the first track that has one, or None."""
    import klayout.db as db

    from flindra import layout as L

    def on(layer, rects):
        return db.Region([_box(r, dbu) for r in rects if r.layer == layer]).merged()
    every = [r for p in macro.pins for r in p.rects] + macro.obs
    metal = on("Metal1", pin.rects)
    others = on("Metal1", [r for p in macro.pins if p is not pin for r in p.rects] + macro.obs)
    metal2 = on("Metal2", every)
    if metal.is_empty():
        return None
    narrow, endcap = L.via1_m1_half()
    pad = L.rule("V1_a") // 2 + L.rule("Mn_c")
    space = L.rule("M1_b")
    bb = metal.bbox()
    for x in L.access_tracks():
        for y in range(bb.bottom - endcap, bb.top + endcap + 1, L.grid_dbu()):
            m2 = db.Region(db.Box(x - pad, y - pad, x + pad, y + pad)).sized(L.rule("Mn_b"))
            if not (metal2 & m2).is_empty():
                continue
            for hx, hy in ((narrow, endcap), (endcap, narrow)):
                foot = db.Region(db.Box(x - hx, y - hy, x + hx, y + hy))
                if foot.interacting(metal).is_empty():
                    continue
                if (others & foot.sized(space)).is_empty():
                    return x, y
    return None


def check_lef_against_gds(lef: Path, gds: Path, cell: str) -> None:
    """Miss with every problem of lef_problems(); CheckError if either file cannot be read."""
    problems = lef_problems(lef, gds, cell)
    if problems:
        raise Miss(f"{Path(lef).name} against {cell}'s GDS: " + "; ".join(problems))


def site_problems(path: Path | None = None) -> list[str]:
    """The site LEF against spec.yaml template: one SITE of the site's name, its CLASS,
    SYMMETRY and SIZE (slice_width BY slice_height)."""
    from flindra import layout as L
    lib = read_lef(path or site_lef_path())
    want = site_spec()
    dbu = L.dbu_um()
    if [s.name for s in lib.sites] != [want["name"]] or lib.macros:
        return [f"the site LEF holds sites {[s.name for s in lib.sites]} and "
                f"{len(lib.macros)} macros: it must hold SITE {want['name']} alone"]
    s = lib.sites[0]
    problems = []
    if s.cls != want["class"]:
        problems.append(f"SITE {s.name}: CLASS {s.cls or 'missing'}, not {want['class']}")
    if s.symmetry != want["symmetry"]:
        problems.append(f"SITE {s.name}: SYMMETRY {' '.join(s.symmetry) or 'missing'}, not "
                        f"{' '.join(want['symmetry'])}")
    if s.size is None or [round(v / dbu) for v in s.size] != [round(v / dbu) for v in want["size"]]:
        problems.append(f"SITE {s.name}: SIZE {s.size}, not {want['size'][0]:g} BY {want['size'][1]:g}")
    return problems


def check_site_lef(path: Path | None = None) -> None:
    problems = site_problems(path)
    if problems:
        raise Miss("; ".join(problems))


def compare_lef(committed: Path, regenerated: Path) -> list[str]:
    """Differences between two LEF files as text, each line stripped and its runs of whitespace
    made one space, blank lines dropped: unified-diff lines ('-' committed, '+' regenerated);
    [] if they agree. CheckError if either file is missing."""
    texts = []
    for p in (Path(committed), Path(regenerated)):
        if not p.is_file():
            raise CheckError(f"LEF missing: {p}")
        texts.append([" ".join(ln.split()) for ln in p.read_text(errors="replace").splitlines()
                      if ln.strip()])
    diff = difflib.unified_diff(texts[0], texts[1], "committed", "regenerated", n=0, lineterm="")
    return [d for d in diff if not d.startswith(("---", "+++", "@@"))]


# --------------------------------------------------------------------------------------------
# writing

def _tcl_word(text: str) -> str:
    if any(ch in text for ch in "{}\\\n"):
        raise CheckError(f"cannot pass {text!r} to Tcl")
    return "{" + text + "}"


def write_lef(gds: Path, cell: str, run_dir: Path) -> Path:
    """Write <run_dir>/<cell>.lef with Magic's `lef write` (module docstring); return its path.
    Miss for a fault of the layout (no top cell, no prBoundary, a pin without a label), CheckError
    if Magic is missing, does not finish or writes a file the reader cannot read."""
    import klayout.db as db

    from flindra import layout as L
    magic = tool("magic")
    if not LEF_TCL.is_file():
        raise CheckError(f"missing {LEF_TCL}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{cell}.lef"
    if out.exists():
        out.unlink()
    roles = pin_roles(cell)
    lay, top = _flat_copy(gds, cell)
    b = _boundary(lay, top, cell)
    flat = run_dir / f"{cell}.flat.gds"
    lay.write(str(flat))
    dbu = lay.dbu
    labels = [(s, p) for s, p in L.texts(lay, top, "Metal1.text") if s in roles]
    for name in roles:
        if not any(s == name for s, _ in labels):
            raise Miss(f"{cell}: no Metal1 text label {name}: label each pin on Metal1")
    # a label on a Metal1.pin shape is a port as Magic reads the GDS (on: 1); Magic makes the
    # others ports from their points (on: 0)
    pin_li = lay.find_layer(*L.layer("Metal1.pin"))
    pin_region = db.Region(top.shapes(pin_li)) if pin_li is not None else db.Region()
    label_list = " ".join(
        "{" + f"{_tcl_word(s)} {p.x * dbu:.4f} {p.y * dbu:.4f} "
        f"{0 if (pin_region & db.Region(db.Box(p, p).enlarged(1, 1))).is_empty() else 1}" + "}"
        for s, p in labels)
    pin_list = " ".join("{" + f"{_tcl_word(n)} {d} {u}" + "}" for n, (d, u) in roles.items())
    site = site_spec()
    bbox = " ".join(f"{v * dbu:.4f}" for v in (b.left, b.bottom, b.right, b.top))
    run_tcl = run_dir / "lef_run.tcl"
    run_tcl.write_text(
        f"set flindra_gds {_tcl_word(str(flat))}\n"
        f"set flindra_top {_tcl_word(cell)}\n"
        f"set flindra_out {_tcl_word(out.name)}\n"
        f"set flindra_labels {{{label_list}}}\n"
        f"set flindra_pins {{{pin_list}}}\n"
        f"set flindra_class {_tcl_word(site['class'])}\n"
        f"set flindra_site {_tcl_word(site['name'])}\n"
        f"set flindra_symmetry {_tcl_word(' '.join(site['symmetry']))}\n"
        f"set flindra_bbox {{{bbox}}}\n"
        f"source {_tcl_word(str(LEF_TCL))}\n"
    )
    env = dict(os.environ, PDK="ihp-sg13g2")
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(kit_magicrc()), str(run_tcl)]
    try:
        proc = subprocess.run(cmd, cwd=run_dir, env=env, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    except OSError as exc:
        raise CheckError(f"cannot run magic: {exc}") from exc
    log = run_dir / "magic_lef.log"
    log.write_text(proc.stdout + f"\n--- stderr (exit {proc.returncode}) ---\n" + proc.stderr)
    lines = (proc.stdout + proc.stderr).splitlines()
    for ln in lines:
        if ln.startswith("FLINDRA-LEF-MISS "):
            raise Miss(f"Magic: {ln[len('FLINDRA-LEF-MISS '):]}")
    for ln in lines:
        if ln.startswith("FLINDRA-LEF-ERROR "):
            raise CheckError(f"Magic: {ln[len('FLINDRA-LEF-ERROR '):]} (log {log})")
    if not any(ln.startswith("FLINDRA-LEF-DONE") for ln in lines) or not out.is_file():
        tail = [ln for ln in lines if ln.strip()][-3:]
        raise CheckError(f"Magic did not write the LEF (log {log}): {' | '.join(tail)}")
    read_lef(out)
    return out


def write_site_lef(run_dir: Path) -> Path:
    """Check the hand site file (views/flindra_site.lef) against spec.yaml and copy it into
    run_dir; return the copy."""
    src = site_lef_path()
    check_site_lef(src)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return Path(shutil.copyfile(src, run_dir / src.name))


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m flindra.lef GDS CELL RUNDIR", file=sys.stderr)
        return 2
    try:
        out = write_lef(Path(argv[0]), argv[1], Path(argv[2]))
        check_lef_against_gds(out, Path(argv[0]), argv[1])
    except Miss as exc:
        print(f"MISS: {exc}", file=sys.stderr)
        return 1
    except CheckError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
