"""The lab-4 task sheet (labs/lab4/sheet.md.j2, rendered by flindra/sheets.py into
labs/lab4/sheet.md): the committed sheet is a fresh render, and every number in it reads back to
the spec, rule or compare.yaml key it names (labs/lab4/compare.yaml: `make compare-lab4`).

The read-back is tests/test_45_sheet.py's (`read_back`, by import), on the rendered Markdown
alone, with its evaluator of the source notation plus one form this sheet uses: `A × B / 2`,
half of a product (the middle rail of a slice of four rows). Lab-4 specifics checked here:
- the devices (connections, model, W, L) and the pins against the hand CDL; the stage of each
  device against the CDL's channel-connected groups (each named by the one net of its group that
  drives a gate or is an output pin);
- the state table against the model's equations (cells/fl_div23_x1/fl_div23_x1.v) and its
  cycles against spec.yaml cells.fl_div23_x1.modulus;
- the pass marks against flindra.prescaler.pass_marks (the grader's), the modulus keys against
  flindra.prescaler.mod_key / MODULI_KEYS;
- the DRC block and the LVS column against flindra/column.py;
- the words next to each number against the key it names, and the sentences on the reference
  slice against the numbers.
Planted cases: every number moved by one unit of its last digit, one at a time; spec, rule and
compare.yaml copies each without one key the sheet reads; a spec with another row count;
garbled templates; a missing or unreadable compare.yaml; a stale or missing committed sheet;
spec, rules and compare.yaml with every number moved (the rows excepted: the sheet describes
four rows and does not render for another count), and a scan of the template for digits outside
the accepted phrases and key paths (so a number typed into the template shows, whatever key it
names).

These tests need spec.yaml labs.lab4.limits filled ({kit_fmax_ghz, fmax_pass_ratio}: {corner:
{div2, div3}}, target_ratio, wiring_allowance_ff) and labs/lab4/compare.yaml; while either is
missing the tests that render fail on it (a sheet that cannot render is no pass).
"""
from __future__ import annotations

import copy
import math
import re
from decimal import Decimal
from fractions import Fraction
from functools import lru_cache
from pathlib import Path
from unittest import mock

import pytest
import yaml

import test_45_sheet as t45
from flindra import column, kitfunc, prescaler, sheets
from flindra.config import REPO, CheckError

LAB = "lab4"
SPEC = yaml.safe_load((REPO / "spec.yaml").read_text())
RULES = yaml.safe_load((REPO / "rules" / "sg13g2.yaml").read_text())
CELL = SPEC["labs"][LAB]["cell"]
KIT = kitfunc.WRAPPER
COMMITTED = REPO / "labs" / LAB / "sheet.md"
TEMPLATE = sheets.template_path(LAB)
COMPARE_FILE = sheets.compare_path(LAB)
# the measured figures the sheet prints (`make compare-lab4`); None if missing: the tests that
# render then fail on it
COMPARE = yaml.safe_load(COMPARE_FILE.read_text()) if COMPARE_FILE.is_file() else None
LEVELS = ("mc_low", "mc_high")

# The numbers of the sheet that no spec, rule or compare.yaml key holds, each with its reason.
# Each entry is an exact phrase: a changed number in it no longer matches, and is then a number
# without source.
NON_SPEC4 = [
    (r"\bLab " + re.sub(r"\D", "", LAB) + r":", "the lab's number, from its key in spec.yaml labs"),
    (r"\(Yuan and Svensson,\s+IEEE JSSC 1989\)", "the cited paper's journal and year"),
    (r"\bVDD/2", "the middle of the supply, by definition"),
    (r"\bstatus 0\b", "the grader's process exit status, not a spec value"),
    (r"`(?:A|A × B|rules Act_b) / 2(?:, up to kit\.grid_um)?`", "the source notation, explained at the top"),
] + ([(r"at\s+commit\s+`" + re.escape(str(COMPARE["commit"])) + "`",
       "the commit of the compare run, compare.yaml `commit` (read back by its own test)")]
     if COMPARE else [])

NUM, CODE, TAG = t45.NUM, t45.CODE, t45.TAG
_sources, table_rows, _all_tables = t45._sources, t45.table_rows, t45._all_tables
_without, _moved, bump_last_digit, numeric_leaves = t45._without, t45._moved, t45.bump_last_digit, t45.numeric_leaves


# ----------------------------------------------------------------------------------------------
# the source notation (test_45's evaluator, plus `A × B / 2`) and the read-back
# ----------------------------------------------------------------------------------------------

_evaluate45 = t45.evaluate


def evaluate(src: str, spec: dict = SPEC, rules: dict = RULES, compare: dict | None = COMPARE) -> Fraction:
    m = re.fullmatch(r"(\S+) × (\S+) / 2", src)
    if m:
        a, b = (t45._atom(x, spec, rules, compare) for x in m.groups())
        return a * b / 2
    return _evaluate45(src, spec, rules, compare)


def _compare() -> dict:
    assert COMPARE is not None, f"{COMPARE_FILE} missing: `make compare-lab4` writes it"
    return COMPARE


def read_back4(text: str, spec: dict = SPEC, rules: dict = RULES, compare: dict | None = None):
    """test_45's read_back with this file's evaluator and NON_SPEC4."""
    cmp = _compare() if compare is None else compare
    with mock.patch.object(t45, "evaluate", evaluate):
        return t45.read_back(text, spec, rules, cmp, NON_SPEC4)


