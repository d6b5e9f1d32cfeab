"""Taller slices (docs/template.md "Taller slices"), on the two-row reference fl_tspc_div2_x1:
the template check row by row, the slice's own NWell tie, the column and block of k-row slices,
and the supply spines that join a slice's two VSS rails where a check sees it alone."""
import re

import klayout.db as db
import pytest

from flindra import column, lvs, pins, template
from flindra import layout as L
from flindra.config import CheckError, Miss, spec

CELL = "fl_tspc_div2_x1"
STEP = 5
T = spec()["template"]


def dbu(v):
    return round(v / spec()["kit"]["dbu_um"])


H = dbu(T["slice_height"])
W = dbu(T["slice_width"])
HALF_RAIL = dbu(T["rail_width"]) // 2


@pytest.fixture(scope="module")
def ref_gds(tmp_path_factory):
    return column.generate_cell(CELL, tmp_path_factory.mktemp("tall"))


@pytest.fixture(scope="module")
def tap_gds(tmp_path_factory):
    return column.generate_cell("fl_tap", tmp_path_factory.mktemp("tap"))


def damaged(ref_gds, tmp_path, edit, name="damaged.gds"):
    ly = db.Layout()
    ly.read(str(ref_gds))
    edit(ly, ly.top_cell())
    out = tmp_path / name
    ly.write(str(out))
    return out


def failing(gds):
    return {item for item, ok, _ in template.check(gds, CELL) if not ok}


def test_spec_rows_and_frame(ref_gds):
    assert L.slice_rows(CELL) == 2 and L.slice_rows("fl_schm_inv_x1") == 1
    ly = L.read_gds(ref_gds)
    assert ly.top_cell().bbox().height() >= 2 * H
    assert [n for _y, n in L.rail_nets(2, H)] == ["VSS", "VDD", "VSS"]


def test_reference_fits(ref_gds):
    assert failing(ref_gds) == set()


def test_rows_value_must_be_a_whole_number(monkeypatch):
    bad = {**spec(), "cells": {CELL: {"pins": [], "rows": 1.5}}}
    monkeypatch.setattr("flindra.config.spec", lambda path=None: bad)
    with pytest.raises(CheckError, match="rows"):
        L.slice_rows(CELL)


