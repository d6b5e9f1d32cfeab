"""Pin-label check before extraction (flindra.pins): copies of the reference slice with one label
fault each, written with klayout.db; each fault gives the one problem that names it, and the
layouts that are no label fault give none. A missing or garbled GDS is an error."""
import klayout.db as db
import pytest

from conftest import truncated_copy
from flindra import column, pins
from flindra import layout as L
from flindra.config import CheckError, spec

CELL = "fl_schm_inv_x1"
STEP = 5  # dbu: one step of the kit's 5 nm grid
T = spec()["template"]
PINS = [p for p in spec()["cells"][CELL]["pins"] if p not in ("VPB", "VNB")]
TEXT, METAL1, METAL1_PIN = L.layer("Metal1.text"), L.layer("Metal1"), L.layer("Metal1.pin")


@pytest.fixture(scope="module")
def ref_gds(tmp_path_factory):
    return column.generate_cell(CELL, tmp_path_factory.mktemp("ref"))


@pytest.fixture(scope="module")
def ref(ref_gds):
    """The reference's labels {text: Point} and merged Metal1 drawing polygons."""
    ly = db.Layout()
    ly.read(str(ref_gds))
    top = ly.top_cell()
    labels = {s.text.string: db.Point(s.text.x, s.text.y)
              for s in top.shapes(ly.layer(*TEXT)).each() if s.is_text()}
    assert set(PINS) <= set(labels)
    metal = list(db.Region(top.shapes(ly.layer(*METAL1))).merged().each())
    return labels, metal


def dbu(v):
    return round(v / spec()["kit"]["dbu_um"])


def damaged(ref_gds, tmp_path, edit):
    ly = db.Layout()
    ly.read(str(ref_gds))
    edit(ly, ly.top_cell())
    out = tmp_path / f"{CELL}.gds"
    ly.write(str(out))
    return out


def texts(ly, top):
    return top.shapes(ly.layer(*TEXT))


def move_label(name, x, y):
    def edit(ly, top):
        (s,) = [s for s in texts(ly, top).each() if s.is_text() and s.text.string == name]
        s.text = db.Text(name, db.Trans(x, y))
    return edit


def add_label(name, x, y):
    def edit(ly, top):
        texts(ly, top).insert(db.Text(name, db.Trans(x, y)))
    return edit


def remove_label(name):
    def edit(ly, top):
        sh = texts(ly, top)
        hits = [s for s in sh.each() if s.is_text() and s.text.string == name]
        assert hits
        for s in hits:
            sh.erase(s)
    return edit


def on_metal(metal, p):
    return any(poly.inside(p) for poly in metal)


def polygon_under(metal, p):
    (poly,) = [poly for poly in metal if poly.inside(p)]
    return poly


def um_at(p):
    return f"x {p.x / 1000:.3f}, y {p.y / 1000:.3f} um"


def test_reference_has_no_problem(ref_gds):
    assert pins.problems(ref_gds, CELL) == []


def test_vdd_label_on_the_a_pad(ref_gds, tmp_path, ref):
    labels, metal = ref
    a = labels["A"]
    p = db.Point(a.x, a.y - 3 * STEP)    # three grid steps below the A label, on the same pad
    assert polygon_under(metal, p) == polygon_under(metal, a)
    got = pins.problems(damaged(ref_gds, tmp_path, move_label("VDD", p.x, p.y)), CELL)
    assert len(got) == 1, got
    # names both labels, the net (the A net joins the four A gates and no diffusion) and where
    assert "labels A and VDD stand on one net" in got[0]
    assert "the net joining 4 gates, no source/drain" in got[0]
    assert f"A at {um_at(a)}" in got[0] and f"VDD at {um_at(p)}" in got[0]
    assert got[0].endswith("each pin needs its own net")


def test_three_labels_on_one_net(ref_gds, tmp_path, ref):
    labels, _ = ref
    a = labels["A"]

    def edit(ly, top):
        move_label("VDD", a.x, a.y - 3 * STEP)(ly, top)
        move_label("VSS", a.x, a.y + 3 * STEP)(ly, top)
    got = pins.problems(damaged(ref_gds, tmp_path, edit), CELL)
    assert len(got) == 1, got
    assert got[0].startswith("labels A, VDD and VSS stand on one net")


def test_a_and_y_exchanged_is_no_label_fault(ref_gds, tmp_path):
    """A and Y labels swapped: each pin still has its own net, one label each. That is a wrong
    circuit (the input label on the output net), not a label fault: LVS and the extracted
    behaviour judge it, so this check has nothing to say."""
    def edit(ly, top):
        for s in list(texts(ly, top).each()):
            if s.is_text() and s.text.string in ("A", "Y"):
                other = "Y" if s.text.string == "A" else "A"
                s.text = db.Text(other, db.Trans(s.text.x, s.text.y))
    gds = damaged(ref_gds, tmp_path, edit)
    assert pins.problems(gds, CELL) == []