def fresh4(spec: dict = SPEC, rules: dict = RULES, compare: dict | None = None,
           labs_dir: Path = sheets.LABS) -> str:
    return sheets.render(LAB, spec=spec, rules=rules, labs_dir=labs_dir, compare=compare)


@lru_cache(maxsize=1)
def _fresh_default() -> str:
    _compare()
    return fresh4()


@pytest.fixture(scope="module")
def sheet4() -> str:
    return _fresh_default()


def _mod(spec: dict = SPEC) -> list[tuple[str, int, str]]:
    """(level, modulus, key) of MC low and MC high: the key as flindra.prescaler.mod_key."""
    mod = spec["cells"][CELL]["modulus"]
    return [(lvl, mod[lvl], f"div{mod[lvl]}") for lvl in LEVELS]


def required_sources4(spec: dict = SPEC, compare: dict | None = None) -> set[str]:
    """What the lab-4 sheet must show, as sources: the template (four rows), the devices, the
    moduli, the bench with its MC change, the limits and pass marks per corner and modulus, and
    the comparison's figures."""
    return _spec_sources4(spec) | _compare_sources4(spec, _compare() if compare is None else compare)


def _spec_sources4(spec: dict = SPEC) -> set[str]:
    lab, cell = f"labs.{LAB}", f"cells.{CELL}"
    top = f"{cell}.rows × template.slice_height"
    req = set(numeric_leaves(spec["template"], "template"))
    req |= set(numeric_leaves(spec["cells"][CELL]["sizes"], f"{cell}.sizes"))
    req |= {"kit.grid_um", "kit.dbu_um", f"{cell}.rows", top, f"{top} / 2",
            f"{top} − template.slice_height", "template.rail_width / 2",
            "template.slice_height − template.nwell_bottom", "template.slice_height − template.psd_top",
            "template.slice_height − template.psd_bottom", "rules LU_a", "rules pSD_d1", "rules NW_e",
            f"sum of {lab}.marks", f"{lab}.limits.target_ratio", f"{lab}.limits.wiring_allowance_ff",
            f"{cell}.modulus.mc_low", f"{cell}.modulus.mc_high"}
    req |= set(numeric_leaves(spec["labs"][LAB]["marks"], f"{lab}.marks"))
    req |= {f"{lab}.bench.{k}" for k in ("clk_edge_ps", "load_ff", "settle_cycles",
                                          "measure_cycles", "rail_margin", "sample_phase",
                                          "points_per_period", "f_low_hz", "mc_switch.edge",
                                          "mc_switch.phase", "mc_switch.f_ghz")}
    req |= set(numeric_leaves(spec["labs"][LAB]["bench"]["fmax_search"], f"{lab}.bench.fmax_search"))
    for c in spec["corners"]:
        req |= {f"corners.{c}.vdd", f"corners.{c}.temp_c", f"{lab}.bench.rail_margin × corners.{c}.vdd"}
        for _lvl, _m, k in _mod(spec):
            kf, pr = f"{lab}.limits.kit_fmax_ghz.{c}.{k}", f"{lab}.limits.fmax_pass_ratio.{c}.{k}"
            req |= {kf, pr, f"{pr} × {kf}", f"{lab}.limits.target_ratio × {kf}"}
    for key in spec["template"]["side_margins"].values():
        req |= {f"rules {key}", f"rules {key} / 2, up to kit.grid_um"}
    return req


def _compare_sources4(spec: dict, compare: dict) -> set[str]:
    ec = spec["labs"][LAB]["bench"]["energy_corner"]
    req = {f"compare cells.{CELL}.boundary_um.0", f"compare cells.{CELL}.boundary_um.1",
           f"compare cells.{CELL}.corners.{ec}.energy_f_ghz"}
    for name in (CELL, KIT):
        side = f"compare cells.{name}"
        req.add(f"{side}.area_um2")
        for _lvl, _m, k in _mod(spec):
            req.add(f"{side}.corners.{ec}.energy_fj.{k}")
            req |= {f"{side}.corners.{c}.fmax_ghz.{k}" for c in spec["corners"]}
    req |= {f"compare fmax_ratio.{c}.{k}" for c in spec["corners"] for _l, _m, k in _mod(spec)}
    return req


# ----------------------------------------------------------------------------------------------
# the committed sheet, the read-back
# ----------------------------------------------------------------------------------------------

def test_lab4_sheet_is_found_by_its_file_name():
    assert TEMPLATE.is_file()
    assert LAB in sheets.labs_with_sheets()


def test_lab4_committed_sheet_is_a_fresh_render(sheet4):
    assert COMMITTED.is_file(), "render it: make sheets (once limits and compare.yaml are final)"
    assert COMMITTED.read_text() == sheet4, "labs/lab4/sheet.md is stale: run make sheets"


def test_lab4_every_number_reads_back_to_its_source(sheet4):
    pairs, problems = read_back4(sheet4)
    assert problems == []
    assert len(pairs) > 150, len(pairs)
    kinds = {src.split(" ", 1)[0] for _, src, _, _ in pairs}
    assert {"compare", "rules"} <= kinds


def test_lab4_sheet_shows_every_required_value(sheet4):
    pairs, _ = read_back4(sheet4)
    assert required_sources4() - {src for _, src, _, _ in pairs} == set()


