"""The hand CDLs against the committed layouts with no line taken from the layout (the sign-off
LVS), and the NWell ties a slice draws itself (docs/template.md "Taller slices").

- Sign-off (`python -m flindra lvs CELL`, ties_as_drawn=False): the hand CDL exactly as
  committed, its ntap1 lines included. Every lab cell matches as committed; a tie drawn at
  another size, or an ntap1 line just past the kit LVS's relative 1e-6 on A or P in one island
  while the other island holds, loses LVS.
- A grade (ties_as_drawn=True): a tie's size is not in the template, so the grade takes it
  from the layout and does not check it (flindra/lvs.py); a slice drawn with another tie still
  matches there.
"""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import apply_patch, lvs_step, repo_copy, sim_workers
from flindra import column, config, grade, lvs
from flindra import layout as L
from flindra.config import REPO, spec

TIES = re.compile(r"^(R\S*)\s+(\S+)\s+(\S+)\s+(ntap1|ptap1)\s+A=([\d.eE+-]+)p\s+P=([\d.eE+-]+)u\s*$")
DIV23 = "fl_div23_x1"
LAB_CELLS = sorted({lab["cell"] for lab in spec()["labs"].values()})
DRAWN = [c for c in spec()["cells"] if (config.cell_dir(c) / f"{c}.py").is_file()]


def tie_lines(cdl_text: str) -> list[tuple[str, str, str, str, float, float]]:
    out = []
    for line in cdl_text.splitlines():
        m = TIES.match(line.strip())
        if m:
            out.append((*m.group(1, 2, 3, 4), float(m.group(5)), float(m.group(6))))
    return out


@pytest.mark.parametrize("cell", DRAWN)
def test_hand_cdl_ntap1_lines_state_the_drawn_ties(cell, tmp_path):
    """Each island's ntap1 line(s) of the hand CDL, bottom-up, equal the ties the committed
    generator draws in that island (A and P as the kit LVS measures them)."""
    gds = column.generate_cell(cell, tmp_path)
    islands = lvs.drawn_ties_by_island(L.read_gds(gds), cell)
    hand = [t for t in tie_lines((config.cell_dir(cell) / f"{cell}.cdl").read_text())
            if t[3] == "ntap1"]
    if cell == "fl_tap":
        # the tap slice's N+ tie sits in the column's island, not in an island of its own
        assert [(a, p) for *_x, a, p in hand] == lvs.drawn_nwell_ties(L.read_gds(gds), cell)
        return
    nets = list(dict.fromkeys(t[2] for t in hand))
    assert len(nets) == len(islands), (hand, islands)
    for net, drawn in zip(nets, islands):
        assert sorted((a, p) for _n, _t, w, _k, a, p in hand if w == net) == drawn, (net, hand)


@pytest.mark.parametrize("cell", LAB_CELLS)
def test_signoff_matches_the_hand_cdl_as_committed(cell, tmp_path):
    """`python -m flindra lvs CELL`: the slice alone and the lab column against the hand CDLs
    as committed; the netlists it hands the kit LVS hold the committed ntap1 lines, unchanged."""
    proc = lvs_step(REPO, cell, tmp_path / "run")
    assert proc.returncode == 0 and "column: netlists match" in proc.stdout, \
        proc.stdout + proc.stderr
    committed = tie_lines((config.cell_dir(cell) / f"{cell}.cdl").read_text())
    for given in (tmp_path / "run" / "lvs_slice" / "in").glob("*.cdl"), \
            (tmp_path / "run" / "column").glob("*.cdl"):
        (path,) = list(given)
        text = path.read_text()
        body = text[text.index(f".SUBCKT {cell} "):]
        assert tie_lines(body[:body.index(".ENDS")]) == committed


