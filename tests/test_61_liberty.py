"""The Liberty writer and comparer (flindra/liberty.py) and the combinational characteriser's
reductions (flindra/charz.py), on synthetic records: no ngspice run except the garbled-netlist
case. The real characterisation runs in tests/test_62_proof.py (the kit's inv_1)."""
import copy
import shutil

import numpy as np
import pytest

from flindra import charz, liberty, sim
from flindra.config import CheckError

CORNER = "tt"


def _kit_index(name):
    t = liberty.kit_templates(CORNER)[name]
    return t["index_1"], t.get("index_2")


def _grid(scale, offset=0.0):
    i1, i2 = _kit_index("TIMING_DELAY_7x7ds1")
    return [[offset + scale * (1 + a + 3 * b) for b in i2] for a in i1]


def comb_record():
    i1, i2 = _kit_index("TIMING_DELAY_7x7ds1")
    power = _grid(0.001)
    power[3][3] = 0.0                                  # an entry at zero (near-zero rule)
    fall_transition = _grid(0.2)
    fall_transition[0][0] = 0.01                       # 1 % of it is below 0.5 ps
    return {
        "name": "fl_test_inv", "area": 16.3296, "comments": ["synthetic record"],
        "cell_leakage_power": 63.0, "leakage_power": [{"when": "A&!Y", "value": 82.4},
                                                      {"when": "!A&Y", "value": 43.6}],
        "pins": [
            {"name": "Y", "direction": "output", "function": "!(A)",
             "min_capacitance": 0.001, "max_capacitance": 0.3,
             "timing": [{"related_pin": "A", "timing_sense": "negative_unate",
                         "timing_type": "combinational", "template": "TIMING_DELAY_7x7ds1",
                         "index_1": i1, "index_2": i2,
                         "tables": {"cell_rise": _grid(0.5), "rise_transition": _grid(0.4),
                                    "cell_fall": _grid(0.3), "fall_transition": fall_transition}}],
             "internal_power": [{"related_pin": "A", "template": "POWER_7x7ds1",
                                 "index_1": i1, "index_2": i2,
                                 "tables": {"rise_power": power, "fall_power": _grid(0.002)}}]},
            {"name": "A", "direction": "input", "capacitance": 0.0029,
             "rise_capacitance": 0.003, "fall_capacitance": 0.0028, "max_transition": 2.5074}]}


def seq_record():
    """A record of the form flindra/charz_seq.py writes: ff, clock pin, min_period,
    min_pulse_width on the kit's mpw template, an arc on a template of our own."""
    idx = [0.0186, 0.05, 0.1, 0.2]
    i2 = [0.001, 0.0234, 0.039, 0.0648]
    own = {"TIMING_DELAY_4x4_fl_clk": {"kind": "lu_table_template",
                                       "variable_1": "input_net_transition",
                                       "variable_2": "total_output_net_capacitance",
                                       "index_1": idx, "index_2": i2}}
    grid = [[0.1 + a + b for b in i2] for a in idx]
    mpw_idx, _ = _kit_index("mpw_CONSTRAINT_4x4")
    return {
        "name": "fl_test_div2", "area": 32.6592, "cell_leakage_power": 500.0,
        "leakage_power": [{"when": "!CLK", "value": 400.0}, {"when": "CLK", "value": 600.0}],
        "ff": {"names": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "IQN"},
        "attributes": {"dont_touch": True}, "templates": own,
        "pins": [
            {"name": "Q", "direction": "output", "function": "IQ", "max_capacitance": 0.3,
             "min_capacitance": 0.001,
             "timing": [{"related_pin": "CLK", "timing_sense": "non_unate",
                         "timing_type": "rising_edge", "template": "TIMING_DELAY_4x4_fl_clk",
                         "index_1": idx, "index_2": i2,
                         "tables": {"cell_rise": grid, "rise_transition": grid,
                                    "cell_fall": grid, "fall_transition": grid}}]},
            {"name": "CLK", "direction": "input", "clock": True, "capacitance": 0.002,
             "rise_capacitance": 0.002, "fall_capacitance": 0.002, "max_transition": 0.2,
             "min_period": 0.138,
             "timing": [{"related_pin": "CLK", "timing_type": "min_pulse_width",
                         "template": "mpw_CONSTRAINT_4x4", "index_1": mpw_idx,
                         "tables": {"rise_constraint": [0.05, 0.06, 0.07, 0.08],
                                    "fall_constraint": [0.04, 0.05, 0.06, 0.07]}}]}]}


