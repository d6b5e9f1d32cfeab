"""The routed block's STA figures held by a second method (flindra/tables_sta.py, block step 3).

- The two damages of the case c-block-sta-figures (tests/damage/block_sta/, each a one-line change
  of block.sta with a deliberate-test-bug header): every corner reads the tt Liberty; setup and
  hold read from each other's OpenSTA command. Each damaged copy's block run must stop with the
  disagreement, naming the corners and kinds that differ.
- The second method on the Liberty of commit 3bc1cc7 (tests/fixtures/block_sta/) and the block
  netlist of that commit gives the figures of the case's table (the issue's own computation:
  tt setup 1 - 0.09783 ns, hold 0.04250 ns; ss 1 - 0.15845 ns, 0.06591 ns).
- OpenSTA and the second method on netlists wired otherwise (a prescaler into the Schmitt input,
  a register into MC, an input through the Schmitt inverter into MC, two outputs), each with its
  instances in both orders: the same worst setup and hold slack at both corners.
- Unequal inputs in both orders: two output paths of different CLK->Q delays; worst setup is the
  period less the greater delay, worst hold the lesser delay, whichever instance comes first.
- Input and output delays other than 0, of each sign, on two wirings: both methods agree.
- The agreement limit (block.sta_agree_ns) just past and just inside, at each corner and kind
  alone; garbled inputs (an SDC line not read, a Liberty cut short, a cell the Liberty lacks, an
  unknown timing type, a related_pin of two pins, a combinational arc without timing_sense, an
  escaped net name, a clock on a data pin) are errors."""
import re

import pytest

from conftest import block_in_copies, patch_header, repo_copy, truncated_copy
from flindra import block, liberty, tables_sta
from flindra.config import REPO, CheckError, spec

B = spec()["block"]
FIX = REPO / "tests" / "fixtures" / "block_sta"
LIBS = {"tt": FIX / "flindra_typ_1p20V_25C.lib", "ss": FIX / "flindra_slow_1p08V_125C.lib"}
PATCHES = sorted((REPO / "tests" / "damage" / "block_sta").glob("*.patch"))
CORNERS = list(spec()["corners"])
# the case's table (c-block-sta-figures README): tspc CLK->Q fall and div23 MC hold fall at slew 0,
# load 0, from the Liberty of 3bc1cc7
CASE = {"tt": {"clkq_fall": 0.09783, "mc_setup": (0.08271, 0.04293), "mc_hold": (-0.08173, -0.04250),
               "max": 1 - 0.09783, "min": 0.04250},
        "ss": {"clkq_fall": 0.15845, "mc_setup": (0.13916, 0.06635), "mc_hold": (-0.13818, -0.06591),
               "max": 1 - 0.15845, "min": 0.06591}}
SDC = tables_sta.read_block_sdc(REPO / B["sdc_file"])


def test_fixture_corners_are_the_specs():
    assert set(LIBS) == set(CORNERS)
    for c, path in LIBS.items():
        assert path.name == liberty.ours_name(c)


# ---------------------------------------------------------------------------------------------
# the damages of the case, each in a copy of the repository

@pytest.fixture(scope="module")
def damaged(tmp_path_factory):
    return block_in_copies(PATCHES, tmp_path_factory)


def test_damages_are_the_cases():
    assert [p.stem for p in PATCHES] == ["setup_hold_exchanged", "sta_reads_first_corner_liberty"]
    for p in PATCHES:
        assert "deliberate test bug" in p.read_text().splitlines()[0].lower()
        assert patch_header(p) == {}


@pytest.mark.parametrize("name,wrong", [
    ("sta_reads_first_corner_liberty", [("ss", "setup"), ("ss", "hold")]),
    ("setup_hold_exchanged", [(c, k) for c in CORNERS for k in ("setup", "hold")]),
])
def test_damaged_sta_step_fails(damaged, name, wrong):
    proc = damaged[name]
    out = proc.stdout + proc.stderr
    assert proc.returncode == 2 and "Traceback" not in out, out
    assert "disagree with the second method" in proc.stderr, out
    named = sorted(re.findall(r"(\w+) worst (setup|hold) slack: OpenSTA", proc.stderr))
    assert named == sorted(wrong), out
    assert "block: passes" not in proc.stdout


