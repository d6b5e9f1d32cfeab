"""Cells: generator output and hand CDL against spec.yaml (sizes, pins, tie A/P)."""
import re
import subprocess
import sys

import klayout.db as db
import pytest

from flindra import cdl, column, template
from flindra.config import REPO, cell_dir, spec

CELLS = ["fl_tap", "fl_schm_inv_x1"]


def _mos_lines(cell):
    text = (cell_dir(cell) / f"{cell}.cdl").read_text()
    return [ln.split() for ln in cdl.logical_lines(text) if ln.upper().startswith("M")]


def _si(word):
    m = re.fullmatch(r"([\d.]+)(u|n)", word)
    assert m, word
    return float(m.group(1)) * (1.0 if m.group(2) == "u" else 1e-3)


def test_schmitt_cdl_sizes_are_spec():
    sizes = spec()["cells"]["fl_schm_inv_x1"]["sizes"]
    lines = _mos_lines("fl_schm_inv_x1")
    assert len(lines) == 6
    for words in lines:
        params = dict(w.split("=") for w in words[6:])
        model = words[5]
        want_w = sizes["wn"] if model == spec()["kit"]["nmos"] else sizes["wp"]
        assert model in (spec()["kit"]["nmos"], spec()["kit"]["pmos"])
        assert _si(params["w"]) == pytest.approx(want_w, abs=1e-9), words
        assert _si(params["l"]) == pytest.approx(sizes["l"], abs=1e-9), words
        assert params["m"] == "1" and params["ng"] == "1"


def test_schmitt_cdl_is_fig8():
    """Mn1/Mn/Mn0 and Mp1/Mp/Mp0 of Fig. 8, bodies on VNB/VPB."""
    conn = {w[0]: tuple(w[1:5]) for w in _mos_lines("fl_schm_inv_x1")}
    assert conn == {
        "MN1": ("n1", "A", "VSS", "VNB"), "MN": ("Y", "A", "n1", "VNB"), "MN0": ("VDD", "Y", "n1", "VNB"),
        "MP1": ("n2", "A", "VDD", "VPB"), "MP": ("Y", "A", "n2", "VPB"), "MP0": ("VSS", "Y", "n2", "VPB"),
    }


def test_tap_cdl_matches_drawn_ties():
    """The tap CDL's A/P are the drawn ties' (the kit LVS compares them with a relative 1e-6)."""
    out = subprocess.run([sys.executable, str(cell_dir("fl_tap") / "fl_tap.py"), "--tie-params"],
                         capture_output=True, text=True, check=True, cwd=REPO).stdout
    drawn = {m.group(1): (float(m.group(2)), float(m.group(3)))
             for m in re.finditer(r"^(ntap1|ptap1): A=([\d.]+) um2 P=([\d.]+) um$", out, re.M)}
    text = (cell_dir("fl_tap") / "fl_tap.cdl").read_text()
    written = {}
    for ln in cdl.logical_lines(text):
        w = ln.split()
        if w[0].upper().startswith("R"):
            p = dict(x.split("=") for x in w[4:])
            assert p["A"].endswith("p") and p["P"].endswith("u")
            written[w[3]] = (float(p["A"][:-1]), float(p["P"][:-1]))
    assert set(drawn) == {"ntap1", "ptap1"} and written == drawn


@pytest.mark.parametrize("cell", CELLS)
def test_generator_output(cell, tmp_path):
    gds = column.generate_cell(cell, tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == [cell]
    assert ly.dbu == spec()["kit"]["dbu_um"]
    bbox = ly.top_cell().bbox()
    assert bbox.width() == round(spec()["template"]["slice_width"] / ly.dbu)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_fits_template(cell, tmp_path):
    gds = column.generate_cell(cell, tmp_path)
    items = {i: (ok, r) for i, ok, r in template.check(gds, cell)}
    bad = {i: r for i, (ok, r) in items.items() if not ok}
    if cell == "fl_tap":
        # the tap slice has no pSD over its NWell half: its N+ tie sits there (docs/template.md)
        assert set(bad) == {"pSD edge"}, bad
    else:
        assert bad == {}


def test_generators_read_only_rule_table_values():
    """No length literal in um in a generator: every dimension comes from the rule table or the
    specification (names, not numbers)."""
    for cell in CELLS:
        src = (cell_dir(cell) / f"{cell}.py").read_text()
        code = "\n".join(ln.split("#", 1)[0] for ln in src.splitlines())
        floats = re.findall(r"(?<![\w.])\d+\.\d+(?![\w.])", code)
        assert floats == [], (cell, floats)