@pytest.mark.parametrize("pin", PINS)
def test_pin_label_removed(ref_gds, tmp_path, pin):
    got = pins.problems(damaged(ref_gds, tmp_path, remove_label(pin)), CELL)
    assert len(got) == 1, got
    assert got[0].startswith(f"no Metal1 label {pin} standing on Metal1 drawing: place the label {pin} ")
    assert f"there is no Metal1.text label {pin}" in got[0]


@pytest.mark.parametrize("pin", PINS)
def test_pin_label_moved_off_metal(ref_gds, tmp_path, ref, pin):
    _, metal = ref
    # an empty spot: the right edge of the slice at the NWell's bottom edge, clear of Metal1
    p = db.Point(dbu(T["slice_width"]) - STEP, dbu(T["nwell_bottom"]))
    assert not on_metal(metal, p)
    got = pins.problems(damaged(ref_gds, tmp_path, move_label(pin, p.x, p.y)), CELL)
    assert len(got) == 1, got
    assert got[0].startswith(f"no Metal1 label {pin} standing on Metal1 drawing")
    assert f"the label at {um_at(p)} stands on no Metal1" in got[0]


def inner_n1(ref):
    """A grid point on the Metal1 of n1, the node between Mn and Mn1: the one Metal1 polygon
    with no label on it that lies wholly below the NWell (the NMOS row and the channel)."""
    labels, metal = ref
    below = [poly for poly in metal if poly.bbox().top < dbu(T["nwell_bottom"])
             and not any(poly.inside(p) for p in labels.values())]
    assert len(below) == 1, below
    poly = below[0]
    box = next(iter(db.Region(poly).decompose_trapezoids_to_region().each())).bbox()
    c = box.center()
    p = db.Point(L.grid_floor(c.x), L.grid_floor(c.y))
    assert poly.inside(p)
    return p


def test_second_vss_label_on_an_inner_net_is_a_split(ref_gds, tmp_path, ref):
    labels, _ = ref
    p = inner_n1(ref)
    got = pins.problems(damaged(ref_gds, tmp_path, add_label("VSS", p.x, p.y)), CELL)
    assert len(got) == 1, got
    assert got[0].startswith("VSS is split: its labels stand on 2 unconnected nets")
    assert um_at(p) in got[0] and um_at(labels["VSS"]) in got[0]
    # n1 joins the sources/drains of Mn, Mn1 and Mn0; VSS those of Mn1 and Mp0
    assert "the net joining 3 sources/drains, no gate" in got[0]


