"""Template fit: does a slice's GDS obey the template of spec.yaml (docs/template.md)?

Each item is checked on the slice as drawn (R0), in integer database units. The result is a list
of (item, ok, reason); a GDS that cannot be read is a CheckError.

Items: top cell, database unit, grid, slice width, extent, each rail, NWell and pSD edges, each
pass-through, Metal2 at the edges, the side margins of each layer of template.side_margins, and
each pin: a Metal1 label on Metal1, and for VDD and VSS every label of the pin on its own rail.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from flindra import layout as L
from flindra.config import CheckError, spec

# Layers by the kit's names, (layer, datatype) read from the kit's layer file.
METAL1, METAL1_TEXT = L.layer("Metal1"), L.layer("Metal1.text")
METAL2 = L.layer("Metal2")
NWELL, PSD = L.layer("NWell"), L.layer("pSD")
ACTIV = L.layer("Activ")
NWELL_TIE = "well"               # the kit LVS's ntap1 label (fl_tap.py, column.py)
BODY_PINS = ("VPB", "VNB")


def check(gds: Path, cell: str) -> list[tuple[str, bool, str]]:
    layout = L.read_gds(gds)
    t = spec()["template"]
    grid = spec()["kit"]["grid_um"]
    items: list[tuple[str, bool, str]] = []

    def add(item: str, ok: bool, reason: str) -> None:
        items.append((item, bool(ok), reason))

    tops = [c.name for c in layout.top_cells()]
    add("top cell", tops == [cell], f"top cells {tops}, want [{cell}]")
    if cell not in tops:
        return items
    top = layout.cell(cell)
    dbu = layout.dbu
    add("database unit", abs(dbu - spec()["kit"]["dbu_um"]) < 1e-12, f"dbu {dbu} um")
    if abs(dbu - spec()["kit"]["dbu_um"]) > 1e-12:
        return items

    rows = L.slice_rows(cell)
    row_h = L.um(t["slice_height"])
    w, h = L.um(t["slice_width"]), rows * row_h
    tall = f" ({rows} rows)" if rows > 1 else ""
    half_rail = L.um(t["rail_width"] / 2)
    step = L.um(grid)
    pitch = L.um(t["x_grid"])

    def region(ld) -> db.Region:
        li = layout.find_layer(*ld)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li)).merged()

    # grid: every vertex of every shape on the 5 nm grid
    off = 0
    for li in layout.layer_indexes():
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                txt = shape.text.transformed(it.trans())
                pts = [db.Point(txt.x, txt.y)]
            else:
                poly = shape.polygon.transformed(it.trans()) if shape.polygon else None
                pts = list(poly.each_point_hull()) if poly else []
            off += sum(1 for p in pts if p.x % step or p.y % step)
            it.next()
    add("grid", off == 0, f"{off} vertices off the {grid} um grid")

    add("slice width", w % pitch == 0 and w > 0, f"{t['slice_width']} um on the {t['x_grid']} um grid")

    # extent: nothing outside x in [0, w], y in [-rail/2, h + rail/2]
    frame = db.Region(db.Box(0, -half_rail, w, h + half_rail))
    outside = 0
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) == METAL1_TEXT:
            continue
        outside += (db.Region(top.begin_shapes_rec(li)) - frame).count()
    add("extent", outside == 0, f"{outside} shapes reach outside the slice frame")

    m1 = region(METAL1)
    # every row edge carries a rail; the bottom and top edges' rails reach half outside
    rail_list = [(y, net, db.Box(0, y - half_rail, w, y + half_rail))
                 for y, net in L.rail_nets(rows, row_h)]
    rails = {"bottom": rail_list[0][2], "top": rail_list[-1][2]}
    inside = db.Region(db.Box(0, 0, w, h))
    outside_m1 = m1 - inside
    big = 10 * h
    beyond = {"bottom": db.Region(db.Box(-big, -big, w + big, 0)),
              "top": db.Region(db.Box(-big, h, w + big, h + big))}
    for side, box in rails.items():
        net = rail_list[0][1] if side == "bottom" else rail_list[-1][1]
        covered = (db.Region(box) - m1).is_empty()
        # beyond the slice edge Metal1 is the half-rail and nothing else
        exact = ((outside_m1 & beyond[side]) ^ (db.Region(box) - inside)).is_empty()
        ok = covered and exact
        add(f"{net} rail", ok, f"Metal1 {t['rail_width']} um rail centred on the {side} edge"
            + ("" if ok else ": missing, cut, or other Metal1 beyond the edge"))
    for y, net, box in rail_list[1:-1]:
        ok = (db.Region(box) - m1).is_empty()
        add(f"{net} rail at y {y * dbu:.2f}", ok, f"Metal1 {t['rail_width']} um rail centred on "
            f"the row edge at y {y * dbu:.2f} um" + ("" if ok else ": missing or cut"))

    # NWell and pSD: each row's own edges (row j mirrored when odd), as in a one-row slice
    want_nw, want_psd = db.Region(), db.Region()
    for j in range(rows):
        rt = L.row_trans(j, row_h)
        want_nw.insert(db.Box(0, L.um(t["nwell_bottom"]), w, row_h).transformed(rt))
        want_psd.insert(db.Box(0, L.um(t["psd_bottom"]), w, L.um(t["psd_top"])).transformed(rt))
    want_nw.merge()
    want_psd.merge()

    def spans(r: db.Region) -> str:
        return ", ".join(f"{b.bbox().bottom * dbu:.2f}..{b.bbox().top * dbu:.2f}" for b in r.each())

    nwell = region(NWELL)
    add("NWell edge", (nwell ^ want_nw).is_empty(), f"NWell must be exactly x 0..{t['slice_width']}, y {spans(want_nw)}{tall}")

    psd = region(PSD)
    # a taller slice's own N+ tie under an inner VDD rail has no pSD: only the rows' pSD is held
    add("pSD edge", (psd ^ want_psd).is_empty(), f"pSD must be exactly x 0..{t['slice_width']}, y {spans(want_psd)}{tall}")

    # NWell islands inside the slice (touching neither its bottom nor its top edge: a taller
    # slice's NWell around an inner VDD rail) meet no tap slice of a column, so the slice ties
    # each itself: an N+ tie (Activ outside pSD) under the kit's "well" TEXT label in the island
    edges = db.Region(db.Box(0, -1, w, 1)) + db.Region(db.Box(0, h - 1, w, h + 1))
    inner = [poly for poly in nwell.each() if not db.Region(poly).interacting(edges).count()]
    if inner:
        nplus = region(ACTIV) - psd
        ties = [txt for txt in L.texts(layout, top, "TEXT") if txt[0].lower() == NWELL_TIE]
        for poly in inner:
            island = db.Region(poly)
            tied = [p for _s, p in ties if island.interacting(db.Region(db.Box(p, p).enlarged(1))).count()
                    and (nplus & island).interacting(db.Region(db.Box(p, p).enlarged(1))).count()]
            bb = poly.bbox()
            add(f"NWell tie y {bb.bottom * dbu:.2f}..{bb.top * dbu:.2f}", bool(tied),
                f"the NWell island at y {bb.bottom * dbu:.2f}..{bb.top * dbu:.2f} um lies inside the "
                f"slice: it needs its own N+ tie (Activ without pSD, contacted to its VDD rail) "
                f"with a TEXT label '{NWELL_TIE}' on it ({len(tied)} found)")

    m2 = region(METAL2)
    pw = L.um(t["passthrough"]["width"])
    track_boxes = db.Region()
    for name, x in t["passthrough"]["tracks"].items():
        xc = L.um(x)
        box = db.Box(xc - pw // 2, 0, xc + pw // 2, h)
        track_boxes.insert(box)
        touching = m2.interacting(db.Region(box))
        ok = (touching ^ db.Region(box)).is_empty()
        add(f"{name} pass-through", ok, f"Metal2 {t['passthrough']['width']} um wide at x {x}, y 0..{h * dbu:.2f}" + ("" if ok else ": missing, moved or joined"))
    stray = (m2 - track_boxes).interacting(db.Region(db.Box(0, -1, w, 0)) + db.Region(db.Box(0, h, w, h + 1)))
    add("Metal2 edges", stray.is_empty(), f"{stray.count()} other Metal2 shapes reach a slice edge")

    # side margins: every shape of the listed layers (Metal1 less the rails) keeps half of its
    # space rule from the left and right edges, so slices side by side in a row keep the rule
    rail_region = db.Region([box for _y, _n, box in rail_list])
    for lname, key in t["side_margins"].items():
        margin = side_margin(key)
        # within the slice's height: what reaches past the top or bottom edge is the rail and
        # extent items' business
        shapes = region(L.layer(lname)) & db.Region(db.Box(-big, 0, w + big, h))
        if lname == "Metal1":
            shapes = shapes - rail_region
        keep = db.Region(db.Box(margin, -big, w - margin, h + big))
        out = shapes - keep
        if out.is_empty():
            add(f"{lname} side margins", True, f"{lname} at least {margin * dbu:.3f} um "
                f"(half of {L.rule_name(key)}) from the left and right edges")
        else:
            ob = out.bbox()
            add(f"{lname} side margins", False,
                f"{lname} at x {ob.left * dbu:.3f}..{ob.right * dbu:.3f}, y {ob.bottom * dbu:.3f}.."
                f"{ob.top * dbu:.3f} um is closer than {margin * dbu:.3f} um (half of "
                f"{L.rule_name(key)}) to a side edge: keep {lname} within x {margin * dbu:.3f}.."
                f"{(w - margin) * dbu:.3f} um")

    # pins: a Metal1 text label per signal and supply pin, standing on Metal1; a supply's labels
    # all on its own rail
    supply_rail: dict[str, list[db.Box]] = {}
    for _y, net, box in rail_list:
        supply_rail.setdefault(net, []).append(box)
    labels: dict[str, list[db.Point]] = {}
    for string, p in L.texts(layout, top, "Metal1.text"):
        labels.setdefault(string, []).append(p)
    for pin in spec()["cells"][cell]["pins"]:
        if pin in BODY_PINS:
            continue
        pts = labels.get(pin, [])
        on_metal = [p for p in pts if not (m1 & db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()]
        if pin in supply_rail:
            boxes = supply_rail[pin]
            off = [p for p in pts if not any(b.contains(p) for b in boxes)]
            ok = len(on_metal) >= 1 and not off
            where = ", ".join(f"({p.x * dbu:.3f}, {p.y * dbu:.3f})" for p in off)
            ys = " or ".join(f"{b.bottom * dbu:.3f}..{b.top * dbu:.3f}" for b in boxes)
            box = boxes[0]
            add(f"pin {pin}", ok, f"Metal1 label {pin} on its rail, x {box.left * dbu:.3f}.."
                f"{box.right * dbu:.3f}, y {ys} um "
                f"({len(pts)} labels, {len(on_metal)} on metal"
                + (f", off the rail at {where} um)" if off else ")"))
        else:
            add(f"pin {pin}", len(on_metal) >= 1, f"Metal1 label {pin} on Metal1 ({len(pts)} labels, {len(on_metal)} on metal)")
    return items


def side_margin(key: str) -> int:
    """The side margin (dbu) of a layer whose space rule is rule-table entry `key`: half the rule,
    rounded up onto the grid, so two slices side by side keep at least the rule."""
    return L.grid_ceil(L.rule(key) / 2)
