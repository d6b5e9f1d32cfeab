"""Lab task sheets (flindra/sheets.py, labs/<lab>/sheet.md.j2): the committed lab-1 and lab-3
sheets are fresh renders, and every number in them reads back to the spec, rule or compare.yaml
key it names (lab 3 also prints the measured figures of labs/lab3/compare.yaml).

Read-back (`read_back`), done here on the rendered Markdown text alone, with this file's own
evaluator of the source notation (not flindra/sheets.py's helpers):
- a table with a `source` column: the numbers of a row's other cells, left to right, pair with
  the row's source entries (code spans, comma-separated), in order, one each;
- prose (a paragraph, a list item, a heading, a code block line): each "(from `KEY`, ...)" tag
  pairs with the numbers since the previous tag of its block, in order; a number left without a
  tag at the end of its block is a problem;
- a number is a digit run not glued to a name (Mn1, sg13_lv_nmos, M1.b, lab1 are names); each
  pairs with a source, or stands in one of the few non-spec phrases of NON_SPEC; any other is a
  problem. A paired number must equal its source's value exactly (the sheet prints exact
  decimals).
The planted cases, for each sheet: every number moved by one unit of its last digit, one at a
time; spec, rule (and, lab 3, compare.yaml) copies each missing one key the sheet reads;
garbled templates; a stale or missing committed sheet; copies with every number moved (so a
number typed into the template, whatever key it names, shows). Lab 3 also: a missing
compare.yaml does not render.
"""
from __future__ import annotations

import copy
import math
import os
import re
import subprocess
import sys
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import pytest
import yaml

from flindra import kitref, sheets
from flindra.config import REPO, CheckError

LAB = "lab1"
LAB3 = "lab3"
SPEC = yaml.safe_load((REPO / "spec.yaml").read_text())
RULES = yaml.safe_load((REPO / "rules" / "sg13g2.yaml").read_text())
CELL = SPEC["labs"][LAB]["cell"]
COMMITTED = REPO / "labs" / LAB / "sheet.md"
LAB_DIGITS = re.sub(r"\D", "", LAB)
CELL3 = SPEC["labs"][LAB3]["cell"]
COMMITTED3 = REPO / "labs" / LAB3 / "sheet.md"
COMPARE_FILE = sheets.compare_path(LAB3)
# the measured figures lab 3's sheet prints (`make compare`); None if missing: the lab-3 tests
# then fail on it (a sheet that cannot render is no pass)
COMPARE = yaml.safe_load(COMPARE_FILE.read_text()) if COMPARE_FILE.is_file() else None
KIT_CELL = kitref.KIT_CELL

# The numbers of the sheet that no spec or rule key holds, each with its reason. Each entry is
# an exact phrase: a changed number in it no longer matches, and is then a number without source.
NON_SPEC = [
    (r"\bLab " + LAB_DIGITS + r":", "the lab's number, from its key in spec.yaml labs"),
    (r"\bsection 1\b", "the cited chapter's section 1 (introduction: noise immunity)"),
    (r"\bsection 3\b", "the cited chapter's section 3 (the Schmitt trigger - inverter)"),
    (r"\bFig\. 8\b", "the cited chapter's figure of the circuit"),
    (r"\bpoints 1 and 2\b", "the cited chapter's names of the internal nodes n1 and n2"),
    (r"\(VTH \+ VTL\)/2", "the centre of the thresholds: their mean, by definition"),
    (r"\bVDD/2", "the middle of the supply, by definition"),
    (r"\bstatus 0\b", "the grader's process exit status, not a spec value"),
    (r"`(?:A|rules Act_b) / 2(?:, up to kit\.grid_um)?`", "the source notation, explained at the top"),
]
NON_SPEC3 = [
    (r"\bLab " + re.sub(r"\D", "", LAB3) + r":", "the lab's number, from its key in spec.yaml labs"),
    (r"\(Yuan and Svensson,\s+IEEE JSSC 1989\)", "the cited paper's journal and year"),
    (r"\bVDD/2", "the middle of the supply, by definition"),
    (r"\bstatus 0\b", "the grader's process exit status, not a spec value"),
    (r"`(?:A|rules Act_b) / 2(?:, up to kit\.grid_um)?`", "the source notation, explained at the top"),
] + ([(r"at commit\s+`" + re.escape(str(COMPARE["commit"])) + "`",
       "the commit of the compare run, compare.yaml `commit` (read back by its own test)")]
     if COMPARE else [])

NUM = re.compile(r"(?<![A-Za-z_\d])\d+(?:\.\d+)?")
TAG = re.compile(r"\(from ((?:`[^`]+`)(?:, `[^`]+`)*)\)")
CODE = re.compile(r"`([^`]+)`")
SOURCE_CELL = re.compile(r"(?:`[^`]+`(?:, `[^`]+`)*)?")


class SourceError(ValueError):
    pass


# ----------------------------------------------------------------------------------------------
# the source notation, evaluated against a spec and a rule table
# ----------------------------------------------------------------------------------------------

def _number(value, where: str) -> Fraction:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SourceError(f"{where} is {value!r}, not a number")
    return Fraction(repr(value))


def _spec_path(path: str, spec: dict):
    node = spec
    for part in path.split("."):
        if isinstance(node, list) and re.fullmatch(r"\d+", part) and int(part) < len(node):
            node = node[int(part)]
        elif isinstance(node, dict) and part in node:
            node = node[part]
        else:
            raise SourceError(f"no key {path}")
    return node


def _atom(src: str, spec: dict, rules: dict, compare: dict | None = None) -> Fraction:
    m = re.fullmatch(r"rules (\w+)", src)
    if m:
        if m.group(1) not in rules:
            raise SourceError(f"no rule {m.group(1)}")
        return _number(rules[m.group(1)]["value"], src)
    m = re.fullmatch(r"compare ([A-Za-z_]\w*(?:\.\w+)+)", src)
    if m:
        if compare is None:
            raise SourceError(f"{src}: no compare.yaml")
        return _number(_spec_path(m.group(1), compare), src)
    if not re.fullmatch(r"[A-Za-z_]\w*(?:\.\w+)+", src):
        raise SourceError(f"not a source: {src!r}")
    return _number(_spec_path(src, spec), src)


def evaluate(src: str, spec: dict = SPEC, rules: dict = RULES, compare: dict | None = COMPARE) -> Fraction:
    m = re.fullmatch(r"(\S+) × (\S+) − (\S+)", src)
    if m:
        a, b, c = (_atom(x, spec, rules, compare) for x in m.groups())
        return a * b - c
    m = re.fullmatch(r"sum of ([\w.]+)", src)
    if m:
        mapping = _spec_path(m.group(1), spec)
        if not isinstance(mapping, dict) or not mapping:
            raise SourceError(f"{src}: not a mapping")
        return sum((_number(v, f"{m.group(1)}.{k}") for k, v in mapping.items()), Fraction(0))
    m = re.fullmatch(r"(rules \w+) / 2, up to kit\.grid_um", src)
    if m:
        grid = _atom("kit.grid_um", spec, rules)
        return math.ceil(_atom(m.group(1), spec, rules) / 2 / grid) * grid
    m = re.fullmatch(r"(\S+) / 2", src)
    if m:
        return _atom(m.group(1), spec, rules) / 2
    for op, fn in ((" × ", lambda a, b: a * b), (" − ", lambda a, b: a - b)):
        if op in src:
            a, b = src.split(op, 1)
            return fn(_atom(a, spec, rules, compare), _atom(b, spec, rules, compare))
    return _atom(src, spec, rules, compare)