def test_second_vss_label_on_the_rail_is_fine(ref_gds, tmp_path, ref):
    labels, metal = ref
    v = labels["VSS"]
    p = db.Point(L.grid_floor(v.x // 4), v.y)   # the same rail, at a quarter of the label's x
    assert polygon_under(metal, p) == polygon_under(metal, v)
    assert pins.problems(damaged(ref_gds, tmp_path, add_label("VSS", p.x, p.y)), CELL) == []


def pad_edges(ref):
    """(name, on-the-edge point, one grid step outside) for each edge of the A pad."""
    labels, metal = ref
    a = labels["A"]
    b = polygon_under(metal, a).bbox()
    return [
        ("left", db.Point(b.left, a.y), db.Point(b.left - STEP, a.y)),
        ("right", db.Point(b.right, a.y), db.Point(b.right + STEP, a.y)),
        ("bottom", db.Point(a.x, b.bottom), db.Point(a.x, b.bottom - STEP)),
        ("top", db.Point(a.x, b.top), db.Point(a.x, b.top + STEP)),
    ]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_a_label_on_the_pad_edge(ref_gds, tmp_path, ref, side):
    (edge,) = [e for name, e, _ in pad_edges(ref) if name == side]
    assert pins.problems(damaged(ref_gds, tmp_path, move_label("A", edge.x, edge.y)), CELL) == []


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_a_label_one_step_outside_the_pad(ref_gds, tmp_path, ref, side):
    _, metal = ref
    (out,) = [o for name, _, o in pad_edges(ref) if name == side]
    assert not on_metal(metal, out)
    got = pins.problems(damaged(ref_gds, tmp_path, move_label("A", out.x, out.y)), CELL)
    assert len(got) == 1, got
    assert got[0].startswith("no Metal1 label A standing on Metal1 drawing")
    assert um_at(out) in got[0]


def test_label_on_metal1_pin_only(ref_gds, tmp_path, ref):
    """The A pad's Metal1 drawing removed, its Metal1.pin kept under the A label: the kit LVS
    does not see Metal1.pin as metal, so A has no label on metal."""
    labels, metal = ref
    pad = polygon_under(metal, labels["A"]).bbox()

    def edit(ly, top):
        sh = top.shapes(ly.layer(*METAL1))
        (s,) = [s for s in sh.each() if s.is_box() and s.box == pad]
        sh.erase(s)
        assert any(s.is_box() and s.box == pad for s in top.shapes(ly.layer(*METAL1_PIN)).each())
    got = pins.problems(damaged(ref_gds, tmp_path, edit), CELL)
    assert len(got) == 1, got
    assert got[0].startswith("no Metal1 label A standing on Metal1 drawing")
    assert "Metal1.pin only" in got[0]


def test_stray_label_beside_the_one_on_metal(ref_gds, tmp_path, ref):
    """A second A label on an empty spot while the first stands on the A pad (Magic took such a
    label for a part of A of its own)."""
    _, metal = ref
    p = db.Point(dbu(T["slice_width"]) - STEP, dbu(T["nwell_bottom"]))
    assert not on_metal(metal, p)
    got = pins.problems(damaged(ref_gds, tmp_path, add_label("A", p.x, p.y)), CELL)
    assert len(got) == 1, got
    assert got[0].startswith("a label A off Metal1 drawing")
    assert um_at(p) in got[0]


def test_labels_that_are_no_pin_are_ignored(ref_gds, tmp_path, ref):
    """A net name on n1 and the body names VPB/VNB on the A pad and the VDD rail: none is a pin
    this check requires, so none is judged."""
    labels, _ = ref
    p, a = inner_n1(ref), labels["A"]

    def edit(ly, top):
        add_label("n1", p.x, p.y)(ly, top)
        add_label("VNB", a.x, a.y - 3 * STEP)(ly, top)
        add_label("VPB", labels["VDD"].x, labels["VDD"].y)(ly, top)
    assert pins.problems(damaged(ref_gds, tmp_path, edit), CELL) == []


def test_problems_in_spec_pin_order(ref_gds, tmp_path):
    def edit(ly, top):
        for pin in reversed(PINS):
            remove_label(pin)(ly, top)
    got = pins.problems(damaged(ref_gds, tmp_path, edit), CELL)
    assert [g.split()[3] for g in got] == PINS


def test_slice_in_a_subcell(ref_gds, tmp_path):
    """The slice drawn in a child cell placed once in the top cell: read through the hierarchy."""
    def edit(ly, top):
        child = ly.create_cell(f"{CELL}_body")
        child.copy_shapes(top)
        top.clear_shapes()
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    gds = damaged(ref_gds, tmp_path, edit)
    assert pins.problems(gds, CELL) == []


def test_wrong_top_cell(ref_gds, tmp_path):
    def edit(ly, top):
        top.name = "not_the_cell"
    got = pins.problems(damaged(ref_gds, tmp_path, edit), CELL)
    assert len(got) == 1, got
    assert "not_the_cell" in got[0] and CELL in got[0]


def test_missing_gds(tmp_path):
    with pytest.raises(CheckError):
        pins.problems(tmp_path / "none.gds", CELL)


def test_garbled_gds(ref_gds, tmp_path):
    with pytest.raises(CheckError):
        pins.problems(truncated_copy(ref_gds, tmp_path / "bad.gds"), CELL)


def test_two_labels_on_a_metal_only_net(ref_gds, tmp_path, ref):
    """Y and VDD moved onto a new Metal1 island that touches nothing: the net has no device, so
    the problem gives its Metal1 extent."""
    _, metal = ref
    # the largest part of the slice that is M1.b clear of all Metal1, and an island inside it
    frame = db.Region(db.Box(0, 0, dbu(T["slice_width"]), dbu(T["slice_height"])))
    free = frame - db.Region(metal).sized(L.rule("M1_b"))
    room = max(free.each(), key=lambda poly: poly.area())
    mid = room.bbox().center()
    x, y = L.grid_floor(mid.x), L.grid_floor(mid.y)
    island = db.Box(x - 20 * STEP, y - 20 * STEP, x + 20 * STEP, y + 20 * STEP)
    assert (db.Region(island) - free).is_empty()
    c = island.center()

    def edit(ly, top):
        top.shapes(ly.layer(*METAL1)).insert(island)
        move_label("Y", c.x, c.y)(ly, top)
        move_label("VDD", c.x, c.y + 3 * STEP)(ly, top)
    got = pins.problems(damaged(ref_gds, tmp_path, edit), CELL)
    assert len(got) == 1, got
    extent = (f"its Metal1 over x {island.left / 1000:.3f} to {island.right / 1000:.3f}, "
              f"y {island.bottom / 1000:.3f} to {island.top / 1000:.3f} um")
    assert got[0].startswith("labels Y and VDD stand on one net (the net with no device terminal")
    assert extent in got[0]
