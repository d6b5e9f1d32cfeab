"""Columns: every NWell island tied (shown by the kit LVS's extracted netlist of the lab column),
the tap policy refused when broken, and the kit DRC on a column with one island untapped and
one Metal1 gap just under M1.b beside one exactly at it."""
import re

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