def tap_record():
    return {"name": "fl_test_tap", "area": 4.0824, "cell_leakage_power": 0.0,
            "comments": list(charz.TAP_COMMENTS),
            "attributes": {"cell_footprint": "tap", "dont_touch": True, "dont_use": True},
            "pins": []}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib") / liberty.ours_name(CORNER)
    return liberty.write([tap_record(), comb_record(), seq_record()], CORNER, out)


def write(tmp_path, records, name="regen.lib"):
    return liberty.write(records, CORNER, tmp_path / name)


# ---------------------------------------------------------------------------------- the writer

def test_parses_with_liberty_parser(written):
    from liberty.parser import parse_liberty

    lib = parse_liberty(written.read_text())
    assert lib.args[0].strip('"') == "flindra_typ_1p20V_25C"
    assert {c.args[0].strip('"') for c in lib.get_groups("cell")} == {
        "fl_test_tap", "fl_test_inv", "fl_test_div2"}


def test_header_as_the_kit(written):
    h = liberty.header(liberty.read(written))
    kit = liberty.header(liberty.read(liberty.kit_path(CORNER)))
    assert h == kit
    assert (h["time_unit"], h["capacitive_load_unit"], h["leakage_power_unit"]) == ("1ns", "1,pf", "1pW")
    c = sim.corner_settings(CORNER)
    assert (h["nom_voltage"], h["nom_temperature"]) == (c["vdd"], c["temp_c"])
    lib = liberty.read(written)
    ops = lib.get_groups("operating_conditions")
    assert len(ops) == 1 and float(ops[0]["voltage"]) == c["vdd"] and float(ops[0]["temperature"]) == c["temp_c"]


def test_templates_used_and_only_those(written):
    lib = liberty.read(written)
    names = {g.args[0].strip('"') for kind in liberty.TEMPLATE_KINDS for g in lib.get_groups(kind)}
    assert names == {"TIMING_DELAY_7x7ds1", "POWER_7x7ds1", "mpw_CONSTRAINT_4x4",
                     "TIMING_DELAY_4x4_fl_clk"}


def test_round_trip(written):
    """write -> read gives the record's numbers back (6 significant digits)."""
    lib = liberty.read(written)
    rec = comb_record()
    cell = liberty.cell(lib, "fl_test_inv")
    assert float(cell["area"]) == rec["area"]
    assert float(cell["cell_leakage_power"]) == rec["cell_leakage_power"]
    got = {liberty._str(g["when"]): float(g["value"]) for g in cell.get_groups("leakage_power")}
    assert got == {s["when"]: s["value"] for s in rec["leakage_power"]}
    y = liberty.pin(cell, "Y")
    tm = liberty.timing(y, "A", "combinational")
    assert liberty._str(tm["timing_sense"]) == "negative_unate"
    for name, values in rec["pins"][0]["timing"][0]["tables"].items():
        i1, i2, v = liberty.table(tm, name)
        assert np.allclose(v, values, rtol=1e-5, atol=0)
        assert np.allclose(i1, rec["pins"][0]["timing"][0]["index_1"])
        assert np.allclose(i2, rec["pins"][0]["timing"][0]["index_2"])
    ip = y.get_groups("internal_power")[0]
    for name, values in rec["pins"][0]["internal_power"][0]["tables"].items():
        assert np.allclose(liberty.table(ip, name)[2], values, rtol=1e-5, atol=0)
    a = liberty.pin(cell, "A")
    for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"):
        assert float(a[k]) == rec["pins"][1][k]
    seq = liberty.cell(lib, "fl_test_div2")
    clk = liberty.pin(seq, "CLK")
    assert float(clk["min_period"]) == 0.138 and liberty._str(clk["clock"]) == "true"
    _, i2, mpw = liberty.table(liberty.timing(clk, "CLK", "min_pulse_width"), "rise_constraint")
    assert i2 is None and list(mpw) == [0.05, 0.06, 0.07, 0.08]
    ff = seq.get_groups("ff")[0]
    assert [str(x).strip('"') for x in ff.args] == ["IQ", "IQN"]
    assert liberty._str(ff["next_state"]) == "IQN" and liberty._str(ff["clocked_on"]) == "CLK"
    tap = liberty.cell(lib, "fl_test_tap")
    assert not tap.get_groups("pin") and liberty._str(tap["dont_use"]) == "true"