# ----------------------------------------------------------------------------------------------
# read-back
# ----------------------------------------------------------------------------------------------

def _non_spec_spans(text: str, non_spec: list = NON_SPEC) -> list[tuple[int, int]]:
    return [m.span() for pattern, _ in non_spec for m in re.finditer(pattern, text)]


def _numbers(text: str, non_spec: list = NON_SPEC) -> list[re.Match]:
    spans = _non_spec_spans(text, non_spec)
    return [m for m in NUM.finditer(text) if not any(a <= m.start() < b for a, b in spans)]


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def read_back(text: str, spec: dict = SPEC, rules: dict = RULES, compare: dict | None = COMPARE,
              non_spec: list = NON_SPEC):
    """(pairs, problems): pairs are (number text, source, value, where); problems name every
    number without a source, every source that does not evaluate, every mismatch. `non_spec`:
    the sheet's accepted non-spec phrases (NON_SPEC for lab 1, NON_SPEC3 for lab 3)."""
    pairs: list[tuple[str, str, Fraction | None, str]] = []
    problems: list[str] = []

    def pair(nums: list[str], srcs: list[str], where: str) -> None:
        if len(nums) != len(srcs):
            problems.append(f"{where}: numbers {nums} against sources {srcs}")
            return
        for num, src in zip(nums, srcs):
            try:
                value = evaluate(src, spec, rules, compare)
            except (SourceError, KeyError, TypeError) as exc:
                problems.append(f"{where}: {num} from {src!r}: {exc}")
                continue
            pairs.append((num, src, value, where))
            if Fraction(num) != value:
                problems.append(f"{where}: {num} but {src} = {float(value)!r}")

    if re.search(r"[-−]\d", text):
        problems.append("a negative number (its sign would go unchecked)")

    lines = text.splitlines()
    i, block, fenced = 0, [], False

    def flush() -> None:
        if not block:
            return
        where = f"line {block[0][0]}"
        joined = " ".join(t for _, t in block)
        pending, last = [], 0
        for tag in TAG.finditer(joined):
            pending += [m.group() for m in _numbers(joined[last:tag.start()], non_spec)]
            pair(pending, CODE.findall(tag.group(1)), where)
            pending, last = [], tag.end()
        pending += [m.group() for m in _numbers(joined[last:], non_spec)]
        if pending:
            problems.append(f"{where}: numbers without a source: {pending}")
        block.clear()

    while i < len(lines):
        line, no = lines[i], i + 1
        if line.startswith("```"):
            flush()
            fenced = not fenced
            i += 1
            continue
        if fenced:                      # each code line is a block of its own
            block.append((no, line))
            flush()
            i += 1
            continue
        if line.startswith("|"):
            flush()
            table = []
            while i < len(lines) and lines[i].startswith("|"):
                table.append((i + 1, lines[i]))
                i += 1
            header = _cells(table[0][1])
            src_col = header.index("source") if "source" in header else None
            for no_h, cell in [(table[0][0], c) for c in header]:
                if _numbers(cell, non_spec):
                    problems.append(f"line {no_h}: numbers in a table header: {cell!r}")
            for no_r, row in table[1:]:
                cells = _cells(row)
                if all(re.fullmatch(r":?-+:?", c) for c in cells):
                    continue
                if len(cells) != len(header):
                    problems.append(f"line {no_r}: {len(cells)} cells, header has {len(header)}")
                    continue
                nums = [m.group() for k, c in enumerate(cells) if k != src_col
                        for m in _numbers(c, non_spec)]
                if src_col is None:
                    if nums:
                        problems.append(f"line {no_r}: numbers in a table without source: {nums}")
                    continue
                if not SOURCE_CELL.fullmatch(cells[src_col]):
                    problems.append(f"line {no_r}: source cell {cells[src_col]!r} is not code spans")
                    continue
                pair(nums, CODE.findall(cells[src_col]), f"line {no_r}")
            continue
        if not line.strip():
            flush()
        elif line.startswith("#") or re.match(r"\s*[-*] ", line):
            flush()
            block.append((no, line))
            if line.startswith("#"):
                flush()
        else:
            block.append((no, line))
        i += 1
    flush()
    return pairs, problems


# ----------------------------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------------------------

def fresh(spec: dict = SPEC, rules: dict = RULES, labs_dir: Path = sheets.LABS) -> str:
    return sheets.render(LAB, spec=spec, rules=rules, labs_dir=labs_dir)


