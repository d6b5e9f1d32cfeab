"""Columns and blocks: every NWell island tied (shown by the kit LVS's extracted netlist of the
lab column), the tap policy refused when broken, the kit DRC on a column with one island
untapped and one Metal1 gap just under M1.b beside one exactly at it, and the lab block (slices
side by side in R0 and MX rows): clean for the reference, Act.b across a shared side edge just
past the limit in one pair of each orientation while the pairs exactly at it pass."""
import klayout.db as db
import pytest

from flindra import column, drc, lvs
from flindra import layout as L
from flindra.config import CheckError, spec

CELL = "fl_schm_inv_x1"


def _extracted_devices(path):
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    devs = []
    for ln in lines:
        w = ln.split()
        if w[0].startswith("M"):
            devs.append(("mos", w[5], w[1:5]))
        elif w[0].startswith("R"):
            devs.append(("tap", w[3], w[1:3]))
    return devs


def test_every_nwell_island_tied_in_lvs(ref_grade):
    """In the lab column the kit LVS extracts one ntap1 per NWell island: each PMOS body is the
    WELL terminal of an ntap1 whose TIE is VDD, each NMOS body that of a ptap1 tied to VSS."""
    (cir,) = (ref_grade.run / "lvs").glob("*_extracted.cir")
    devs = _extracted_devices(cir)
    ntap_wells = {n[1] for k, m, n in devs if k == "tap" and m == "ntap1" and n[0] == "VDD"}
    ptap_wells = {n[1] for k, m, n in devs if k == "tap" and m == "ptap1" and n[0] == "VSS"}
    pmos_bodies = {n[3] for k, m, n in devs if k == "mos" and m == spec()["kit"]["pmos"]}
    nmos_bodies = {n[3] for k, m, n in devs if k == "mos" and m == spec()["kit"]["nmos"]}
    islands = len(column.lab_column_cells(CELL)) // spec()["template"]["tap_every"]
    assert len(pmos_bodies) == islands and pmos_bodies == ntap_wells
    assert len(nmos_bodies) == 1 and nmos_bodies == ptap_wells
    assert sum(1 for k, m, n in devs if k == "mos") == 12


def test_untapped_island_refused(tmp_path):
    cells = [("fl_tap", "R0"), (CELL, "MX"), (CELL, "R0"), (CELL, "MX")]
    gds = {c: column.generate_cell(c, tmp_path) for c in {"fl_tap", CELL}}
    with pytest.raises(CheckError, match="tap"):
        column.build([(gds[c], o) for c, o in cells])


def test_orientation_must_alternate(tmp_path):
    gds = {c: column.generate_cell(c, tmp_path) for c in {"fl_tap", CELL}}
    with pytest.raises(CheckError):
        column.build([(gds["fl_tap"], "R0"), (gds[CELL], "R0")])


def test_moved_passthrough_is_a_broken_track(tmp_path):
    gds = {c: column.generate_cell(c, tmp_path) for c in {"fl_tap", CELL}}
    ly = db.Layout()
    ly.read(str(gds[CELL]))
    li = ly.layer(*L.layer("Metal2"))
    x = L.passthrough_tracks()["CLK"]
    (s,) = [s for s in ly.top_cell().shapes(li).each() if s.box.center().x == x]
    s.box = s.box.moved(L.tpl("x_grid"), 0)
    ly.top_cell().name = f"{CELL}_moved"     # a second slice of its own name in the column
    moved = tmp_path / "moved.gds"
    ly.write(str(moved))
    col = column.build([(gds["fl_tap"], "R0"), (moved, "MX"), (gds[CELL], "R0"), (gds["fl_tap"], "MX")])
    problems = column.passthrough_problems(col)
    assert len(problems) == 1 and problems[0].startswith("CLK")
    good = column.build([(gds[c], o) for c, o in column.lab_column_cells(CELL)])
    assert column.passthrough_problems(good) == []