def test_six_significant_digits():
    assert liberty.fmt(0.123456789) == "0.123457"
    assert liberty.fmt(1270080.0) == "1.27008e+06"
    assert liberty.fmt(-0.0) == "0"
    with pytest.raises(CheckError):
        liberty.fmt(float("nan"))


@pytest.mark.parametrize("damage", ["unknown_key", "bad_shape", "unknown_template", "nan",
                                    "twice", "comment_mark"])
def test_writer_refuses(tmp_path, damage):
    rec = comb_record()
    records = [rec]
    if damage == "unknown_key":
        rec["cell_leakage"] = 1.0
    elif damage == "bad_shape":
        rec["pins"][0]["timing"][0]["tables"]["cell_rise"] = _grid(0.5)[:6]
    elif damage == "unknown_template":
        rec["pins"][0]["timing"][0]["template"] = "TIMING_DELAY_9x9_nokit"
    elif damage == "nan":
        rec["pins"][0]["timing"][0]["tables"]["cell_fall"][2][2] = float("nan")
    elif damage == "twice":
        records = [rec, comb_record()]
    elif damage == "comment_mark":
        rec["comments"] = ["a */ inside"]
    with pytest.raises(CheckError):
        write(tmp_path, records)


# --------------------------------------------------------------------------------- compare()

def _damaged(tmp_path, written, edit):
    recs = [tap_record(), comb_record(), seq_record()]
    edit(recs)
    return liberty.compare(written, write(tmp_path, recs))


def test_compare_same_is_empty(tmp_path, written):
    assert liberty.compare(written, write(tmp_path, [tap_record(), comb_record(), seq_record()])) == []


def _set_table(recs, table, i, j, value):
    recs[1]["pins"][0]["timing" if "power" not in table else "internal_power"][0]["tables"][table][i][j] = value


@pytest.mark.parametrize("factor, differs", [(1.0099, False), (1.0101, True),
                                             (0.9901, False), (0.9899, True)])
@pytest.mark.parametrize("table", ["cell_rise", "fall_power"])
def test_compare_one_percent_each_side(tmp_path, written, table, factor, differs):
    base = comb_record()["pins"][0]
    value = (base["timing"][0]["tables"][table] if table == "cell_rise"
             else base["internal_power"][0]["tables"][table])[6][6]
    if table == "cell_rise":
        assert value * 0.01 > 0.0005                       # the 1 % rule governs here
    diffs = _damaged(tmp_path, written, lambda r: _set_table(r, table, 6, 6, value * factor))
    assert bool(diffs) is differs, diffs
    if differs:
        assert len(diffs) == 1 and f"{table}" in diffs[0] and "[6,6]" in diffs[0]


@pytest.mark.parametrize("delta_ns, differs", [(0.00049, False), (0.00051, True),
                                               (-0.00049, False), (-0.00051, True)])