def table_rows(text: str, first_header: str) -> list[list[str]]:
    """Data rows of the table whose header's first cell is `first_header`."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.startswith("|") and _cells(line)[0] == first_header:
            rows = []
            for row in lines[k + 2:]:
                if not row.startswith("|"):
                    break
                rows.append(_cells(row))
            return rows
    raise AssertionError(f"no table headed {first_header!r}")


def numeric_leaves(tree, prefix: str) -> list[str]:
    if isinstance(tree, dict):
        return [p for k, v in tree.items() for p in numeric_leaves(v, f"{prefix}.{k}")]
    if isinstance(tree, (int, float)) and not isinstance(tree, bool):
        return [prefix]
    return []


def required_sources(spec: dict = SPEC) -> set[str]:
    """What the sheet must show (the brief's items 1 to 5), as sources."""
    lab = f"labs.{LAB}"
    req = set(numeric_leaves(spec["template"], "template"))
    req |= {"kit.grid_um", "kit.dbu_um", f"{lab}.bench.agree_v", f"sum of {lab}.marks"}
    req |= set(numeric_leaves(spec["cells"][CELL]["sizes"], f"cells.{CELL}.sizes"))
    req |= set(numeric_leaves(spec["labs"][LAB]["limits"], f"{lab}.limits"))
    req |= set(numeric_leaves(spec["labs"][LAB]["marks"], f"{lab}.marks"))
    for c in spec["corners"]:
        req |= {f"corners.{c}.vdd", f"corners.{c}.temp_c"}
        req |= {f"{lab}.limits.{k} × corners.{c}.vdd" for k in spec["labs"][LAB]["limits"]}
    for key in spec["template"]["side_margins"].values():
        req |= {f"rules {key}", f"rules {key} / 2, up to kit.grid_um"}
    return req


def bump_last_digit(num: str) -> str:
    """0.20 -> 0.21, 0.09 -> 0.10, 9 -> 10: one unit of the last digit, decimals kept."""
    d = Decimal(num)
    return str(d + Decimal(1).scaleb(d.as_tuple().exponent))


@pytest.fixture(scope="module")
def sheet() -> str:
    return fresh()


# ----------------------------------------------------------------------------------------------
# the committed sheet
# ----------------------------------------------------------------------------------------------

def test_committed_sheet_is_a_fresh_render(sheet):
    assert COMMITTED.is_file(), "render it: make sheets"
    assert COMMITTED.read_text() == sheet, "labs/lab1/sheet.md is stale: run make sheets"


def test_check_cli_exits_0_on_the_tree():
    env = {k: v for k, v in os.environ.items() if k not in ("FLINDRA_SPEC", "FLINDRA_RULES")}
    proc = subprocess.run([sys.executable, "-m", "flindra.sheets", "--check"], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f"{LAB}: sheet.md matches a fresh render" in proc.stdout
    assert f"{LAB3}: sheet.md matches a fresh render" in proc.stdout


# ----------------------------------------------------------------------------------------------
# read-back of every number
# ----------------------------------------------------------------------------------------------

def test_every_number_reads_back_to_its_source(sheet):
    pairs, problems = read_back(sheet)
    assert problems == []
    assert len(pairs) > 50, len(pairs)


def test_sheet_shows_every_required_value(sheet):
    pairs, _ = read_back(sheet)
    shown = {src for _, src, _, _ in pairs}
    assert required_sources() - shown == set()


def test_non_spec_numbers_are_few_and_each_used(sheet):
    """Every entry of NON_SPEC stands in the sheet (no stale excuse), and they are few."""
    assert len(NON_SPEC) <= 10
    for pattern, reason in NON_SPEC:
        assert re.search(pattern, sheet), (pattern, reason)


def test_marks_total_is_the_sum_of_spec_marks(sheet):
    rows = table_rows(sheet, "check")
    marks = SPEC["labs"][LAB]["marks"]
    by_check = {r[0]: int(r[1]) for r in rows if r[0] != "total"}
    total = [int(r[1]) for r in rows if r[0] == "total"]
    assert {k.lower(): v for k, v in by_check.items()} == marks
    assert total == [sum(marks.values())] == [sum(by_check.values())]


def test_names_read_back(sheet):
    """The sheet's names and lists against the spec and the rule table."""
    pins = SPEC["cells"][CELL]["pins"]
    assert f"**{', '.join(pins)}**" in sheet
    t = SPEC["template"]
    site = table_rows(sheet, "site")
    assert [r[:3] for r in site] == [[f"`{t['site']['name']}`", t["site"]["class"], t["site"]["symmetry"]]]
    assert f"Rails in R0: {t['rails']['bottom']} on the bottom edge, {t['rails']['top']} on the top edge" in sheet
    tracks = table_rows(sheet, "track")
    assert [(r[0], r[1]) for r in tracks] == [(k, t["passthrough"]["layer"]) for k in t["passthrough"]["tracks"]]
    margins = table_rows(sheet, "layer")
    assert [(r[0].split(" (")[0], r[1]) for r in margins] == [
        (layer, RULES[key]["rule"]) for layer, key in t["side_margins"].items()]
    corners = table_rows(sheet, "corner")
    assert [(r[0], r[1], r[4]) for r in corners] == [
        (c, f"`{v['section']}`", f"`{v['rc']}`") for c, v in SPEC["corners"].items()]


# What each row or prose number says it is, against the key it names: the read-back shows that
# a number equals its key's value; this shows that the key is the one the words next to it mean
# (a "pSD top" row showing template.psd_bottom reads back clean, but is wrong).
QUANTITY_WORDS = {
    "template.slice_height": "slice height", "template.slice_width": "slice width",
    "template.x_grid": "x grid", "template.rail_width": "rail width",
    "template.rail_width / 2": "rail box", "template.nwell_bottom": "NWell",
    "template.psd_bottom": "pSD bottom", "template.psd_top": "pSD top",
    "template.tap_every": "tap policy", f"labs.{LAB}.bench.ramp_us": "ramp time",
    f"labs.{LAB}.bench.load_ff": "load on Y", f"labs.{LAB}.bench.dc_step_mv": "DC sweep step",
    f"labs.{LAB}.bench.agree_v": "ramp and DC agree",
}
LIMIT_WORDS = {"hysteresis_min": "hysteresis VTH − VTL, at least", "vtl_min": "VTL, at least",
               "vth_max": "VTH, at most", "centre_offset_max": "centre (VTH + VTL)/2"}
PROSE_WORDS = {
    "kit.dbu_um": "database unit", "kit.grid_um": "grid of",
    f"labs.{LAB}.limits.hysteresis_min": "Hysteresis at least",
    f"labs.{LAB}.limits.vtl_min": "VTL at least", f"labs.{LAB}.limits.vth_max": "VTH at most",
    f"labs.{LAB}.limits.vth_max − labs.{LAB}.limits.vtl_min": "cap the hysteresis at",
    f"labs.{LAB}.limits.centre_offset_max": "within",
}


def _sources(cell: str) -> list[str]:
    return CODE.findall(cell)


def test_rows_name_what_their_keys_hold(sheet):
    lab, t = f"labs.{LAB}", SPEC["template"]
    rows = [r for r in table_rows(sheet, "quantity")] + [r for r in _second_table(sheet, "quantity")]
    assert sorted(_sources(r[-1])[0] for r in rows) == sorted(QUANTITY_WORDS)
    for r in rows:
        assert r[0].startswith(QUANTITY_WORDS[_sources(r[-1])[0]]), r
    assert [_sources(r[-1]) for r in table_rows(sheet, "site")] == [["template.slice_width", "template.slice_height"]]
    for r in table_rows(sheet, "track"):
        assert _sources(r[-1]) == [f"template.passthrough.tracks.{r[0]}", "template.passthrough.width"], r
    for r in table_rows(sheet, "layer"):
        key = t["side_margins"][r[0].split(" (")[0]]
        assert _sources(r[-1]) == [f"rules {key}", f"rules {key} / 2, up to kit.grid_um"], r
    for r in table_rows(sheet, "corner"):
        assert _sources(r[-1]) == [f"corners.{r[0]}.vdd", f"corners.{r[0]}.temp_c"], r
    for r in table_rows(sheet, "device"):
        w = "wn" if r[1] == f"`{SPEC['kit']['nmos']}`" else "wp"
        assert _sources(r[-1]) == [f"cells.{CELL}.sizes.{w}", f"cells.{CELL}.sizes.l"], r
    for r in table_rows(sheet, "check"):
        want = f"sum of {lab}.marks" if r[0] == "total" else f"{lab}.marks.{r[0].lower()}"
        assert _sources(r[-1]) == [want], r
    header = next(_cells(l) for l in sheet.splitlines() if l.startswith("| limit |"))
    corners = [h.split(" (")[0] for h in header[2:-1]]
    assert corners == list(SPEC["corners"])
    limit_rows = table_rows(sheet, "limit")
    assert len(limit_rows) == len(LIMIT_WORDS)
    for r in limit_rows:
        key = _sources(r[-1])[0].rsplit(".", 1)[1]
        assert r[0].startswith(LIMIT_WORDS[key]), r
        assert _sources(r[-1]) == [f"{lab}.limits.{key}"] + [
            f"{lab}.limits.{key} × corners.{c}.vdd" for c in corners], r
    prose = [(m.start(), k) for m in TAG.finditer(sheet) for k in CODE.findall(m.group(1))]
    assert sorted(k for _, k in prose) == sorted(PROSE_WORDS)
    for start, key in prose:
        assert PROSE_WORDS[key] in sheet[max(0, start - 60):start], (key, sheet[start - 60:start])


def _second_table(text: str, first_header: str) -> list[list[str]]:
    """Data rows of the second table headed `first_header` (the sheet has two 'quantity' tables)."""
    lines = text.splitlines()
    starts = [k for k, l in enumerate(lines) if l.startswith("|") and _cells(l)[0] == first_header]
    assert len(starts) == 2, starts
    rows = []
    for row in lines[starts[1] + 2:]:
        if not row.startswith("|"):
            break
        rows.append(_cells(row))
    return rows


def _spice_um(text: str) -> Fraction:
    m = re.fullmatch(r"([\d.]+)([un])", text)
    assert m, text
    return Fraction(m.group(1)) * (1 if m.group(2) == "u" else Fraction(1, 1000))


def test_devices_match_the_hand_cdl(sheet):
    """Connections, model and size of each device row against the cell's hand CDL."""
    cdl = {}
    for line in (REPO / "cells" / CELL / f"{CELL}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            cdl[words[0].upper()] = (words[1:5], words[5], _spice_um(params["w"]), _spice_um(params["l"]))
    rows = table_rows(sheet, "device")
    assert sorted(r[0].upper() for r in rows) == sorted(cdl)
    for r in rows:
        nets, model, w, l = cdl[r[0].upper()]
        assert r[2:6] == nets and r[1] == f"`{model}`", r
        assert (Fraction(r[6]), Fraction(r[7])) == (w, l), r
        assert model in (SPEC["kit"]["nmos"], SPEC["kit"]["pmos"])


def test_source_notation_is_evaluated_independently():
    """The evaluator of this file, on hand-worked values of the spec and the rules."""
    assert evaluate("rules Act_b / 2, up to kit.grid_um") == Fraction(105, 1000)
    assert evaluate(f"labs.{LAB}.limits.centre_offset_max × corners.ss.vdd") == \
        Fraction(repr(SPEC["labs"][LAB]["limits"]["centre_offset_max"])) * Fraction(repr(SPEC["corners"]["ss"]["vdd"]))
    with pytest.raises(SourceError):
        evaluate("template.no_such_key")
    with pytest.raises(SourceError):
        evaluate("rules Act_b / 3, up to kit.grid_um")


# ----------------------------------------------------------------------------------------------
# planted cases
# ----------------------------------------------------------------------------------------------

def test_each_number_moved_by_one_last_digit_fails(sheet):
    """Every digit run of the sheet (names' digits excepted), one at a time, +1 in its last
    digit: the read-back must report it. Numbers inside source keys count too."""
    spots = list(NUM.finditer(sheet))
    assert len(spots) > 50
    missed = []
    for m in spots:
        planted = sheet[:m.start()] + bump_last_digit(m.group()) + sheet[m.end():]
        if not read_back(planted)[1]:
            missed.append((sheet.count("\n", 0, m.start()) + 1, m.group()))
    assert missed == []


def _without(tree: dict, path: str) -> dict:
    """A copy of the tree without the key (or list item, by its index) at `path`."""
    out = copy.deepcopy(tree)
    node = out
    *head, last = path.split(".")
    for part in head:
        node = node[int(part)] if isinstance(node, list) else node[part]
    del node[int(last) if isinstance(node, list) else last]
    return out


def _removable_spec_keys() -> list[str]:
    """Spec keys the sheet reads. Entries of the mappings the sheet lists row by row (tracks,
    side margins, corners) are left out: a spec with one fewer track gives a sheet with one
    fewer row; the mappings themselves are in, and the names test compares their rows."""
    keys = {k for k in required_sources() if " " not in k and not k.startswith("template.passthrough.tracks.")}
    keys |= {"template.passthrough.tracks", "template.side_margins", "template.site.name",
             "template.site.class", "template.site.symmetry", "template.rails.bottom",
             "template.rails.top", "template.passthrough.layer", "kit.nmos", "kit.pmos",
             f"cells.{CELL}.pins", f"labs.{LAB}.cell", "corners",
             f"labs.{LAB}.bench.ramp_us", f"labs.{LAB}.bench.load_ff", f"labs.{LAB}.bench.dc_step_mv",
             f"labs.{LAB}.marks"}
    keys |= {f"corners.{c}.{k}" for c in SPEC["corners"] for k in ("section", "rc")}
    return sorted(keys)


@pytest.mark.parametrize("key", _removable_spec_keys())
def test_spec_without_a_key_does_not_render(key):
    with pytest.raises(CheckError):
        fresh(spec=_without(SPEC, key))


@pytest.mark.parametrize("key", sorted(set(SPEC["template"]["side_margins"].values())))
@pytest.mark.parametrize("part", [None, "value", "rule"])
def test_rules_without_an_entry_do_not_render(key, part):
    with pytest.raises(CheckError):
        fresh(rules=_without(RULES, key if part is None else f"{key}.{part}"))


def _lab_copy(tmp_path: Path, template_text: str | None = None) -> Path:
    labs = tmp_path / "labs"
    (labs / LAB).mkdir(parents=True)
    src = sheets.template_path(LAB).read_text()
    (labs / LAB / sheets.TEMPLATE_NAME).write_text(src if template_text is None else template_text)
    return labs


@pytest.mark.parametrize("garble", ["unclosed block", "unclosed expression", "unknown name"])
def test_garbled_template_does_not_render(tmp_path, garble):
    text = sheets.template_path(LAB).read_text()
    if garble == "unclosed block":
        text += "\n{% if cell %}\nnever closed\n"
    elif garble == "unclosed expression":
        k = text.index("}}")
        text = text[:k] + text[k + 2:]
    else:
        text += "\n{{ no_such_name }}\n"
    labs = _lab_copy(tmp_path, text)
    with pytest.raises(CheckError):
        fresh(labs_dir=labs)
    assert sheets.main([LAB], labs_dir=labs) == 2


def test_check_finds_a_stale_or_missing_sheet(tmp_path, capsys):
    labs = _lab_copy(tmp_path)
    out = labs / LAB / sheets.SHEET_NAME
    assert sheets.main(["--check"], labs_dir=labs) == 1          # missing
    assert sheets.main([], labs_dir=labs) == 0                   # render
    assert out.read_text() == COMMITTED.read_text()
    assert sheets.main(["--check", LAB], labs_dir=labs) == 0
    text = out.read_text()
    m = re.search(r"\| slice width \| ([\d.]+) \|", text)
    out.write_text(text[:m.start(1)] + bump_last_digit(m.group(1)) + text[m.end(1):])
    capsys.readouterr()
    assert sheets.main(["--check"], labs_dir=labs) == 1
    assert "differs from a fresh render" in capsys.readouterr().out
    assert sheets.main(["--check", "lab_without_sheet"], labs_dir=labs) == 2


def _moved(tree, counter=None):
    """Every number of a tree moved, each by its own amount: the k-th float by k x 0.005 (the
    kit's grid), integers by 1, so that no sum, product or difference stays as it was."""
    counter = [0] if counter is None else counter
    if isinstance(tree, dict):
        return {k: _moved(v, counter) for k, v in tree.items()}
    if isinstance(tree, list):
        return [_moved(v, counter) for v in tree]
    if isinstance(tree, bool) or not isinstance(tree, (int, float)):
        return tree
    if isinstance(tree, int):
        return tree + 1
    counter[0] += 1
    return float(Decimal(repr(tree)) + counter[0] * Decimal("0.005"))


def test_sheet_follows_a_moved_spec_through_the_env(tmp_path, monkeypatch):
    """A spec and a rule table with every number moved, given by FLINDRA_SPEC/FLINDRA_RULES:
    the sheet reads back against the moved copies and not against the real files, so no number
    is typed into the template, whatever key it names."""
    spec2, rules2 = _moved(SPEC), _moved(RULES)
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(spec2))
    (tmp_path / "rules.yaml").write_text(yaml.safe_dump(rules2))
    monkeypatch.setenv("FLINDRA_SPEC", str(tmp_path / "spec.yaml"))
    monkeypatch.setenv("FLINDRA_RULES", str(tmp_path / "rules.yaml"))
    text = sheets.render(LAB)
    pairs, problems = read_back(text, spec2, rules2)
    assert problems == []
    assert required_sources(spec2) - {src for _, src, _, _ in pairs} == set()
    # the move changed every value the sheet shows, so each number above came from the copies
    unchanged = [src for _, src, value, _ in pairs if evaluate(src) == value]
    assert unchanged == []



# ----------------------------------------------------------------------------------------------
# lab 3: the TSPC divider's sheet, with the measured figures of labs/lab3/compare.yaml
# ----------------------------------------------------------------------------------------------

def _compare() -> dict:
    assert COMPARE is not None, f"{COMPARE_FILE} missing: `make compare` writes it"
    return COMPARE


def fresh3(spec: dict = SPEC, rules: dict = RULES, compare: dict | None = None,
           labs_dir: Path = sheets.LABS) -> str:
    return sheets.render(LAB3, spec=spec, rules=rules, labs_dir=labs_dir, compare=compare)


def read_back3(text: str, spec: dict = SPEC, rules: dict = RULES, compare: dict | None = None):
    return read_back(text, spec, rules, _compare() if compare is None else compare, NON_SPEC3)


@pytest.fixture(scope="module")
def sheet3() -> str:
    _compare()
    return fresh3()


def _lost_cases(compare: dict) -> list[tuple[str, str, int]]:
    """(cell, corner, case index) of every static-power case that did not hold its state."""
    return [(cell, corner, k) for cell, side in compare["cells"].items()
            for corner, row in side["corners"].items()
            for k, x in enumerate(row["leakage_cases"]) if not x["held"]]


def required_sources3(spec: dict = SPEC, compare: dict | None = None) -> set[str]:
    """What the lab-3 sheet must show, as sources: the template (two rows), the devices, the
    bench and its limits, the pass marks, and the comparison's figures."""
    return _spec_sources3(spec) | _compare_sources3(spec, _compare() if compare is None else compare)


def _spec_sources3(spec: dict = SPEC) -> set[str]:
    """The spec and rule sources of required_sources3."""
    lab, cell = f"labs.{LAB3}", f"cells.{CELL3}"
    top = f"{cell}.rows × template.slice_height"
    req = set(numeric_leaves(spec["template"], "template"))
    req |= set(numeric_leaves(spec["cells"][CELL3]["sizes"], f"{cell}.sizes"))
    req |= {"kit.grid_um", "kit.dbu_um", f"{cell}.rows", top, "template.rail_width / 2",
            f"{top} − template.nwell_bottom", f"{top} − template.psd_top",
            f"{top} − template.psd_bottom", "rules LU_a", "rules pSD_d1", "rules NW_e",
            f"sum of {lab}.marks", f"{lab}.clk_cap.f_hz", f"{lab}.leakage.hold_us",
            f"{lab}.limits.target_ratio", f"{lab}.limits.wiring_allowance_ff"}
    req |= set(numeric_leaves(spec["labs"][LAB3]["marks"], f"{lab}.marks"))
    b = spec["labs"][LAB3]["bench"]
    req |= {f"{lab}.bench.{k}" for k in ("clk_edge_ps", "load_ff", "settle_cycles",
                                          "measure_cycles", "rail_margin", "sample_phase",
                                          "points_per_period", "f_low_hz")}
    req |= set(numeric_leaves(b["fmax_search"], f"{lab}.bench.fmax_search"))
    for c in spec["corners"]:
        req |= {f"corners.{c}.vdd", f"corners.{c}.temp_c",
                f"{lab}.bench.rail_margin × corners.{c}.vdd",
                f"{lab}.limits.kit_fmax_ghz.{c}", f"{lab}.limits.fmax_pass_ratio.{c}",
                f"{lab}.limits.fmax_pass_ratio.{c} × {lab}.limits.kit_fmax_ghz.{c}",
                f"{lab}.limits.target_ratio × {lab}.limits.kit_fmax_ghz.{c}"}
    for key in spec["template"]["side_margins"].values():
        req |= {f"rules {key}", f"rules {key} / 2, up to kit.grid_um"}
    return req


def _compare_sources3(spec: dict, compare: dict) -> set[str]:
    """The compare.yaml sources of required_sources3."""
    req: set[str] = set()
    ec = spec["labs"][LAB3]["bench"]["energy_corner"]
    for name in (CELL3, KIT_CELL):
        side = f"compare cells.{name}"
        req |= {f"{side}.area_um2", f"{side}.boundary_um.0", f"{side}.boundary_um.1",
                f"{side}.corners.{ec}.energy_fj"}
        for c in spec["corners"]:
            req |= {f"{side}.corners.{c}.{k}" for k in ("fmax_ghz", "clk_cap_ff",
                                                        "clk_cap_ramp_ff", "leakage_nw")}
    req |= {f"compare cells.{CELL3}.corners.{ec}.energy_f_ghz"}
    req |= {f"compare fmax_ratio.{c}" for c in spec["corners"]}
    req |= {f"compare cells.{n}.corners.{c}.leakage_cases.{k}.p_nw" for n, c, k in _lost_cases(compare)}
    return req


def test_lab3_committed_sheet_is_a_fresh_render(sheet3):
    assert COMMITTED3.is_file(), "render it: make sheets"
    assert COMMITTED3.read_text() == sheet3, "labs/lab3/sheet.md is stale: run make sheets"


def test_lab3_every_number_reads_back_to_its_source(sheet3):
    pairs, problems = read_back3(sheet3)
    assert problems == []
    assert len(pairs) > 100, len(pairs)
    kinds = {src.split(" ", 1)[0] for _, src, _, _ in pairs}
    assert {"compare", "rules"} <= kinds


def test_lab3_sheet_shows_every_required_value(sheet3):
    pairs, _ = read_back3(sheet3)
    assert required_sources3() - {src for _, src, _, _ in pairs} == set()


def test_lab3_non_spec_numbers_are_few_and_each_used(sheet3):
    assert len(NON_SPEC3) <= 10
    for pattern, reason in NON_SPEC3:
        assert re.search(pattern, sheet3), (pattern, reason)


def test_lab3_names_the_compare_run(sheet3):
    """The comparison names the run that made its figures: compare.yaml's command and commit;
    its two cells are the lab's cell and the kit cell of flindra/kitref.py."""
    cmp = _compare()
    assert sorted(cmp["cells"]) == sorted([CELL3, KIT_CELL])
    assert f"| quantity | `{CELL3}` | `{KIT_CELL}` | unit | source |" in sheet3
    assert f"the run `{cmp['command']}` at commit\n`{cmp['commit']}`" in sheet3


def test_lab3_says_where_a_static_power_case_did_not_hold(sheet3):
    """Every case of compare.yaml with held: false is stated (cell, corner, the CLK level and Q
    state, its power by its key); a cell and corner whose four cases held gets no statement."""
    cmp = _compare()
    lost = _lost_cases(cmp)
    heads = re.findall(r"\*\*`(\S+)` at (\w+) did not hold its state with CLK held\.\*\*", sheet3)
    assert sorted(set(heads)) == sorted(heads) == sorted({(n, c) for n, c, _ in lost})
    for n, c, k in lost:
        x = cmp["cells"][n]["corners"][c]["leakage_cases"][k]
        line = (f"- CLK held {'high' if x['clk'] else 'low'}, Q set {'high' if x['q_set'] else 'low'}: "
                f"{{}} nW (from `compare cells.{n}.corners.{c}.leakage_cases.{k}.p_nw`).")
        m = re.search(re.escape(line).replace(r"\{\}", r"[\d.]+")
                      + r"( The greatest of the four cases is this figure[^\n]*)?", sheet3)
        assert m, line
        row = cmp["cells"][n]["corners"][c]
        greatest = x["p_nw"] == row["leakage_nw"]
        assert bool(m.group(1)) == greatest, line
        if greatest:
            same = [y for y in row["leakage_cases"] if y["held"] and y["p_nw"] == x["p_nw"]]
            assert ("a case in which Q held draws the same" in m.group(1)) == bool(same), m.group(1)
            assert ("it is that of a state that did not hold" in m.group(1)) == (not same), m.group(1)
    assert sheet3.count("The greatest of the four cases is this figure") == len(
        [1 for n, c, k in lost
         if cmp["cells"][n]["corners"][c]["leakage_cases"][k]["p_nw"] == cmp["cells"][n]["corners"][c]["leakage_nw"]])


def test_lab3_devices_and_pins_match_the_hand_cdl(sheet3):
    """Each device row (connections, model, W, L) against the cell's hand CDL; the pins in the
    spec's order; the CDL's NWell tie is named."""
    text = (REPO / "cells" / CELL3 / f"{CELL3}.cdl").read_text()
    cdl = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            cdl[words[0].upper()] = (words[1:5], words[5], _spice_um(params["w"]), _spice_um(params["l"]))
    rows = table_rows(sheet3, "device")
    assert sorted(r[0].upper() for r in rows) == sorted(cdl)
    for r in rows:
        nets, model, w, l = cdl[r[0].upper()]
        assert r[3:7] == nets and r[2] == f"`{model}`", r
        assert (Fraction(r[7]), Fraction(r[8])) == (w, l), r
        assert _sources(r[-1]) == [f"cells.{CELL3}.sizes.{r[0]}.w", f"cells.{CELL3}.sizes.{r[0]}.l"], r
    # the stage of each device, as the CDL's header names them ("Stage 1 (p stage): MP1 MP2 MN1,
    # node X." ... "Output inverter: MP5 MN6.")
    head = " ".join(l.lstrip("* ") for l in text.splitlines() if l.startswith("*"))
    stage = {d: node for devs, node in re.findall(r"Stage \d \([^)]*\): ((?:M\w+ ?)+), node (\w+)", head)
             for d in devs.split()}
    stage |= {d: "output" for d in re.search(r"Output inverter: ((?:M\w+ ?)+)\.", head).group(1).split()}
    assert sorted(stage) == sorted(cdl)
    assert {r[0]: r[1] for r in rows} == stage
    assert "RNTAP VDD VPB ntap1" in text and "`RNTAP VDD VPB ntap1 A=... P=...`" in sheet3
    assert f"**{', '.join(SPEC['cells'][CELL3]['pins'])}**" in sheet3


def test_lab3_block_and_column_are_those_column_py_builds(sheet3):
    """The DRC block's columns, its rows and the LVS column as flindra/column.py lab_block_cells
    and lab_column_cells build them for the lab cell (S the cell, T the tap slice)."""
    from flindra import column

    short = {CELL3: "S", column.TAP_CELL: "T"}
    c1, block = column.lab_column_cells(CELL3), column.lab_block_cells(CELL3)
    names = ["C1" if stack == c1 else "CT" for stack in block]
    flat = re.sub(r"\s+", " ", sheet3)
    m = re.search(r"columns side by side, ((?:\w+, )+\w+) left to right", flat)
    assert m and m.group(1).split(", ") == names
    listed = {r[0].split(" ")[0]: r[1] for r in table_rows(sheet3, "column")}
    assert sorted(listed) == sorted(set(names))
    for name, stack in zip(names, block):
        assert listed[name] == ", ".join(f"{short[c]} {o}" for c, o in stack), name
    # the block's rows, bottom-up: each stack's slices row by row (the cell spans its rows)
    rows = SPEC["cells"][CELL3]["rows"]
    per_col = [[short[c] for c, _o in stack for _ in range(rows if c == CELL3 else 1)] for stack in block]
    row_text = ["|".join(col[i] for col in per_col) for i in range(len(per_col[0]))]
    assert f"that is {row_text[0].replace('|', chr(92) + '|')}, then the rows" in flat
    assert all(r == row_text[1] for r in row_text[1:-1]) and row_text[-1] == row_text[0]
    assert f"slices {row_text[1].replace('|', chr(92) + '|')} (your" in flat
    want = ", ".join(f"{'`fl_tap`' if c == column.TAP_CELL else 'your slice'} {o}" for c, o in c1)
    assert f"bottom-up {want}, against a column netlist" in flat


def test_lab3_words_on_the_reference_follow_the_numbers(sheet3):
    """The sentences on the reference slice against the target and the pass mark say what the
    numbers say: at or above / below the target ratio, clears / falls short of the pass mark,
    and they name a kit fmax of the run that differs from spec.yaml's kit_fmax_ghz."""
    cmp, lim = _compare(), SPEC["labs"][LAB3]["limits"]
    flat = re.sub(r"\s+", " ", sheet3)
    for c in SPEC["corners"]:
        ratio = Fraction(repr(cmp["fmax_ratio"][c]))
        fo = Fraction(repr(cmp["cells"][CELL3]["corners"][c]["fmax_ghz"]))
        kf = Fraction(repr(lim["kit_fmax_ghz"][c]))
        mark = Fraction(repr(lim["fmax_pass_ratio"][c])) * kf
        m = re.search(rf"- {c}: the reference slice's fmax is [^;]*?the kit cell's, (at or above|below) "
                      rf"the target[^;]*; its fmax [^)]*\) (clears|falls short of) the pass mark", flat)
        assert m, c
        assert m.group(1) == ("at or above" if ratio >= Fraction(repr(lim["target_ratio"])) else "below"), c
        assert m.group(2) == ("clears" if fo >= mark else "falls short of"), c
        differs = Fraction(repr(cmp["cells"][KIT_CELL]["corners"][c]["fmax_ghz"])) != kf
        assert (f"(from `labs.{LAB3}.limits.kit_fmax_ghz.{c}`), and this run measured" in flat) == differs, c


# what each row of a lab-3 'quantity' table says it is, against the key its first source names
# (each pattern matches a whole source)
_B = r"labs\.lab3\.bench\."
_C = r"compare cells\.\w+\."
ROW_WORDS3 = [
    (r"cells\.\w+\.rows", "rows of the slice"), (r"template\.slice_height", "row height"),
    (r"cells\.\w+\.rows × template\.slice_height", "slice height"),
    (r"template\.slice_width", "slice width"), (r"template\.x_grid", "x grid"),
    (r"template\.rail_width", "rail width"), (r"template\.rail_width / 2", "rail box"),
    (r"template\.tap_every", "tap policy"), (_B + "clk_edge_ps", "CLK edge"),
    (_B + "load_ff", "load on Q"), (_B + "settle_cycles", "settle"),
    (_B + "measure_cycles", "measured"), (_B + "rail_margin", "rail margin"),
    (_B + "sample_phase", "sample phase"), (_B + "points_per_period", "time step"),
    (_B + r"fmax_search\.f_lo_ghz", "fmax search, lower end"),
    (_B + r"fmax_search\.f_hi_ghz", "fmax search, upper end"),
    (_B + r"fmax_search\.steps", "fmax search, bisection steps"),
    (_B + r"fmax_search\.tmax_points_per_period", "fmax search, time step of its runs"),
    (_B + r"fmax_search\.trtol", "fmax search, time-step tolerance of its runs"),
    (_B + "f_low_hz", "lowest frequency"),
    (_C + r"corners\.(\w+)\.fmax_ghz", "fmax, {0}"), (r"compare fmax_ratio\.(\w+)", "fmax ratio, {0}"),
    (_C + r"corners\.(\w+)\.energy_f_ghz", "energy per CLK period"),
    (_C + r"corners\.(\w+)\.clk_cap_ff", "CLK input capacitance, {0}: charge per rising edge"),
    (_C + r"corners\.(\w+)\.clk_cap_ramp_ff", "CLK input capacitance, {0}: on a slow rising ramp"),
    (_C + r"corners\.(\w+)\.leakage_nw", "static power with CLK held, {0}"),
    (_C + "area_um2", "area"), (_C + r"boundary_um\.0", "placement boundary, width × height"),
]


def test_lab3_rows_name_what_their_keys_hold(sheet3):
    """Each 'quantity' row's words against its first source's key (a "pSD top" row showing
    another key would read back clean, but be wrong); each comparison row names the same figure
    of the two cells, ours first; the pass-mark rows and the rows of each corner table are at
    their corner."""
    rows = [r for table in _all_tables(sheet3, "quantity") for r in table]
    assert len(rows) > 20
    for r in rows:
        srcs = _sources(r[-1])
        hits = [(pat, words) for pat, words in ROW_WORDS3 if re.fullmatch(pat, srcs[0])]
        assert len(hits) == 1, (r, hits)
        pat, words = hits[0]
        assert r[0].startswith(words.format(*re.fullmatch(pat, srcs[0]).groups())), r
        fig = [s for s in srcs if s.startswith("compare cells.") and "energy_f_ghz" not in s]
        if "boundary_um" in srcs[0]:
            assert fig == [f"compare cells.{n}.boundary_um.{i}" for n in (CELL3, KIT_CELL) for i in (0, 1)], r
        elif fig:
            assert fig == [fig[0], fig[0].replace(f"cells.{CELL3}.", f"cells.{KIT_CELL}.")], r
            assert fig[0].startswith(f"compare cells.{CELL3}."), r
    lab = f"labs.{LAB3}"
    tables = _all_tables(sheet3, "corner")
    assert [len(tb[0]) for tb in tables] == [6, 3, 7]
    corners_t, margin_t, marks_t = tables
    for tb in tables:
        assert [r[0] for r in tb] == list(SPEC["corners"])
    for r in corners_t:
        assert _sources(r[-1]) == [f"corners.{r[0]}.vdd", f"corners.{r[0]}.temp_c"], r
    for r in margin_t:
        assert _sources(r[-1]) == [f"{lab}.bench.rail_margin × corners.{r[0]}.vdd"], r
    for r in marks_t:
        c, lim = r[0], f"{lab}.limits"
        assert _sources(r[-1]) == [f"{lim}.kit_fmax_ghz.{c}", f"{lim}.fmax_pass_ratio.{c}",
                                   f"{lim}.fmax_pass_ratio.{c} × {lim}.kit_fmax_ghz.{c}",
                                   f"{lim}.target_ratio", f"{lim}.target_ratio × {lim}.kit_fmax_ghz.{c}"], r
    top = f"cells.{CELL3}.rows × template.slice_height"
    edges = _all_tables(sheet3, "layer")[0]
    assert [(r[0], r[1], _sources(r[-1])) for r in edges] == [
        ("NWell", "lower", ["template.nwell_bottom", "template.slice_height"]),
        ("NWell", "upper", ["template.slice_height", f"{top} − template.nwell_bottom"]),
        ("pSD", "lower", ["template.psd_bottom", "template.psd_top"]),
        ("pSD", "upper", [f"{top} − template.psd_top", f"{top} − template.psd_bottom"])]
    margins = _all_tables(sheet3, "layer")[1]
    assert [(r[0].split(" (")[0], r[1], _sources(r[-1])) for r in margins] == [
        (layer, RULES[key]["rule"], [f"rules {key}", f"rules {key} / 2, up to kit.grid_um"])
        for layer, key in SPEC["template"]["side_margins"].items()]
    for r in table_rows(sheet3, "track"):
        assert _sources(r[-1]) == [f"template.passthrough.tracks.{r[0]}", "template.passthrough.width", top], r
    assert [r[0] for r in table_rows(sheet3, "track")] == list(SPEC["template"]["passthrough"]["tracks"])
    rails = table_rows(sheet3, "rail")
    t = SPEC["template"]["rails"]
    assert [(r[0], r[1], _sources(r[-1])) for r in rails] == [
        ("bottom", t["bottom"], []), ("middle", t["top"], ["template.slice_height"]),
        ("top", t["bottom"], [top])]
    for r in table_rows(sheet3, "check"):
        want = f"sum of {lab}.marks" if r[0] == "total" else f"{lab}.marks.{r[0].lower()}"
        assert _sources(r[-1]) == [want], r


def _all_tables(text: str, first_header: str) -> list[list[list[str]]]:
    """Data rows of every table whose header's first cell is `first_header`."""
    lines, out = text.splitlines(), []
    for k, line in enumerate(lines):
        if line.startswith("|") and _cells(line)[0] == first_header and (k == 0 or not lines[k - 1].startswith("|")):
            rows = []
            for row in lines[k + 2:]:
                if not row.startswith("|"):
                    break
                rows.append(_cells(row))
            out.append(rows)
    return out


def test_lab3_compare_notation_is_evaluated_independently():
    cmp = _compare()
    assert evaluate(f"compare cells.{CELL3}.corners.tt.fmax_ghz") == \
        Fraction(repr(cmp["cells"][CELL3]["corners"]["tt"]["fmax_ghz"]))
    assert evaluate(f"compare cells.{KIT_CELL}.boundary_um.1") == \
        Fraction(repr(cmp["cells"][KIT_CELL]["boundary_um"][1]))
    assert evaluate(f"cells.{CELL3}.rows × template.slice_height − template.psd_top") == \
        SPEC["cells"][CELL3]["rows"] * Fraction(repr(SPEC["template"]["slice_height"])) \
        - Fraction(repr(SPEC["template"]["psd_top"]))
    for bad in (f"compare cells.{CELL3}.no_such_key", f"compare cells.{CELL3}.boundary_um.2",
                f"compare cells.{CELL3}.corners.tt.leakage_cases.9.p_nw"):
        with pytest.raises(SourceError):
            evaluate(bad)
    with pytest.raises(SourceError):
        evaluate(f"compare cells.{CELL3}.area_um2", compare=None)


# ---- lab 3: planted cases ---------------------------------------------------------------------

def test_lab3_each_number_moved_by_one_last_digit_fails(sheet3):
    """As for lab 1: every digit run, one at a time, +1 in its last digit (the numbers inside
    source keys, list indices of compare.yaml and the commit's digits included)."""
    spots = list(NUM.finditer(sheet3))
    assert len(spots) > 100
    missed = []
    for m in spots:
        planted = sheet3[:m.start()] + bump_last_digit(m.group()) + sheet3[m.end():]
        if not read_back3(planted)[1]:
            missed.append((sheet3.count("\n", 0, m.start()) + 1, m.group()))
    assert missed == []


def _removable_spec_keys3() -> list[str]:
    """Spec keys the lab-3 sheet reads (the mappings it lists row by row as a whole, as for
    lab 1), and the names it prints."""
    keys = {k for k in _spec_sources3() if " " not in k and not k.startswith("template.passthrough.tracks.")}
    keys |= {"template.passthrough.tracks", "template.side_margins", "template.site.name",
             "template.site.class", "template.site.symmetry", "template.rails.bottom",
             "template.rails.top", "template.passthrough.layer", "kit.nmos", "kit.pmos",
             f"cells.{CELL3}.pins", f"labs.{LAB3}.cell", "corners", f"labs.{LAB3}.marks",
             f"labs.{LAB3}.bench.energy_corner", f"labs.{LAB3}.limits.kit_fmax_ghz",
             f"labs.{LAB3}.limits.fmax_pass_ratio", f"cells.{CELL3}.sizes"}
    keys |= {f"corners.{c}.{k}" for c in SPEC["corners"] for k in ("section", "rc")}
    return sorted(keys)


@pytest.mark.parametrize("key", _removable_spec_keys3())
def test_lab3_spec_without_a_key_does_not_render(key):
    with pytest.raises(CheckError):
        fresh3(spec=_without(SPEC, key))


@pytest.mark.parametrize("key", ["LU_a", "pSD_d1", "NW_e", "pSD_d1.value", "NW_e.rule"]
                         + sorted(set(SPEC["template"]["side_margins"].values())))
def test_lab3_rules_without_an_entry_do_not_render(key):
    with pytest.raises(CheckError):
        fresh3(rules=_without(RULES, key))


def _removable_compare_keys() -> list[str]:
    """compare.yaml keys the lab-3 sheet reads: every number it prints, the names (command,
    commit, each corner's RC) and the held flag of every static-power case."""
    cmp = _compare()
    keys = {k.split(" ", 1)[1] for k in required_sources3() if k.startswith("compare ")}
    keys |= {"command", "commit", "fmax_ratio", f"cells.{KIT_CELL}", f"cells.{CELL3}.corners"}
    for name, side in cmp["cells"].items():
        for c, row in side["corners"].items():
            keys.add(f"cells.{name}.corners.{c}.leakage_cases")
            keys |= {f"cells.{name}.corners.{c}.leakage_cases.{k}.held" for k in range(len(row["leakage_cases"]))}
    keys |= {f"cells.{CELL3}.corners.{c}.rc" for c in SPEC["corners"]}
    return sorted(keys)


def test_lab3_removable_compare_keys_exist():
    for key in _removable_compare_keys():
        _spec_path(key, _compare())


@pytest.mark.parametrize("key", _removable_compare_keys() if COMPARE else ["(compare.yaml missing)"])
def test_lab3_compare_without_a_key_does_not_render(key):
    with pytest.raises(CheckError):
        fresh3(compare=_without(_compare(), key))


def _lab3_copy(tmp_path: Path, template_text: str | None = None, with_compare: bool = True) -> Path:
    labs = tmp_path / "labs"
    (labs / LAB3).mkdir(parents=True)
    src = sheets.template_path(LAB3).read_text()
    (labs / LAB3 / sheets.TEMPLATE_NAME).write_text(src if template_text is None else template_text)
    if with_compare:
        (labs / LAB3 / sheets.COMPARE_NAME).write_text(COMPARE_FILE.read_text())
    return labs


def test_lab3_without_compare_yaml_does_not_render(tmp_path):
    labs = _lab3_copy(tmp_path, with_compare=False)
    with pytest.raises(CheckError, match="compare.yaml"):
        fresh3(labs_dir=labs)
    assert sheets.main([LAB3], labs_dir=labs) == 2
    (labs / LAB3 / sheets.COMPARE_NAME).write_text("cells: [unclosed\n")
    with pytest.raises(CheckError, match="compare.yaml"):
        fresh3(labs_dir=labs)


@pytest.mark.parametrize("garble", ["unclosed block", "unclosed expression", "unknown name",
                                    "unknown compare key"])
def test_lab3_garbled_template_does_not_render(tmp_path, garble):
    _compare()
    text = sheets.template_path(LAB3).read_text()
    if garble == "unclosed block":
        text += "\n{% if cell %}\nnever closed\n"
    elif garble == "unclosed expression":
        k = text.index("}}")
        text = text[:k] + text[k + 2:]
    elif garble == "unknown name":
        text += "\n{{ no_such_name }}\n"
    else:
        text += "\n{{ c('cells.no_such_cell.area_um2') }}\n"
    labs = _lab3_copy(tmp_path, text)
    with pytest.raises(CheckError):
        fresh3(labs_dir=labs)
    assert sheets.main([LAB3], labs_dir=labs) == 2


def test_lab3_check_finds_a_stale_or_missing_sheet(tmp_path, capsys):
    _compare()
    labs = _lab3_copy(tmp_path)
    out = labs / LAB3 / sheets.SHEET_NAME
    assert sheets.main(["--check"], labs_dir=labs) == 1          # missing
    assert sheets.main([], labs_dir=labs) == 0                   # render
    assert out.read_text() == COMMITTED3.read_text()
    assert sheets.main(["--check", LAB3], labs_dir=labs) == 0
    text = out.read_text()
    m = re.search(r"\| fmax, tt \([^)]*\) \| ([\d.]+) \|", text)
    out.write_text(text[:m.start(1)] + bump_last_digit(m.group(1)) + text[m.end(1):])
    capsys.readouterr()
    assert sheets.main(["--check"], labs_dir=labs) == 1
    assert "differs from a fresh render" in capsys.readouterr().out
    # a new compare.yaml (another run) makes the committed sheet stale as well
    cmp = _compare()
    out.write_text(fresh3(labs_dir=labs))
    moved = copy.deepcopy(cmp)
    moved["cells"][CELL3]["corners"]["ss"]["fmax_ghz"] = float(
        Decimal(repr(cmp["cells"][CELL3]["corners"]["ss"]["fmax_ghz"])) + Decimal("0.001"))
    (labs / LAB3 / sheets.COMPARE_NAME).write_text(yaml.safe_dump(moved))
    assert sheets.main(["--check", LAB3], labs_dir=labs) == 1


def test_lab3_sheet_follows_moved_spec_rules_and_compare(tmp_path, monkeypatch):
    """Spec, rule table and compare.yaml with every number moved: the lab-3 sheet reads back
    against the moved copies, and every number it shows changed."""
    spec2, rules2, cmp2 = _moved(SPEC), _moved(RULES), _moved(_compare())
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(spec2))
    (tmp_path / "rules.yaml").write_text(yaml.safe_dump(rules2))
    monkeypatch.setenv("FLINDRA_SPEC", str(tmp_path / "spec.yaml"))
    monkeypatch.setenv("FLINDRA_RULES", str(tmp_path / "rules.yaml"))
    text = sheets.render(LAB3, compare=cmp2)
    pairs, problems = read_back(text, spec2, rules2, cmp2, NON_SPEC3)
    assert problems == []
    assert required_sources3(spec2, cmp2) - {src for _, src, _, _ in pairs} == set()
    unchanged = [src for _, src, value, _ in pairs if evaluate(src) == value]
    assert unchanged == []
