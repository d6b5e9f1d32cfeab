"""Lab task sheets (flindra/sheets.py, labs/<lab>/sheet.md.j2): the committed lab-1 sheet is a
fresh render, and every number in it reads back to the spec or rule key it names.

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
The planted cases: every number of the sheet moved by one unit of its last digit, one at a
time; spec and rule copies each missing one key the sheet reads; garbled templates; a stale
committed sheet; a spec copy with every number moved (so a number typed into the template,
whatever key it names, shows).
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

from flindra import sheets
from flindra.config import REPO, CheckError

LAB = "lab1"
SPEC = yaml.safe_load((REPO / "spec.yaml").read_text())
RULES = yaml.safe_load((REPO / "rules" / "sg13g2.yaml").read_text())
CELL = SPEC["labs"][LAB]["cell"]
COMMITTED = REPO / "labs" / LAB / "sheet.md"
LAB_DIGITS = re.sub(r"\D", "", LAB)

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
        if not isinstance(node, dict) or part not in node:
            raise SourceError(f"no spec key {path}")
        node = node[part]
    return node


def _atom(src: str, spec: dict, rules: dict) -> Fraction:
    m = re.fullmatch(r"rules (\w+)", src)
    if m:
        if m.group(1) not in rules:
            raise SourceError(f"no rule {m.group(1)}")
        return _number(rules[m.group(1)]["value"], src)
    if not re.fullmatch(r"[A-Za-z_]\w*(?:\.\w+)+", src):
        raise SourceError(f"not a source: {src!r}")
    return _number(_spec_path(src, spec), src)


def evaluate(src: str, spec: dict = SPEC, rules: dict = RULES) -> Fraction:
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
            return fn(_atom(a, spec, rules), _atom(b, spec, rules))
    return _atom(src, spec, rules)


# ----------------------------------------------------------------------------------------------
# read-back
# ----------------------------------------------------------------------------------------------

def _non_spec_spans(text: str) -> list[tuple[int, int]]:
    return [m.span() for pattern, _ in NON_SPEC for m in re.finditer(pattern, text)]


def _numbers(text: str) -> list[re.Match]:
    spans = _non_spec_spans(text)
    return [m for m in NUM.finditer(text) if not any(a <= m.start() < b for a, b in spans)]


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def read_back(text: str, spec: dict = SPEC, rules: dict = RULES):
    """(pairs, problems): pairs are (number text, source, value, where); problems name every
    number without a source, every source that does not evaluate, every mismatch."""
    pairs: list[tuple[str, str, Fraction | None, str]] = []
    problems: list[str] = []

    def pair(nums: list[str], srcs: list[str], where: str) -> None:
        if len(nums) != len(srcs):
            problems.append(f"{where}: numbers {nums} against sources {srcs}")
            return
        for num, src in zip(nums, srcs):
            try:
                value = evaluate(src, spec, rules)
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
            pending += [m.group() for m in _numbers(joined[last:tag.start()])]
            pair(pending, CODE.findall(tag.group(1)), where)
            pending, last = [], tag.end()
        pending += [m.group() for m in _numbers(joined[last:])]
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
                if _numbers(cell):
                    problems.append(f"line {no_h}: numbers in a table header: {cell!r}")
            for no_r, row in table[1:]:
                cells = _cells(row)
                if all(re.fullmatch(r":?-+:?", c) for c in cells):
                    continue
                if len(cells) != len(header):
                    problems.append(f"line {no_r}: {len(cells)} cells, header has {len(header)}")
                    continue
                nums = [m.group() for k, c in enumerate(cells) if k != src_col for m in _numbers(c)]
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
    out = copy.deepcopy(tree)
    node = out
    *head, last = path.split(".")
    for part in head:
        node = node[part]
    del node[last]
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