def test_compare_half_picosecond_each_side(tmp_path, written, delta_ns, differs):
    value = comb_record()["pins"][0]["timing"][0]["tables"]["fall_transition"][0][0]
    assert value * 0.01 < 0.0005                            # the 0.5 ps rule governs here
    diffs = _damaged(tmp_path, written, lambda r: _set_table(r, "fall_transition", 0, 0, value + delta_ns))
    assert bool(diffs) is differs, diffs


def test_compare_non_time_has_no_half_picosecond(tmp_path, written):
    """A capacitance 5 % off differs although 5 % of it is far below 0.0005."""
    def edit(recs):
        recs[1]["pins"][1]["rise_capacitance"] = 0.003 * 1.05
    assert _damaged(tmp_path, written, edit)


@pytest.mark.parametrize("factor, differs", [(0.9, False), (1.1, True), (-0.9, False), (-1.1, True)])
def test_compare_near_zero_entry(tmp_path, written, factor, differs):
    """The zero entry of rise_power: band rel x zero_frac x the table's largest |entry|."""
    table = comb_record()["pins"][0]["internal_power"][0]["tables"]["rise_power"]
    s = liberty.compare_settings()
    floor = s["rel"] * s["zero_frac"] * np.max(np.abs(table))
    value = float(liberty.fmt(factor * floor))
    assert bool(_damaged(tmp_path, written, lambda r: _set_table(r, "rise_power", 3, 3, value))) is differs


@pytest.mark.parametrize("what", ["table", "cell", "pin", "attribute", "leakage_state", "timing"])
def test_compare_missing_is_a_difference(tmp_path, written, what):
    def edit(recs):
        inv = recs[1]
        if what == "table":
            del inv["pins"][0]["timing"][0]["tables"]["rise_transition"]
        elif what == "cell":
            del recs[0]
        elif what == "pin":
            del inv["pins"][1]
        elif what == "attribute":
            del inv["pins"][1]["max_transition"]
        elif what == "leakage_state":
            inv["leakage_power"] = inv["leakage_power"][:1]
        elif what == "timing":
            del recs[2]["pins"][1]["timing"]
    diffs = _damaged(tmp_path, written, edit)
    assert diffs
    # and the other way round: the regenerated file has it, the committed one not
    other = tmp_path / "other"
    other.mkdir()
    recs = [tap_record(), comb_record(), seq_record()]
    edit(recs)
    assert liberty.compare(write(other, recs), written)


