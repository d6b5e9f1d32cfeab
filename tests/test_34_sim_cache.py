"""Runs of one deck shared (flindra/sim.py, FLINDRA_SIM_CACHE): what makes two runs the same
deck, and what does not.

- The same deck in another folder, or with another title or comment lines, takes the first run's
  output and output files (its log says where that run was made); the values are the same.
- A changed number in any other line, a changed line of an included file (also an include of an
  include) under the same path, a relative include of an include that the run folder holds
  (ngspice looks there first), a '*#' line (a command to ngspice), a SPICE variable of the
  environment, or another ngspice binary make a new key: the deck runs.
- A failed run is kept as failed: the same deck raises the same error again (a run that stops
  early, and one that cannot read its include).
- A garbled cache entry is run again, never read as a result; without FLINDRA_SIM_CACHE every
  deck runs.
- The setup and hold searches of fl_div23_x1 give equal keys at one MC crossing (the views run's
  shared runs): every run of a search measures MC's charge, and two such runs share a key."""
import os
import shutil

import pytest

from flindra import sim
from flindra.config import CheckError

DECK = """* divider {title}
* a comment line {comment}
.include "{sub}"
V1 a 0 {v}
XR a b 0 halves
.control
op
let vb = v(b)
wrdata out.dat v(b)
echo "FLINDRA_RESULT vb $&vb"
echo "FLINDRA_DONE"
.endc
.end
"""
SUB = """* the two resistors
.include "{inner}"
.subckt halves a b g
R1 a b {r}
Rx b g rlow
.ends
"""
INNER = ".model rlow r r={r}\n"


def _write(folder, v="1.2", title="", comment="", r1="1k", r2="1k", sub=None):
    folder.mkdir(parents=True, exist_ok=True)
    inner = folder.parent / "inner.spice"
    if sub is None:
        sub = folder.parent / "sub.spice"
        sub.write_text(SUB.format(r=r1, inner=inner))
        inner.write_text(INNER.format(r=r2))
    deck = folder / "deck.spice"
    deck.write_text(DECK.format(title=title, comment=comment, sub=sub, v=v))
    return deck


def _run(deck):
    out = sim.run_ngspice(deck)
    vb = sim.parse_results(out, ["vb"])["vb"]
    first = deck.with_suffix(".log").read_text().splitlines()[0]
    return vb, first.startswith("* flindra.sim: the output of the same deck run in")


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv(sim.CACHE_ENV, str(tmp_path / "cache"))
    return tmp_path / "cache"


def test_same_deck_elsewhere_is_shared(tmp_path, cache):
    a = _write(tmp_path / "one" / "a")
    vb, shared = _run(a)
    assert vb == pytest.approx(0.6) and not shared
    for i, kw in enumerate([{}, {"title": "another"}, {"comment": "another"}]):
        b = _write(tmp_path / "one" / f"b{i}", **kw)
        vb2, shared2 = _run(b)
        assert shared2 and vb2 == vb, kw
        assert (b.parent / "out.dat").read_bytes() == (a.parent / "out.dat").read_bytes()


@pytest.mark.parametrize("change", [{"v": "1.0"}, {"r1": "2k"}, {"r2": "3k"}])
def test_another_line_runs(tmp_path, cache, change):
    """A number of the deck, of its include and of the include's include."""
    vb, _ = _run(_write(tmp_path / "base" / "a"))
    vb2, shared = _run(_write(tmp_path / "base" / "b", **change))
    assert not shared and vb2 != pytest.approx(vb)


def test_an_include_changed_in_place_runs(tmp_path, cache):
    a = _write(tmp_path / "p" / "a")
    vb, _ = _run(a)
    (tmp_path / "p" / "inner.spice").write_text(INNER.format(r="3k"))     # the same path
    vb2, shared = _run(_write(tmp_path / "p" / "b", sub=tmp_path / "p" / "sub.spice"))
    assert not shared and vb2 == pytest.approx(1.2 * 3 / 4)


def test_another_ngspice_runs(tmp_path, cache, monkeypatch):
    a = _write(tmp_path / "n" / "a")
    _run(a)
    real = shutil.which("ngspice")
    copy = tmp_path / "bin" / "ngspice"
    copy.parent.mkdir()
    os.symlink(real, copy)
    key = sim.deck_key(a)
    monkeypatch.setattr(shutil, "which", lambda name: str(copy) if name == "ngspice" else real)
    assert sim.deck_key(a) == key                      # a link to the same binary: the same
    wrapper = tmp_path / "bin2" / "ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f"#!/bin/sh\nexec {real} \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setattr(shutil, "which", lambda name: str(wrapper) if name == "ngspice" else real)
    assert sim.deck_key(a) != key
    _vb, shared = _run(_write(tmp_path / "n" / "b"))
    assert not shared


def test_a_failed_run_fails_again(tmp_path, cache):
    bad = tmp_path / "f" / "a"
    deck = _write(bad)
    deck.write_text(deck.read_text().replace('echo "FLINDRA_DONE"\n', ""))
    with pytest.raises(CheckError, match="did not finish"):
        sim.run_ngspice(deck)
    again = _write(tmp_path / "f" / "b")
    again.write_text(again.read_text().replace('echo "FLINDRA_DONE"\n', ""))
    with pytest.raises(CheckError, match="did not finish"):
        sim.run_ngspice(again)
    assert "the output of the same deck run in" in again.with_suffix(".log").read_text()


