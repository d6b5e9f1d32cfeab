"""Template-fit gate: each item planted just past its limit (one 5 nm grid step, each side),
in a copy of the reference slice, fails that item alone; a missing or garbled GDS is an error."""
import klayout.db as db
import pytest

from conftest import truncated_copy
from flindra import column, template
from flindra import layout as L
from flindra.config import CheckError, spec

CELL = "fl_schm_inv_x1"
STEP = 5  # dbu: one step of the kit's 5 nm grid
T = spec()["template"]


@pytest.fixture(scope="module")
def ref_gds(tmp_path_factory):
    return column.generate_cell(CELL, tmp_path_factory.mktemp("ref"))


def dbu(v):
    return round(v / spec()["kit"]["dbu_um"])


def damaged(ref_gds, tmp_path, edit):
    ly = db.Layout()
    ly.read(str(ref_gds))
    edit(ly, ly.top_cell())
    out = tmp_path / f"{CELL}.gds"
    ly.write(str(out))
    return out


def failing(gds):
    return {item for item, ok, _ in template.check(gds, CELL) if not ok}


def shapes_on(ly, top, ld):
    return top.shapes(ly.layer(*ld))


def move_box(ly, top, ld, select, dx=0, dy=0, grow=(0, 0, 0, 0)):
    """Move or grow (left, bottom, right, top) the one box on layer ld chosen by select(box)."""
    hits = [s for s in shapes_on(ly, top, ld).each() if s.is_box() and select(s.box)]
    assert len(hits) == 1, hits
    b = hits[0].box.moved(dx, dy)
    l, bo, r, t = grow
    hits[0].box = db.Box(b.left - l, b.bottom - bo, b.right + r, b.top + t)


def track_sel(name):
    x = dbu(T["passthrough"]["tracks"][name])
    return lambda b: b.center().x == x and b.height() == dbu(T["slice_height"])


def test_reference_fits(ref_gds):
    assert failing(ref_gds) == set()


@pytest.mark.parametrize("name", list(T["passthrough"]["tracks"]))
@pytest.mark.parametrize("dx", [-STEP, STEP])
def test_passthrough_moved_one_step(ref_gds, tmp_path, name, dx):
    gds = damaged(ref_gds, tmp_path, lambda ly, top: move_box(ly, top, template.METAL2, track_sel(name), dx=dx))
    # the moved track is also Metal2 reaching the slice edges off the tracks
    assert failing(gds) == {f"{name} pass-through", "Metal2 edges"}


@pytest.mark.parametrize("grow", [(STEP, 0, STEP, 0), (-STEP, 0, -STEP, 0)], ids=["wider", "narrower"])
def test_passthrough_width_one_step(ref_gds, tmp_path, grow):
    gds = damaged(ref_gds, tmp_path, lambda ly, top: move_box(ly, top, template.METAL2, track_sel("D"), grow=grow))
    extra = {"Metal2 edges"} if grow[0] > 0 else set()
    assert failing(gds) == {"D pass-through"} | extra


def test_passthrough_short_of_the_edge(ref_gds, tmp_path):
    gds = damaged(ref_gds, tmp_path, lambda ly, top: move_box(ly, top, template.METAL2, track_sel("RST"), grow=(0, 0, 0, -STEP)))
    assert failing(gds) == {"RST pass-through"}


def rail_sel(side):
    h, r = dbu(T["slice_height"]), dbu(T["rail_width"])
    y = 0 if side == "bottom" else h
    return lambda b: b.center().y == y and b.height() == r and b.width() == dbu(T["slice_width"])


@pytest.mark.parametrize("side", ["bottom", "top"])
@pytest.mark.parametrize("how", ["narrower", "wider"])
def test_rail_one_step(ref_gds, tmp_path, side, how):
    """The rail's outer edge moved in (narrower) or out (wider) by one grid step."""
    out = STEP if how == "wider" else -STEP
    grow = (0, out, 0, 0) if side == "bottom" else (0, 0, 0, out)
    gds = damaged(ref_gds, tmp_path, lambda ly, top: move_box(ly, top, template.METAL1, rail_sel(side), grow=grow))
    # a wider rail also reaches outside the slice frame
    extra = {"extent"} if how == "wider" else set()
    assert failing(gds) == {f"{T['rails'][side]} rail"} | extra