def _cut_middle_rail(ly, top):
    """Cut a 0.48 um gap into the middle VDD rail (the rail box of the frame)."""
    li = ly.layer(*template.METAL1)
    region = db.Region(top.shapes(li))
    top.shapes(li).clear()
    gap = db.Box(W // 4 - 240, H - HALF_RAIL - STEP, W // 4 + 240, H + HALF_RAIL + STEP)
    top.shapes(li).insert(region - db.Region(gap))


def test_middle_rail_cut(ref_gds, tmp_path):
    assert failing(damaged(ref_gds, tmp_path, _cut_middle_rail)) == {"VDD rail at y 3.78"}


@pytest.mark.parametrize("dy", [-STEP, STEP])
def test_row1_nwell_edge_one_step(ref_gds, tmp_path, dy):
    """Row 1 (MX) has its NWell edge at 2h - nwell_bottom: moved one step either way."""
    y = 2 * H - dbu(T["nwell_bottom"])

    def edit(ly, top):
        li = ly.layer(*template.NWELL)
        region = db.Region(top.shapes(li)).merged()
        top.shapes(li).clear()
        band = db.Region(db.Box(0, y - abs(dy), W, y))
        top.shapes(li).insert(region - band if dy < 0 else region + db.Region(db.Box(0, y, W, y + dy)))
    assert failing(damaged(ref_gds, tmp_path, edit)) == {"NWell edge"}


@pytest.mark.parametrize("dy", [-STEP, STEP])
def test_row1_psd_edge_one_step(ref_gds, tmp_path, dy):
    """Row 1's pSD ends at 2h - psd_bottom (mirrored): moved one step either way."""
    y = 2 * H - dbu(T["psd_bottom"])

    def edit(ly, top):
        li = ly.layer(*template.PSD)
        hits = [s for s in top.shapes(li).each() if s.is_box() and s.box.top == y]
        assert len(hits) == 1
        b = hits[0].box
        hits[0].box = db.Box(b.left, b.bottom, b.right, b.top + dy)
    assert failing(damaged(ref_gds, tmp_path, edit)) == {"pSD edge"}


def _drop_well_label(ly, top):
    li = ly.layer(*L.layer("TEXT"))
    for s in [s for s in top.shapes(li).each() if s.is_text() and s.text_string == "well"]:
        top.shapes(li).erase(s)


def test_inner_island_without_its_tie(ref_gds, tmp_path, tap_gds):
    """Without its "well" label the slice's inner NWell island is untied: the template item
    fails, and the column refuses it as the slice's fault (a miss, not an error)."""
    gds = damaged(ref_gds, tmp_path, _drop_well_label, f"{CELL}.gds")
    (item,) = failing(gds)
    assert item.startswith("NWell tie")
    with pytest.raises(Miss, match="N\\+ tie"):
        column.build([(tap_gds, "MX"), (gds, "R0"), (tap_gds, "R0")])


def test_well_label_off_the_tie(ref_gds, tmp_path):
    """The label in the island but not on N+ Activ (moved onto the PMOS of row 0)."""
    def edit(ly, top):
        _drop_well_label(ly, top)
        top.shapes(ly.layer(*L.layer("TEXT"))).insert(db.Text("well", db.Trans(W - 400, H - 600)))
    assert {i for i in failing(damaged(ref_gds, tmp_path, edit)) if i.startswith("NWell tie")}


@pytest.mark.parametrize("net,y", [("VSS", H), ("VDD", 0), ("VDD", 2 * H)])
def test_supply_label_on_the_other_nets_rail(ref_gds, tmp_path, net, y):
    def edit(ly, top):
        top.shapes(ly.layer(*L.layer("Metal1.text"))).insert(db.Text(net, db.Trans(W // 2, y)))
    assert failing(damaged(ref_gds, tmp_path, edit)) == {f"pin {net}"}


def test_supply_label_on_any_rail_of_its_net(ref_gds, tmp_path):
    def edit(ly, top):
        top.shapes(ly.layer(*L.layer("Metal1.text"))).insert(db.Text("VSS", db.Trans(W // 2, 2 * H)))
    assert failing(damaged(ref_gds, tmp_path, edit)) == set()


def test_rows_of_entries():
    e = column.Entry(gds=None, orient="R0", rows=2)
    assert e.row_orients() == ["R0", "MX"]
    e.orient = "MX"
    assert e.row_orients() == ["R0", "MX"]          # mirrored whole: rows reversed and flipped
    e3 = column.Entry(gds=None, orient="MX", rows=3, tie_rows=frozenset({0}))
    assert e3.row_orients() == ["MX", "R0", "MX"] and e3.placed_tie_rows() == {2}


def test_lab_column_of_a_two_row_slice(ref_gds, tap_gds):
    cells = column.lab_column_cells(CELL)
    assert cells == [("fl_tap", "MX"), (CELL, "R0"), (CELL, "MX"), ("fl_tap", "R0")]
    gds = {"fl_tap": tap_gds, CELL: ref_gds}
    col = column.build([(gds[c], o) for c, o in cells])
    assert col.row_orients() == ["MX", "R0", "MX", "R0", "MX", "R0"]
    # islands: the bottom tap alone, each slice's inner island, the top tap alone
    assert col.nwell_islands() == [0, 1, 1, 2, 2, 3]
    assert column.untapped_islands(col) == []
    assert column.passthrough_problems(col) == []
    ys = [y for y, _n in col.rails()]
    assert ys == [i * H for i in range(7)]


def test_two_row_slice_on_a_vdd_edge_is_refused(ref_gds, tap_gds):
    """A VSS-VDD-VSS slice cannot sit on a VDD edge (tap R0 ends with VDD)."""
    with pytest.raises(CheckError, match="alternate"):
        column.build([(tap_gds, "R0"), (ref_gds, "R0"), (tap_gds, "MX")])


def test_lab_block_of_a_two_row_slice(ref_gds, tap_gds):
    stacks = column.lab_block_cells(CELL)
    gds = {"fl_tap": tap_gds, CELL: ref_gds}
    blk = column.build_block([[(gds[c], o) for c, o in st] for st in stacks])
    assert blk.ncols == 4 and len(blk.row_orients()) == 6
    assert column.untapped_islands(blk) == [] and column.passthrough_problems(blk) == []


def test_column_cdl_gives_each_slice_its_island(ref_gds, tap_gds):
    col = column.build([(tap_gds, "MX"), (ref_gds, "R0"), (ref_gds, "MX"), (tap_gds, "R0")])
    text = column.column_cdl(col)
    insts = [ln for ln in text.splitlines() if ln.startswith("X1 ") or ln.startswith("X2 ")]
    assert "VPB_nw1" in insts[0] and "VPB_nw2" in insts[1]


def test_slice_alone_has_its_vss_rails_joined(ref_gds, monkeypatch):
    """The pin-label check sees the slice alone: with the supply spines its two VSS rails are one
    net; without them (spines patched out) the VSS labels are split."""
    assert pins.problems(ref_gds, CELL) == []
    monkeypatch.setattr(L, "supply_spines", lambda *a, **k: 0)
    got = pins.problems(ref_gds, CELL)
    assert len(got) == 1 and got[0].startswith("VSS is split")


def test_supply_spines_only_for_taller_slices():
    ly = db.Layout()
    top = ly.create_cell("x")
    assert L.supply_spines(ly, top, 1) == 0 and top.bbox().empty()
    assert L.supply_spines(ly, top, 2) == 1          # VSS twice, VDD once
    assert L.supply_spines(ly, top, 3) == 2


# ---------------------------------------------------------------------------------------------
# the slice's own N+ tie: a grade's LVS holds that it is there and takes its size from the layout
# (lvs.cdl_with_drawn_ties); the sign-off compares the hand CDL's size (tests/test_26)

def _shorter_tie(ly, top):
    """The N+ tie under the middle rail one contact pitch shorter, its last contact gone."""
    act, cont = ly.layer(*L.layer("Activ")), ly.layer(*L.layer("Cont"))
    pitch = L.rule("Cnt_a") + L.rule("Cnt_b")
    (tie,) = [s for s in top.shapes(act).each() if s.is_box() and s.box.center().y == H]
    b = tie.box
    tie.box = db.Box(b.left, b.bottom, b.right - pitch, b.top)
    gone = [s for s in top.shapes(cont).each() if s.box.center().y == H and s.box.right > b.right - pitch]
    assert len(gone) == 1
    top.shapes(cont).erase(gone[0])


def test_tie_lines_follow_the_drawing():
    text = ".SUBCKT c Q VDD VPB\nMP1 Q Q VDD VPB sg13_lv_pmos w=1u l=130n\nRNTAP VDD VPB ntap1 A=1p P=4u\n.ENDS\n"
    one = lvs.cdl_with_drawn_ties(text, "c", [(0.5, 3.0)])
    assert "RNTAP VDD VPB ntap1 A=0.5p P=3u" in one and "A=1p" not in one
    two = lvs.cdl_with_drawn_ties(text, "c", [(0.5, 3.0), (0.25, 2.5)])
    assert "RNTAP VDD VPB ntap1 A=0.5p P=3u" in two and "RNTAP_1 VDD VPB ntap1 A=0.25p P=2.5u" in two
    assert lvs.cdl_with_drawn_ties(text, "c", []) == text            # none drawn: LVS finds it
    assert lvs.cdl_with_drawn_ties(text, "other", [(0.5, 3.0)]) == text


def test_tie_lines_per_island():
    """A hand CDL of two islands (its ntap1 lines bottom-up: VPB, then an inner net): each
    island's drawn ties land on its own nets; ties that do not match the islands all land on
    the first pair (LVS then finds the difference); groups that are not the drawn ties refused."""
    text = (".SUBCKT c Q VDD VPB\nMP1 Q Q VDD VPB sg13_lv_pmos w=1u l=130n\n"
            "MP2 Q Q VDD VPB_1 sg13_lv_pmos w=1u l=130n\n"
            "RNTAP VDD VPB ntap1 A=1p P=4u\nRNTAP_1 VDD VPB_1 ntap1 A=1p P=4u\n.ENDS\n")
    lower, upper = (0.28, 2.49), (0.43, 3.49)
    got = lvs.cdl_with_drawn_ties(text, "c", sorted([lower, upper]), [[lower], [upper]])
    assert "RNTAP VDD VPB ntap1 A=0.28p P=2.49u" in got
    assert "RNTAP_1 VDD VPB_1 ntap1 A=0.43p P=3.49u" in got
    swapped = lvs.cdl_with_drawn_ties(text, "c", sorted([lower, upper]), [[upper], [lower]])
    assert "RNTAP VDD VPB ntap1 A=0.43p P=3.49u" in swapped
    # one island drawn where the hand CDL has two: every tie on the first pair
    one = lvs.cdl_with_drawn_ties(text, "c", sorted([lower, upper]), [[lower, upper]])
    assert "VPB_1 ntap1" not in one and one.count("VDD VPB ntap1") == 2
    # an island without a tie: its line is gone (LVS finds it missing)
    bare = lvs.cdl_with_drawn_ties(text, "c", [lower], [[lower], []])
    assert "VPB_1 ntap1" not in bare and "RNTAP VDD VPB ntap1 A=0.28p" in bare
    with pytest.raises(CheckError):
        lvs.cdl_with_drawn_ties(text, "c", [lower], [[upper], []])


def test_drawn_tie_of_the_reference_is_the_hand_cdls(ref_gds):
    ly = L.read_gds(ref_gds)
    (tie,) = lvs.drawn_nwell_ties(ly, CELL)
    hand = (column.config.cell_dir(CELL) / f"{CELL}.cdl").read_text()
    m = re.search(r"ntap1 A=([\d.]+)p P=([\d.]+)u", hand)
    assert tie == (float(m.group(1)), float(m.group(2)))


def test_a_tie_drawn_shorter_matches_in_a_grade_only(ref_gds, tmp_path, tap_gds):
    """Drawn one contact shorter than the reference's: with the ties sized as drawn (a grade)
    the slice alone and the column match; against the hand CDL as committed (sign-off) both
    lose."""
    gds = damaged(ref_gds, tmp_path, _shorter_tie, f"{CELL}.gds")
    ly = L.read_gds(gds)
    assert lvs.drawn_nwell_ties(ly, CELL) != lvs.drawn_nwell_ties(L.read_gds(ref_gds), CELL)
    col = column.build([(tap_gds, "MX"), (gds, "R0"), (gds, "MX"), (tap_gds, "R0")], top="tie_col")
    for drawn in (True, False):
        run = tmp_path / ("drawn" if drawn else "hand")
        g, n, top = lvs.slice_for_lvs(gds, CELL, run / "alone" / "in", ties_as_drawn=drawn)
        assert lvs.run(g, n, top, run / "alone").match is drawn
        column.write(col, run / "col", ties_as_drawn=drawn)
        assert lvs.run(col.flat_gds, col.cdl, col.topcell, run / "col_lvs").match is drawn


@pytest.mark.parametrize("drawn", [True, False], ids=["grade", "signoff"])
def test_no_tie_loses_lvs(ref_gds, tmp_path, drawn):
    """The tie's Activ and contacts gone (its label kept): the slice's LVS does not match, in a
    grade (ties sized as drawn) and in the sign-off (the hand CDL as committed)."""
    def edit(ly, top):
        act, cont = ly.layer(*L.layer("Activ")), ly.layer(*L.layer("Cont"))
        (tie,) = [s for s in top.shapes(act).each() if s.is_box() and s.box.center().y == H]
        top.shapes(act).erase(tie)
        for s in [s for s in top.shapes(cont).each() if s.box.center().y == H]:
            top.shapes(cont).erase(s)
    gds = damaged(ref_gds, tmp_path, edit, f"{CELL}.gds")
    g, n, top = lvs.slice_for_lvs(gds, CELL, tmp_path / "alone" / "in", ties_as_drawn=drawn)
    assert not lvs.run(g, n, top, tmp_path / "alone").match
