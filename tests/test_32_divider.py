"""The divider bench (flindra/divider.py) and the lab-3 verdict, gate by gate, bottom-up.

- judge_division on planted waveforms (numpy, no ngspice): a clean divide-by-2 in both start
  phases passes; one fault per term fails alone, just past its limit, and passes just inside;
- the fmax search with a fake transient that divides below a planted f0: the result lies within
  one bisection step below f0, after steps + 2 runs; never dividing is a Miss, always dividing
  an error;
- the lab verdict (judge, least_fmax, describe, explain) on planted figures per corner;
- the ERROR paths: a cut, garbled or missing waveform, ngspice output cut short or lacking a
  measurement (a fake ngspice replays a real run with one thing removed), a missing or failing
  Icarus: each raises CheckError, never a pass.
ngspice runs only on the hand CDL's schematic (divider.schematic_netlist), twice per module.
"""
from __future__ import annotations

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import shown_pair, truncated_copy
from flindra import divider as dv
from flindra.config import CELLS, CheckError, Miss, spec

CELL = dv.lab_cell("lab3")
CDL = CELLS / CELL / f"{CELL}.cdl"
CORNERS = list(spec()["corners"])
LIMITS = spec()["labs"]["lab3"]["limits"]
B = dv.bench_settings("lab3")
S, M = B["settle_cycles"], B["measure_cycles"]
RM, PHASE = B["rail_margin"], B["sample_phase"]
VDD = float(spec()["corners"]["tt"]["vdd"])
HAIR = 1e-4          # V: "just" past a level
STEP_RATIO = math.exp(math.log(B["f_hi_hz"] / B["f_lo_hz"]) / 2 ** B["steps"])


# --------------------------------------------------------------------------------------------
# planted waveforms for judge_division

P = 1e-9                              # any period: judge_division works in periods
T_FIRST = P / 4                       # the bench's first rising CLK edge
EDGE = 0.02 * P                       # Q's planted 0-100 % edge
DELAY = 0.3                           # Q toggles this fraction of a period after each CLK edge
N = S + M


def model_seqs():
    """What the Verilog model gives (checked against Icarus below): Q deposited as `start`,
    toggled by every rising edge, sampled after it."""
    return {s: [(1 - s + k) % 2 for k in range(N)] for s in (0, 1)}


def wave(start=0, toggles=None, levels=None):
    """(t, q) on the bench's fixed step: Q starts at `start` and ramps to the next level at each
    toggle time; levels[i] is Q's level after toggle i (default: rails, alternating)."""
    if toggles is None:
        toggles = [T_FIRST + k * P + DELAY * P for k in range(N + 1)]
    if levels is None:
        levels = [VDD * ((start + i + 1) % 2) for i in range(len(toggles))]
    tstop = T_FIRST + N * P + P / 4
    bt, bv, last = [0.0], [VDD * start], VDD * start
    for tt, lv in zip(toggles, levels):
        bt += [tt - EDGE / 2, tt + EDGE / 2]
        bv += [last, lv]
        last = lv
    bt.append(tstop + P)
    bv.append(last)
    t = np.arange(0, round(tstop / (P / B["points_per_period"])) + 1) * (P / B["points_per_period"])
    return t, np.interp(t, bt, bv)


def judge(t, q, seqs=None):
    return dv.judge_division(t, q, VDD, P, T_FIRST, S, M, RM, PHASE,
                             model_seqs() if seqs is None else seqs)


def toggle_times():
    return [T_FIRST + k * P + DELAY * P for k in range(N + 1)]


@pytest.mark.parametrize("start", [0, 1])
def test_clean_divide_by_2_passes_in_both_phases(start):
    ok, reason = judge(*wave(start))
    assert ok, reason
    m = dv.measure_division(*wave(start), VDD, P, T_FIRST, S, M, PHASE)
    assert m["crossings"] == [1] * M
    assert m["bits"] == model_seqs()[start][S:]


@pytest.mark.parametrize("k", [0, M - 1], ids=["first", "last"])
@pytest.mark.parametrize("kind", ["glitch", "double_toggle"])
def test_an_extra_crossing_in_one_measured_period_fails(k, kind):
    """A glitch (Q dips through VDD/2 and back: 3 crossings) or a second toggle (2 crossings)
    in measured period k."""
    tg = toggle_times()
    i = S + k                        # the toggle in measured period k
    if kind == "glitch":
        tg[i + 1:i + 1] = [tg[i] + 0.25 * P, tg[i] + 0.40 * P]
        want = 3
    else:
        tg[i + 1:i + 1] = [tg[i] + 0.25 * P]
        want = 2
    ok, reason = judge(*wave(0, tg))
    assert not ok
    assert f"crossed VDD/2 {want} times in CLK period {S + k} " in reason, reason


def test_a_glitch_before_the_window_is_not_counted():
    """The same glitch in the last settle period: outside the measured window, passes."""
    tg = toggle_times()
    i = S - 1
    tg[i + 1:i + 1] = [tg[i] + 0.25 * P, tg[i] + 0.40 * P]
    ok, reason = judge(*wave(0, tg))
    assert ok, reason


