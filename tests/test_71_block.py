"""The routed block (flindra/block.py, docs/block.md): every central cell placed on the
FlindraSlice site and routed by OpenROAD, OpenSTA on the routed netlist with our Liberty, our
cells' GDS merged into the routed GDS, the kit's DRC (no density) and LVS against a netlist
built from the hand CDLs.

Every signal pin of every instance is wired (the case c-block-open-pins: the prescaler's Q into
the Schmitt input A is the committed netlist); two other wirings are placed and routed too.

Planted cases (patches in tests/damage/block/, applied to a copy of the repository): a LEF pin
moved off its shape; a two-row slice on a row whose bottom rail is VDD; the Schmitt inverter's A
put back under the D pass-through, where no router reaches it. Garbled inputs: a DEF cut short,
no openroad, a Liberty cut short, a route log without its count. Limits: slack just below 0 at
one corner and kind while the rest pass; a slice on each kind of wrong row; one pin left open."""
import re
import shutil

import pytest

from conftest import apply_patch, block_in_copies, patch_header, repo_copy, truncated_copy
from flindra import block, config
from flindra.config import REPO, CheckError, Miss, spec

B = spec()["block"]
PATCHES = sorted((REPO / "tests" / "damage" / "block").glob("*.patch"))


@pytest.fixture(scope="module")
def block_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("block")
    return run, block.run(run)


def test_block_passes(block_run):
    run, res = block_run
    assert res.open_pins == [] and block.open_pins(REPO / B["netlist"]) == []
    assert res.rails == []
    assert res.drc.clean, res.drc.summary()
    assert res.lvs.match, res.lvs.summary()
    assert block.slack_problems(res.slack) == []
    assert set(res.slack) == set(spec()["corners"])
    assert res.problems() == []


def test_block_uses_every_central_cell(block_run):
    """Every central cell is placed (the one-, two- and four-row slices among them), every
    slice on the core's rows, and the netlist's instances all in the DEF."""
    run, _res = block_run
    d = block.read_def(run / f"{B['top']}.def")
    placed = {c for _n, c, *_r in d.comps}
    assert placed == set(spec()["views"]["cells"])
    assert {block.cell_rows(c) for c in placed} == {1, 2, 4}
    _top, _ports, insts = block.read_netlist(REPO / B["netlist"])
    assert set(insts) <= {n for n, *_r in d.comps}
    assert len(d.rows) == B["core"]["rows"]


def test_sdc_holds_the_spec_values():
    text = (REPO / B["sdc_file"]).read_text()
    s = B["sdc"]
    m = re.search(r"^create_clock -name (\S+) -period (\S+) \[get_ports (\S+)\]", text, re.M)
    assert m and (m.group(1), float(m.group(2)), m.group(3)) == \
        (s["clock"], s["period_ns"], s["clock_port"])
    ins = re.findall(r"^set_input_delay (\S+) -clock (\S+) ", text, re.M)
    outs = re.findall(r"^set_output_delay (\S+) -clock (\S+) ", text, re.M)
    assert ins and all((float(v), c) == (s["input_delay_ns"], s["clock"]) for v, c in ins)
    assert outs and all((float(v), c) == (s["output_delay_ns"], s["clock"]) for v, c in outs)
    assert s["period_ns"] == spec()["views"]["sta"]["clock_period_ns"]


# ---------------------------------------------------------------------------------------------
# planted cases, each in a copy of the repository

@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    return block_in_copies(PATCHES, tmp_path_factory)


def test_planted_cases_exist():
    assert [p.stem for p in PATCHES] == ["lef_pin_moved", "schmitt_a_under_passthrough",
                                         "slice_on_odd_row"]
    for p in PATCHES:
        assert "deliberate test bug" in p.read_text().splitlines()[0].lower()
        assert patch_header(p) == {}


def test_lef_pin_moved_fails_the_block(damaged):
    proc = damaged["lef_pin_moved"]
    out = proc.stdout + proc.stderr
    assert proc.returncode == 1 and "Traceback" not in out, out
    assert "LVS: netlists don't match" in proc.stdout, out
    assert re.search(r"^DRC: \d+ markers? \(.*M1\.d", proc.stdout, re.M), out


def test_slice_on_a_vdd_row_fails_rails_and_lvs(damaged):
    proc = damaged["slice_on_odd_row"]
    out = proc.stdout + proc.stderr
    assert proc.returncode == 1 and "Traceback" not in out, out
    assert "u_div (fl_tspc_div2_x1, 2 rows, FS) stands on row 3, whose bottom rail is VDD" in out
    assert "LVS: netlists don't match" in out