def test_div23_column_between_taps_against_hand_cdls(tmp_path):
    """The case of a column fl_tap MX, fl_div23_x1 R0, fl_div23_x1 MX, fl_tap R0, flattened,
    against a column CDL of the committed hand CDLs: the kit LVS matches. With the hand CDL's
    earlier ntap1 lines (A=0.3765p P=3.11u for both islands) it does not."""
    gds = column.generate_cell(DIV23, tmp_path / "cell")
    col = column.build_lab_column(DIV23, gds, tmp_path / "col")
    assert [(e.cell, e.orient) for e in col.entries] == \
        [("fl_tap", "MX"), (DIV23, "R0"), (DIV23, "MX"), ("fl_tap", "R0")]
    assert lvs.run(col.flat_gds, col.cdl, col.topcell, tmp_path / "lvs").match
    text = col.cdl.read_text()
    old = re.sub(r"(ntap1) A=0\.(2835|4335)p P=(2\.49|3\.49)u", r"\1 A=0.3765p P=3.11u", text)
    assert old.count("A=0.3765p P=3.11u") == 2
    col.cdl.write_text(old)
    assert not lvs.run(col.flat_gds, col.cdl, col.topcell, tmp_path / "lvs_old").match


def _scaled(text: str, name: str, key: str, factor: float) -> str:
    out = []
    for line in text.splitlines():
        m = TIES.match(line.strip())
        if m and m.group(1) == name:
            a, p = float(m.group(5)), float(m.group(6))
            a, p = (a * factor, p) if key == "A" else (a, p * factor)
            line = f"{m.group(1)} {m.group(2)} {m.group(3)} {m.group(4)} A={a:.10g}p P={p:.10g}u"
        out.append(line)
    return "\n".join(out) + "\n"


# one island's line off while the other holds: each island, A and P, above and below
PAST = [(name, key, f) for name in ("RNTAP", "RNTAP_1") for key in ("A", "P")
        for f in (1 + 2e-6, 1 - 2e-6)]


def test_ntap1_line_past_the_lvs_tolerance_loses(tmp_path, monkeypatch):
    """Sign-off, the slice alone: an ntap1 line of one island of fl_div23_x1 relative 2e-6 off
    its drawn A or P (above and below) loses LVS; 5e-7 off on every line still matches."""
    gds = column.generate_cell(DIV23, tmp_path / "cell")
    hand = (config.cell_dir(DIV23) / f"{DIV23}.cdl").read_text()
    cases = {f"{n}-{k}-{f:.7f}": _scaled(hand, n, k, f) for n, k, f in PAST}
    inside = hand
    for n in ("RNTAP", "RNTAP_1"):
        for k, f in (("A", 1 + 5e-7), ("P", 1 - 5e-7)):
            inside = _scaled(inside, n, k, f)
    cases["inside"] = inside
    assert all(t != hand for t in cases.values())
    for name, text in cases.items():
        d = tmp_path / "cells" / name / DIV23
        d.mkdir(parents=True)
        (d / f"{DIV23}.cdl").write_text(text)
    # slice_for_lvs reads the hand CDL from config.CELLS: one folder a case, written first
    ins = {}
    for name in cases:
        monkeypatch.setattr(config, "CELLS", tmp_path / "cells" / name)
        ins[name] = lvs.slice_for_lvs(gds, DIV23, tmp_path / "runs" / name / "in")
    monkeypatch.undo()

    def one(name):
        g, n, top = ins[name]
        return lvs.run(g, n, top, tmp_path / "runs" / name).match

    with ThreadPoolExecutor(max_workers=sim_workers()) as pool:
        got = dict(zip(cases, pool.map(one, cases)))
    assert got.pop("inside") is True
    assert not any(got.values()), got


def test_a_tie_drawn_otherwise_loses_signoff_not_the_grade(tmp_path):
    """tests/damage/ties/fl_div23_x1_upper_tie_shorter.patch (the upper island's tie one
    contact pitch shorter, the lower one as committed): the sign-off LVS loses (slice and
    column); the grade's LVS, which takes tie sizes from the layout, matches."""
    root = repo_copy(tmp_path / "repo")
    apply_patch(REPO / "tests" / "damage" / "ties" / "fl_div23_x1_upper_tie_shorter.patch", root)
    proc = lvs_step(root, DIV23, tmp_path / "signoff")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "slice with its labels: netlists don't match" in proc.stdout
    assert "column: netlists don't match" in proc.stdout
    gds = tmp_path / "signoff" / "build" / f"{DIV23}.gds"
    islands = lvs.drawn_ties_by_island(L.read_gds(gds), DIV23)
    assert islands[0] == [(0.2835, 2.49)] and islands[1] != [(0.4335, 3.49)]
    line = grade._check_lvs(DIV23, gds, tmp_path / "grade", 1)
    assert line.score == 1, line.render()
    assert line.reason.endswith("the NWell ties' sizes are taken from the layout, not checked")