@pytest.mark.parametrize("k", [0, M // 2, M - 1])
def test_a_period_without_a_crossing_fails(k):
    tg = toggle_times()
    del tg[S + k]                   # Q skips the toggle of measured period k
    ok, reason = judge(*wave(0, tg))
    assert not ok
    assert f"never crossed VDD/2 in CLK period {S + k} " in reason, reason


@pytest.mark.parametrize("side", [-1, +1], ids=["past", "inside"])
def test_q_high_level_at_the_rail_margin(side):
    """One high half period whose top is (1 - rail_margin) x VDD -/+ a hair."""
    levels = [VDD * ((i + 1) % 2) for i in range(N + 1)]
    i = S + 4                        # even: Q high after this toggle, inside the window
    assert levels[i] == VDD
    levels[i] = (1 - RM) * VDD + side * HAIR
    ok, reason = judge(*wave(0, None, levels))
    if side < 0:
        assert not ok and reason.startswith("Q high only "), reason
        value, limit = shown_pair(reason, "at least")
        assert value != limit and float(value) < float(limit), reason
    else:
        assert ok, reason


@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_q_low_level_at_the_rail_margin(side):
    """One low half period whose bottom is rail_margin x VDD +/- a hair."""
    levels = [VDD * ((i + 1) % 2) for i in range(N + 1)]
    i = S + 5                        # odd: Q low after this toggle, inside the window
    assert levels[i] == 0
    levels[i] = RM * VDD + side * HAIR
    ok, reason = judge(*wave(0, None, levels))
    if side > 0:
        assert not ok and reason.startswith("Q low only "), reason
        value, limit = shown_pair(reason, "at most")
        assert value != limit and float(value) > float(limit), reason
    else:
        assert ok, reason


@pytest.mark.parametrize("side", [+1, -1], ids=["past", "inside"])
def test_a_toggle_just_after_the_sample_point_fails_the_sequence(side):
    """One toggle at sample_phase +/- 2 % of a period: one crossing per period, rails reached,
    but past the sample point the samples repeat a bit and match neither start phase."""
    tg = toggle_times()
    k = M // 2
    tg[S + k] = T_FIRST + (S + k) * P + (PHASE + side * 0.02) * P
    ok, reason = judge(*wave(0, tg))
    if side > 0:
        assert not ok and "the Verilog model" in reason, reason
    else:
        assert ok, reason


def test_a_model_of_another_ratio_fails_the_sequence():
    """A clean divide-by-2 against the sequences of a divide-by-3 model: fails on the samples
    alone (the crossings and the rails are those of a good divider)."""
    by3 = {s: [int((k + s) % 3 == 0) for k in range(N)] for s in (0, 1)}
    ok, reason = judge(*wave(0), seqs=by3)
    assert not ok and "the Verilog model" in reason, reason


def test_a_divide_by_3_fails():
    """Q high for one CLK period in three: periods without a crossing, samples of neither phase."""
    tg = [T_FIRST + k * P + DELAY * P for k in range(N + 1) if k % 3 != 2]
    ok, reason = judge(*wave(0, tg))
    assert not ok
    bits = dv.measure_division(*wave(0, tg), VDD, P, T_FIRST, S, M, PHASE)["bits"]
    assert bits not in [seq[S:] for seq in model_seqs().values()]


@pytest.mark.parametrize("damage", ["nan", "short", "one_start", "long_seq", "bad_bit"])
def test_judge_division_refuses_what_it_cannot_decide(damage):
    t, q = wave(0)
    seqs = model_seqs()
    if damage == "nan":
        q = q.copy()
        q[len(q) // 2] = math.nan
    elif damage == "short":               # the waveform stops before the measured window ends
        keep = t < T_FIRST + (N - 1) * P
        t, q = t[keep], q[keep]
    elif damage == "one_start":
        seqs = {0: seqs[0]}
    elif damage == "long_seq":
        seqs = {s: v + [0] for s, v in seqs.items()}
    else:
        seqs = {0: seqs[0], 1: [2] + seqs[1][1:]}
    with pytest.raises(CheckError):
        judge(t, q, seqs)


# --------------------------------------------------------------------------------------------
# the fmax search, with a fake transient: no ngspice, fixed count of runs

def _fake_run(f0, calls):
    def run(netlist, cell, corner, f_hz, run_dir, lab="lab3", models=None, search=False):
        # every run of the fmax search takes the search's step control
        assert search is True
        calls.append(f_hz)
        return {"divides": f_hz < f0, "reason": f"fake: divides below {f0:g} Hz"}
    return run


@pytest.fixture
def no_icarus_models(monkeypatch):
    monkeypatch.setattr(dv, "model_sequences", lambda run_dir, lab="lab3": {0: [], 1: []})


@pytest.mark.parametrize("f0", [
    B["f_lo_hz"] * (1 + 1e-9),                           # just above the bottom of the range
    LIMITS["kit_fmax_ghz"]["tt"] * 1e9,
    LIMITS["kit_fmax_ghz"]["ss"] * 1e9,
    math.sqrt(B["f_lo_hz"] * B["f_hi_hz"]),              # the first midpoint itself
    B["f_hi_hz"] * (1 - 1e-9),                           # just below the top of the range
], ids=["f_lo+", "kit_tt", "kit_ss", "midpoint", "f_hi-"])
def test_fmax_lies_within_one_step_below_the_threshold(tmp_path, monkeypatch, no_icarus_models, f0):
    calls = []
    monkeypatch.setattr(dv, "run", _fake_run(f0, calls))
    r = dv.fmax(Path("unused.spice"), CELL, "tt", tmp_path)
    assert len(calls) == B["steps"] + 2
    assert calls[:2] == [B["f_lo_hz"], B["f_hi_hz"]]
    assert r["f_hz"] < f0 <= r["f_fail_hz"]
    assert r["f_fail_hz"] / r["f_hz"] == pytest.approx(STEP_RATIO, rel=1e-9)
    assert r["f_hz"] * STEP_RATIO >= f0 * (1 - 1e-12)
    assert [s[0] for s in r["steps"]] == calls


def test_fmax_never_dividing_is_a_miss(tmp_path, monkeypatch, no_icarus_models):
    calls = []
    monkeypatch.setattr(dv, "run", _fake_run(B["f_lo_hz"], calls))     # not even at f_lo
    with pytest.raises(Miss):
        dv.fmax(Path("unused.spice"), CELL, "tt", tmp_path)
    assert calls == [B["f_lo_hz"]]


def test_fmax_always_dividing_is_an_error(tmp_path, monkeypatch, no_icarus_models):
    calls = []
    monkeypatch.setattr(dv, "run", _fake_run(B["f_hi_hz"] * (1 + 1e-9), calls))   # even at f_hi
    with pytest.raises(CheckError):
        dv.fmax(Path("unused.spice"), CELL, "tt", tmp_path)
    assert calls == [B["f_lo_hz"], B["f_hi_hz"]]


# --------------------------------------------------------------------------------------------
# the lab verdict (pure)

MARKS = dv.pass_marks(LIMITS, CORNERS)
REL = 1e-6           # "just" above / below a pass mark


def _results(fmax=None, low=None):
    fmax, low = fmax or {}, low or {}
    return {c: {"fmax_hz": fmax.get(c, 1.2 * MARKS[c]), "f_low_ok": low.get(c, True),
                "f_low_reason": "planted"} for c in CORNERS}


def test_pass_marks_are_ratio_times_kit():
    for c in CORNERS:
        want = LIMITS["fmax_pass_ratio"][c] * LIMITS["kit_fmax_ghz"][c] * 1e9
        assert MARKS[c] == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", ["above", "at", "below"])
def test_fmax_verdict_at_the_pass_mark(corner, side):
    f = MARKS[corner] * {"above": 1 + REL, "at": 1.0, "below": 1 - REL}[side]
    verdicts = dv.judge(_results({corner: f}), LIMITS)
    assert {(v.corner, v.term) for v in verdicts} == {(c, t) for c in CORNERS for t in ("fmax", "f_low")}
    failed = [(v.corner, v.term) for v in verdicts if not v.ok]
    assert failed == ([(corner, "fmax")] if side == "below" else []), verdicts
    v = next(v for v in verdicts if (v.corner, v.term) == (corner, "fmax"))
    assert v.value == f and v.limit == MARKS[corner]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("low", [True, False])
def test_lowest_frequency_verdict(corner, low):
    verdicts = dv.judge(_results(low={corner: low}), LIMITS)
    failed = [(v.corner, v.term) for v in verdicts if not v.ok]
    assert failed == ([] if low else [(corner, "f_low")]), verdicts


@pytest.mark.parametrize("order", ["spec", "reversed"])
def test_least_fmax_takes_the_lesser_corner(order):
    a, b = CORNERS[0], CORNERS[1]
    for low, high in ((a, b), (b, a)):
        res = _results({low: 3.0e9, high: 5.0e9})
        corners = CORNERS if order == "spec" else CORNERS[::-1]
        assert dv.least_fmax(res, corners) == (low, 3.0e9)
        if order == "spec":
            assert dv.least_fmax(res) == (low, 3.0e9)


@pytest.mark.parametrize("corner", CORNERS)
def test_describe_and_explain_name_the_failing_corner(corner):
    other = next(c for c in CORNERS if c != corner)
    f = MARKS[corner] * (1 - REL)
    res = _results({corner: f}, {corner: False})
    res[corner]["f_low_reason"] = "at 1e+06 Hz: Q never crossed VDD/2 in CLK period 9"
    failed = [v for v in dv.judge(res, LIMITS) if not v.ok]
    assert [(v.corner, v.term) for v in failed] == [(corner, "fmax"), (corner, "f_low")]
    text_fmax, text_low = (dv.explain(v, res) for v in failed)
    assert text_fmax.startswith(f"{corner}: fmax "), text_fmax
    value, limit = shown_pair(text_fmax, "at least the pass mark", "GHz")
    assert value != limit and float(value) < float(limit), text_fmax
    assert float(limit) == pytest.approx(MARKS[corner] / 1e9, abs=10 ** -len(limit.split(".")[1]))
    assert text_low.startswith(f"{corner}: does not divide") and "CLK period 9" in text_low
    parts = dict(p.split(": ", 1) for p in dv.describe(res, LIMITS, B["f_low_hz"]).split("; "))
    assert set(parts) == set(CORNERS)
    assert parts[corner].startswith(f"fmax {f / 1e9:.2f} GHz")
    assert "does not divide at 1 MHz" in parts[corner]
    assert "divides at 1 MHz" in parts[other] and "does not" not in parts[other]


@pytest.mark.parametrize("damage", ["corner_missing", "nan", "garbled", "zero", "low_int",
                                    "low_str", "low_none", "low_numpy", "low_missing"])
def test_verdict_refuses_missing_or_undecided_results(damage):
    res = _results()
    c = CORNERS[-1]
    if damage == "corner_missing":
        del res[c]
    elif damage == "low_missing":
        del res[c]["f_low_ok"]
    else:
        key, value = {"nan": ("fmax_hz", math.nan), "garbled": ("fmax_hz", "7.2 GHz"),
                      "zero": ("fmax_hz", 0.0), "low_int": ("f_low_ok", 1),
                      "low_str": ("f_low_ok", "True"), "low_none": ("f_low_ok", None),
                      "low_numpy": ("f_low_ok", np.bool_(True))}[damage]
        res[c][key] = value
    with pytest.raises(CheckError):
        dv.judge(res, LIMITS)
    with pytest.raises(CheckError):
        dv.least_fmax(res)
    with pytest.raises(CheckError):
        dv.describe(res, LIMITS, B["f_low_hz"])


@pytest.mark.parametrize("damage", ["no_ratio", "no_kit", "ratio_corner", "kit_nan", "kit_text",
                                    "no_corners"])
def test_verdict_refuses_incomplete_limits(damage):
    lim = {k: (dict(v) if isinstance(v, dict) else v) for k, v in LIMITS.items()}
    corners = None
    if damage == "no_ratio":
        del lim["fmax_pass_ratio"]
    elif damage == "no_kit":
        del lim["kit_fmax_ghz"]
    elif damage == "ratio_corner":
        del lim["fmax_pass_ratio"][CORNERS[-1]]
    elif damage == "kit_nan":
        lim["kit_fmax_ghz"][CORNERS[0]] = math.nan
    elif damage == "kit_text":
        lim["kit_fmax_ghz"][CORNERS[0]] = "2.6 GHz"
    else:
        corners = []
    with pytest.raises(CheckError):
        dv.judge(_results(), lim, corners)


# --------------------------------------------------------------------------------------------
# the bench on the hand CDL's schematic: one real run, then its outputs damaged

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """One real divider.run of the schematic (no node C) at tt, at f_lo of the fmax search."""
    root = tmp_path_factory.mktemp("div2_real")
    net = dv.schematic_netlist(CDL, CELL, root / "sch.spice")
    models = dv.model_sequences(root)
    f = B["f_lo_hz"]
    r = dv.run(net, CELL, "tt", f, root / "run", models=models)
    deck = Path(r["deck"])
    return {"net": net, "models": models, "f": f, "result": r, "deck": deck,
            "log": deck.with_suffix(".log").read_text(), "wave": deck.with_suffix(".dat"),
            "tm": dv.timing(f, B)}


def test_the_verilog_model_gives_the_planted_sequences(real):
    assert real["models"] == model_seqs()


def test_schematic_netlist_adds_the_wiring_allowance(tmp_path):
    net = dv.schematic_netlist(CDL, CELL, tmp_path / "c.spice",
                               node_cap_ff=LIMITS["wiring_allowance_ff"])
    text = net.read_text()
    caps = re.findall(r"^Cwire_(\S+) (\S+) VSS (\S+)$", text, re.M)
    assert sorted(n for n, *_ in caps) == sorted(["X", "Y", "QB", "n1", "n2", "n3"])
    assert all(a == n and v == f"{LIMITS['wiring_allowance_ff']:g}f" for n, a, v in caps)
    assert "ntap1" not in text
    assert "Cwire" not in dv.schematic_netlist(CDL, CELL, tmp_path / "d.spice").read_text()


def test_the_real_run_divides_and_applies_the_spec(real):
    r, deck = real["result"], real["deck"].read_text()
    assert r["divides"], r["reason"]
    assert r["crossings"] == [1] * M
    c = spec()["corners"]["tt"]
    assert re.search(rf"^Vvdd vdd 0 {c['vdd']:g}$", deck, re.M)
    assert re.search(rf"^\.temp {c['temp_c']:g}$", deck, re.M)
    assert re.search(rf"^Cload q 0 {B['load_ff']:g}f$", deck, re.M)
    assert "set num_threads=1" in deck
    assert abs(r["e_cycle_j"] - r["e_cycle_j_numpy"]) <= B["energy_agree_rel"] * r["e_cycle_j"]


def test_read_wave_reads_the_real_file(real):
    w = dv.read_wave(real["wave"], real["tm"]["tstop"], real["tm"]["tmax"])
    assert set(w) == {"t", "clk", "q", "i_vdd"} and len(w["t"]) == real["result"]["points"]


def test_the_real_run_takes_the_spec_step_control(real, tmp_path):
    """A run of the bench keeps the fixed step (period / points_per_period, ngspice's default
    trtol); a run of the fmax search asks for the search's largest step and trtol (spec.yaml
    labs.lab3.bench.fmax_search), and the real run keeps to its step."""
    deck, tm = real["deck"].read_text(), real["tm"]
    fs = spec()["labs"]["lab3"]["bench"]["fmax_search"]
    assert (B["points_per_period"], fs["tmax_points_per_period"], fs["trtol"]) == (200, 100, 1.0)
    assert tm["tmax"] == tm["tstep"] == pytest.approx(tm["period"] / 200, rel=1e-12)
    assert re.search(rf"^\.tran {tm['tstep']:g} \S+ 0 {tm['tstep']:g}$", deck, re.M), deck
    assert re.search(r"^\.options rshunt=\S+$", deck, re.M) and "trtol" not in deck
    t = dv.read_wave(real["wave"], tm["tstop"], tm["tmax"])["t"]
    assert np.max(np.diff(t)) <= tm["tmax"] * (1 + 1e-6)
    ts = dv.timing(real["f"], B, search=True)
    assert ts["tmax"] == pytest.approx(ts["period"] / 100, rel=1e-12) and ts["tstep"] == tm["tstep"]
    (tmp_path / "s").mkdir()
    sdeck, _ = dv.render(real["net"], CELL, "tt", real["f"], tmp_path / "s", search=True)
    text = sdeck.read_text()
    assert re.search(rf"^\.tran {ts['tstep']:g} \S+ 0 {ts['tmax']:g}$", text, re.M), text
    assert re.search(r"^\.options rshunt=\S+ trtol=1$", text, re.M)


def _even_wave(path: Path, tstop: float, step: float, gap: float | None = None) -> Path:
    """A wrdata file of lab 3's columns on an even step, one step of `gap` in the middle."""
    t = list(np.arange(0.0, tstop, step)) + [tstop]
    if gap is not None:
        k = len(t) // 2
        t = t[:k + 1] + [x - t[k + 1] + t[k] + gap for x in t[k + 1:]]
        t[-1] = max(t[-1], tstop)
    rows = [" ".join(dv.WAVE_COLUMNS)] + [f"{x:.15e} 0.0 0.0 0.0" for x in t]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("factor, ok", [(1.0, True), (1.0 + 1e-5, False), (2.0, False)])
def test_read_wave_step_limit_each_side(tmp_path, factor, ok):
    """A step at the largest step reads; one just past it (or twice it) is refused."""
    tm = dv.timing(B["f_lo_hz"], B, search=True)
    wave = _even_wave(tmp_path / "w.dat", tm["tstop"], tm["tmax"] / 2, gap=tm["tmax"] * factor)
    if ok:
        assert len(dv.read_wave(wave, tm["tstop"], tm["tmax"])["t"]) > 100
    else:
        with pytest.raises(CheckError, match="above the largest step"):
            dv.read_wave(wave, tm["tstop"], tm["tmax"])


@pytest.mark.parametrize("key, value", [("tmax_points_per_period", None),
                                        ("tmax_points_per_period", 19),
                                        ("tmax_points_per_period", 201), ("trtol", 0),
                                        ("trtol", None)])
def test_fmax_search_step_settings_missing_or_out_of_range(monkeypatch, key, value):
    """The search's step settings are read and held to their range: missing, below 20 points,
    above the fixed step's points, or a trtol not above 0 are refused (20 and 200 are read)."""
    import copy
    for ok in (20, 200):
        sp = copy.deepcopy(spec())
        sp["labs"]["lab3"]["bench"]["fmax_search"]["tmax_points_per_period"] = ok
        monkeypatch.setattr(dv, "spec", lambda sp=sp: sp)
        assert dv.bench_settings("lab3")["search_tmax_points"] == ok
    sp = copy.deepcopy(spec())
    if value is None:
        del sp["labs"]["lab3"]["bench"]["fmax_search"][key]
    else:
        sp["labs"]["lab3"]["bench"]["fmax_search"][key] = value
    monkeypatch.setattr(dv, "spec", lambda: sp)
    with pytest.raises(CheckError, match="labs.lab3.bench"):
        dv.bench_settings("lab3")


@pytest.mark.parametrize("damage", ["cut_rows", "cut_bytes", "text_line", "nan_line",
                                    "short_row", "header", "empty", "gone"])
def test_read_wave_refuses_a_damaged_waveform(real, tmp_path, damage):
    src, bad = real["wave"], tmp_path / real["wave"].name
    lines = src.read_text().splitlines()
    mid = len(lines) // 2
    if damage == "cut_rows":              # ngspice stopped half-way: whole rows, too few
        bad.write_text("\n".join(lines[:mid]) + "\n")
    elif damage == "cut_bytes":           # the file cut in the middle of a row
        truncated_copy(src, bad)
    elif damage == "text_line":
        lines[mid] = " ".join(["garbled"] * len(lines[mid].split()))
    elif damage == "nan_line":
        w = lines[mid].split()
        lines[mid] = " ".join(w[:2] + ["nan"] + w[3:])
    elif damage == "short_row":
        lines[mid] = " ".join(lines[mid].split()[:3])
    elif damage == "header":
        lines[0] = lines[0].replace("v(q)", "v(qb)")
    elif damage == "empty":
        bad.write_text("")
    if damage in ("text_line", "nan_line", "short_row", "header"):
        bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError):
        dv.read_wave(bad, real["tm"]["tstop"], real["tm"]["tmax"])


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An `ngspice` first on PATH that replays a stored output: it copies FAKE_DAT (if set) to
    the waveform the deck names and prints FAKE_LOG."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text('#!/bin/sh\n[ -n "$FAKE_DAT" ] && cp "$FAKE_DAT" "${2%.spice}.dat"\n'
                   'cat "$FAKE_LOG"\nexit 0\n')
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    def replay(real, log_text, dat: Path | None):
        log = tmp_path / "replay.log"
        log.write_text(log_text)
        monkeypatch.setenv("FAKE_LOG", str(log))
        if dat is None:
            monkeypatch.delenv("FAKE_DAT", raising=False)
        else:
            monkeypatch.setenv("FAKE_DAT", str(dat))
        return dv.run(real["net"], CELL, "tt", real["f"], tmp_path / "run", models=real["models"])
    return replay


def test_the_replay_of_the_real_run_passes(real, fake_ngspice):
    """The control of the cases below: the untouched output replayed gives the real figures."""
    r = fake_ngspice(real, real["log"], real["wave"])
    for k in ("divides", "e_cycle_j", "e_cycle_j_numpy", "bits", "crossings", "points"):
        assert r[k] == real["result"][k], k


def _drop(log, key):
    line = re.search(rf"^FLINDRA_RESULT {key} .*$", log, re.M).group(0)
    return log.replace(line + "\n", "")


@pytest.mark.parametrize("damage", ["cut_half", "no_done", "no_q_vdd", "no_vdd_applied",
                                    "q_vdd_failed", "q_vdd_nan", "q_vdd_twice", "other_vdd",
                                    "other_temp", "no_wave", "garbled_wave", "cut_wave"])
def test_run_refuses_a_damaged_ngspice_output(real, fake_ngspice, tmp_path, damage):
    log, dat = real["log"], real["wave"]
    q_line = re.search(r"^FLINDRA_RESULT q_vdd .*$", log, re.M).group(0)
    if damage == "cut_half":            # ngspice's output stops half-way
        log = log[: len(log) // 2]
    elif damage == "no_done":
        log = log.replace("FLINDRA_DONE", "")
    elif damage == "no_q_vdd":
        log = _drop(log, "q_vdd")
    elif damage == "no_vdd_applied":
        log = _drop(log, "vdd_applied")
    elif damage == "q_vdd_failed":      # what `echo $&q_vdd` prints when the measure failed
        log = log.replace(q_line, "FLINDRA_RESULT q_vdd ")
    elif damage == "q_vdd_nan":
        log = log.replace(q_line, "FLINDRA_RESULT q_vdd nan")
    elif damage == "q_vdd_twice":
        log = log.replace(q_line, q_line + "\n" + q_line)
    elif damage == "other_vdd":
        log = re.sub(r"^FLINDRA_RESULT vdd_applied .*$", "FLINDRA_RESULT vdd_applied 1.1", log,
                     flags=re.M)
    elif damage == "other_temp":
        log = log.replace("TEMP = ", "TEMP = 1")
    elif damage == "no_wave":
        dat = None
    elif damage == "garbled_wave":
        lines = dat.read_text().splitlines()
        lines[len(lines) // 3] = "1.0e-10 x 0.6 -1e-6"
        dat = tmp_path / "garbled.dat"
        dat.write_text("\n".join(lines) + "\n")
    else:
        dat = truncated_copy(dat, tmp_path / "cut.dat")
    with pytest.raises(CheckError):
        fake_ngspice(real, log, dat)


def test_run_ngspice_refuses_a_deck_that_stops_early(real, tmp_path):
    """The real ngspice on the real deck without its last echo: the control block never says
    it finished."""
    from flindra import sim

    deck = tmp_path / real["deck"].name
    deck.write_text(real["deck"].read_text().replace('echo "FLINDRA_DONE"', ""))
    with pytest.raises(CheckError, match="did not finish"):
        sim.run_ngspice(deck)


# --------------------------------------------------------------------------------------------
# Icarus: missing or failing tools

def _path_with(tmp_path, monkeypatch, tools: dict):
    """PATH = one folder holding the given tools: name -> real tool path or script text."""
    d = tmp_path / "bin"
    d.mkdir()
    for name, what in tools.items():
        if what.startswith("#!"):
            (d / name).write_text(what)
            (d / name).chmod(0o755)
        else:
            (d / name).symlink_to(what)
    monkeypatch.setenv("PATH", str(d))


@pytest.mark.parametrize("case", ["none", "no_vvp", "no_iverilog", "iverilog_fails",
                                  "vvp_stops_early"])
def test_model_sequence_without_a_working_icarus(tmp_path, monkeypatch, case):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp
    tools = {"none": {}, "no_vvp": {"iverilog": iverilog}, "no_iverilog": {"vvp": vvp},
             "iverilog_fails": {"iverilog": "#!/bin/sh\necho broken >&2\nexit 1\n", "vvp": vvp},
             # vvp prints the first three samples, then stops (exit 0)
             "vvp_stops_early": {"iverilog": iverilog,
                                 "vvp": f"#!/bin/sh\n{vvp} \"$@\" | {shutil.which('head')} -n 3\nexit 0\n"}}[case]
    _path_with(tmp_path, monkeypatch, tools)
    with pytest.raises(CheckError):
        dv.model_sequence(N, 0, tmp_path / "model", PHASE)


def test_model_sequence_with_icarus(tmp_path):
    for s in (0, 1):
        assert dv.model_sequence(N, s, tmp_path / "model", PHASE) == model_seqs()[s]


# --------------------------------------------------------------------------------------------
# the second method (flindra/crosscheck.py): decide() on planted measurements, and the reader
# on one real output of the schematic, damaged

from flindra import crosscheck as cx          # noqa: E402

QR = cx.LONG * M // 2                         # Q rises of a divide-by-2 in the counted periods


def _tq(spacing=None, n=QR):
    """Q's rising crossings (n found, then None up to QR + 1), 2 periods apart; spacing[k]
    replaces the k-th gap (in periods)."""
    gaps = [2.0] * max(n - 1, 0)
    for k, g in (spacing or {}).items():
        gaps[k] = g
    t = [10 * P + 0.3 * P]
    for g in gaps:
        t.append(t[-1] + g * P)
    return (t[:n] + [None] * (QR + 1))[:QR + 1]


def _windows(**plant):
    w = [(VDD, 0.0)] * QR
    for j, (qmax, qmin) in plant.items():
        w[int(j)] = (qmax, qmin)
    return w


def decide(tq=None, windows=None):
    return cx.decide(_tq() if tq is None else tq, _windows() if windows is None else windows,
                     P, VDD, RM)


def test_crosscheck_decide_passes_a_divide_by_2():
    ok, reason = decide()
    assert ok, reason


@pytest.mark.parametrize("gap", [0, QR // 2, QR - 2])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("where", ["past", "inside"])
def test_crosscheck_spacing_at_its_tolerance(gap, side, where):
    """One gap between Q rises of 2 periods +/- (SPACING_TOL -/+ a hair) periods; the next gap
    makes up for it, so that only the spacing is off."""
    d = side * (cx.SPACING_TOL + (1e-6 if where == "past" else -1e-6))
    spacing = {gap: 2 + d, gap + 1: 2 - d} if gap + 1 < QR - 1 else {gap: 2 + d}
    ok, reason = decide(_tq(spacing))
    if where == "past":
        assert not ok and f"Q rises {gap + 1} and {gap + 2} are" in reason, reason
    else:
        assert ok, reason


@pytest.mark.parametrize("n", [0, 1, QR - 1, QR + 1])
def test_crosscheck_counts_q_rises(n):
    if n == QR + 1:
        tq = _tq()[:QR] + [_tq()[QR - 1] + 2 * P]           # one rise more than a divide-by-2
    else:
        tq = _tq(n=n)
    ok, reason = decide(tq)
    want = "Q never rises" if n == 0 else "more" if n > QR else f"only {n} times"
    assert not ok and want in reason, reason


@pytest.mark.parametrize("j", [0, QR - 1])
@pytest.mark.parametrize("rail", ["high", "low"])
@pytest.mark.parametrize("where", ["past", "inside"])
def test_crosscheck_rails_at_the_margin(j, rail, where):
    h = HAIR if where == "inside" else -HAIR
    plant = ((1 - RM) * VDD + h, 0.0) if rail == "high" else (VDD, RM * VDD - h)
    ok, reason = decide(windows=_windows(**{str(j): plant}))
    if where == "past":
        assert not ok and f"in CLK periods {2 * j}..{2 * j + 1} of the count" in reason, reason
    else:
        assert ok, reason


def test_crosscheck_decide_refuses_inconsistent_measurements():
    tq = _tq()
    tq[3] = None                                 # a crossing measured after one that failed
    with pytest.raises(CheckError):
        decide(tq)
    with pytest.raises(CheckError):
        decide(windows=_windows()[:-1])          # a window missing


@pytest.fixture(scope="module")
def real_count(real, tmp_path_factory):
    """One real count_run of the schematic at tt, at f_lo of the fmax search."""
    root = tmp_path_factory.mktemp("div2_count")
    r = cx.count_run(real["net"], CELL, "tt", real["f"], root)
    deck = Path(r["deck"])
    return {"result": r, "deck": deck, "log": deck.with_suffix(".log").read_text(),
            "plan": cx.plan(real["f"])}


def test_crosscheck_real_run_divides_and_agrees_on_energy(real, real_count):
    r = real_count["result"]
    assert r["divides"], r["reason"]
    assert len(r["q_rises"]) == QR
    deck = real_count["deck"].read_text()
    assert "wrdata" not in deck and "set num_threads=1" in deck
    # the second integration (mean current over other periods) beside divider.run's INTEG
    assert cx.agreement(r["e_cycle_j"], real["result"]["e_cycle_j"]) <= B["energy_agree_rel"]


def _reread(real_count, text):
    return cx.read_run(text, real_count["plan"], "tt", real_count["result"]["f_hz"], "replay")


@pytest.mark.parametrize("damage", ["none", "no_done", "cut_half", "no_iavg", "iavg_failed",
                                    "tc_failed", "tq_garbled", "qmax_nan", "twice", "other_vdd",
                                    "other_temp", "other_clock"])
def test_crosscheck_reader_refuses_a_damaged_output(real_count, damage):
    log = real_count["log"]

    def line(key):
        return re.search(rf"^FLINDRA_RESULT {key} .*$", log, re.M).group(0)

    if damage == "none":
        r = _reread(real_count, log)
        assert r["divides"] and r["e_cycle_j"] == real_count["result"]["e_cycle_j"]
        return
    if damage == "no_done":
        log = log.replace("FLINDRA_DONE", "")
    elif damage == "cut_half":
        log = log[: len(log) // 2]
    elif damage == "no_iavg":
        log = log.replace(line("iavg") + "\n", "")
    elif damage == "iavg_failed":
        log = log.replace(line("iavg"), "FLINDRA_RESULT iavg ")
    elif damage == "tc_failed":
        log = log.replace(line("tc3"), "FLINDRA_RESULT tc3 ")
    elif damage == "tq_garbled":
        log = log.replace(line("tq2"), "FLINDRA_RESULT tq2 2.1e-9x")
    elif damage == "qmax_nan":
        log = log.replace(line("qmax1"), "FLINDRA_RESULT qmax1 nan")
    elif damage == "twice":
        log = log.replace(line("tq1"), line("tq1") + "\n" + line("tq1"))
    elif damage == "other_vdd":
        log = log.replace(line("vdd_applied"), "FLINDRA_RESULT vdd_applied 1.1")
    elif damage == "other_temp":
        log = log.replace("TEMP = ", "TEMP = 1")
    else:                                # a CLK edge 2 % of a period late: another clock
        t = float(line("tc5").split()[-1]) + 0.02 / real_count["result"]["f_hz"]
        log = log.replace(line("tc5"), f"FLINDRA_RESULT tc5 {t:.12g}")
    with pytest.raises(CheckError):
        _reread(real_count, log)


# --------------------------------------------------------------------------------------------
# the second method for another division ratio: modulus 3 (the 2/3 prescaler fl_div23_x1 with
# MC tied high, lab 4's bench and cross-check settings), planted as above; modulus 2 unchanged

LAB4 = "lab4"
X4 = cx.settings(LAB4)
M3 = 3
QR3 = X4["long"] * dv.bench_settings(LAB4)["measure_cycles"] // M3   # Q rises of a divide-by-3


def _tq_m(mod, qr, spacing=None, n=None):
    """Q's rising crossings of a divide-by-mod: n found (qr unless given), then None up to
    qr + 1, mod periods apart; spacing[k] replaces the k-th gap (in periods)."""
    n = qr if n is None else n
    gaps = [float(mod)] * max(n - 1, 0)
    for k, g in (spacing or {}).items():
        gaps[k] = g
    t = [10 * P + 0.3 * P]
    for g in gaps:
        t.append(t[-1] + g * P)
    return (t[:n] + [None] * (qr + 1))[:qr + 1]


def _windows_m(qr, **plant):
    w = [(VDD, 0.0)] * qr
    for j, (qmax, qmin) in plant.items():
        w[int(j)] = (qmax, qmin)
    return w


def decide3(tq=None, windows=None):
    return cx.decide(_tq_m(M3, QR3) if tq is None else tq,
                     _windows_m(QR3) if windows is None else windows, P, VDD, RM, M3,
                     X4["spacing_tol"])


def test_crosscheck_decide_passes_a_divide_by_3():
    ok, reason = decide3()
    assert ok, reason
    assert reason.startswith(f"divides: {QR3} Q rises 3 CLK periods apart over {3 * QR3} periods")


@pytest.mark.parametrize("gap", [0, QR3 // 2, QR3 - 2])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("where", ["past", "inside"])
def test_crosscheck_divide_by_3_spacing_at_its_tolerance(gap, side, where):
    """One gap between Q rises of 3 periods +/- (lab 4's spacing_tol -/+ a hair) periods; the
    next gap makes up for it, so that only the spacing is off."""
    d = side * (X4["spacing_tol"] + (1e-6 if where == "past" else -1e-6))
    spacing = {gap: 3 + d, gap + 1: 3 - d} if gap + 1 < QR3 - 1 else {gap: 3 + d}
    ok, reason = decide3(_tq_m(M3, QR3, spacing))
    if where == "past":
        assert not ok and f"Q rises {gap + 1} and {gap + 2} are" in reason, reason
        assert reason.endswith(f"CLK periods apart, not 3 (within {X4['spacing_tol']:g} periods)"), reason
    else:
        assert ok, reason


@pytest.mark.parametrize("n", [0, 1, QR3 - 1, QR3 + 1])
def test_crosscheck_divide_by_3_counts_q_rises(n):
    full = _tq_m(M3, QR3)
    if n == QR3 + 1:
        tq = full[:QR3] + [full[QR3 - 1] + 3 * P]             # one rise more than a divide-by-3
    else:
        tq = _tq_m(M3, QR3, n=n)
    ok, reason = decide3(tq)
    want = ("Q never rises" if n == 0 else
            f"more times in {3 * QR3} CLK periods ({QR3} for a divide-by-3)" if n > QR3 else
            f"only {n} times in {3 * QR3} CLK periods ({QR3} for a divide-by-3)")
    assert not ok and want in reason, reason


@pytest.mark.parametrize("j", [0, QR3 // 2, QR3 - 1])
@pytest.mark.parametrize("rail", ["high", "low"])
@pytest.mark.parametrize("where", ["past", "inside"])
def test_crosscheck_divide_by_3_rails_at_the_margin(j, rail, where):
    """One window of 3 CLK periods in which Q's top (bottom) is a hair short of (within) its
    rail level."""
    h = HAIR if where == "inside" else -HAIR
    plant = ((1 - RM) * VDD + h, 0.0) if rail == "high" else (VDD, RM * VDD - h)
    ok, reason = decide3(windows=_windows_m(QR3, **{str(j): plant}))
    if where == "past":
        assert not ok and f"in CLK periods {3 * j}..{3 * j + 2} of the count" in reason, reason
    else:
        assert ok, reason


def test_crosscheck_a_divide_by_2_is_no_divide_by_3_and_back():
    """A clean divide-by-2 (Q rises 2 periods apart, every rise found) judged for modulus 3
    fails, and a clean divide-by-3 (3 periods apart, a rise in 3 periods) for modulus 2."""
    ok, reason = decide3(_tq_m(2, QR3, n=QR3 + 1))
    assert not ok and "more times" in reason and "apart, not 3" in reason, reason
    n3 = 2 * QR // 3                          # the rises of a divide-by-3 in 2 x QR periods
    ok, reason = cx.decide(_tq_m(3, QR, n=n3), _windows(), P, VDD, RM, 2, cx.SPACING_TOL)
    assert not ok and f"only {n3} times" in reason and "apart, not 2" in reason, reason


@pytest.mark.parametrize("case", ["pass", "spacing", "count", "rail"])
def test_crosscheck_modulus_2_given_is_the_default(case):
    """decide() with modulus 2 and lab 3's tolerance given explicitly says what it said before
    the modulus existed (the default)."""
    tq, w = _tq(), _windows()
    if case == "spacing":
        tq = _tq({3: 2 + cx.SPACING_TOL + 1e-6, 4: 2 - cx.SPACING_TOL - 1e-6})
    elif case == "count":
        tq = _tq(n=QR - 1)
    elif case == "rail":
        w = _windows(**{"2": ((1 - RM) * VDD - HAIR, 0.0)})
    assert cx.decide(tq, w, P, VDD, RM, 2, cx.SPACING_TOL) == cx.decide(tq, w, P, VDD, RM)
    if case == "pass":
        assert cx.decide(tq, w, P, VDD, RM)[1] == (
            f"divides: {QR} Q rises 2 CLK periods apart over {2 * QR} periods, rails reached "
            "in every Q period")


@pytest.mark.parametrize("modulus", [0, 1, True, 3.0, "3", None])
def test_crosscheck_refuses_a_modulus_that_is_no_ratio(modulus):
    with pytest.raises(CheckError):
        cx.decide(_tq_m(M3, QR3), _windows_m(QR3), P, VDD, RM, modulus)
    with pytest.raises(CheckError):
        cx.plan(1e9, LAB4, modulus)


def test_crosscheck_plan_for_a_divide_by_3():
    """Lab 4's counts: long x measure_cycles periods, one Q rise in 3, windows of 3 periods
    end to end over the counted periods, an energy window of whole Q periods; lab 3's plan
    unchanged by the default modulus."""
    pl = cx.plan(1e9, LAB4, 3)
    b4 = dv.bench_settings(LAB4)
    n = X4["long"] * b4["measure_cycles"]
    assert (pl["count_cycles"], pl["q_rises"], pl["modulus"]) == (n, n // 3, 3)
    assert pl["spacing_tol"] == X4["spacing_tol"]
    w, p = pl["windows"], pl["period"]
    assert len(w) == n // 3
    assert w[0]["a"] == pytest.approx(pl["t_from"]) and w[-1]["b"] == pytest.approx(pl["t_to"])
    assert all(b["a"] == pytest.approx(a["b"]) and a["b"] - a["a"] == pytest.approx(3 * p)
               for a, b in zip(w, w[1:]))
    assert pl["e_cycles"] % 3 == 0 and pl["e_cycles"] >= 3
    assert pl["e_to"] - pl["e_from"] == pytest.approx(pl["e_cycles"] * p)
    assert pl["e_to"] <= pl["tstop"]
    assert cx.plan(1e9) == cx.plan(1e9, "lab3", 2)
    assert cx.plan(1e9)["count_cycles"] == cx.LONG * M and cx.plan(1e9)["q_rises"] == QR


def test_crosscheck_counted_periods_must_hold_whole_q_periods():
    """Lab 3's counted periods (long x 16) hold no whole number of divide-by-3 periods."""
    n = cx.LONG * M
    assert n % 3
    with pytest.raises(CheckError, match="not a whole number of Q periods"):
        cx.plan(1e9, "lab3", 3)


def test_crosscheck_reads_the_block_of_the_lab_it_is_given(monkeypatch, tmp_path):
    """labs.lab4.crosscheck changed (lab 3's kept): plan, decide's tolerance and check_fmax's
    frequencies follow lab 4's block in a lab-4 run, lab 3's in a lab-3 run."""
    import copy
    real = cx.spec()
    changed = copy.deepcopy(real)
    changed["labs"][LAB4]["crosscheck"].update(below=0.9, above=1.2, long=2,
                                               spacing_tol_periods=0.25)
    monkeypatch.setattr(cx, "spec", lambda: changed)
    b4 = dv.bench_settings(LAB4)
    pl = cx.plan(1e9, LAB4, 3)
    assert pl["count_cycles"] == 2 * b4["measure_cycles"] and pl["spacing_tol"] == 0.25
    assert cx.plan(1e9, "lab3")["count_cycles"] == cx.LONG * M
    calls = []

    def fake(netlist, cell, corner, f_hz, run_dir, lab="lab3", rshunt=None, modulus=2):
        calls.append((f_hz, lab, modulus))
        return {"divides": f_hz < 1e9, "reason": "planted"}
    monkeypatch.setattr(cx, "count_run", fake)
    r = cx.check_fmax(Path("unused.spice"), "unused", "tt", 1e9, tmp_path, LAB4, 3)
    assert calls == [(0.9e9, LAB4, 3), (1.2e9, LAB4, 3)] and r["ok"]
    calls.clear()
    cx.check_fmax(Path("unused.spice"), "unused", "tt", 1e9, tmp_path, "lab3")
    assert calls == [(cx.BELOW * 1e9, "lab3", 2), (cx.ABOVE * 1e9, "lab3", 2)]