def test_a_pin_under_a_passthrough_stops_the_router(damaged):
    """A's LEF shape put back under the D pass-through (as at commit 3bc1cc7): OpenROAD finds
    no access point for it, and the block cannot be routed (an error, exit 2)."""
    proc = damaged["schmitt_a_under_passthrough"]
    out = proc.stdout + proc.stderr
    assert proc.returncode == 2 and "Traceback" not in out, out
    assert "No access point for u_inv/A" in proc.stderr, out


def test_case_netlist_is_the_blocks(tmp_path):
    """The case c-block-open-pins (its patch in tests/fixtures/pin_access/) applied to the block
    netlist of commit 3bc1cc7 gives the committed netlist's instances and nets."""
    root = tmp_path / "case"
    (root / "block").mkdir(parents=True)
    (root / "block" / "fl_block.v").write_text(
        (REPO / "tests" / "fixtures" / "block_sta" / "fl_block_3bc1cc7.v").read_text())
    apply_patch(REPO / "tests" / "fixtures" / "pin_access" / "join_pre_q_to_inv_a.patch", root)
    case = block.read_netlist(root / "block" / "fl_block.v")
    assert case == block.read_netlist(REPO / B["netlist"])
    assert block.open_pins(root / "block" / "fl_block.v") == []


OTHER_WIRINGS = {
    # the TSPC's output into the Schmitt input; the prescaler's output leaves the block
    "div_into_schmitt": ("fl_div23_x1 u_pre (.CLK(clk_in), .MC(mc), .Q(q_inv));",
                         "fl_tspc_div2_x1 u_div (.CLK(clk_in), .Q(q_div));",
                         "fl_schm_inv_x1 u_inv (.A(q_div), .Y(sy));"),
    # the input through the Schmitt inverter into MC
    "mc_through_schmitt": ("fl_div23_x1 u_pre (.CLK(clk_in), .MC(mc_n), .Q(q_inv));",
                           "fl_tspc_div2_x1 u_div (.CLK(clk_in), .Q(q_div));",
                           "fl_schm_inv_x1 u_inv (.A(mc), .Y(mc_n));"),
}


@pytest.mark.parametrize("wiring", list(OTHER_WIRINGS))
def test_other_wirings_route(wiring, tmp_path):
    """Every signal pin wired another way: placed and routed with no violation (each pin has an
    access point whatever net it is on)."""
    root = repo_copy(tmp_path / "repo")
    v = root / B["netlist"]
    text = v.read_text()
    head = text[:text.index("  fl_div23_x1 u_pre")]
    if wiring == "div_into_schmitt":
        head = head.replace("  output q_inv;\n", "  output q_inv;\n  wire sy;\n")
    v.write_text(head + "".join(f"  {ln}\n" for ln in OTHER_WIRINGS[wiring]) + "endmodule\n")
    assert block.open_pins(v) == []
    d = block.read_def(block.place_route(tmp_path / "run", root))
    assert {n for n, *_r in d.comps} >= {"u_pre", "u_div", "u_inv"}


# ---------------------------------------------------------------------------------------------
# the verdicts on planted values

@pytest.mark.parametrize("corner", list(spec()["corners"]))
@pytest.mark.parametrize("kind", ["max", "min"])
def test_slack_just_below_zero_fails_alone(corner, kind):
    good = {c: {"max": 0.5, "min": 0.02} for c in spec()["corners"]}
    assert block.slack_problems(good) == []
    at = {c: dict(v) for c, v in good.items()}
    at[corner][kind] = 0.0
    assert block.slack_problems(at) == []
    bad = {c: dict(v) for c, v in good.items()}
    bad[corner][kind] = -1e-6
    got = block.slack_problems(bad)
    assert len(got) == 1 and got[0].startswith(f"{corner} {'setup' if kind == 'max' else 'hold'}")
    assert "(must be at least 0.000000 ns)" in got[0], got


def test_slack_missing_is_an_error():
    with pytest.raises(CheckError):
        block.slack_problems({next(iter(spec()["corners"])): {"max": 1.0, "min": 1.0}})
    with pytest.raises(CheckError):
        block.slack_problems({c: {"max": 1.0} for c in spec()["corners"]})


def _def(comps):
    h = 3780
    rows = [(11340 + i * h, "N" if i % 2 == 0 else "FS") for i in range(8)]
    return block.Def(1000, rows, h, comps, [])