# ---------------------------------------------------------------------------------------------
# the second method against the case's table

def _arc(lib, cell, pin, related, kind):
    return liberty.timing(liberty.pin(liberty.cell(lib, cell), pin), related, kind)


@pytest.mark.parametrize("corner", CORNERS)
def test_table_lookups_give_the_cases_figures(corner):
    lib = liberty.read(LIBS[corner])
    want = CASE[corner]
    g = _arc(lib, "fl_tspc_div2_x1", "Q", "CLK", "rising_edge")
    d, _s = tables_sta._delay_slew(lib, g, "fall", 0.0, 0.0)
    assert d == pytest.approx(want["clkq_fall"], abs=6e-6)
    for kind, key in (("setup_rising", "mc_setup"), ("hold_rising", "mc_hold")):
        g = _arc(lib, "fl_div23_x1", "MC", "CLK", kind)
        got = [tables_sta._constraint(lib, g, e, 0.0, 0.0) for e in ("rise", "fall")]
        assert got == pytest.approx(list(want[key]), abs=6e-6)


@pytest.mark.parametrize("corner", CORNERS)
def test_second_method_gives_the_cases_slacks(corner):
    got = tables_sta.worst_slacks(FIX / "fl_block_3bc1cc7.v", LIBS[corner], SDC)
    assert got["max"] == pytest.approx(CASE[corner]["max"], abs=6e-6)
    assert got["min"] == pytest.approx(CASE[corner]["min"], abs=6e-6)


# ---------------------------------------------------------------------------------------------
# OpenSTA and the second method on netlists wired otherwise

HEAD = ("module fl_block (clk_in, mc, q_div, q_inv);\n  input clk_in;\n  input mc;\n"
        "  output q_div;\n  output q_inv;\n")
WIRINGS = {
    # the issue-20 wiring: the prescaler's output into the Schmitt input
    "pre_into_schmitt": ["fl_div23_x1 u_pre (.CLK(clk_in), .MC(mc), .Q(pre_q));",
                         "fl_tspc_div2_x1 u_div (.CLK(clk_in), .Q(q_div));",
                         "fl_schm_inv_x1 u_inv (.A(pre_q), .Y(q_inv));"],
    # a register into MC: the TSPC's Q sets the modulus and leaves as q_div
    "div_into_mc": ["fl_tspc_div2_x1 u_div (.CLK(clk_in), .Q(q_div));",
                    "fl_div23_x1 u_pre (.CLK(clk_in), .MC(q_div), .Q(q_inv));"],
    # an input through the Schmitt inverter into MC
    "mc_through_schmitt": ["fl_schm_inv_x1 u_inv (.A(mc), .Y(mc_n));",
                           "fl_div23_x1 u_pre (.CLK(clk_in), .MC(mc_n), .Q(q_inv));",
                           "fl_tspc_div2_x1 u_div (.CLK(clk_in), .Q(q_div));"],
    # two register outputs of unequal CLK->Q delay
    "two_outputs": ["fl_tspc_div2_x1 u_div (.CLK(clk_in), .Q(q_div));",
                    "fl_div23_x1 u_pre (.CLK(clk_in), .MC(mc), .Q(q_inv));"],
}


def _netlist(path, lines):
    path.write_text(HEAD + "".join(f"  {ln}\n" for ln in lines) + "endmodule\n")
    return path


def _opensta(tmp_path, monkeypatch, netlist, corner, n):
    monkeypatch.setattr(block, "liberty", lambda c: LIBS[c])
    return block.sta(tmp_path / f"sta_{netlist.stem}", netlist, n)[corner]