def test_a_garbled_entry_runs_again(tmp_path, cache):
    a = _write(tmp_path / "g" / "a")
    vb, _ = _run(a)
    key = sim.deck_key(a)
    meta = cache / key[:2] / key / "meta.json"
    meta.write_text(meta.read_text()[:20])
    vb2, shared = _run(_write(tmp_path / "g" / "b"))
    assert not shared and vb2 == vb
    vb3, shared3 = _run(_write(tmp_path / "g" / "c"))                  # the entry made again
    assert shared3 and vb3 == vb


def test_no_cache_runs_every_deck(tmp_path, monkeypatch):
    monkeypatch.delenv(sim.CACHE_ENV, raising=False)
    for name in ("a", "b"):
        _vb, shared = _run(_write(tmp_path / "x" / name))
        assert not shared


def test_setup_and_hold_share_a_deck(tmp_path, monkeypatch):
    """constraint_run at one MC crossing, once in a setup search's folder and once in a hold
    search's, each measuring MC's charge as every search run does: decks of one key."""
    from flindra import charz_div23 as C
    from flindra import charz_seq

    decks = []

    def stop(deck):
        decks.append(deck)
        raise CheckError("stopped before ngspice (test)")

    monkeypatch.setattr(sim, "run_ngspice", stop)
    from flindra import divider
    from flindra.config import cell_dir
    net = divider.schematic_netlist(cell_dir("fl_div23_x1") / "fl_div23_x1.cdl", "fl_div23_x1",
                                    tmp_path / "n.spice")
    d, s = C.settings(), charz_seq.settings()
    for kind in ("con_setup_rise_0_0", "con_hold_rise_0_0"):
        with pytest.raises(CheckError, match="stopped before ngspice"):
            C.constraint_run(net, "fl_div23_x1", "tt", tmp_path / kind / "tau", "run", 0.0186,
                             0.0186, 0, 1, 27.5e-9, d, s, 5, mc_window=True)
    assert len(decks) == 2 and decks[0].parent != decks[1].parent
    assert sim.deck_key(decks[0]) == sim.deck_key(decks[1])


def test_a_relative_include_of_an_include_is_the_run_folders(tmp_path, cache):
    """sub.spice names inner.spice without a path; ngspice finds it in the run folder first:
    two run folders with inner.spice files of their own are two keys, two results."""
    vbs = []
    for name, r2 in (("a", "1k"), ("b", "3k")):
        folder = tmp_path / "rel" / name
        folder.mkdir(parents=True)
        (folder / "inner.spice").write_text(INNER.format(r=r2))
        sub = tmp_path / "rel" / "sub.spice"
        sub.write_text(SUB.format(r="1k", inner="inner.spice"))
        deck = folder / "deck.spice"
        deck.write_text(DECK.format(title="", comment="", sub=sub, v="1.2"))
        vbs.append(_run(deck))
    assert not vbs[1][1] and vbs[0][0] == pytest.approx(0.6) and vbs[1][0] == pytest.approx(0.9)


def test_a_star_hash_line_is_a_command(tmp_path, cache):
    """ngspice runs '*#' lines: one more of them is another deck."""
    vb, _ = _run(_write(tmp_path / "h" / "a"))
    b = _write(tmp_path / "h" / "b")
    b.write_text(b.read_text().replace(".control\n", "*# alter v1 dc = 1.0\n.control\n"))
    assert sim.deck_key(b) != sim.deck_key(tmp_path / "h" / "a" / "deck.spice")


def test_a_spice_variable_of_the_environment_is_in_the_key(tmp_path, cache, monkeypatch):
    a = _write(tmp_path / "e" / "a")
    key = sim.deck_key(a)
    monkeypatch.setenv("NGSPICE_MEAS_PRECISION", "12")
    assert sim.deck_key(a) != key


def test_a_failed_exit_fails_again(tmp_path, cache):
    """A deck ngspice cannot read (an include that is not there) fails the same way on its
    second run, taken from the first."""
    msgs = []
    for name in ("a", "b"):
        deck = _write(tmp_path / "x" / name)
        deck.write_text(deck.read_text().replace(f'.include "{tmp_path / "x" / "sub.spice"}"',
                                                 '.include "/nonexistent/nokit.spice"'))
        with pytest.raises(CheckError) as exc:
            sim.run_ngspice(deck)
        msgs.append(str(exc.value).split(" (log")[0].replace(str(tmp_path / "x" / name), ""))
    assert msgs[0] == msgs[1]
    assert "the output of the same deck run in" in (tmp_path / "x" / "b" / "deck.log").read_text()


def test_every_search_run_measures_mc_charge(tmp_path, monkeypatch):
    """constraint_search asks every run of a setup and of a hold search for MC's charge (so
    their decks are alike: test_setup_and_hold_share_a_deck); a search that asked only its
    first run would not share."""
    from flindra import charz_div23 as C
    from flindra import charz_seq
    asked = []

    def fake(netlist, cell, corner, run_dir, stem, clk_tr, mc_tr, old, new, t_cross, d, s, e,
             mc_window=False):
        if t_cross is not None:
            asked.append(mc_window)
        t_e = 27.5e-9
        level = old if t_cross is None else (new if t_cross < t_e else old)
        return {"e": 5, "level": level, "why": "", "rises": [t_e] * 8, "t_cross": t_cross,
                "q_mc": 0.0 if mc_window else None}

    monkeypatch.setattr(C, "constraint_run", fake)
    d, s = C.settings(), charz_seq.settings()
    for kind in ("setup", "hold"):
        C.constraint_search(tmp_path / "n.spice", "fl_div23_x1", "tt", tmp_path / kind, kind,
                            "rise", 0.0186, 0.0186, d, s)
    assert len(asked) == 2 * (2 + d["steps"]) and all(asked)