def test_lab4_non_spec_numbers_are_few_and_each_used(sheet4):
    assert len(NON_SPEC4) <= 10
    for pattern, reason in NON_SPEC4:
        assert re.search(pattern, sheet4), (pattern, reason)


def test_lab4_source_notation_is_evaluated_independently():
    """The half of a product, by hand from the spec; the other forms are test_45's."""
    rows, h = SPEC["cells"][CELL]["rows"], Fraction(repr(SPEC["template"]["slice_height"]))
    assert evaluate(f"cells.{CELL}.rows × template.slice_height / 2") == rows * h / 2
    assert evaluate(f"cells.{CELL}.rows × template.slice_height − template.slice_height") == rows * h - h
    with pytest.raises(t45.SourceError):
        evaluate(f"cells.{CELL}.rows × template.slice_height / 3")
    with pytest.raises(t45.SourceError):
        evaluate(f"cells.{CELL}.no_such_key × template.slice_height / 2")


def _typed_numbers(text: str) -> list[tuple[int, str]]:
    """(line, number) of every digit run of a template text (its comments left out) that is not
    glued to a name and is not in a NON_SPEC4 phrase, a list index of a key path
    (`boundary_um.0`), or the last argument of a helper call inside a jinja tag (`n(KEY, 3)`:
    the least number of decimals printed; the value is printed exactly whatever it is)."""
    text = re.sub(r"\{#.*?#\}", "", text, flags=re.S)
    spans = [m.span() for pattern, _ in NON_SPEC4 for m in re.finditer(pattern, text)]
    tags = [m.span() for m in re.finditer(r"\{\{.*?\}\}|\{%.*?%\}", text, flags=re.S)]

    def places(m: re.Match) -> bool:
        return (any(a <= m.start() < b for a, b in tags) and text[m.start() - 2:m.start()] == ", "
                and text[m.end():m.end() + 1] == ")" and "." not in m.group())

    return [(text.count("\n", 0, m.start()) + 1, m.group()) for m in NUM.finditer(text)
            if not any(a <= m.start() < b for a, b in spans) and text[m.start() - 1] != "."
            and not places(m)]


def test_lab4_template_types_no_number():
    text = TEMPLATE.read_text()
    assert _typed_numbers(text) == []
    # a number typed into the text or into a tag shows, whatever key stands beside it
    for planted in ("the load is 6.2 fF (from `labs.lab4.bench.load_ff`)", "{{ 6.2 }}",
                    "{% set x = 3 %}", "{{ n('kit.grid_um') * 2 }}", "{{ c('fmax_ratio.tt.div2', 3.5) }}"):
        assert _typed_numbers(text + "\n" + planted + "\n"), planted


def test_lab4_marks_total_is_the_sum_of_spec_marks(sheet4):
    rows = table_rows(sheet4, "check")
    marks = SPEC["labs"][LAB]["marks"]
    by_check = {r[0].lower(): int(r[1]) for r in rows if r[0] != "total"}
    assert by_check == marks
    assert [int(r[1]) for r in rows if r[0] == "total"] == [sum(marks.values())]


# ----------------------------------------------------------------------------------------------
# the circuit against the hand CDL and the model
# ----------------------------------------------------------------------------------------------