def test_kit_drc_sees_untapped_island_and_m1_gap(tmp_path):
    """One kit DRC run on a damaged copy of the lab column: the top tap slice removed (its NWell
    island then has no tie: LU.a), and three Metal1 boxes beside the column, the first two
    M1.b - 5 nm apart (one M1.b marker), the last two exactly M1.b apart (none)."""
    col = column.build_lab_column(CELL, column.generate_cell(CELL, tmp_path / "cell"), tmp_path / "col")
    ly = db.Layout()
    ly.read(str(col.gds))
    top = ly.cell(col.topcell)
    taps = [i for i in top.each_inst() if i.cell.name == "fl_tap"]
    top_tap = max(taps, key=lambda i: i.trans.disp.y)
    top_tap.delete()
    m1 = ly.layer(*L.layer("Metal1"))
    side = 500                      # 0.5 um boxes, over M1.a and M1.d
    x0 = top.bbox().right + 2000
    gap = L.rule("M1_b")
    xs = [x0, x0 + side + gap - 5, x0 + 2 * side + 2 * gap - 5]
    for x in xs:
        top.shapes(m1).insert(db.Box(x, 0, x + side, side))
    damaged = tmp_path / "damaged.gds"
    ly.write(str(damaged))
    res = drc.run(damaged, col.topcell, tmp_path / "drc")
    assert res.counts["M1.b"] == 1, res.summary()
    assert res.counts["LU.a"] >= 1, res.summary()
    assert set(res.counts) == {"M1.b", "LU.a"}, res.summary()


def test_five_slice_column_other_order(tmp_path):
    """The cell against taps on both sides and with a single-slice island at the top:
    S:R0, T:MX, T:R0, S:MX, T:R0 is DRC-clean and matches its column CDL."""
    cells = [(CELL, "R0"), ("fl_tap", "MX"), ("fl_tap", "R0"), (CELL, "MX"), ("fl_tap", "R0")]
    gds = {c: column.generate_cell(c, tmp_path / "cells") for c in {"fl_tap", CELL}}
    col = column.build([(gds[c], o) for c, o in cells], top="fl_col5")
    column.write(col, tmp_path / "col")
    res = drc.run(col.gds, col.topcell, tmp_path / "drc")
    assert res.clean, res.summary()
    assert lvs.run(col.flat_gds, col.cdl, col.topcell, tmp_path / "lvs").match


# -- blocks: columns side by side (column.build_block), for the DRC of slices in rows ---------

def _block_gds(tmp_path):
    return {c: column.generate_cell(c, tmp_path / "cells") for c in ("fl_tap", CELL)}


