"""The DRC, LVS and CDL readers: a report that is missing, empty, truncated or lacks its verdict
or sections is a CheckError, never a pass or a zero. Real reports come from the reference column
run (fixture `ref_runs` in conftest.py); here they are damaged in copies."""
import shutil

import pytest

from flindra import cdl, drc, lvs
from flindra.config import CheckError


def test_drc_report_clean(ref_runs):
    res = drc.read_report(ref_runs["drc"].report)
    assert res.clean and res.categories > 400


def test_drc_report_missing(tmp_path):
    with pytest.raises(CheckError):
        drc.read_report(tmp_path / "none.lyrdb")


def test_drc_report_empty(tmp_path):
    (tmp_path / "e.lyrdb").write_text("")
    with pytest.raises(CheckError):
        drc.read_report(tmp_path / "e.lyrdb")


def test_drc_report_truncated(ref_runs, tmp_path):
    text = ref_runs["drc"].report.read_text()
    (tmp_path / "t.lyrdb").write_text(text[: len(text) // 2])
    with pytest.raises(CheckError):
        drc.read_report(tmp_path / "t.lyrdb")


def test_drc_report_without_extra_rules(ref_runs, tmp_path):
    """A report from a run without the maximal deck (as --disable_extra_rules gives) fails."""
    text = ref_runs["drc"].report.read_text()
    cut = text.replace("<name>NW.c</name>", "<name>XX</name>")
    (tmp_path / "x.lyrdb").write_text(cut)
    with pytest.raises(CheckError):
        drc.read_report(tmp_path / "x.lyrdb")


def _with_markers(text, rule, n):
    item = (f"<item><tags/><category>'{rule}'</category><cell>x</cell><visited>false</visited>"
            "<multiplicity>1</multiplicity><values><value>box: (0,0;1,1)</value></values></item>")
    return text.replace("<items>", "<items>" + item * n, 1)


def test_drc_one_marker_fails(ref_runs, tmp_path):
    """Just past the DRC gate (zero markers): one marker is a miss, counted under its rule."""
    text = ref_runs["drc"].report.read_text()
    (tmp_path / "m.lyrdb").write_text(_with_markers(text, "M1.b", 1))
    res = drc.read_report(tmp_path / "m.lyrdb")
    assert not res.clean and res.counts == {"M1.b": 1}


def test_drc_marker_without_rule_fails(ref_runs, tmp_path):
    text = ref_runs["drc"].report.read_text()
    (tmp_path / "m.lyrdb").write_text(_with_markers(text, "", 1))
    with pytest.raises(CheckError):
        drc.read_report(tmp_path / "m.lyrdb")


def test_lvs_verdict_match(ref_runs):
    assert lvs.read_verdict(ref_runs["lvs"].log) is True


def test_lvs_log_missing(tmp_path):
    with pytest.raises(CheckError):
        lvs.read_verdict(tmp_path / "none.log")


def test_lvs_log_without_verdict(ref_runs, tmp_path):
    text = ref_runs["lvs"].log.read_text().replace(lvs.MATCH, "")
    (tmp_path / "v.log").write_text(text)
    with pytest.raises(CheckError):
        lvs.read_verdict(tmp_path / "v.log")


def test_lvs_log_truncated(ref_runs, tmp_path):
    text = ref_runs["lvs"].log.read_text()
    (tmp_path / "v.log").write_text(text[: text.index(lvs.MATCH)])
    with pytest.raises(CheckError):
        lvs.read_verdict(tmp_path / "v.log")


def test_lvs_log_both_verdicts(ref_runs, tmp_path):
    text = ref_runs["lvs"].log.read_text() + "\n" + lvs.MISMATCH + "\n"
    (tmp_path / "v.log").write_text(text)
    with pytest.raises(CheckError):
        lvs.read_verdict(tmp_path / "v.log")


def test_lvs_mismatch_read(ref_runs, tmp_path):
    text = ref_runs["lvs"].log.read_text().replace(lvs.MATCH, lvs.MISMATCH)
    (tmp_path / "v.log").write_text(text)
    assert lvs.read_verdict(tmp_path / "v.log") is False


@pytest.mark.parametrize("cell", ["fl_tap", "fl_schm_inv_x1"])
def test_cdl_port_order(cell):
    from flindra.config import cell_dir
    ok, why = cdl.check_port_order(cell_dir(cell) / f"{cell}.cdl", cell)
    assert ok, why


def test_cdl_missing_subckt(tmp_path):
    (tmp_path / "x.cdl").write_text(".SUBCKT other A B\n.ENDS\n")
    with pytest.raises(CheckError):
        cdl.subckt_ports(tmp_path / "x.cdl", "fl_schm_inv_x1")


def test_cdl_missing_file(tmp_path):
    with pytest.raises(CheckError):
        cdl.subckt_ports(tmp_path / "none.cdl", "fl_schm_inv_x1")


def test_cdl_continuation_lines(tmp_path):
    (tmp_path / "x.cdl").write_text(".SUBCKT c Y A\n+ VDD VSS\n.ENDS\n")
    assert cdl.subckt_ports(tmp_path / "x.cdl", "c") == ["Y", "A", "VDD", "VSS"]


def test_drc_run_without_gds(tmp_path):
    with pytest.raises(CheckError):
        drc.run(tmp_path / "none.gds", "top", tmp_path / "drc")


def test_lvs_run_without_gds_or_netlist(tmp_path, ref_runs):
    (tmp_path / "x.cdl").write_text(".SUBCKT top A\n.ENDS\n")
    with pytest.raises(CheckError):
        lvs.run(tmp_path / "none.gds", tmp_path / "x.cdl", "top", tmp_path / "lvs")
    with pytest.raises(CheckError):
        lvs.run(ref_runs["drc"].report, tmp_path / "none.cdl", "top", tmp_path / "lvs2")


def test_drc_on_garbled_gds_is_error(tmp_path):
    """The kit runner on a file that is not GDS writes no report: an error, not a clean run."""
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 10)
    with pytest.raises(CheckError):
        drc.run(bad, "top", tmp_path / "drc")


def _crashing_runner(tmp_path, crashes: int, report) -> str:
    """A stand-in for the kit's run_drc.py: its first `crashes` runs print KLayout's signal
    message and write no report; the next copies `report` into the run folder."""
    script = tmp_path / "fake_run_drc.py"
    script.write_text(
        "import shutil, sys\nfrom pathlib import Path\n"
        "run = Path([a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0])\n"
        f"count = Path({str(tmp_path / 'count')!r})\n"
        "n = int(count.read_text()) if count.exists() else 0\ncount.write_text(str(n + 1))\n"
        f"if n < {crashes}:\n    print('ERROR: Signal number: 11'); sys.exit(1)\n"
        f"shutil.copy({str(report)!r}, run / 'x_full.lyrdb')\n")
    return script


@pytest.mark.parametrize("crashes,ok", [(0, True), (1, True), (2, False)])
def test_drc_crash_is_run_once_more_never_a_pass(ref_runs, tmp_path, monkeypatch, crashes, ok):
    """A KLayout crash (signal, no report) runs the kit runner once more; a second crash is an
    error. The crashed run's output stays beside the report."""
    (tmp_path / "x.gds").write_bytes(b"")
    script = _crashing_runner(tmp_path, crashes, ref_runs["drc"].report)
    monkeypatch.setattr(drc, "kit_drc_runner", lambda: script)
    if ok:
        res = drc.run(tmp_path / "x.gds", "top", tmp_path / "drc")
        assert res.clean and res.categories > 0
        assert len(list((tmp_path / "drc").glob("flindra_drc.crash*.out"))) == crashes
    else:
        with pytest.raises(CheckError):
            drc.run(tmp_path / "x.gds", "top", tmp_path / "drc")
