"""The committed views of the central cells against the views regenerated in this session.

`views_run` (tests/conftest.py) builds every view once (flindra/views.py: the reference GDS,
Magic extraction at each corner's RC, Magic's LEF, our ngspice characterisation, Liberty,
Verilog with specify, datasheets). Each committed file must equal the regenerated one: LEF as
text (flindra.lef.compare_lef), Liberty figure by figure within 1 % or 0.5 ps
(flindra.liberty.compare), Verilog and datasheets word by word with their numbers within 1 % or a
rounding step (flindra.views.compare_text). The gate cases of compare_text follow.
"""
import pytest

from flindra import lef, liberty, views
from flindra.config import REPO, CheckError, spec

FILES = views.installed()
REL = float(spec()["views"]["liberty"]["compare"]["rel"])


@pytest.mark.parametrize("rel", sorted(FILES))
def test_committed_view_equals_regenerated(views_run, rel):
    committed, regen = FILES[rel], views_run.run / rel
    assert committed.is_file(), f"committed view missing: {committed.relative_to(REPO)}"
    assert regen.is_file(), f"the views run wrote no {rel}"
    if rel.endswith(".lef"):
        diffs = lef.compare_lef(committed, regen)
    elif rel.endswith(".lib"):
        diffs = liberty.compare(committed, regen)
    else:
        diffs = views.compare_text(committed, regen, REL)
    assert not diffs, "\n".join(diffs[:20])


def test_every_central_cell_has_every_view():
    for cell in views.view_cells():
        for kind in ("lef", "verilog", "docs"):
            assert any(k.startswith(f"{kind}/{cell}.") for k in FILES), (cell, kind)
    for corner in spec()["corners"]:
        assert f"lib/{liberty.ours_name(corner)}" in FILES


def test_datasheet_plots_are_there(views_run):
    """Each plot a datasheet names exists in the run and beside the committed page."""
    for cell in views.view_cells():
        page = (REPO / "docs" / "cells" / f"{cell}.md").read_text()
        names = [ln.split("](")[1].rstrip(")") for ln in page.splitlines() if ln.startswith("![")]
        if views.kind(cell) != "tap":
            assert names, f"{cell}: no plot on the datasheet"
        for n in names:
            assert (REPO / "docs" / "cells" / n).is_file(), n
            assert (views_run.run / "docs" / n).is_file(), n


def test_views_run_names_its_commit(views_run):
    s = views_run.summary
    assert s["commit"] and s["commit"] != "unknown" and s["command"].startswith("make views")


# ---- compare_text gate cases ---------------------------------------------------------------

def _pair(tmp_path, a: str, b: str):
    (tmp_path / "a.md").write_text(a)
    (tmp_path / "b.md").write_text(b)
    return tmp_path / "a.md", tmp_path / "b.md"


@pytest.mark.parametrize("committed, ok", [
    ("delay 100.9", True), ("delay 99.1", True),       # within 1 % of 100.0 on each side
    ("delay 101.1", False), ("delay 98.9", False),     # just past it on each side
])
def test_compare_text_one_percent(tmp_path, committed, ok):
    # one decimal printed: the rounding step is 0.1, below 1 % of 100
    a, b = _pair(tmp_path, f"x\n{committed} ps\n", "x\ndelay 100.0 ps\n")
    assert (views.compare_text(a, b, 0.01) == []) is ok


@pytest.mark.parametrize("committed, ok", [("0.013", True), ("0.011", True), ("0.014", False), ("0.010", False)])
def test_compare_text_rounding_step(tmp_path, committed, ok):
    """A small number printed with 3 decimals: one unit of the last digit either way passes,
    two do not (1 % of 0.012 is below the step)."""
    a, b = _pair(tmp_path, f"cap {committed}\n", "cap 0.012\n")
    assert (views.compare_text(a, b, 0.01) == []) is ok


def test_compare_text_integers_have_no_rounding_step(tmp_path):
    a, b = _pair(tmp_path, "2 rows\n", "3 rows\n")
    assert views.compare_text(a, b, 0.01)


def test_compare_text_one_number_of_many(tmp_path):
    a, b = _pair(tmp_path, "| 1.00 | 2.00 | 3.50 |\n", "| 1.00 | 2.00 | 3.00 |\n")
    diffs = views.compare_text(a, b, 0.01)
    assert len(diffs) == 1 and "3.50" in diffs[0]


def test_compare_text_words_and_lines(tmp_path):
    a, b = _pair(tmp_path, "Y rising\n", "Y falling\n")
    assert views.compare_text(a, b, 0.01)
    a, b = _pair(tmp_path, "one\n", "one\ntwo\n")
    assert views.compare_text(a, b, 0.01)


