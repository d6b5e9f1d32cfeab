"""LVS of a lab slice: the slice alone with its own labels (flindra/lvs.py slice_for_lvs), the
column, and the port order. The comparison's messages are read from the LVS database and put in
the student's words; each term of the verdict fails alone in a planted case while the others
pass; bad inputs are errors, a slice without the lab's top cell is a miss."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from conftest import truncated_copy
from flindra import column, config, grade, lvs
from flindra import layout as L
from flindra.config import CheckError, Miss, spec

CELL = "fl_schm_inv_x1"


def test_explain_port_messages():
    assert lvs.explain("Port mismatch '$3' vs. 'VSS'") == \
        "port VSS: the layout net that LVS pairs with it has no label"
    assert lvs.explain("Port mismatch 'A,VDD' vs. 'A'") == \
        "port A: the layout net that LVS pairs with it is labelled A,VDD"
    other = "Net $2 is not matching any net from reference netlist"
    assert lvs.explain(other) == other


def test_read_messages(tmp_path):
    db_text = (" X(top TOP 1\n  L(\n   M(E B('Port mismatch \\'$3\\' vs. \\'VSS\\''))\n"
               "   M(W B('a warning'))\n   M(E B('Net $2 is not matching'))\n  )\n )\n")
    (tmp_path / "x.lvsdb").write_text(db_text)
    assert lvs.read_messages(tmp_path / "x.lvsdb") == ["Port mismatch '$3' vs. 'VSS'",
                                                       "Net $2 is not matching"]
    assert lvs.read_messages(tmp_path / "none.lvsdb") == []


def test_summary_lists_the_messages(tmp_path):
    res = lvs.LvsResult(log=tmp_path / "x.log", match=False, extracted=None,
                        messages=[f"Port mismatch '$%d' vs. 'P%d'" % (i, i) for i in range(6)])
    text = res.summary()
    assert text.startswith("netlists don't match: port P0") and text.endswith("2 more")
    assert lvs.LvsResult(tmp_path, True, None).summary() == "netlists match"


@pytest.fixture(scope="module")
def ref_gds(tmp_path_factory):
    return column.generate_cell(CELL, tmp_path_factory.mktemp("ref"))


def test_slice_for_lvs_refusals(ref_gds, tmp_path, monkeypatch):
    with pytest.raises(CheckError):
        lvs.slice_for_lvs(tmp_path / "none.gds", CELL, tmp_path / "a")
    with pytest.raises(CheckError):
        lvs.slice_for_lvs(truncated_copy(ref_gds, tmp_path / "bad.gds"), CELL, tmp_path / "b")
    ly = db.Layout()
    ly.read(str(ref_gds))
    ly.top_cell().name = "not_the_cell"
    renamed = tmp_path / "renamed.gds"
    ly.write(str(renamed))
    with pytest.raises(Miss, match=f"named {CELL}"):
        lvs.slice_for_lvs(renamed, CELL, tmp_path / "c")
    monkeypatch.setattr(config, "CELLS", tmp_path / "no_cells")
    with pytest.raises(CheckError, match="hand CDL missing"):
        lvs.slice_for_lvs(ref_gds, CELL, tmp_path / "d")


def test_wrapper_keeps_labels_and_maps_pins_by_name(ref_gds, tmp_path, monkeypatch):
    """The wrapper's ports are the spec's pins less the bodies; its instance follows the hand
    CDL's own pin order by name (a hand CDL with Y and A exchanged in its .subckt line gets them
    exchanged in the instance too), the bodies on internal nets; every label of the slice is in
    the wrapper's GDS."""
    hand = (config.cell_dir(CELL) / f"{CELL}.cdl").read_text()
    swapped = hand.replace(f".SUBCKT {CELL} Y A ", f".SUBCKT {CELL} A Y ")
    assert swapped != hand
    cells = tmp_path / "cells"
    (cells / CELL).mkdir(parents=True)
    (cells / CELL / f"{CELL}.cdl").write_text(swapped)
    monkeypatch.setattr(config, "CELLS", cells)
    gds, cdl, top = lvs.slice_for_lvs(ref_gds, CELL, tmp_path / "w")
    text = cdl.read_text()
    ports = [p for p in spec()["cells"][CELL]["pins"] if p not in ("VPB", "VNB")]
    assert f".SUBCKT {top} {' '.join(ports)}\n" in text
    assert f"X0 A Y VDD VSS VPB_body VNB_body {CELL}\n" in text
    ly = db.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == [top] and ly.cells() == 1
    li = ly.find_layer(*L.layer("Metal1.text"))
    got = sorted(s.text.string for s in ly.top_cell().shapes(li).each() if s.is_text())
    assert got == sorted(ports)


def _variant(ref_gds, out, edit):
    ly = db.Layout()
    ly.read(str(ref_gds))
    edit(ly, ly.top_cell())
    out.mkdir(parents=True)
    path = out / f"{CELL}.gds"
    ly.write(str(path))
    return path


def _vss_on_n1(ly, top):
    """The VSS label off the rail, onto the n1 wire (the same place as the lab-1 fault)."""
    import importlib.util
    spec_ = importlib.util.spec_from_file_location("c", config.cell_dir(CELL) / f"{CELL}.py")
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    s = L.Slice(CELL)
    s.frame()
    g = mod.Geometry(s)
    li = ly.layer(*L.layer("Metal1.text"))
    (vss,) = [t for t in top.shapes(li).each() if t.text.string == "VSS"]
    vss.text = db.Text("VSS", db.Trans(L.grid_floor((g.c2 + g.xc) // 2),
                                       L.grid_floor((g.t_n1[0] + g.t_n1[1]) // 2)))


def _nwell_short_of_the_top(ly, top):
    """The NWell ends 0.08 um under the VDD edge (still NW.c around the PMOS Activ): alone the
    slice's PMOS bodies are one net; in the column its NWell no longer meets the tap's."""
    li = ly.layer(*L.layer("NWell"))
    (nw,) = list(top.shapes(li).each())
    b = nw.box
    nw.box = db.Box(b.left, b.bottom, b.right, b.top - 80)


def test_each_term_of_the_lvs_verdict_fails_alone(ref_gds, tmp_path):
    """Kit LVS runs: the reference passes both runs and the port order; a VSS label on an inner
    net fails the slice run alone (the column's labels are the column's); an NWell that does not
    reach the VDD edge fails the column run alone (the slice alone has one NWell). The port
    order failing alone is tests/test_41_damage.py's ports_swapped copy."""
    variants = {"reference": None, "vss_on_n1": _vss_on_n1, "nwell_short": _nwell_short_of_the_top}

    def one(name):
        gds = ref_gds if variants[name] is None else _variant(ref_gds, tmp_path / name / "cell",
                                                                variants[name])
        return grade._check_lvs(CELL, gds, tmp_path / name, 1)

    with ThreadPoolExecutor(max_workers=3) as pool:
        lines = dict(zip(variants, pool.map(one, variants)))
    ref = lines["reference"]
    assert ref.score == 1, ref.render()
    assert "slice with its labels: netlists match; column: netlists match; ports in spec order" \
        in ref.reason
    vss = lines["vss_on_n1"]
    assert vss.score == 0 and not vss.error, vss.render()
    assert "slice with its labels: netlists don't match: port VSS" in vss.reason
    assert "column: netlists match; ports in spec order" in vss.reason
    nw = lines["nwell_short"]
    assert nw.score == 0 and not nw.error, nw.render()
    assert "slice with its labels: netlists match; column: netlists don't match" in nw.reason