@pytest.mark.parametrize("cell,row,orient,ok", [
    ("fl_schm_inv_x1", 0, "N", True), ("fl_schm_inv_x1", 1, "FS", True),
    ("fl_schm_inv_x1", 1, "N", False), ("fl_schm_inv_x1", 0, "FS", False),
    ("fl_tspc_div2_x1", 2, "N", True), ("fl_tspc_div2_x1", 2, "FS", True),
    ("fl_tspc_div2_x1", 3, "N", False), ("fl_tspc_div2_x1", 3, "FS", False),
    ("fl_div23_x1", 4, "N", True), ("fl_div23_x1", 5, "N", False),
    ("fl_div23_x1", 6, "N", False),                     # four rows from row 6 leave the core
])
def test_rail_check(cell, row, orient, ok):
    d = _def([("u", cell, 8640, 11340 + row * 3780, orient), ("t", "fl_tap", 8640, 11340, "N")])
    got = block.rail_problems(d)
    assert (got == []) is ok, got


def test_route_log_reading():
    assert block.read_route_log("[INFO DRT-0199]   Number of violations = 7.\n"
                                "[INFO DRT-0199]   Number of violations = 0.\n") == 0
    with pytest.raises(Miss):
        block.read_route_log("[INFO DRT-0199]   Number of violations = 1.\n")
    with pytest.raises(CheckError):
        block.read_route_log("[INFO DRT-0180] Post processing.\n")          # no count
    with pytest.raises(CheckError):
        block.read_route_log("[ERROR DRT-0073] No access point for u/A (x).\n"
                             "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(CheckError):
        block.read_route_log("[INFO DRT-0199]   Number of violations = 0.\n", returncode=1)


def test_garbled_inputs_are_errors(block_run, tmp_path, monkeypatch):
    run, _res = block_run
    with pytest.raises(CheckError):
        block.read_def(truncated_copy(run / f"{B['top']}.def", tmp_path / "cut.def"))
    with pytest.raises(CheckError):
        block.read_def(tmp_path / "none.def")
    lib = truncated_copy(block.liberty("tt"), tmp_path / "cut.lib")
    monkeypatch.setattr(block, "liberty", lambda corner: lib)
    with pytest.raises(CheckError):
        block.sta(tmp_path / "sta", run / f"{B['top']}_routed.v",
                  len(block.read_def(run / f"{B['top']}.def").comps))
    monkeypatch.undo()
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(CheckError, match="openroad"):
        block.place_route(tmp_path / "pr")


def test_sta_refuses_a_netlist_of_another_count(block_run, tmp_path):
    run, _res = block_run
    n = len(block.read_def(run / f"{B['top']}.def").comps)
    with pytest.raises(CheckError, match="instances"):
        block.sta(tmp_path / "sta", run / f"{B['top']}_routed.v", n + 1)


def test_an_open_pin_fails(tmp_path):
    """The committed netlist wires every signal pin; one pin left open (u_div's CLK, or the
    prescaler's Q) is a problem naming it."""
    v = REPO / B["netlist"]
    assert block.open_pin_problems(v) == []
    for name, old, new in (("u_div/CLK", ".CLK(clk_in), .Q(q_div)", ".CLK(), .Q(q_div)"),
                           ("u_pre/Q", ".Q(pre_q));", ".Q());")):
        more = tmp_path / f"{name.replace('/', '_')}.v"
        assert old in v.read_text()
        more.write_text(v.read_text().replace(old, new))
        got = block.open_pin_problems(more)
        assert len(got) == 1 and name in got[0] and "left open" in got[0], got


def test_sta_on_a_clock_that_times_nothing_is_an_error(block_run, tmp_path, monkeypatch):
    """An SDC whose clock names no port of the netlist: OpenSTA warns and times nothing (its
    worst slack is its infinity); an error, never a pass."""
    run, _res = block_run
    sdc = tmp_path / "bad.sdc"
    sdc.write_text((REPO / B["sdc_file"]).read_text().replace("[get_ports clk_in]", "[get_ports nosuch]"))
    real = block.settings()
    monkeypatch.setattr(block, "settings", lambda: {**real, "sdc_file": sdc})
    with pytest.raises(CheckError):
        block.sta(tmp_path / "sta", run / f"{B['top']}_routed.v",
                  len(block.read_def(run / f"{B['top']}.def").comps))


def test_a_slice_off_the_rows_is_a_miss(tmp_path):
    d = _def([("u_pre", "fl_div23_x1", 17280, 11340 + 2 * 3780, "N"),
              ("u_inv", "fl_schm_inv_x1", 8640, 11340, "N"),
              ("u_div", "fl_tspc_div2_x1", 8640, 11340 + 7 * 3780, "N")])
    assert any("not on the core's rows" in p for p in block.rail_problems(d))
    with pytest.raises(Miss, match="not on the core's rows"):
        block.block_cdl(d, REPO / B["netlist"], tmp_path / "x.cdl")