def test_compare_text_ignores_the_run_commit_only(tmp_path):
    a, b = _pair(tmp_path, "`make views` at commit 1234abc\n", "`make views` at commit 99ffee0 + uncommitted changes\n")
    assert views.compare_text(a, b, 0.01) == []
    a, b = _pair(tmp_path, "`make views` at commit 1234abc\n", "`make compare` at commit 1234abc\n")
    assert views.compare_text(a, b, 0.01)


def test_compare_text_missing_file_is_an_error(tmp_path):
    (tmp_path / "b.md").write_text("x\n")
    with pytest.raises(CheckError):
        views.compare_text(tmp_path / "a.md", tmp_path / "b.md", 0.01)


# ---- the datasheets' own simulated figures against a second method -------------------------

def _facts(views_run, cell):
    import json
    return json.loads((views_run.run / "docs" / f"{cell}.json").read_text())


@pytest.mark.parametrize("corner", list(spec()["corners"]))
def test_datasheet_thresholds_against_the_ramp_bench(views_run, corner):
    """VTH / VTL of the datasheet (DC sweeps, benches/ds_transfer.spice.j2) against the lab-1
    ramp bench (flindra.sim, another deck and method) within labs.lab1.bench.agree_v: a swap of
    VTH and VTL (0.3 V apart) or a factor of 2 fails."""
    from flindra import sim
    cell = "fl_schm_inv_x1"
    ds = _facts(views_run, cell)["transfer"][corner]
    netlist = views_run.run / "pex" / cell / corner / f"{cell}.pex.spice"
    ramp = sim.measure(netlist, cell, corner, "ramp", views_run.run / "check_ramp" / corner)
    agree = float(spec()["labs"]["lab1"]["bench"]["agree_v"])
    assert abs(ds["vth"] - ramp["vth"]) <= agree, (ds, ramp)
    assert abs(ds["vtl"] - ramp["vtl"]) <= agree, (ds, ramp)


@pytest.mark.parametrize("corner", list(spec()["corners"]))
def test_datasheet_lowest_frequency_divides_by_a_second_method(views_run, corner):
    """The lowest frequency the datasheet says divides, run again by flindra/crosscheck.py
    (ngspice's .measure decides, a longer run): it must divide there."""
    import re as _re
    from flindra import charz_seq, crosscheck
    cell = "fl_tspc_div2_x1"
    text = _facts(views_run, cell)["low"][corner]["divides_at"]
    m = _re.fullmatch(r"([0-9.]+) ([kMG]?)Hz", text)
    assert m, text
    f_hz = float(m.group(1)) * {"": 1, "k": 1e3, "M": 1e6, "G": 1e9}[m.group(2)]
    netlist = views_run.run / "pex" / cell / corner / f"{cell}.pex.spice"
    r = crosscheck.count_run(netlist, cell, corner, f_hz, views_run.run / "check_low" / corner,
                             rshunt=charz_seq.settings()["low_rshunt"])
    assert r["divides"], r["reason"]


@pytest.mark.parametrize("which", ["divider", "prescaler"])
def test_datasheet_wave_of_a_run_that_does_not_divide_is_an_error(tmp_path, monkeypatch, which):
    """The page's waveform (0.9 x fmax) is plotted only from a run that divides: a bench
    result with divides False stops the datasheet (the bench itself is replaced here)."""
    from flindra import datasheet, divider, prescaler
    fake = {"divides": False, "reason": "Q crossed VDD/2 only 3 times in 24 periods",
            "deck": str(tmp_path / "none.spice")}
    mod, fn = (divider, datasheet.divider_wave) if which == "divider" else \
        (prescaler, datasheet.prescaler_wave)
    monkeypatch.setattr(mod, "run", lambda *a, **k: dict(fake))
    with pytest.raises(CheckError, match="does not divide"):
        fn(tmp_path / "nokit.spice", "fl_cell", "tt", 5e9, tmp_path)


@pytest.mark.parametrize("case", ["exit", "no_summary", "garbled_summary"])
def test_a_views_run_that_failed_fails_the_tests_that_need_it(tmp_path, case):
    """tests/conftest.py views_result: a non-zero exit, a run without views.json or with a
    garbled one fails (never an empty pass); exit 0 with its summary gives the summary."""
    from conftest import views_result
    log = tmp_path / "views_run.log"
    log.write_text("ERROR: planted\n")
    (tmp_path / "views.json").write_text('{"commit": "abc1234"}')
    assert views_result(0, tmp_path, log).summary == {"commit": "abc1234"}
    code = 2 if case == "exit" else 0
    if case == "no_summary":
        (tmp_path / "views.json").unlink()
    elif case == "garbled_summary":
        (tmp_path / "views.json").write_text('{"commit": ')
    with pytest.raises(pytest.fail.Exception, match="flindra.views"):
        views_result(code, tmp_path, log)