@pytest.mark.parametrize("order", ["as_written", "reversed"])
@pytest.mark.parametrize("wiring", list(WIRINGS))
def test_opensta_and_second_method_agree(wiring, order, tmp_path, monkeypatch):
    lines = WIRINGS[wiring] if order == "as_written" else WIRINGS[wiring][::-1]
    v = _netlist(tmp_path / f"{wiring}.v", lines)
    for corner in CORNERS:
        ours = tables_sta.worst_slacks(v, LIBS[corner], SDC)
        theirs = _opensta(tmp_path, monkeypatch, v, corner, len(lines))
        for kind in ("max", "min"):
            assert abs(ours[kind] - theirs[kind]) <= B["sta_agree_ns"], (corner, kind, ours, theirs)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_worst_of_unequal_paths(corner, order, tmp_path):
    """Two outputs, each of two CLK->Q edges: the worst setup slack is the period less the
    greatest of the four delays, the worst hold slack the least of them (outputs at delay 0)."""
    lib = liberty.read(LIBS[corner])
    delays = [tables_sta._delay_slew(lib, _arc(lib, c, "Q", "CLK", "rising_edge"), e, 0.0, 0.0)[0]
              for c in ("fl_tspc_div2_x1", "fl_div23_x1") for e in ("rise", "fall")]
    assert len({round(x, 6) for x in delays}) == 4                  # unequal inputs
    lines = WIRINGS["two_outputs"][:]
    lines[1] = lines[1].replace(".MC(mc)", ".MC()")                 # no MC check: outputs alone
    if order == "reversed":
        lines = lines[::-1]
    got = tables_sta.worst_slacks(_netlist(tmp_path / "two.v", lines), LIBS[corner], SDC)
    assert got["max"] == pytest.approx(SDC["period_ns"] - max(delays), abs=1e-9)
    assert got["min"] == pytest.approx(min(delays), abs=1e-9)


# ---------------------------------------------------------------------------------------------
# the agreement limit, and garbled inputs

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["max", "min"])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_limit_alone(corner, kind, sign):
    tol = B["sta_agree_ns"]
    tables = {c: {"max": 0.9, "min": 0.04} for c in CORNERS}
    inside = {c: dict(v) for c, v in tables.items()}
    inside[corner][kind] += sign * tol * 0.99
    block.check_sta(inside, tables)
    past = {c: dict(v) for c, v in tables.items()}
    past[corner][kind] += sign * tol * 1.01
    with pytest.raises(CheckError) as exc:
        block.check_sta(past, tables)
    what = "setup" if kind == "max" else "hold"
    assert str(exc.value).count("worst") == 1 and f"{corner} worst {what}" in str(exc.value)


def test_missing_corner_is_an_error():
    t = {c: {"max": 0.9, "min": 0.04} for c in CORNERS}
    with pytest.raises(CheckError):
        block.check_sta({CORNERS[0]: t[CORNERS[0]]}, t)
    with pytest.raises(CheckError):
        block.check_sta(t, {CORNERS[0]: t[CORNERS[0]]})


def test_sdc_line_not_read_is_an_error(tmp_path):
    sdc = tmp_path / "x.sdc"
    sdc.write_text((REPO / B["sdc_file"]).read_text() + "set_load 0.01 [get_ports q_div]\n")
    with pytest.raises(CheckError, match="does not read"):
        tables_sta.read_block_sdc(sdc)
    sdc.write_text("set_input_delay 0.0 -clock clk [get_ports mc]\n")
    with pytest.raises(CheckError, match="no create_clock"):
        tables_sta.read_block_sdc(sdc)
    with pytest.raises(CheckError):
        tables_sta.read_block_sdc(tmp_path / "none.sdc")