@pytest.mark.parametrize("ld,key,item", [(template.NWELL, "nwell_bottom", "NWell edge"),
                                         (template.PSD, "psd_bottom", "pSD edge")])
@pytest.mark.parametrize("dy", [-STEP, STEP])
def test_well_and_implant_edges_one_step(ref_gds, tmp_path, ld, key, item, dy):
    y = dbu(T[key])
    gds = damaged(ref_gds, tmp_path, lambda ly, top: move_box(ly, top, ld, lambda b: b.bottom == y, grow=(0, -dy, 0, 0)))
    assert failing(gds) == {item}


@pytest.mark.parametrize("dy", [-STEP, STEP])
def test_psd_top_one_step(ref_gds, tmp_path, dy):
    y = dbu(T["psd_top"])
    gds = damaged(ref_gds, tmp_path, lambda ly, top: move_box(ly, top, template.PSD, lambda b: b.top == y, grow=(0, 0, 0, dy)))
    assert failing(gds) == {"pSD edge"}


def test_off_grid_vertex(ref_gds, tmp_path):
    def edit(ly, top):
        top.shapes(ly.layer(*template.METAL1)).insert(db.Box(1000, 1000, 1001 + 200, 1200))
    # a Metal1 box 1 dbu off the 5 nm grid, inside the frame and on existing metal or not
    assert "grid" in failing(damaged(ref_gds, tmp_path, edit))


def test_shape_outside_frame(ref_gds, tmp_path):
    w = dbu(T["slice_width"])

    def edit(ly, top):
        top.shapes(ly.layer(*template.NWELL)).insert(db.Box(w, dbu(T["nwell_bottom"]), w + STEP, dbu(T["slice_height"])))
    got = failing(damaged(ref_gds, tmp_path, edit))
    assert got == {"extent", "NWell edge"}


@pytest.mark.parametrize("pin", ["A", "Y", "VDD", "VSS"])
def test_pin_label_missing(ref_gds, tmp_path, pin):
    def edit(ly, top):
        sh = shapes_on(ly, top, template.METAL1_TEXT)
        hits = [s for s in sh.each() if s.is_text() and s.text.string == pin]
        assert hits
        for s in hits:
            sh.erase(s)
    assert failing(damaged(ref_gds, tmp_path, edit)) == {f"pin {pin}"}


def test_pin_label_off_metal(ref_gds, tmp_path):
    def edit(ly, top):
        sh = shapes_on(ly, top, template.METAL1_TEXT)
        (s,) = [s for s in sh.each() if s.is_text() and s.text.string == "A"]
        t = s.text
        # into the middle of the slice's empty left column, away from any Metal1
        s.text = db.Text("A", db.Trans(dbu(T["slice_width"]) - STEP, dbu(T["nwell_bottom"])))
    got = failing(damaged(ref_gds, tmp_path, edit))
    assert got == {"pin A"}


def test_wrong_top_cell(ref_gds, tmp_path):
    def edit(ly, top):
        top.name = "not_the_cell"
    assert failing(damaged(ref_gds, tmp_path, edit)) == {"top cell"}


def test_missing_gds(tmp_path):
    with pytest.raises(CheckError):
        template.check(tmp_path / "none.gds", CELL)


def test_garbled_gds(ref_gds, tmp_path):
    with pytest.raises(CheckError):
        template.check(truncated_copy(ref_gds, tmp_path / "bad.gds"), CELL)


# --------------------------------------------------------------------------------------------
# supply labels on their own rails

def move_label(name, x, y):
    def edit(ly, top):
        sh = shapes_on(ly, top, template.METAL1_TEXT)
        (s,) = [s for s in sh.each() if s.is_text() and s.text.string == name]
        s.text = db.Text(name, db.Trans(x, y))
    return edit


