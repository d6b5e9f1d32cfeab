"""Template fit: does a slice's GDS obey the template of spec.yaml (docs/template.md)?

Each item is checked on the slice as drawn (R0), in integer database units. The result is a list
of (item, ok, reason); a GDS that cannot be read is a CheckError.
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
BODY_PINS = ("VPB", "VNB")


def check(gds: Path, cell: str) -> list[tuple[str, bool, str]]:
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"slice GDS missing: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise CheckError(f"slice GDS unreadable: {exc}") from exc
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

    w, h = L.um(t["slice_width"]), L.um(t["slice_height"])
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
    rails = {"bottom": db.Box(0, -half_rail, w, half_rail), "top": db.Box(0, h - half_rail, w, h + half_rail)}
    inside = db.Region(db.Box(0, 0, w, h))
    outside_m1 = m1 - inside
    big = 10 * h
    beyond = {"bottom": db.Region(db.Box(-big, -big, w + big, 0)),
              "top": db.Region(db.Box(-big, h, w + big, h + big))}
    for side, box in rails.items():
        net = t["rails"][side]
        covered = (db.Region(box) - m1).is_empty()
        # beyond the slice edge Metal1 is the half-rail and nothing else
        exact = ((outside_m1 & beyond[side]) ^ (db.Region(box) - inside)).is_empty()
        ok = covered and exact
        add(f"{net} rail", ok, f"Metal1 {t['rail_width']} um rail centred on the {side} edge"
            + ("" if ok else ": missing, cut, or other Metal1 beyond the edge"))

    nwell = region(NWELL)
    want_nw = db.Region(db.Box(0, L.um(t["nwell_bottom"]), w, h))
    add("NWell edge", (nwell ^ want_nw).is_empty(), f"NWell must be exactly x 0..{t['slice_width']}, y {t['nwell_bottom']}..{t['slice_height']}")

    psd = region(PSD)
    want_psd = db.Region(db.Box(0, L.um(t["psd_bottom"]), w, L.um(t["psd_top"])))
    add("pSD edge", (psd ^ want_psd).is_empty(), f"pSD must be exactly x 0..{t['slice_width']}, y {t['psd_bottom']}..{t['psd_top']}")

    m2 = region(METAL2)
    pw = L.um(t["passthrough"]["width"])
    track_boxes = db.Region()
    for name, x in t["passthrough"]["tracks"].items():
        xc = L.um(x)
        box = db.Box(xc - pw // 2, 0, xc + pw // 2, h)
        track_boxes.insert(box)
        touching = m2.interacting(db.Region(box))
        ok = (touching ^ db.Region(box)).is_empty()
        add(f"{name} pass-through", ok, f"Metal2 {t['passthrough']['width']} um wide at x {x}, y 0..{t['slice_height']}" + ("" if ok else ": missing, moved or joined"))
    stray = (m2 - track_boxes).interacting(db.Region(db.Box(0, -1, w, 0)) + db.Region(db.Box(0, h, w, h + 1)))
    add("Metal2 edges", stray.is_empty(), f"{stray.count()} other Metal2 shapes reach a slice edge")

    # pins: a Metal1 text label per signal and supply pin, standing on Metal1
    labels: dict[str, list[db.Point]] = {}
    li = layout.find_layer(*METAL1_TEXT)
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                txt = it.shape().text.transformed(it.trans())
                labels.setdefault(txt.string, []).append(db.Point(txt.x, txt.y))
            it.next()
    for pin in spec()["cells"][cell]["pins"]:
        if pin in BODY_PINS:
            continue
        pts = labels.get(pin, [])
        on_metal = [p for p in pts if not (m1 & db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()]
        add(f"pin {pin}", len(on_metal) >= 1, f"Metal1 label {pin} on Metal1 ({len(pts)} labels, {len(on_metal)} on metal)")
    return items