def test_garbled_liberty_and_netlist_are_errors(tmp_path):
    v = FIX / "fl_block_3bc1cc7.v"
    with pytest.raises(CheckError):
        tables_sta.worst_slacks(v, truncated_copy(LIBS["tt"], tmp_path / "cut.lib"), SDC)
    other = tmp_path / "other.v"
    other.write_text(v.read_text().replace("fl_schm_inv_x1 u_inv", "nokit_inv u_inv"))
    with pytest.raises(CheckError, match="nokit_inv"):
        tables_sta.worst_slacks(other, LIBS["tt"], SDC)
    with pytest.raises(CheckError):
        tables_sta.worst_slacks(truncated_copy(v, tmp_path / "cut.v"), LIBS["tt"], SDC)
    lib = tmp_path / "falling.lib"
    lib.write_text(LIBS["tt"].read_text().replace("timing_type : rising_edge;",
                                                  "timing_type : falling_edge;"))
    with pytest.raises(CheckError, match="falling_edge"):
        tables_sta.worst_slacks(v, lib, SDC)


def test_clock_on_a_data_pin_is_an_error(tmp_path):
    v = _netlist(tmp_path / "clk_data.v",
                 ["fl_schm_inv_x1 u_inv (.A(clk_in), .Y(q_inv));",
                  "fl_tspc_div2_x1 u_div (.CLK(clk_in), .Q(q_div));"])
    with pytest.raises(CheckError, match="not a clock pin"):
        tables_sta.worst_slacks(v, LIBS["tt"], SDC)


def test_nothing_constrained_is_an_error(tmp_path):
    v = _netlist(tmp_path / "none.v", ["fl_schm_inv_x1 u_inv (.A(), .Y(q_inv));"])
    with pytest.raises(CheckError, match="no constrained path"):
        tables_sta.worst_slacks(v, LIBS["tt"], SDC)


@pytest.mark.parametrize("delays", [(0.3, 0.2), (-0.1, -0.15)])
@pytest.mark.parametrize("wiring", ["pre_into_schmitt", "mc_through_schmitt"])
def test_agree_with_input_and_output_delays(wiring, delays, tmp_path, monkeypatch):
    """An SDC whose input and output delays are not 0 (each sign): the input delay starts the
    mc paths, the output delay takes from setup and adds to hold; both methods agree."""
    din, dout = delays
    sdc = tmp_path / "d.sdc"
    sdc.write_text((REPO / B["sdc_file"]).read_text()
                   .replace("set_input_delay 0.0", f"set_input_delay {din}")
                   .replace("set_output_delay 0.0", f"set_output_delay {dout}"))
    ours_sdc = tables_sta.read_block_sdc(sdc)
    assert set(ours_sdc["input_delay_ns"].values()) == {din}
    real = block.settings()
    monkeypatch.setattr(block, "settings", lambda: {**real, "sdc_file": sdc})
    v = _netlist(tmp_path / f"{wiring}.v", WIRINGS[wiring])
    for corner in CORNERS:
        ours = tables_sta.worst_slacks(v, LIBS[corner], ours_sdc)
        zero = tables_sta.worst_slacks(v, LIBS[corner], SDC)
        assert ours != zero
        theirs = _opensta(tmp_path, monkeypatch, v, corner, len(WIRINGS[wiring]))
        for kind in ("max", "min"):
            assert abs(ours[kind] - theirs[kind]) <= B["sta_agree_ns"], (corner, kind, ours, theirs)


def test_unread_liberty_and_netlist_forms_are_errors(tmp_path):
    v = FIX / "fl_block_3bc1cc7.v"
    text = LIBS["tt"].read_text()
    multi = tmp_path / "multi.lib"
    multi.write_text(text.replace('related_pin : "A";', 'related_pin : "A B";', 1))
    with pytest.raises(CheckError, match="one pin wanted"):
        tables_sta.worst_slacks(v, multi, SDC)
    nosense = tmp_path / "nosense.lib"
    nosense.write_text(text.replace("timing_sense : negative_unate;", "", 1))
    with pytest.raises(CheckError, match="timing_sense missing"):
        tables_sta.worst_slacks(v, nosense, SDC)
    escaped = tmp_path / "escaped.v"
    escaped.write_text(v.read_text().replace(".Y(q_inv)", ".Y(\\q.inv )"))
    with pytest.raises(CheckError, match="not read"):
        tables_sta.worst_slacks(escaped, LIBS["tt"], SDC)