def rail_edges(net):
    """(inner y, outer y) of the net's rail in R0, and its x ends."""
    h, half = dbu(T["slice_height"]), dbu(T["rail_width"]) // 2
    bottom = T["rails"]["bottom"] == net
    return (half, -half) if bottom else (h - half, h + half)


@pytest.mark.parametrize("net", ["VDD", "VSS"])
@pytest.mark.parametrize("edge", ["inner", "outer", "left", "right"])
def test_supply_label_at_and_past_its_rail_edge(ref_gds, tmp_path, net, edge):
    """A supply label on its rail's edge fits; one grid step past that edge fails its pin item
    alone (inner: onto the slice's inside, where other Metal1 may stand; outer, left, right: off
    the rail's end)."""
    inner, outer = rail_edges(net)
    w = dbu(T["slice_width"])
    mid_y = (inner + outer) // 2
    inward = 1 if inner > outer else -1          # from the rail towards the slice's middle
    at, past = {
        "inner": ((w // 2 // STEP * STEP, inner), (w // 2 // STEP * STEP, inner + inward * STEP)),
        "outer": ((w // 2 // STEP * STEP, outer), (w // 2 // STEP * STEP, outer - inward * STEP)),
        "left": ((0, mid_y), (-STEP, mid_y)),
        "right": ((w, mid_y), (w + STEP, mid_y)),
    }[edge]
    assert failing(damaged(ref_gds, tmp_path, move_label(net, *at))) == set()
    assert failing(damaged(ref_gds, tmp_path, move_label(net, *past))) == {f"pin {net}"}


@pytest.mark.parametrize("net", ["VDD", "VSS"])
def test_second_supply_label(ref_gds, tmp_path, net):
    """A second label of a supply on its own rail fits; one on the other rail fails."""
    inner, outer = rail_edges(net)
    other_inner, _ = rail_edges("VSS" if net == "VDD" else "VDD")

    def add(y):
        def edit(ly, top):
            shapes_on(ly, top, template.METAL1_TEXT).insert(db.Text(net, db.Trans(500, y)))
        return edit
    assert failing(damaged(ref_gds, tmp_path, add((inner + outer) // 2))) == set()
    assert failing(damaged(ref_gds, tmp_path, add(other_inner))) == {f"pin {net}"}


# --------------------------------------------------------------------------------------------
# side margins: half of each layer's space rule from the left and right edges

MARGINS = list(T["side_margins"].items())


@pytest.mark.parametrize("lname,key", MARGINS, ids=[m[0] for m in MARGINS])
@pytest.mark.parametrize("side", ["left", "right"])
def test_side_margin_at_and_past(ref_gds, tmp_path, lname, key, side):
    """A 0.2 um box of the layer, in a clear band of the slice, exactly at the side margin fits;
    one grid step closer to the edge fails that layer's margin item alone."""
    w = dbu(T["slice_width"])
    m = template.side_margin(key)
    size = 200
    y0 = dbu(T["nwell_bottom"]) - 300            # between the two rows, off the rails

    def box_at(gap):
        x0 = gap if side == "left" else w - gap - size

        def edit(ly, top):
            top.shapes(ly.layer(*L.layer(lname))).insert(db.Box(x0, y0, x0 + size, y0 + size))
        return edit
    assert failing(damaged(ref_gds, tmp_path, box_at(m))) == set()
    assert failing(damaged(ref_gds, tmp_path, box_at(m - STEP))) == {f"{lname} side margins"}


def test_side_margin_is_half_the_rule_rounded_up_to_the_grid():
    """Act.b 0.21 um gives 0.105 um; an odd number of grid steps rounds up, never down."""
    for lname, key in MARGINS:
        m = template.side_margin(key)
        assert 2 * m >= L.rule(key) and m % STEP == 0 and 2 * (m - STEP) < L.rule(key), (lname, m)


def test_side_margin_of_an_unknown_rule_fails():
    with pytest.raises(CheckError):
        template.side_margin("nokey")