def _markers_in_top(report, rule):
    """Bounding boxes (dbu, top-cell coordinates) of the edge-pair markers of `rule` in a KLayout
    report. The kit deck runs in deep mode: a marker may sit in a slice's cell, in its
    coordinates; it is mapped through every reference of that cell (recorded in the report)
    up to the top cell."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(report))
    top = r.top_cell_name

    def to_top(cell_id):
        cell = r.cell_by_id(cell_id)
        if cell.name() == top:
            return [db.DCplxTrans()]
        refs = list(cell.each_reference())
        assert refs, f"marker in cell {cell.name()} with no reference to {top}"
        return [up * ref.trans for ref in refs for up in to_top(ref.parent_cell_id)]

    out = []
    for item in r.each_item():
        if r.category_by_id(item.category_id()).name().strip("'\"") != rule:
            continue
        for value in item.each_value():
            assert value.is_edge_pair(), value
            for t in to_top(item.cell_id()):
                out.append((t * value.edge_pair()).bbox().to_itype(L.dbu_um()))
    return out


def test_lab_block_of_reference_is_drc_clean(tmp_path):
    """The lab block of the reference slice (three columns C1, C1, C2, rows T|T|S, S|S|T,
    S|S|T, T|T|S) is one layout with two NWell islands, continuous pass-through tracks in each
    column, and no marker in the kit DRC (main + extra rules, no density)."""
    cell_gds = column.generate_cell(CELL, tmp_path / "cell")
    blk = column.build_lab_block(CELL, cell_gds, tmp_path / "block")
    assert blk.gds == tmp_path / "block" / f"{CELL}_block.gds" and blk.gds.is_file()
    assert blk.ncols == 3 and blk.width == 3 * L.tpl("slice_width")
    assert blk.describe_rows.startswith("3 x 4 slices, rows bottom-up: fl_tap|fl_tap|")
    assert blk.nwell_islands() == [0, 0, 1, 1]
    assert [n for _y, n in blk.rails()] == ["VSS", "VDD", "VSS", "VDD", "VSS"]
    assert column.passthrough_problems(blk) == []
    res = drc.run(blk.gds, blk.topcell, tmp_path / "drc")
    assert res.clean, res.summary()


def _slice_copy(src, name, boxes, path):
    """A copy of slice GDS `src` with its top cell renamed `name` and Activ `boxes` added.

    Each box must be clear, inside its own slice, of the slice's Activ (Act.b), GatPoly
    (Gat.d), pSD (pSD.d) and NWell (NW.d): else the test's planted pair is not the only
    thing the DRC could flag.
    """
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    act = ly.layer(*L.layer("Activ"))
    for lname, key in (("Activ", "Act_b"), ("GatPoly", "Gat_d"), ("pSD", "pSD_d"), ("NWell", "NW_d")):
        have = db.Region(top.begin_shapes_rec(ly.layer(*L.layer(lname))))
        for b in boxes:
            near = have.interacting(db.Region(b).sized(L.rule(key) - 1))
            assert near.is_empty(), f"{name}: box {b} closer than {key} to {lname} {near}"
    for b in boxes:
        top.shapes(act).insert(b)
    top.name = name
    ly.write(str(path))
    return path


def test_kit_drc_sees_act_b_between_slices_in_rows(tmp_path):
    """One kit DRC run on the lab block built from damaged slice copies. Each copy adds N+
    Activ boxes (two contacts wide, one high: 2 Cnt.a + Cnt.b + 2 Cnt.c by Cnt.a + 2 Cnt.c; no
    contact drawn) in the NMOS half, pSD.d above the tap's P+ tie pSD, at half of Act.b from a
    slice edge, or one 5 nm grid step closer:
      row 0 (R0): T|T exactly Act.b apart (no marker), T|S Act.b - 5 nm (the right box moved);
      row 3 (MX): T|T Act.b - 5 nm (the left box moved), T|S exactly Act.b apart (no marker).
    Expected: Act.b markers only, and all of them at the two just-past pairs, each pair
    marked. The deck runs in deep mode and reported each of these two violations twice (4
    Act.b markers when this was run): once in the top cell and once inside the slice copy
    that is placed once (fl_tap_r_in, fl_schm_inv_x1_l_in), so the test maps every marker into
    the top cell and compares places, not a count of 2."""
    gds = _block_gds(tmp_path)
    w, h = L.tpl("slice_width"), L.tpl("slice_height")
    half = L.on_grid(L.rule("Act_b") // 2, "half of Act.b")
    assert 2 * half == L.rule("Act_b")
    step = L.grid_dbu()
    bw = 2 * L.rule("Cnt_a") + L.rule("Cnt_b") + 2 * L.rule("Cnt_c")
    bh = L.rule("Cnt_a") + 2 * L.rule("Cnt_c")
    tap = db.Layout()
    tap.read(str(gds["fl_tap"]))
    psd = db.Region(tap.top_cell().begin_shapes_rec(tap.layer(*L.layer("pSD"))))
    y0 = max(p.bbox().top for p in psd.each() if p.bbox().top < L.tpl("nwell_bottom")) + L.rule("pSD_d")
    assert y0 + bh + L.rule("NW_d") <= L.tpl("nwell_bottom")

    def left(gap):                 # box `gap` from the slice's left edge
        return db.Box(gap, y0, gap + bw, y0 + bh)

    def right(gap):                # box `gap` from the slice's right edge
        return db.Box(w - gap - bw, y0, w - gap, y0 + bh)

    d = tmp_path / "damaged"
    d.mkdir()
    t_r = _slice_copy(gds["fl_tap"], "fl_tap_r", [right(half)], d / "t_r.gds")
    t_lr = _slice_copy(gds["fl_tap"], "fl_tap_lr", [left(half), right(half)], d / "t_lr.gds")
    t_r_in = _slice_copy(gds["fl_tap"], "fl_tap_r_in", [right(half - step)], d / "t_r_in.gds")
    s_l = _slice_copy(gds[CELL], f"{CELL}_l", [left(half)], d / "s_l.gds")
    s_l_in = _slice_copy(gds[CELL], f"{CELL}_l_in", [left(half - step)], d / "s_l_in.gds")
    T, S = gds["fl_tap"], gds[CELL]
    stacks = [
        [(t_r, "R0"), (S, "MX"), (S, "R0"), (t_r_in, "MX")],
        [(t_lr, "R0"), (S, "MX"), (S, "R0"), (t_lr, "MX")],
        [(s_l_in, "R0"), (T, "MX"), (T, "R0"), (s_l, "MX")],
    ]
    blk = column.build_block(stacks, top="fl_block_act_b")
    column.write_gds(blk, tmp_path / "block")
    res = drc.run(blk.gds, blk.topcell, tmp_path / "drc")
    assert set(res.counts) == {"Act.b"}, res.summary()
    # where: row 0 between columns 1 and 2; row 3 (MX: the box mirrored) between columns 0 and 1
    want = {
        db.Box(2 * w - half, y0, 2 * w + half - step, y0 + bh),
        db.Box(w - half + step, 4 * h - y0 - bh, w + half, 4 * h - y0),
    }
    got = _markers_in_top(res.report, "Act.b")
    assert len(got) == res.counts["Act.b"] and set(got) == want, (res.summary(), got)


def test_block_refusals(tmp_path):
    """build_block refuses: a row of mixed orientation, an NWell island (rows 2-3) with a tap
    in no column, columns of unequal height; a block has no flat copy or CDL (LVS runs on the
    column); a pass-through moved in column 1 is reported for column 1."""
    gds = _block_gds(tmp_path)
    T, S = gds["fl_tap"], gds[CELL]
    good = [[(T, "R0"), (S, "MX"), (S, "R0"), (T, "MX")]] * 2
    blk = column.build_block(good)
    assert column.untapped_islands(blk) == [] and column.passthrough_problems(blk) == []
    mixed = [good[0], [(T, "MX"), (S, "R0"), (S, "MX"), (T, "R0")]]
    with pytest.raises(CheckError, match="row 0 mixes"):
        column.build_block(mixed)
    bare = [[(T, "R0"), (S, "MX"), (S, "R0"), (S, "MX")]] * 2
    with pytest.raises(CheckError, match=r"island\(s\) 1 \(rows 2, 3\).*no tap"):
        column.build_block(bare)
    with pytest.raises(CheckError, match="equal heights"):
        column.build_block([good[0], good[0][:2]])
    with pytest.raises(CheckError, match="alternate"):
        column.build_block([[(T, "R0"), (S, "R0")]] * 2)
    for step in (column.flat_for_lvs, column.column_cdl):
        with pytest.raises(CheckError, match="block"):
            step(blk)
    ly = db.Layout()
    ly.read(str(S))
    li = ly.layer(*L.layer("Metal2"))
    x = L.passthrough_tracks()["D"]
    (s,) = [s for s in ly.top_cell().shapes(li).each() if s.box.center().x == x]
    s.box = s.box.moved(L.tpl("x_grid"), 0)
    ly.top_cell().name = f"{CELL}_moved"
    moved = tmp_path / "moved.gds"
    ly.write(str(moved))
    problems = column.passthrough_problems(
        column.build_block([good[0], [(T, "R0"), (moved, "MX"), (S, "R0"), (T, "MX")]]))
    assert len(problems) == 1 and problems[0].startswith("column 1: D"), problems