def test_compare_string_attribute(tmp_path, written):
    def edit(recs):
        recs[1]["pins"][0]["timing"][0]["timing_sense"] = "positive_unate"
    diffs = _damaged(tmp_path, written, edit)
    # the timing group is keyed by related_pin/timing_type/when, so the sense is an attribute
    assert any("timing_sense" in d for d in diffs)


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled"])
def test_compare_bad_file_is_check_error(tmp_path, written, damage):
    bad = tmp_path / "bad.lib"
    text = written.read_text()
    if damage == "empty":
        bad.write_text("")
    elif damage == "truncated":
        bad.write_text(text[: len(text) // 2])
    elif damage == "garbled":
        bad.write_text(text.replace("cell (fl_test_inv) {", "cell (fl_test_inv) {{ ;;", 1))
    with pytest.raises(CheckError):
        liberty.compare(written, bad)
    with pytest.raises(CheckError):
        liberty.compare(bad, written)


def test_within_rules():
    assert liberty.within(1.0, 1.01, False, 0.01, 0.0005)
    assert not liberty.within(1.0, 1.0101, False, 0.01, 0.0005)
    assert liberty.within(0.0, 0.0, False, 0.01, 0.0005)
    assert not liberty.within(0.0, 1e-12, False, 0.01, 0.0005)      # a scalar has no floor
    assert liberty.within(0.0, 0.0004, True, 0.01, 0.0005)
    assert not liberty.within(0.0, 0.0006, True, 0.01, 0.0005)


# ------------------------------------------------------------------ the characteriser's reduction

def test_cell_leakage_is_the_mean_of_the_states_in_either_order():
    kit = [{"when": "A&!Y", "value": 82.469}, {"when": "!A&Y", "value": 43.5374}]
    assert charz.cell_leakage(kit) == pytest.approx(63.0032, abs=5e-5)    # the kit's inv_1
    assert charz.cell_leakage(kit) == charz.cell_leakage(kit[::-1])
    with pytest.raises(CheckError):
        charz.cell_leakage([])


def test_leakage_states_when_and_power():
    arc = {"input": "A", "output": "Y", "sense": "negative_unate"}
    r = {"i0": -3e-11, "i1": -5e-11, "ia0": 2e-11, "ia1": -2.5e-11, "y0": 1.2, "y1": 1e-7,
         "vdd_applied": 1.2}
    states = charz.leakage_states(r, 1.2, arc, "t")
    assert [s["when"] for s in states] == ["A&!Y", "!A&Y"]
    assert states[0]["value"] == pytest.approx((5e-11 + 2.5e-11) * 1.2e12)   # VDD + input share
    assert states[1]["value"] == pytest.approx(3e-11 * 1.2e12)              # input at 0 V
    with pytest.raises(CheckError):                       # an output at the wrong level
        charz.leakage_states({**r, "y1": 1.2}, 1.2, arc, "t")
    with pytest.raises(CheckError):
        charz.leakage_states({**r, "vdd_applied": 1.0}, 1.2, arc, "t")


def test_pin_capacitance_reads_its_point_not_an_extreme():
    table = [[2.0, 1.0], [3.0, 4.0]]
    assert charz.pin_capacitance(table, (0, 0)) == 2.0
    assert charz.pin_capacitance([row[::-1] for row in table], (0, 0)) == 1.0
    with pytest.raises(CheckError):
        charz.pin_capacitance(table, (5, 0))


def _row_result(k=0, **over):
    vdd = 1.2
    c = 1e-15                                           # the 0.001 pF load
    r = {"d1": 2e-11, "d2": 3e-11, "s1": 1e-11, "s2": 1.5e-11, "q1": 1e-15, "q2": -(c * vdd + 5e-15 / vdd),
         "g1": 1.2e-15, "g2": 1e-16, "qa1": -3e-15 * vdd, "qa2": 2.9e-15 * vdd,
         "qw1": -3.7e-15 * vdd, "qw2": 3.7e-15 * vdd, "y0": vdd, "y1": 0.0, "y2": vdd}
    r.update(over)
    return {f"{key}_{k}": v for key, v in r.items()}


def test_reduce_point_conventions():
    b = charz.bench_spec()
    p = charz.reduce_point(_row_result(), 0, 0.001, 0.0186, 1.2, "negative_unate", b, (0.0, 0.0), "t")
    assert p["cell_fall"] == pytest.approx(0.02) and p["cell_rise"] == pytest.approx(0.03)
    assert p["fall_transition"] == pytest.approx(0.01) and p["rise_transition"] == pytest.approx(0.015)
    # rising output (window 2): VDD's energy less C x VDD x swing = 5e-15 J -> 0.005 pJ
    assert p["rise_power_vdd"] == pytest.approx(0.005, rel=1e-9)
    # falling output (window 1): the charge VDD takes back counts negative, no load share
    assert p["fall_power_vdd"] == pytest.approx(-1e-15 * 1.2 * 1e12)
    assert p["cap_rise_ramp"] == pytest.approx(0.003) and p["cap_fall_ramp"] == pytest.approx(0.0029)


def test_reduce_point_subtracts_static_power_of_the_state_reached():
    b = charz.bench_spec()
    args = (0, 0.001, 0.0186, 1.2, "negative_unate", b)
    p0 = charz.reduce_point(_row_result(), *args, (0.0, 0.0), "t")
    p1 = charz.reduce_point(_row_result(), *args, (1e-10, 2e-10), "t")
    t = charz.row_times(0.0186, b)
    assert p0["fall_power_vdd"] - p1["fall_power_vdd"] == pytest.approx(1e-10 * (t["t2"] - t["t1"]) * 1e-9 * 1e12)
    assert p0["rise_power_vdd"] - p1["rise_power_vdd"] == pytest.approx(2e-10 * (t["tend"] - t["t2"]) * 1e-9 * 1e12)


@pytest.mark.parametrize("over", [{"d1": None}, {"s2": None}, {"y1": 0.01}, {"y2": 1.19},
                                  {"s1": -1e-12}, {"q1": float("nan")}])
def test_reduce_point_refuses(over):
    with pytest.raises(CheckError):
        charz.reduce_point(_row_result(**over), 0, 0.001, 0.0186, 1.2, "negative_unate",
                           charz.bench_spec(), (0.0, 0.0), "t")


# ------------------------------------------------------------------------ ngspice output faults

def _full_output(garble=None):
    lines = [f"FLINDRA_RESULT {k} {'abc' if k == garble else '1e-12'}" for k in charz.row_keys(7)]
    return "\n".join(lines + ["FLINDRA_DONE"]) + "\n"


@pytest.mark.parametrize("text", ["", "FLINDRA_RESULT d1_0 1e-11\nFLINDRA_DONE\n",
                                  _full_output().replace("FLINDRA_DONE", ""),
                                  _full_output(garble="q2_3"), _full_output(garble="vdd_applied"),
                                  _full_output() + "FLINDRA_RESULT s1_2 1e-12\n"])
def test_garbled_or_missing_ngspice_output(monkeypatch, tmp_path, text):
    deck = tmp_path / "x.spice"
    deck.write_text("* nothing\n")

    def fake(d):
        if "FLINDRA_DONE" not in text:
            raise CheckError("ngspice did not finish the control block")
        return text
    monkeypatch.setattr(sim, "run_ngspice", fake)
    with pytest.raises(CheckError):
        charz.run_deck(deck, charz.row_keys(7))


def test_complete_ngspice_output_reads(monkeypatch, tmp_path):
    """The positive case of the one above: a complete output gives every value."""
    monkeypatch.setattr(sim, "run_ngspice", lambda d: _full_output())
    assert len(charz.run_deck(tmp_path / "x.spice", charz.row_keys(7))) == len(charz.row_keys(7))


def test_garbled_netlist_fails_the_run(tmp_path):
    """A netlist cut short: the bench cannot be written or ngspice fails: CheckError."""
    src = charz.kit_netlist().read_text()
    start = src.index(".subckt sg13g2_inv_1 ")
    cut = tmp_path / "cut.spice"
    cut.write_text(src[start: start + 60])                 # .subckt line without its .ends
    with pytest.raises(CheckError):
        charz.render_leak(cut, "sg13g2_inv_1", CORNER, tmp_path / "leak")
    with pytest.raises(CheckError):
        charz.render_leak(tmp_path / "none.spice", "sg13g2_inv_1", CORNER, tmp_path / "leak")


def test_kit_area_from_lef():
    assert charz.kit_area("sg13g2_inv_1") == pytest.approx(5.4432)   # 1.44 x 3.78, the kit Liberty's
    with pytest.raises(CheckError):
        charz.kit_area("sg13g2_nokit_1")


def test_tap_record_writes(tmp_path, monkeypatch):
    monkeypatch.setattr(charz, "liberty_area", lambda cell, gds: 4.0824)
    rec = charz.tap_record("fl_tap", CORNER, tmp_path / "fl_tap.gds")
    assert rec["pins"] == [] and rec["cell_leakage_power"] == 0.0
    lib = liberty.read(write(tmp_path, [rec]))
    cell = liberty.cell(lib, "fl_tap")
    assert liberty._str(cell["dont_touch"]) == "true" and liberty._str(cell["cell_footprint"]) == "tap"
    with pytest.raises(CheckError):
        charz.tap_record("fl_tap", "nokit", tmp_path / "fl_tap.gds")


def test_two_ff_groups_and_constraint_tables(tmp_path):
    """A record of the form flindra/charz_div23.py writes: two ff groups (a list), an input with
    setup_rising / hold_rising tables on a two-index constraint template of our own; a
    malformed second ff is refused."""
    rec = seq_record()
    rec["name"] = "fl_test_div23"
    rec["ff"] = [{"names": ["IQ1", "IQN1"], "clocked_on": "CLK",
                  "next_state": "!(IQ1 | (IQN2 & MC))"},
                 {"names": ["IQ2", "IQN2"], "clocked_on": "CLK", "next_state": "IQN1"}]
    idx = [0.0186, 0.9]
    rec["templates"]["CONSTRAINT_2x2_test"] = {
        "kind": "lu_table_template", "variable_1": "constrained_pin_transition",
        "variable_2": "related_pin_transition", "index_1": idx, "index_2": idx}
    rec["pins"][0]["function"] = "IQN2"
    rec["pins"].insert(1, {"name": "MC", "direction": "input", "capacitance": 0.002,
                           "timing": [{"related_pin": "CLK", "timing_type": f"{k}_rising",
                                       "template": "CONSTRAINT_2x2_test", "index_1": idx,
                                       "index_2": idx,
                                       "tables": {"rise_constraint": [[v, v + 0.01], [v + 0.02, v + 0.03]],
                                                  "fall_constraint": [[v + 0.1, v], [v, v]]}}
                                      for k, v in (("setup", 0.08), ("hold", -0.02))]})
    lib = liberty.read(write(tmp_path, [rec]))
    cell = liberty.cell(lib, "fl_test_div23")
    ffs = cell.get_groups("ff")
    assert [[str(x).strip('"') for x in g.args] for g in ffs] == [["IQ1", "IQN1"], ["IQ2", "IQN2"]]
    assert liberty._str(ffs[0]["next_state"]) == "!(IQ1 | (IQN2 & MC))"
    hold = liberty.timing(liberty.pin(cell, "MC"), "CLK", "hold_rising")
    i1, i2, v = liberty.table(hold, "rise_constraint")
    assert list(i2) == idx and v[0][0] == pytest.approx(-0.02)
    bad = dict(rec, ff=[rec["ff"][0], {"names": ["IQ2"], "clocked_on": "CLK"}])
    with pytest.raises(CheckError):
        write(tmp_path, [bad], "bad.lib")


def test_arc_deck_takes_the_spec_step_control(tmp_path):
    """The arc bench asks ngspice for the spec's largest step, reltol and trtol (the kit inv_1
    rendered; spec.yaml views.liberty.bench), and its Liberty comment says so."""
    b = charz.bench_spec()
    assert (b["tmax_ps"], b["trtol"], b["reltol"], b["step_ps"]) == (50.0, 0.005, 1e-4, 1.0)
    deck = charz.render_row(charz.kit_netlist(), "sg13g2_inv_1", CORNER, 0.0186, [0.001, 0.3],
                            tmp_path / "row").read_text()
    import re
    assert re.search(r"^\.tran 1p \S+n 0 50p$", deck, re.M), deck
    assert re.search(r"^\.options rshunt=\S+ reltol=0\.0001 trtol=0\.005$", deck, re.M)


@pytest.mark.parametrize("key", ["tmax_ps", "trtol"])
def test_arc_bench_step_setting_missing(monkeypatch, key):
    """Without its largest step or trtol the arc bench cannot be written: CheckError."""
    views = copy.deepcopy(charz._views_liberty())
    del views["bench"][key]
    monkeypatch.setattr(charz, "_views_liberty", lambda: views)
    with pytest.raises(CheckError, match="views.liberty.bench"):
        charz.bench_spec()