def _cdl() -> tuple[list[str], dict, list[str]]:
    """(ports, {device: (nets D G S B, model, W, L)}, the NWell tie lines as "NAME A B")."""
    text = (REPO / "cells" / CELL / f"{CELL}.cdl").read_text()
    ports, devs, ties = [], {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT" and words[1] == CELL:
            ports = words[2:]
        elif words[0].upper().startswith("M"):
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            devs[words[0].upper()] = (words[1:5], words[5], t45._spice_um(params["w"]), t45._spice_um(params["l"]))
        elif words[0].upper().startswith("R") and len(words) > 3 and words[3] == "ntap1":
            ties.append(" ".join(words[:3]))
    assert ports and devs and ties
    return ports, devs, ties


def _stages(devs: dict, ports: list[str]) -> dict[str, str]:
    """Each device's stage: the channel-connected group of its drain and source (supplies cut),
    named by the one net of the group that is a gate or an output pin."""
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        parent.setdefault(x, x)
        while parent[x] != x:
            x = parent[x]
        return x

    for (d, _g, s, _b), *_ in devs.values():
        chan = [n for n in (d, s) if n not in ("VDD", "VSS")]
        for n in chan:
            find(n)
        if len(chan) == 2:
            parent[find(chan[0])] = find(chan[1])
    gates = {nets[1] for nets, *_ in devs.values()}
    outputs = {p for p in ports if p not in ("VDD", "VSS", "VPB", "VNB")} - gates
    groups: dict[str, set] = {}
    for n in parent:
        groups.setdefault(find(n), set()).add(n)
    named = {}
    for members in groups.values():
        out = [n for n in members if n in gates or n in outputs]
        assert len(out) == 1, members
        named |= {n: out[0] for n in members}
    stage = {}
    for dev, (nets, *_) in devs.items():
        chan = [n for n in (nets[0], nets[2]) if n not in ("VDD", "VSS")]
        stage[dev] = named[chan[0]]
    return stage


def test_lab4_devices_and_pins_match_the_hand_cdl(sheet4):
    """Each device row (connections, model, W, L, sources) against the hand CDL; the stage of
    each device its CDL group; the spec's sizes name the CDL's devices; the pins in the spec's
    and the CDL's order, each with its role; the internal nets are the CDL's nets that are not
    pins; the CDL's NWell tie lines are named."""
    ports, cdl, ties = _cdl()
    rows = table_rows(sheet4, "device")
    assert sorted(r[0] for r in rows) == sorted(cdl) == sorted(SPEC["cells"][CELL]["sizes"])
    for r in rows:
        nets, model, w, l = cdl[r[0]]
        assert r[3:7] == nets and r[2] == f"`{model}`", r
        assert (Fraction(r[7]), Fraction(r[8])) == (w, l), r
        assert _sources(r[-1]) == [f"cells.{CELL}.sizes.{r[0]}.w", f"cells.{CELL}.sizes.{r[0]}.l"], r
        assert model in (SPEC["kit"]["nmos"], SPEC["kit"]["pmos"])
    stage = _stages(cdl, ports)
    assert {r[0]: r[1] for r in rows} == stage
    flat = re.sub(r"\s+", " ", sheet4)
    for node in sorted(set(stage.values())):
        assert f"**{node} stage**" in flat or f"**{node} inverter**" in flat, node
    assert ports == SPEC["cells"][CELL]["pins"]
    assert f"**{', '.join(ports)}**" in sheet4
    for p in ports:
        assert re.search(rf"^- `{p}`: \S", sheet4, re.M), p
    lo, hi = (SPEC["cells"][CELL]["modulus"][k] for k in LEVELS)
    assert (f"- `MC`: modulus control input: MC high selects division by {hi}, MC low by {lo} "
            f"(from `cells.{CELL}.modulus.mc_high`, `cells.{CELL}.modulus.mc_low`); sampled at the "
            "rising CLK edge on which Q falls.") in sheet4
    nets = {n for nets, *_ in cdl.values() for n in nets} - set(ports)
    m = re.search(r"((?:\w+, )+\w+ and \w+) are internal nets: they carry no label", flat)
    assert m and sorted(re.split(r", | and ", m.group(1))) == sorted(nets)
    for line in ties:
        assert f"`{line} ntap1 A=... P=...`" in flat, line


def _next(s1: int, s2: int, mc: int) -> tuple[int, int]:
    """The model's step (cells/fl_div23_x1/fl_div23_x1.v): S1 <= ~(S1 | (~S2 & MC)); S2 <= ~S1."""
    return int(not (s1 or ((not s2) and mc))), int(not s1)


def test_lab4_state_table_is_the_models(sheet4):
    """The state table against the model's equations (whose lines the test finds in the model
    file), Q = not QB2; the cycle from (low, low) under each MC level is as long as the spec's
    modulus of that level."""
    model = re.sub(r"\s+", "", (REPO / "cells" / CELL / f"{CELL}.v").read_text())
    s1, s2 = SPEC["labs"][LAB]["model_state"]
    assert f"{s1}<=~({s1}|(~{s2}&MC));" in model and f"{s2}<=~{s1};" in model
    assert f"assignQ=~{s2};" in model
    word = {0: "low", 1: "high"}
    rows = table_rows(sheet4, "state (QB1, QB2)")
    assert len(rows) == 4
    seen = set()
    for r in rows:
        st = tuple({"low": 0, "high": 1}[w] for w in r[0].split(", "))
        seen.add(st)
        assert r[1] == word[1 - st[1]], r
        for mc, cell in ((0, r[2]), (1, r[3])):
            assert cell == ", ".join(word[x] for x in _next(*st, mc)), (r, mc)
    assert seen == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for mc, lvl in enumerate(LEVELS):
        st, n = _next(0, 0, mc), 1
        while st != (0, 0):
            st, n = _next(*st, mc), n + 1
        assert n == SPEC["cells"][CELL]["modulus"][lvl], lvl


# ----------------------------------------------------------------------------------------------
# words against keys, the grader's pass marks, the block and the column
# ----------------------------------------------------------------------------------------------

_B = r"labs\.lab4\.bench\."
_C = r"compare cells\.(\w+)\."
ROW_WORDS4 = [
    (r"cells\.\w+\.rows", "rows of the slice"), (r"template\.slice_height", "row height"),
    (r"cells\.\w+\.rows × template\.slice_height", "slice height"),
    (r"template\.slice_width", "slice width"), (r"template\.x_grid", "x grid"),
    (r"template\.rail_width", "rail width"), (r"template\.rail_width / 2", "rail box"),
    (r"template\.tap_every", "tap policy"), (_B + "clk_edge_ps", "CLK edge"),
    (_B + "load_ff", "load on Q"), (_B + "settle_cycles", "settle"),
    (_B + "measure_cycles", "measured"), (_B + "rail_margin", "rail margin"),
    (_B + "sample_phase", "sample phase"), (_B + "points_per_period", "time step"),
    (_B + r"mc_switch\.edge", "MC change: at the rising CLK edge"),
    (_B + r"mc_switch\.phase", "MC change: this far into that CLK period"),
    (_B + r"mc_switch\.f_ghz", "MC change runs: CLK frequency"),
    (_B + r"fmax_search\.f_lo_ghz", "fmax search, lower end"),
    (_B + r"fmax_search\.f_hi_ghz", "fmax search, upper end"),
    (_B + r"fmax_search\.sweep_ratio", "fmax search, sweep ratio"),
    (_B + r"fmax_search\.steps", "fmax search, bisection steps"),
    (_B + r"fmax_search\.tmax_points_per_period", "fmax search, time step of its runs"),
    (_B + r"fmax_search\.trtol", "fmax search, time-step tolerance of its runs"),
    (_B + "f_low_hz", "lowest frequency"),
    (_C + r"corners\.(\w+)\.fmax_ghz\.div\d+", "fmax, {1} ("),
    (r"compare fmax_ratio\.(\w+)\.div\d+", "fmax ratio, {0}, dividing by"),
    (_C + r"corners\.(\w+)\.energy_f_ghz", "energy per CLK period drawn from VDD, at"),
    (_C + "area_um2", "area"), (_C + r"boundary_um\.0", "placement boundary, width × height"),
]


def test_lab4_rows_name_what_their_keys_hold(sheet4):
    """Each 'quantity' row's words against its first source that is not a modulus; a row of one
    modulus says 'dividing by' it, and every div key of the row is that modulus's; each
    comparison row names the same figure of the two cells, ours first. The corner tables, the
    rails, the rows' edges, the tracks, the side margins and the marks: each row's sources."""
    lab, cell = f"labs.{LAB}", f"cells.{CELL}"
    mods = {f"{cell}.modulus.{lvl}": (m, k) for lvl, m, k in _mod()}
    rows = [r for table in _all_tables(sheet4, "quantity") for r in table]
    assert len(rows) > 25
    for r in rows:
        srcs = _sources(r[-1])
        first = [s for s in srcs if s not in mods][0]
        hits = [(pat, words) for pat, words in ROW_WORDS4 if re.fullmatch(pat, first)]
        assert len(hits) == 1, (r, hits)
        pat, words = hits[0]
        assert r[0].startswith(words.format(*re.fullmatch(pat, first).groups())), r
        keys = set(re.findall(r"\.(div\d+)\b", r[-1]))
        given = [mods[s] for s in srcs if s in mods]
        assert len(given) == (1 if keys else 0), r
        if given:
            m, k = given[0]
            assert keys == {k} and f"dividing by {m}" in r[0], r
        fig = [s for s in srcs if s.startswith("compare cells.") and "energy_f_ghz" not in s]
        if "boundary_um" in first:
            assert fig == [f"compare {cell}.boundary_um.0", f"compare {cell}.boundary_um.1"], r
        elif fig:
            assert fig == [fig[0], fig[0].replace(f"{cell}.", f"cells.{KIT}.")], r
            assert fig[0].startswith(f"compare {cell}."), r
    tables = _all_tables(sheet4, "corner")
    assert [len(tb[0]) for tb in tables] == [6, 3, 8]
    corners_t, margin_t, marks_t = tables
    assert [r[0] for r in corners_t] == [r[0] for r in margin_t] == list(SPEC["corners"])
    for r in corners_t:
        assert _sources(r[-1]) == [f"corners.{r[0]}.vdd", f"corners.{r[0]}.temp_c"], r
    for r in margin_t:
        assert _sources(r[-1]) == [f"{lab}.bench.rail_margin × corners.{r[0]}.vdd"], r
    want = [(c, f"{m} (MC {lvl.split('_')[1]})", f"{cell}.modulus.{lvl}", k)
            for c in SPEC["corners"] for lvl, m, k in _mod()]
    assert [(r[0], r[1]) for r in marks_t] == [(c, words) for c, words, _s, _k in want]
    for r, (c, _w, msrc, k) in zip(marks_t, want):
        kf, pr, lim = f"{lab}.limits.kit_fmax_ghz.{c}.{k}", f"{lab}.limits.fmax_pass_ratio.{c}.{k}", f"{lab}.limits"
        assert _sources(r[-1]) == [msrc, kf, pr, f"{pr} × {kf}", f"{lim}.target_ratio",
                                   f"{lim}.target_ratio × {kf}"], r
    top = f"{cell}.rows × template.slice_height"
    rails = table_rows(sheet4, "rail")
    t = SPEC["template"]["rails"]
    assert [(r[0], r[1], _sources(r[-1])) for r in rails] == [
        ("bottom", t["bottom"], []), ("lower VDD", t["top"], ["template.slice_height"]),
        ("middle", t["bottom"], [f"{top} / 2"]),
        ("upper VDD", t["top"], [f"{top} − template.slice_height"]), ("top", t["bottom"], [top])]
    edges, margins = _all_tables(sheet4, "layer")
    h = "template.slice_height"
    assert [(r[0], r[1], _sources(r[-1])) for r in edges] == [
        ("NWell", "first and third (R0)", ["template.nwell_bottom", h]),
        ("NWell", "second and fourth (MX)", [f"{h} − template.nwell_bottom"]),
        ("pSD", "first and third (R0)", ["template.psd_bottom", "template.psd_top"]),
        ("pSD", "second and fourth (MX)", [f"{h} − template.psd_top", f"{h} − template.psd_bottom"])]
    assert edges[1][2] == "the row's lower edge"
    assert [(r[0].split(" (")[0], r[1], _sources(r[-1])) for r in margins] == [
        (layer, RULES[key]["rule"], [f"rules {key}", f"rules {key} / 2, up to kit.grid_um"])
        for layer, key in SPEC["template"]["side_margins"].items()]
    tracks = table_rows(sheet4, "track")
    assert [r[0] for r in tracks] == list(SPEC["template"]["passthrough"]["tracks"])
    for r in tracks:
        assert _sources(r[-1]) == [f"template.passthrough.tracks.{r[0]}", "template.passthrough.width", top], r
    for r in table_rows(sheet4, "check"):
        want_src = f"sum of {lab}.marks" if r[0] == "total" else f"{lab}.marks.{r[0].lower()}"
        assert _sources(r[-1]) == [want_src], r


def test_lab4_pass_marks_are_the_graders(sheet4):
    """The sheet's pass mark of each corner and modulus is flindra.prescaler.pass_marks of the
    spec's limits (what the grader holds fmax to); the sheet's modulus keys are the grader's."""
    assert tuple(k for _l, _m, k in _mod()) == prescaler.MODULI_KEYS
    assert [prescaler.mod_key(m) for _l, m, _k in _mod()] == list(prescaler.MODULI_KEYS)
    marks = prescaler.pass_marks(SPEC["labs"][LAB]["limits"], SPEC["corners"])
    rows = _all_tables(sheet4, "corner")[2]
    assert len(rows) == len(marks)
    for r in rows:
        key = f"div{r[1].split(' ')[0]}"
        assert math.isclose(float(Decimal(r[4])) * 1e9, marks[(r[0], key)], rel_tol=1e-12), r


def test_lab4_names_the_compare_run_and_the_kit_function(sheet4):
    """The comparison names its run (compare.yaml's command and commit) and its two cells: the
    lab's cell and the kit function of flindra/kitfunc.py, with that module's parts."""
    cmp = _compare()
    assert sorted(cmp["cells"]) == sorted([CELL, KIT])
    assert cmp["lab"] == LAB
    assert cmp["cells"][KIT]["parts"] == {p: c for p, (c, _) in kitfunc.PARTS.items()}
    assert f"| quantity | `{CELL}` | `{KIT}` | unit | source |" in sheet4
    flat = re.sub(r"\s+", " ", sheet4)
    assert f"the run `{cmp['command']}` at commit `{cmp['commit']}`" in flat
    parts = ", ".join(f"`{p}`: `{c}`" for p, (c, _) in kitfunc.PARTS.items())
    assert f"its parts {parts} (`compare cells.{KIT}.parts`)" in flat


def test_lab4_words_on_the_reference_follow_the_numbers(sheet4):
    """Per corner and modulus: at or above / below the target ratio, clears / falls short of
    the pass mark, as the numbers say; a kit fmax of the run that differs from spec.yaml's
    kit_fmax_ghz is named."""
    cmp, lim = _compare(), SPEC["labs"][LAB]["limits"]
    flat = re.sub(r"\s+", " ", sheet4)
    for c in SPEC["corners"]:
        for lvl, m, k in _mod():
            ratio = Fraction(repr(cmp["fmax_ratio"][c][k]))
            fo = Fraction(repr(cmp["cells"][CELL]["corners"][c]["fmax_ghz"][k]))
            kf = Fraction(repr(lim["kit_fmax_ghz"][c][k]))
            mark = Fraction(repr(lim["fmax_pass_ratio"][c][k])) * kf
            mm = re.search(rf"- {c}, dividing by {m} \(from `cells\.{CELL}\.modulus\.{lvl}`\): the reference "
                           rf"slice's fmax is [^;]*?the kit function's, (at or above|below) the target[^;]*; "
                           rf"its fmax [^)]*\) (clears|falls short of) the pass mark [^)]*\)\.( The pass mark "
                           rf"rests on the kit function's fmax)?", flat)
            assert mm, (c, k)
            assert mm.group(1) == ("at or above" if ratio >= Fraction(repr(lim["target_ratio"])) else "below")
            assert mm.group(2) == ("clears" if fo >= mark else "falls short of")
            differs = Fraction(repr(cmp["cells"][KIT]["corners"][c]["fmax_ghz"][k])) != kf
            assert bool(mm.group(3)) == differs, (c, k)


def test_lab4_block_and_column_are_those_column_py_builds(sheet4):
    """The DRC block's columns, its rows and the LVS column as flindra/column.py lab_block_cells
    and lab_column_cells build them for the lab cell (S the cell, T the tap slice)."""
    short = {CELL: "S", column.TAP_CELL: "T"}
    c1, block = column.lab_column_cells(CELL), column.lab_block_cells(CELL)
    names = ["C1" if stack == c1 else "CT" for stack in block]
    flat = re.sub(r"\s+", " ", sheet4)
    m = re.search(r"columns side by side, ((?:\w+, )+\w+) left to right", flat)
    assert m and m.group(1).split(", ") == names
    listed = {r[0].split(" ")[0]: r[1] for r in table_rows(sheet4, "column")}
    assert sorted(listed) == sorted(set(names))
    for name, stack in zip(names, block):
        assert listed[name] == ", ".join(f"{short[c]} {o}" for c, o in stack), name
    rows = SPEC["cells"][CELL]["rows"]
    per_col = [[short[c] for c, _o in stack for _ in range(rows if c == CELL else 1)] for stack in block]
    row_text = ["|".join(col[i] for col in per_col) for i in range(len(per_col[0]))]
    assert f"that is {row_text[0].replace('|', chr(92) + '|')}, then the rows" in flat
    assert all(r == row_text[1] for r in row_text[1:-1]) and row_text[-1] == row_text[0]
    assert f"slices {row_text[1].replace('|', chr(92) + '|')} (your" in flat
    want = ", ".join(f"{'`fl_tap`' if c == column.TAP_CELL else 'your slice'} {o}" for c, o in c1)
    assert f"bottom-up {want}, against a column netlist" in flat


# ----------------------------------------------------------------------------------------------
# planted cases
# ----------------------------------------------------------------------------------------------

def test_lab4_each_number_moved_by_one_last_digit_fails(sheet4):
    """Every digit run of the sheet (names' digits excepted), one at a time, +1 in its last
    digit: the read-back must report it (the numbers inside source keys, list indices of
    compare.yaml and the phrases of NON_SPEC4 included)."""
    spots = list(NUM.finditer(sheet4))
    assert len(spots) > 200
    missed = []
    for m in spots:
        planted = sheet4[:m.start()] + bump_last_digit(m.group()) + sheet4[m.end():]
        if not read_back4(planted)[1]:
            missed.append((sheet4.count("\n", 0, m.start()) + 1, m.group()))
    assert missed == []


def _removable_spec_keys4() -> list[str]:
    """Spec keys the sheet reads (the mappings it lists row by row as a whole), and the names
    and lists it prints."""
    cell, lab = f"cells.{CELL}", f"labs.{LAB}"
    keys = {k for k in _spec_sources4() if " " not in k and not k.startswith("template.passthrough.tracks.")}
    keys |= {"template.passthrough.tracks", "template.side_margins", "template.site.name",
             "template.site.class", "template.site.symmetry", "template.rails.bottom",
             "template.rails.top", "template.passthrough.layer", "kit.nmos", "kit.pmos",
             f"{cell}.pins", f"{cell}.sizes", f"{cell}.modulus", f"{lab}.cell", "corners",
             f"{lab}.marks", f"{lab}.model_state", f"{lab}.bench.energy_corner",
             f"{lab}.bench.mc_switch", f"{lab}.bench.mc_switch.changes", f"{lab}.limits",
             f"{lab}.limits.kit_fmax_ghz", f"{lab}.limits.fmax_pass_ratio"}
    keys |= {f"corners.{c}.{k}" for c in SPEC["corners"] for k in ("section", "rc")}
    keys |= {f"{lab}.limits.{k}.{c}" for k in ("kit_fmax_ghz", "fmax_pass_ratio") for c in SPEC["corners"]}
    return sorted(keys)


@pytest.mark.parametrize("key", _removable_spec_keys4())
def test_lab4_spec_without_a_key_does_not_render(sheet4, key):
    with pytest.raises(CheckError):
        fresh4(spec=_without(SPEC, key))


@pytest.mark.parametrize("key", ["LU_a", "pSD_d1", "NW_e", "pSD_d1.value", "NW_e.rule"]
                         + sorted(set(SPEC["template"]["side_margins"].values())))
def test_lab4_rules_without_an_entry_do_not_render(sheet4, key):
    with pytest.raises(CheckError):
        fresh4(rules=_without(RULES, key))


@pytest.mark.parametrize("rows", [SPEC["cells"][CELL]["rows"] - 1, SPEC["cells"][CELL]["rows"] + 1])
def test_lab4_spec_with_another_row_count_does_not_render(sheet4, rows):
    """The sheet describes four rows (two islands, five rails): another count does not render."""
    spec = copy.deepcopy(SPEC)
    spec["cells"][CELL]["rows"] = rows
    with pytest.raises(CheckError, match="rows"):
        fresh4(spec=spec)


def _removable_compare_keys4() -> list[str]:
    """compare.yaml keys the sheet reads: every number it prints, and the names (command,
    commit, each corner's RC, the kit function's parts) and the mappings above them."""
    keys = {k.split(" ", 1)[1] for k in _compare_sources4(SPEC, COMPARE or {}) if k.startswith("compare ")}
    keys |= {"command", "commit", "cells", "fmax_ratio", f"cells.{KIT}", f"cells.{CELL}.corners",
             f"cells.{KIT}.corners", f"cells.{KIT}.parts", f"cells.{CELL}.boundary_um"}
    keys |= {f"cells.{CELL}.corners.{c}.rc" for c in SPEC["corners"]}
    return sorted(keys)


def test_lab4_removable_compare_keys_exist():
    for key in _removable_compare_keys4():
        t45._spec_path(key, _compare())


@pytest.mark.parametrize("key", _removable_compare_keys4())
def test_lab4_compare_without_a_key_does_not_render(sheet4, key):
    with pytest.raises(CheckError):
        fresh4(compare=_without(_compare(), key))


def _lab4_copy(tmp_path: Path, template_text: str | None = None, with_compare: bool = True) -> Path:
    labs = tmp_path / "labs"
    (labs / LAB).mkdir(parents=True)
    (labs / LAB / sheets.TEMPLATE_NAME).write_text(TEMPLATE.read_text() if template_text is None else template_text)
    if with_compare:
        (labs / LAB / sheets.COMPARE_NAME).write_text(COMPARE_FILE.read_text())
    return labs


def test_lab4_without_compare_yaml_does_not_render(tmp_path, sheet4):
    labs = _lab4_copy(tmp_path, with_compare=False)
    with pytest.raises(CheckError, match="compare.yaml"):
        fresh4(labs_dir=labs)
    assert sheets.main([LAB], labs_dir=labs) == 2
    (labs / LAB / sheets.COMPARE_NAME).write_text("cells: [unclosed\n")
    with pytest.raises(CheckError, match="compare.yaml"):
        fresh4(labs_dir=labs)
    (labs / LAB / sheets.COMPARE_NAME).write_text("- a list, not a mapping\n")
    with pytest.raises(CheckError, match="compare.yaml"):
        fresh4(labs_dir=labs)


@pytest.mark.parametrize("garble", ["unclosed block", "unclosed expression", "unknown name",
                                    "unknown compare key", "unknown spec key"])
def test_lab4_garbled_template_does_not_render(tmp_path, sheet4, garble):
    text = TEMPLATE.read_text()
    if garble == "unclosed block":
        text += "\n{% if cell %}\nnever closed\n"
    elif garble == "unclosed expression":
        k = text.index("}}")
        text = text[:k] + text[k + 2:]
    elif garble == "unknown name":
        text += "\n{{ no_such_name }}\n"
    elif garble == "unknown compare key":
        text += "\n{{ c('cells." + CELL + ".corners.tt.fmax_ghz.div9') }}\n"
    else:
        text += "\n{{ lab_n('limits.fmax_pass_ratio.tt.div9') }}\n"
    labs = _lab4_copy(tmp_path, text)
    with pytest.raises(CheckError):
        fresh4(labs_dir=labs)
    assert sheets.main([LAB], labs_dir=labs) == 2


def test_lab4_check_finds_a_stale_or_missing_sheet(tmp_path, capsys, sheet4):
    labs = _lab4_copy(tmp_path)
    out = labs / LAB / sheets.SHEET_NAME
    assert sheets.main(["--check"], labs_dir=labs) == 1          # missing
    assert sheets.main([], labs_dir=labs) == 0                   # render
    assert out.read_text() == sheet4
    assert sheets.main(["--check", LAB], labs_dir=labs) == 0
    text = out.read_text()
    m = re.search(r"\| fmax, tt \([^)]*\), dividing by \d+ \| ([\d.]+) \|", text)
    out.write_text(text[:m.start(1)] + bump_last_digit(m.group(1)) + text[m.end(1):])
    capsys.readouterr()
    assert sheets.main(["--check"], labs_dir=labs) == 1
    assert "differs from a fresh render" in capsys.readouterr().out
    # a new compare.yaml (another run) makes the committed sheet stale as well
    cmp = _compare()
    out.write_text(fresh4(labs_dir=labs))
    assert sheets.main(["--check", LAB], labs_dir=labs) == 0
    moved = copy.deepcopy(cmp)
    k = _mod()[1][2]
    moved["cells"][CELL]["corners"]["ss"]["fmax_ghz"][k] = float(
        Decimal(repr(cmp["cells"][CELL]["corners"]["ss"]["fmax_ghz"][k])) + Decimal("0.001"))
    (labs / LAB / sheets.COMPARE_NAME).write_text(yaml.safe_dump(moved))
    assert sheets.main(["--check", LAB], labs_dir=labs) == 1


def _renamed(tree, names: dict):
    """A copy of the tree with every mapping key found in `names` renamed (all at once)."""
    if isinstance(tree, dict):
        return {names.get(k, k): _renamed(v, names) for k, v in tree.items()}
    if isinstance(tree, list):
        return [_renamed(v, names) for v in tree]
    return tree


def test_lab4_sheet_follows_moved_spec_rules_and_compare(tmp_path, monkeypatch, sheet4):
    """Spec, rule table and compare.yaml with every number moved (the moduli too, with the div
    keys of limits and compare.yaml renamed to match; the rows kept, as the sheet describes
    four), given to the renderer through FLINDRA_SPEC / FLINDRA_RULES and the compare dict: the
    sheet reads back against the moved copies, and every number it shows changed but the rows."""
    rows_key = f"cells.{CELL}.rows"
    spec2, rules2, cmp2 = _moved(SPEC), _moved(RULES), _moved(_compare())
    spec2["cells"][CELL]["rows"] = SPEC["cells"][CELL]["rows"]
    new = {k: f"div{spec2['cells'][CELL]['modulus'][lvl]}" for lvl, _m, k in _mod()}
    spec2["labs"][LAB]["limits"] = _renamed(spec2["labs"][LAB]["limits"], new)
    cmp2 = _renamed(cmp2, new)
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(spec2))
    (tmp_path / "rules.yaml").write_text(yaml.safe_dump(rules2))
    monkeypatch.setenv("FLINDRA_SPEC", str(tmp_path / "spec.yaml"))
    monkeypatch.setenv("FLINDRA_RULES", str(tmp_path / "rules.yaml"))
    text = sheets.render(LAB, compare=cmp2)
    pairs, problems = read_back4(text, spec2, rules2, cmp2)
    assert problems == []
    assert required_sources4(spec2, cmp2) - {src for _, src, _, _ in pairs} == set()
    back = {v: k for k, v in new.items()}
    unchanged = {src for _, src, value, _ in pairs
                 if evaluate(re.sub(r"\bdiv\d+\b", lambda m: back[m.group()], src)) == value}
    assert unchanged == {rows_key}
