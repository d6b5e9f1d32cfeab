"""Cells: generator output and hand CDL against spec.yaml (sizes, pins, tie A/P)."""
import re
import subprocess
import sys

import klayout.db as db
import pytest

from flindra import cdl, column, template
from flindra import layout as L
from flindra.config import REPO, cell_dir, spec

CELLS = ["fl_tap", "fl_schm_inv_x1", "fl_tspc_div2_x1"]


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


# the TSPC divide-by-2 (cells/fl_tspc_div2_x1): d, g, s, b of each device; the clocked device of
# every stack next to the stage's output node (MP2 at X, MN3 at Y, MN4 at QB)
TSPC = {
    "MP1": ("n1", "QB", "VDD", "VPB"), "MP2": ("X", "CLK", "n1", "VPB"), "MN1": ("X", "QB", "VSS", "VNB"),
    "MP3": ("Y", "CLK", "VDD", "VPB"), "MN3": ("Y", "CLK", "n2", "VNB"), "MN2": ("n2", "X", "VSS", "VNB"),
    "MP4": ("QB", "Y", "VDD", "VPB"), "MN4": ("QB", "CLK", "n3", "VNB"), "MN5": ("n3", "Y", "VSS", "VNB"),
    "MP5": ("Q", "QB", "VDD", "VPB"), "MN6": ("Q", "QB", "VSS", "VNB"),
}


def test_tspc_cdl_is_the_divider():
    lines = _mos_lines("fl_tspc_div2_x1")
    assert {w[0]: tuple(w[1:5]) for w in lines} == TSPC
    for words in lines:
        want = spec()["kit"]["pmos"] if words[0].startswith("MP") else spec()["kit"]["nmos"]
        assert words[5] == want, words


def test_tspc_cdl_sizes_are_spec():
    sizes = spec()["cells"]["fl_tspc_div2_x1"]["sizes"]
    lines = _mos_lines("fl_tspc_div2_x1")
    assert {w[0] for w in lines} == set(sizes)
    for words in lines:
        params = dict(w.split("=") for w in words[6:])
        assert _si(params["w"]) == pytest.approx(sizes[words[0]]["w"], abs=1e-9), words
        assert _si(params["l"]) == pytest.approx(sizes[words[0]]["l"], abs=1e-9), words
        assert params["m"] == "1" and params["ng"] == "1"


def test_tspc_cdl_tie_matches_drawn_tie():
    """The slice's own N+ tie (ntap1, VDD to VPB): A and P as the generator draws them."""
    out = subprocess.run([sys.executable, str(cell_dir("fl_tspc_div2_x1") / "fl_tspc_div2_x1.py"),
                          "--tie-params"], capture_output=True, text=True, check=True, cwd=REPO).stdout
    m = re.search(r"^ntap1: A=([\d.]+) um2 P=([\d.]+) um$", out, re.M)
    assert m, out
    ties = [ln.split() for ln in cdl.logical_lines((cell_dir("fl_tspc_div2_x1") / "fl_tspc_div2_x1.cdl").read_text())
            if ln.upper().startswith("R")]
    assert len(ties) == 1 and ties[0][1:4] == ["VDD", "VPB", "ntap1"], ties
    p = dict(x.split("=") for x in ties[0][4:])
    assert (float(p["A"][:-1]), float(p["P"][:-1])) == (float(m.group(1)), float(m.group(2)))


def test_tspc_verilog_ports_are_the_pins():
    """The Verilog model's ports: the signal pins of spec.yaml in order, then (USE_POWER_PINS)
    the supplies and bodies in order."""
    text = (cell_dir("fl_tspc_div2_x1") / "fl_tspc_div2_x1.v").read_text()
    head = re.search(r"module\s+fl_tspc_div2_x1\s*\((.*?)\);", text, re.S).group(1)
    words = re.findall(r"\b[A-Z]+\b", head.replace("USE_POWER_PINS", ""))
    assert words == spec()["cells"]["fl_tspc_div2_x1"]["pins"][:2] + ["VDD", "VSS", "VPB", "VNB"]
    assert words == spec()["cells"]["fl_tspc_div2_x1"]["pins"][:2] + spec()["cells"]["fl_tspc_div2_x1"]["pins"][2:]


@pytest.mark.parametrize("cell", CELLS)
def test_generator_output(cell, tmp_path):
    gds = column.generate_cell(cell, tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    assert [c.name for c in ly.top_cells()] == [cell]
    assert ly.dbu == spec()["kit"]["dbu_um"]
    bbox = ly.top_cell().bbox()
    assert bbox.width() == round(spec()["template"]["slice_width"] / ly.dbu)
    rows = spec()["cells"][cell].get("rows", 1)
    pr = ly.top_cell().bbox_per_layer(ly.find_layer(*L.layer("prBoundary.boundary")))
    assert pr.height() == rows * round(spec()["template"]["slice_height"] / ly.dbu)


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
