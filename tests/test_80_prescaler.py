"""The prescaler bench (flindra/prescaler.py): the 2/3 division judged gate by gate on planted
waveforms (numpy, no ngspice), the MC schedule and its check, the model compare in Icarus and
its error paths, the fmax search per modulus with a fake transient; one real ngspice run per MC
level on the hand CDL's schematic.

- judge_division: a clean divide-by-2 (MC 0) and divide-by-3 (MC 1), and both MC changes of
  spec.yaml mc_switch, each from every start state, pass; one fault per term fails alone, just
  past its limit, and passes just inside; a change of modulus one Q period early or late fails
  on the model compare;
- the ERROR paths: a garbled, cut or missing waveform, an MC other than the spec's, a model
  output garbled or short, a missing or failing Icarus: each a CheckError, never a pass.
"""
from __future__ import annotations

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import truncated_copy
from flindra import divider as dv
from flindra import prescaler as ps
from flindra.config import CELLS, CheckError, Miss, spec

LAB = "lab4"
CELL = ps.lab_cell(LAB)
CDL = CELLS / CELL / f"{CELL}.cdl"
MODEL = CELLS / CELL / f"{CELL}.v"
B = ps.settings(LAB)
S, M = B["settle_cycles"], B["measure_cycles"]
N = S + M
RM, PHASE = B["rail_margin"], B["sample_phase"]
MOD = B["moduli"]
SW = B["mc_switch"]
VDD = float(spec()["corners"]["tt"]["vdd"])
HAIR = 1e-4                  # V: "just" past a level
# the fmax search: an upward sweep by sweep_ratio, then `steps` bisections of one sweep step
STEP_RATIO = B["sweep_ratio"] ** (1 / 2 ** B["steps"])

P = 1e-9                     # any period: judge_division works in periods
T_FIRST = P / 4              # the bench's first rising CLK edge
EDGE = 0.02 * P              # Q's planted 0-100 % edge
DELAY = 0.3                  # Q changes this fraction of a period after a rising CLK edge
MC_LEVELS = [0, 1]
CHANGES = [tuple(c) for c in SW["changes"]]


# --------------------------------------------------------------------------------------------
# the state machine of spec.yaml cells.fl_div23_x1 (a reference for the planted waveforms; the
# Verilog model is compared with it below)

def mc_at_edge(mc, k, edge=None):
    """MC as the rising CLK edge k samples it: a up to the switch edge (the change comes
    `phase` of a period after it), b from the next edge on."""
    if mc in (0, 1):
        return mc
    e = SW["edge"] if edge is None else edge
    return mc[0] if k <= e else mc[1]


def q_levels(start, mc, edge=None):
    """Q (0/1) in each of the N periods (after rising edge k), from state start = (S1, S2):
    S1' = !(S1 | (!S2 & MC)), S2' = !S1, Q = !S2."""
    s1, s2 = start
    out = []
    for k in range(N):
        m = mc_at_edge(mc, k, edge)
        s1, s2 = int(not (s1 or ((not s2) and m))), int(not s1)
        out.append(1 - s2)
    return out


def model_seqs(mc):
    return {st: q_levels(st, mc) for st in ps.STARTS}


def sched(mc):
    return ps.schedule(mc, B)


def wave(levels, q0, extra=(), rail=None, at=None):
    """(t, q) on the bench's fixed step: Q at q0 before the first edge, then ramping to levels[k]
    DELAY after rising edge k where it changes. extra: (time, level) toggles added; rail:
    {toggle index: level} replaces the level reached at that toggle (V); at: {k: phase} moves
    the change after edge k to that fraction of the period."""
    toggles, last = [], q0
    for k, lv in enumerate(levels):
        if lv != last:
            toggles.append([T_FIRST + (k + (at or {}).get(k, DELAY)) * P, VDD * lv])
            last = lv
    for tt, lv in extra:
        toggles.append([tt, lv])
    toggles.sort()
    for i, v in (rail or {}).items():
        toggles[i][1] = v
    tstop = T_FIRST + N * P + P / 4
    bt, bv, cur = [0.0], [VDD * q0], VDD * q0
    for tt, lv in toggles:
        bt += [tt - EDGE / 2, tt + EDGE / 2]
        bv += [cur, lv]
        cur = lv
    bt.append(tstop + P)
    bv.append(cur)
    step = P / B["points_per_period"]
    t = np.arange(0, round(tstop / step) + 1) * step
    return t, np.interp(t, bt, bv)


def plant(start, mc, edge=None):
    return wave(q_levels(start, mc, edge), 1 - start[1])


def judge(t, q, mc, seqs=None):
    return ps.judge_division(t, q, VDD, P, T_FIRST, S, M, RM, PHASE,
                             model_seqs(mc) if seqs is None else seqs, sched(mc), MOD)


def toggle_index(levels, q0, k):
    """Index of the toggle DELAY after rising edge k (levels[k] differs from the one before)."""
    prev, i = q0, -1
    for j, lv in enumerate(levels):
        if lv != prev:
            i += 1
            prev = lv
            if j == k:
                return i
    raise AssertionError(f"no toggle at edge {k}")


# --------------------------------------------------------------------------------------------
# the spec

def test_settings_hold_both_moduli_in_whole_q_periods():
    assert MOD == {0: 2, 1: 3}
    assert M % 6 == 0 and all(M % n == 0 for n in MOD.values())
    assert S <= SW["edge"] < N - 2 and 0 < SW["phase"] < 1
    assert sorted(CHANGES) == [(0, 1), (1, 0)]
    # the values lab 3's bench shares (the same bench conventions)
    b3 = dv.bench_settings("lab3")
    for k in ("clk_edge_ps", "load_ff", "settle_cycles", "rail_margin", "sample_phase",
              "points_per_period", "f_lo_hz", "f_hi_hz", "f_low_hz", "energy_f_hz",
              "energy_corner", "energy_agree_rel", "clock_tolerance"):
        assert B[k] == b3[k], k
    # the fmax search is lab 3's range swept upward, then bisected within one sweep step
    assert B["sweep_ratio"] > 1 and STEP_RATIO < 1.005


@pytest.mark.parametrize("mc", [2, -1, True, (0, 0), (1, 2), "1", None])
def test_schedule_refuses_what_is_not_an_mc(mc):
    with pytest.raises(CheckError):
        sched(mc)


# --------------------------------------------------------------------------------------------
# judge_division on planted waveforms

@pytest.mark.parametrize("start", ps.STARTS, ids=lambda s: f"s{s[0]}{s[1]}")
@pytest.mark.parametrize("mc", MC_LEVELS + CHANGES, ids=str)
def test_a_clean_division_passes_from_every_start_state(mc, start):
    t, q = plant(start, mc)
    ok, reason = judge(t, q, mc)
    assert ok, reason
    m = dv.measure_division(t, q, VDD, P, T_FIRST, S, M, PHASE)
    assert m["bits"] == q_levels(start, mc)[S:]
    if mc in (0, 1):
        n = MOD[mc]
        assert sum(m["crossings"]) == 2 * M // n
        assert all(sum(m["crossings"][k:k + n]) == 2 for k in range(M - n + 1))


@pytest.mark.parametrize("mc", MC_LEVELS + CHANGES, ids=str)
def test_the_planted_state_machine_divides_as_spec_says(mc):
    """The reference above: MC 0 gives Q periods of 2 CLK periods (Q high in one), MC 1 of 3
    (Q high in one); after a change, every Q period of the new modulus."""
    for st in ps.STARTS:
        lv = q_levels(st, mc)
        rises = [k for k in range(1, N) if lv[k] and not lv[k - 1]]
        gaps = np.diff(rises)
        if mc in (0, 1):
            assert set(gaps) == {MOD[mc]}
        else:
            before = [g for r, g in zip(rises[1:], gaps) if r <= SW["edge"]]
            after = [g for r, g in zip(rises, gaps) if r > SW["edge"] + 1]
            assert set(before) == {MOD[mc[0]]} and set(after) == {MOD[mc[1]]}
        assert all(lv[k] == 0 for k in range(1, N) if lv[k - 1] == 1)   # high one period


@pytest.mark.parametrize("mc", MC_LEVELS + CHANGES, ids=str)
@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("kind", ["glitch", "double"])
def test_an_extra_crossing_in_one_period_fails(mc, where, kind):
    """A glitch (Q through VDD/2 and back: 2 more crossings) or one more change (1 more) late
    in a measured period that already holds a Q change."""
    st = (0, 0)
    lv = q_levels(st, mc)
    ks = [k for k in range(S, N) if lv[k] != lv[k - 1]]
    k = ks[0] if where == "first" else ks[-1]
    hold = VDD * lv[k]
    if kind == "glitch":
        extra = [(T_FIRST + (k + 0.6) * P, VDD - hold), (T_FIRST + (k + 0.75) * P, hold)]
        want = "3 times"
    else:                              # Q changes back early (it is judged before any later
        extra = [(T_FIRST + (k + 0.6) * P, VDD - hold)]     # period that then misses a change)
        want = "twice"
    t, q = wave(lv, 1 - st[1], extra)
    ok, reason = judge(t, q, mc)
    assert not ok
    assert f"crossed VDD/2 {want} in CLK period {k} " in reason, reason


@pytest.mark.parametrize("mc", MC_LEVELS, ids=str)
def test_a_glitch_in_the_settle_periods_is_not_counted(mc):
    st = (1, 1)
    lv = q_levels(st, mc)
    k = max(k for k in range(1, S) if lv[k] != lv[k - 1])
    hold = VDD * lv[k]
    extra = [(T_FIRST + (k + 0.6) * P, VDD - hold), (T_FIRST + (k + 0.75) * P, hold)]
    ok, reason = judge(*wave(lv, 1 - st[1], extra), mc)
    assert ok, reason


def _one_q_period_other(mc_level, which):
    """Q levels of a DC run whose Q period number `which` (of the measured window) divides by
    the other modulus: its low stretch one CLK period shorter (3 -> 2) or longer (2 -> 3); the
    rest keeps the modulus (shifted)."""
    st = (0, 0)
    lv = q_levels(st, mc_level)
    rises = [k for k in range(S + 3, N) if lv[k] and not lv[k - 1]]
    r = rises[which]
    if mc_level == 1:                  # drop one low period before the rise: a Q period of 2
        new = lv[:r - 1] + lv[r:]
        new.append(new[-MOD[1]])       # the run goes on dividing by 3
    else:                              # one more low period before the rise: a Q period of 3
        new = lv[:r] + [0] + lv[r:-1]
    assert len(new) == N
    return st, new, r


@pytest.mark.parametrize("which", [0, 2, -1], ids=["first", "middle", "last"])
def test_one_divide_by_2_q_period_in_a_divide_by_3_run_fails(which):
    """MC 1: one Q period of two CLK periods, the others of three. One window of three periods
    holds three crossings; the reason names it."""
    st, lv, r = _one_q_period_other(1, which)
    ok, reason = judge(*wave(lv, 1 - st[1]), 1)
    assert not ok
    assert re.search(r"crossed VDD/2 3 times in CLK periods (\d+) to (\d+) \(MC 1 divides by 3",
                     reason), reason
    k0 = int(re.search(r"CLK periods (\d+)", reason).group(1))
    assert r - 3 <= k0 <= r, (r, reason)
    # the control: the same run without the short Q period passes
    assert judge(*plant(st, 1), 1)[0]


@pytest.mark.parametrize("which", [0, 2, -1], ids=["first", "middle", "last"])
def test_one_divide_by_3_q_period_in_a_divide_by_2_run_fails(which):
    st, lv, r = _one_q_period_other(0, which)
    ok, reason = judge(*wave(lv, 1 - st[1]), 0)
    assert not ok
    assert f"never crossed VDD/2 in CLK period {r} (MC 0 divides by 2" in reason, reason


@pytest.mark.parametrize("mc", MC_LEVELS, ids=str)
def test_one_modulus_judged_against_the_other_fails(mc):
    """A clean run of one modulus with the other MC level: fails on the crossings."""
    other = 1 - mc
    t, q = plant((0, 0), mc)
    ok, reason = judge(t, q, other)
    assert not ok and f"(MC {other} divides by {MOD[other]}" in reason, reason


@pytest.mark.parametrize("mc", MC_LEVELS + CHANGES, ids=str)
@pytest.mark.parametrize("rail", ["high", "low"])
@pytest.mark.parametrize("side", ["past", "inside"])
def test_q_level_at_the_rail_margin(mc, rail, side):
    """One measured high (low) stretch of Q tops out at (1 - rail_margin) x VDD (bottoms out at
    rail_margin x VDD), a hair past or inside."""
    st = (1, 0)
    lv = q_levels(st, mc)
    want = 1 if rail == "high" else 0
    k = next(k for k in range(S + 3, N) if lv[k] == want and lv[k - 1] != want)
    i = toggle_index(lv, 1 - st[1], k)
    sign = (-1 if rail == "high" else 1) * (1 if side == "past" else -1)
    level = ((1 - RM) if rail == "high" else RM) * VDD + sign * HAIR
    ok, reason = judge(*wave(lv, 1 - st[1], rail={i: level}), mc)
    if side == "past":
        assert not ok and reason.startswith(f"Q {rail} only {level:.4f} V"), reason
    else:
        assert ok, reason


@pytest.mark.parametrize("mc", MC_LEVELS, ids=str)
@pytest.mark.parametrize("side", ["past", "inside"])
def test_a_change_just_after_the_sample_point_fails_the_model(mc, side):
    """One Q change at sample_phase +/- 2 % of a period: the crossings and rails are those of
    a good divider, but past the sample point one sample is off."""
    st = (0, 1)
    lv = q_levels(st, mc)
    k = next(k for k in range(S + M // 2, N) if lv[k] != lv[k - 1])
    ok, reason = judge(*wave(lv, 1 - st[1], at={k: PHASE + (0.02 if side == "past" else -0.02)}),
                       mc)
    if side == "past":
        assert not ok and "the Verilog model" in reason, reason
    else:
        assert ok, reason


def _shifted_changes(mc, shift):
    """(start, planted levels) where the modulus change of `mc` takes effect `shift` CLK periods
    off the spec's edge, and the planted Q differs from the model's sequences."""
    out = []
    for st in ps.STARTS:
        lv = q_levels(st, mc, SW["edge"] + shift)
        if all(lv[S:] != seq[S:] for seq in model_seqs(mc).values()):
            out.append((st, lv))
    return out


@pytest.mark.parametrize("mc", CHANGES, ids=str)
@pytest.mark.parametrize("shift", [-3, -2, -1, 1, 2, 3], ids=lambda x: f"{x:+d}")
def test_a_modulus_change_off_its_edge_fails(mc, shift):
    """MC sampled `shift` CLK periods before or after the spec's edge (2 or 3 are one Q period
    of a modulus): every start state whose run then differs from the model fails. Where the
    crossings alone keep the old modulus up to the change and the new one from two periods
    after it (the control: the same run judged against its own sequence passes), it fails on
    the model compare; elsewhere on the crossings, naming the modulus."""
    cases = _shifted_changes(mc, shift)
    assert cases, "no start state where the shifted change shows"
    for st, lv in cases:
        t, q = wave(lv, 1 - st[1])
        ok, reason = judge(t, q, mc)
        assert not ok, (st, reason)
        control, why = judge(t, q, mc, {s: lv for s in ps.STARTS})
        if control:
            assert "the Verilog model" in reason, (st, reason)
        else:
            assert why == reason and "divides by" in reason, (st, reason)


@pytest.mark.parametrize("mc", CHANGES, ids=str)
def test_only_the_model_compare_catches_some_shifted_changes(mc):
    """For each change, an early one (one Q period of the old modulus early) that keeps every
    crossing rule and fails on the model alone."""
    shift = -MOD[mc[0]]
    caught = []
    for st, lv in _shifted_changes(mc, shift):
        t, q = wave(lv, 1 - st[1])
        if judge(t, q, mc, {s: lv for s in ps.STARTS})[0]:
            caught.append(judge(t, q, mc))
    assert caught and all(not ok and "the Verilog model" in r for ok, r in caught), caught


@pytest.mark.parametrize("damage", ["nan", "short", "three_starts", "long_seq", "bad_bit",
                                    "moduli", "not_a_list"])
def test_judge_division_refuses_what_it_cannot_decide(damage):
    mc = 1
    t, q = plant((0, 0), mc)
    seqs, mod = model_seqs(mc), dict(MOD)
    if damage == "nan":
        q = q.copy()
        q[len(q) // 2] = math.nan
    elif damage == "short":
        keep = t < T_FIRST + (N - 1) * P
        t, q = t[keep], q[keep]
    elif damage == "three_starts":
        del seqs[(1, 0)]
    elif damage == "long_seq":
        seqs[(0, 1)] = seqs[(0, 1)] + [0]
    elif damage == "bad_bit":
        seqs[(1, 1)] = ["x"] + seqs[(1, 1)][1:]
    elif damage == "moduli":
        mod = {0: 2}
    else:
        seqs[(0, 0)] = "".join(map(str, seqs[(0, 0)]))
    with pytest.raises(CheckError):
        ps.judge_division(t, q, VDD, P, T_FIRST, S, M, RM, PHASE, seqs, sched(mc), mod)


# --------------------------------------------------------------------------------------------
# the MC source: rendered, and checked back from the waveform

def _mc_wave(s, tm, shift=0.0, level=None):
    t = np.arange(0, round(tm["tstop"] / tm["tstep"]) + 1) * tm["tstep"]
    pts = ps.mc_pwl(s, VDD, tm).split()
    bt = [float(x) for x in pts[0::2]]
    bv = [float(x) for x in pts[1::2]]
    if shift:
        bt = [bt[0]] + [x + shift for x in bt[1:-1]] + [bt[-1] + shift]
    if level is not None:
        bv = [level] * len(bv)
    return t, np.interp(t, bt, bv)


@pytest.mark.parametrize("mc", MC_LEVELS + CHANGES, ids=str)
def test_the_written_mc_is_checked(mc):
    s = sched(mc)
    tm = dv.timing(1e9, B)
    ps.check_mc(*_mc_wave(s, tm), VDD, s, tm, B, "planted")
    tol = B["clock_tolerance"]
    bad = []
    if s["edge"] is None:
        bad.append(_mc_wave(s, tm, level=VDD * (1 - s["a"])))          # the other level
        bad.append(_mc_wave(s, tm, level=VDD * s["a"] + 1.5 * tol * VDD * (1 - 2 * s["a"])))
        bad.append(_mc_wave(sched((s["a"], 1 - s["a"])), tm))            # a change
    else:
        bad.append(_mc_wave(s, tm, shift=1.5 * tol * tm["period"]))     # too late
        bad.append(_mc_wave(s, tm, shift=-1.5 * tol * tm["period"]))    # too early
        bad.append(_mc_wave(sched(s["a"]), tm))                          # no change
        bad.append(_mc_wave(sched((s["b"], s["a"])), tm))                # the other way
    for t, v in bad:
        with pytest.raises(CheckError):
            ps.check_mc(t, v, VDD, s, tm, B, "planted")
    # just inside the time tolerance
    ps.check_mc(*_mc_wave(s, tm, shift=0.5 * tol * tm["period"] if s["edge"] is not None else 0),
                VDD, s, tm, B, "planted")


def _stub(ports):
    """A netlist of `CELL` with these ports and one inverter (the deck is only rendered)."""
    return (f".subckt {CELL} {' '.join(ports)}\n"
            "XMN1 Q CLK VSS VNB sg13_lv_nmos w=0.5u l=0.13u\n"
            "XMP1 Q CLK VDD VPB sg13_lv_pmos w=1u l=0.13u\n.ends\n")


def test_the_deck_drives_mc_as_the_schedule_says(tmp_path):
    net = tmp_path / "stub.spice"
    net.write_text(_stub(["Q", "MC", "CLK", "VDD", "VSS", "VPB", "VNB"]))
    tm = dv.timing(2e9, B)
    for mc in MC_LEVELS + CHANGES:
        deck, wave_path = ps.render(net, CELL, "tt", 2e9, tmp_path, LAB, mc)
        text = deck.read_text()
        m = re.search(r"^Vmc mc 0 PWL\((.*)\)$", text, re.M)
        assert m, text
        pts = [float(x) for x in m.group(1).split()]
        s = sched(mc)
        if s["edge"] is None:
            assert pts == pytest.approx([0, VDD * mc, tm["tstop"], VDD * mc])
        else:
            ts = tm["t_first"] + (SW["edge"] + SW["phase"]) * tm["period"]
            assert pts[2:6] == pytest.approx([ts - tm["edge"] / 2, VDD * s["a"],
                                              ts + tm["edge"] / 2, VDD * s["b"]])
        assert re.search(r"^Xdut q mc clk vdd 0 vdd 0 " + CELL + "$", text, re.M)
        assert "wrdata " + wave_path.name + " v(clk) v(mc) v(q) i(vvdd)" in text


def test_the_deck_takes_the_step_control_of_its_run(tmp_path):
    """A run of the fmax search: the search's largest step (period / fmax_search
    tmax_points_per_period) and trtol; any other run (lowest frequency, MC changes, energy): the
    fixed step period / points_per_period and ngspice's default trtol."""
    net = tmp_path / "stub.spice"
    net.write_text(_stub(["Q", "MC", "CLK", "VDD", "VSS", "VPB", "VNB"]))
    fs = spec()["labs"][LAB]["bench"]["fmax_search"]
    for search, points, trtol in ((False, B["points_per_period"], None),
                                  (True, fs["tmax_points_per_period"], fs["trtol"])):
        tm = dv.timing(2e9, B, search)
        assert tm["tmax"] == pytest.approx(tm["period"] / points, rel=1e-12)
        (tmp_path / str(search)).mkdir()
        deck, _ = ps.render(net, CELL, "tt", 2e9, tmp_path / str(search), LAB, 0, search=search)
        text = deck.read_text()
        assert re.search(rf"^\.tran {tm['tstep']:g} \S+ 0 {tm['tmax']:g}$", text, re.M), text
        opts = re.search(r"^\.options rshunt=\S+(.*)$", text, re.M).group(1)
        assert opts == ("" if trtol is None else f" trtol={trtol:g}")
    assert fs["tmax_points_per_period"] < B["points_per_period"]


def test_a_cell_without_mc_is_refused(tmp_path):
    net = tmp_path / "stub.spice"
    net.write_text(_stub(["Q", "CLK", "VDD", "VSS", "VPB", "VNB"]))
    with pytest.raises(CheckError, match="MC"):
        ps.render(net, CELL, "tt", 2e9, tmp_path, LAB, 0)


# --------------------------------------------------------------------------------------------
# the waveform reader with the MC column

def _planted_dat(path, tm, damage=None):
    t = np.arange(0, round(tm["tstop"] / tm["tstep"]) + 1) * tm["tstep"]
    rows = ["time v(clk) v(mc) v(q) i(vvdd)"] + [f"{x:.12e} 0 0 0 0" for x in t]
    if damage == "header_lab3":
        rows[0] = "time v(clk) v(q) i(vvdd)"
    elif damage == "text_line":
        rows[len(rows) // 2] = "garbled garbled garbled garbled garbled"
    elif damage == "short_row":
        rows[len(rows) // 2] = " ".join(rows[len(rows) // 2].split()[:4])
    elif damage == "cut_rows":
        rows = rows[: len(rows) // 2]
    elif damage == "nan_line":
        w = rows[len(rows) // 2].split()
        rows[len(rows) // 2] = " ".join(w[:2] + ["nan"] + w[3:])
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("damage", ["header_lab3", "text_line", "short_row", "cut_rows",
                                    "nan_line", "cut_bytes", "gone"])
def test_read_wave_with_mc_refuses_a_damaged_waveform(tmp_path, damage):
    tm = dv.timing(1e9, B)
    good = _planted_dat(tmp_path / "good.dat", tm)
    w = dv.read_wave(good, tm["tstop"], tm["tmax"], ps.WAVE_COLUMNS)
    assert list(w) == ["t", "clk", "mc", "q", "i_vdd"]
    if damage == "cut_bytes":
        bad = truncated_copy(good, tmp_path / "bad.dat")
    elif damage == "gone":
        bad = tmp_path / "none.dat"
    else:
        bad = _planted_dat(tmp_path / "bad.dat", tm, damage)
    with pytest.raises(CheckError):
        dv.read_wave(bad, tm["tstop"], tm["tmax"], ps.WAVE_COLUMNS)


# --------------------------------------------------------------------------------------------
# the Verilog model in Icarus

def _model():
    if not MODEL.is_file():
        pytest.fail(f"the cell's Verilog model {MODEL} is missing")
    return MODEL


@pytest.mark.parametrize("mc", MC_LEVELS + CHANGES, ids=str)
def test_the_verilog_model_gives_the_state_machine(tmp_path, mc):
    got = ps.model_sequences(tmp_path / "model", mc, LAB, _model())
    assert got == model_seqs(mc)


@pytest.mark.parametrize("damage", ["x_bit", "garbled_line", "twice", "one_missing", "no_done",
                                    "empty"])
def test_read_bits_refuses_a_garbled_model_output(damage):
    good = "".join(f"FLINDRA_BIT {k} {k % 2}\n" for k in range(N)) + "FLINDRA_DONE\n"
    assert ps.read_bits(good, N, "planted") == [k % 2 for k in range(N)]
    bad = {"x_bit": good.replace("FLINDRA_BIT 5 1", "FLINDRA_BIT 5 x"),
           "garbled_line": good.replace("FLINDRA_BIT 5 1", "FLINDRA_BIT 5 one"),
           "twice": good.replace("FLINDRA_BIT 5 1\n", "FLINDRA_BIT 5 1\nFLINDRA_BIT 5 1\n"),
           "one_missing": good.replace("FLINDRA_BIT 5 1\n", ""),
           "no_done": good.replace("FLINDRA_DONE\n", ""),
           "empty": ""}[damage]
    with pytest.raises(CheckError):
        ps.read_bits(bad, N, "planted")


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
                                  "vvp_stops_early", "vvp_garbles", "vvp_prints_x"])
def test_model_sequence_without_a_working_icarus(tmp_path, monkeypatch, case):
    model = _model()
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp
    sed = shutil.which("sed")
    tools = {"none": {}, "no_vvp": {"iverilog": iverilog}, "no_iverilog": {"vvp": vvp},
             "iverilog_fails": {"iverilog": "#!/bin/sh\necho broken >&2\nexit 1\n", "vvp": vvp},
             "vvp_stops_early": {"iverilog": iverilog, "vvp": f"#!/bin/sh\n{vvp} \"$@\" | "
                                 f"{shutil.which('head')} -n 3\nexit 0\n"},
             "vvp_garbles": {"iverilog": iverilog, "vvp": f"#!/bin/sh\n{vvp} \"$@\" | "
                             f"{sed} 's/^FLINDRA_BIT 7 ./FLINDRA_BIT 7 ?/'\nexit 0\n"},
             "vvp_prints_x": {"iverilog": iverilog, "vvp": f"#!/bin/sh\n{vvp} \"$@\" | "
                              f"{sed} 's/^FLINDRA_BIT 7 ./FLINDRA_BIT 7 x/'\nexit 0\n"}}[case]
    _path_with(tmp_path, monkeypatch, tools)
    with pytest.raises(CheckError):
        ps.model_sequence(N, (0, 0), tmp_path / "model", PHASE, 1, LAB, model)


def test_a_model_without_the_state_registers_is_an_error(tmp_path):
    """The bench deposits the start state into labs.lab4.model_state: a model without them
    does not compile with the bench (CheckError, not a pass)."""
    src = _model().read_text()
    other = tmp_path / "renamed.v"
    for name in B["model_state"]:
        src = re.sub(rf"\b{name}\b", f"{name}_other", src)
    other.write_text(src)
    with pytest.raises(CheckError):
        ps.model_sequence(N, (0, 0), tmp_path / "model", PHASE, 0, LAB, other)


def test_model_missing_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        ps.model_sequence(N, (0, 0), tmp_path / "model", PHASE, 0, LAB, tmp_path / "none.v")


# --------------------------------------------------------------------------------------------
# the fmax search per modulus, with a fake transient (prescaler.sweep_search)

def _fake_run(f0: dict, calls):
    def run(netlist, cell, corner, f_hz, run_dir, lab=LAB, mc=0, models=None, rshunt=None,
            search=False):
        # every run of the fmax search takes the search's step control
        assert search is True
        calls.append((f_hz, mc))
        return {"divides": f_hz < f0[mc], "reason": f"fake: divides below {f0[mc]:g} Hz"}
    return run


@pytest.fixture
def no_icarus_models(monkeypatch):
    monkeypatch.setattr(ps, "model_sequences", lambda run_dir, mc, lab=LAB, model=None: {})


@pytest.mark.parametrize("order", ["by2_faster", "by3_faster"])
def test_fmax_per_modulus_lies_within_one_step_below_its_threshold(tmp_path, monkeypatch,
                                                                   no_icarus_models, order):
    f0 = {0: 7.3e9, 1: 5.1e9} if order == "by2_faster" else {0: 5.1e9, 1: 7.3e9}
    for mc in MC_LEVELS:
        calls = []
        monkeypatch.setattr(ps, "run", _fake_run(f0, calls))
        r = ps.fmax(Path("unused.spice"), CELL, "tt", tmp_path / f"mc{mc}", LAB, mc)
        swept = math.floor(math.log(f0[mc] / B["f_lo_hz"]) / math.log(B["sweep_ratio"]))
        assert len(calls) == 1 + swept + 1 + B["steps"] and {m for _, m in calls} == {mc}
        assert r["f_hz"] < f0[mc] <= r["f_fail_hz"]
        assert r["f_fail_hz"] / r["f_hz"] == pytest.approx(STEP_RATIO, rel=1e-9)
        assert r["modulus"] == MOD[mc]


def test_fmax_never_dividing_is_a_miss_naming_the_modulus(tmp_path, monkeypatch,
                                                          no_icarus_models):
    calls = []
    monkeypatch.setattr(ps, "run", _fake_run({0: 9e9, 1: B["f_lo_hz"]}, calls))
    with pytest.raises(Miss, match=r"does not divide by 3 \(MC 1\)"):
        ps.fmax(Path("unused.spice"), CELL, "tt", tmp_path, LAB, 1)
    assert calls == [(B["f_lo_hz"], 1)]


def test_fmax_always_dividing_is_an_error(tmp_path, monkeypatch, no_icarus_models):
    calls = []
    monkeypatch.setattr(ps, "run", _fake_run({0: B["f_hi_hz"] * 2, 1: 1e9}, calls))
    with pytest.raises(CheckError):
        ps.fmax(Path("unused.spice"), CELL, "tt", tmp_path, LAB, 0)


def test_fmax_of_an_mc_change_is_refused(tmp_path, no_icarus_models):
    with pytest.raises(CheckError):
        ps.fmax(Path("unused.spice"), CELL, "tt", tmp_path, LAB, (0, 1))


# --------------------------------------------------------------------------------------------
# the bench on the hand CDL's schematic: one real run per MC level, then its outputs damaged

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """prescaler.run on divider.schematic_netlist of the hand CDL (no node C) at tt, 1 GHz, MC
    held at 0 and at 1."""
    if not CDL.is_file():
        pytest.fail(f"the hand CDL {CDL} is missing")
    root = tmp_path_factory.mktemp("div23_real")
    net = dv.schematic_netlist(CDL, CELL, root / "sch.spice")
    out = {"net": net, "f": 1e9}
    for mc in MC_LEVELS:
        models = ps.model_sequences(root / f"model{mc}", mc, LAB)
        r = ps.run(net, CELL, "tt", out["f"], root / f"mc{mc}", LAB, mc, models)
        deck = Path(r["deck"])
        out[mc] = {"result": r, "models": models, "deck": deck,
                   "log": deck.with_suffix(".log").read_text(), "wave": deck.with_suffix(".dat")}
    return out


def test_the_schematic_divides_by_each_modulus_at_1_ghz_tt(real):
    """Divides by 2 with MC 0 and by 3 with MC 1, as the Verilog model does, with the deck
    applying the spec's supply, temperature, load and MC, and the two energy integrations
    agreeing."""
    c = spec()["corners"]["tt"]
    for mc in MC_LEVELS:
        r = real[mc]["result"]
        assert r["divides"], r["reason"]
        assert r["bits"] in [seq[S:] for seq in model_seqs(mc).values()]
        assert sum(r["crossings"]) == 2 * M // MOD[mc]
        deck = real[mc]["deck"].read_text()
        assert re.search(rf"^Vvdd vdd 0 {c['vdd']:g}$", deck, re.M)
        assert re.search(rf"^\.temp {c['temp_c']:g}$", deck, re.M)
        assert re.search(rf"^Cload q 0 {B['load_ff']:g}f$", deck, re.M)
        assert re.search(rf"^Vmc mc 0 PWL\(0 {c['vdd'] * mc:g} \S+ {c['vdd'] * mc:g}\)$", deck,
                         re.M)
        assert "set num_threads=1" in deck
        assert r["e_cycle_j"] > 0
        assert abs(r["e_cycle_j"] - r["e_cycle_j_numpy"]) <= B["energy_agree_rel"] * r["e_cycle_j"]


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
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")

    def replay(real, mc, log_text, dat: Path | None):
        log = tmp_path / "replay.log"
        log.write_text(log_text)
        monkeypatch.setenv("FAKE_LOG", str(log))
        if dat is None:
            monkeypatch.delenv("FAKE_DAT", raising=False)
        else:
            monkeypatch.setenv("FAKE_DAT", str(dat))
        return ps.run(real["net"], CELL, "tt", real["f"], tmp_path / "run", LAB, mc,
                      real[mc]["models"])
    return replay


@pytest.mark.parametrize("mc", MC_LEVELS, ids=str)
def test_the_replay_of_the_real_run_passes(real, fake_ngspice, mc):
    """The control of the cases below: the untouched output replayed gives the real figures."""
    r = fake_ngspice(real, mc, real[mc]["log"], real[mc]["wave"])
    for k in ("divides", "e_cycle_j", "e_cycle_j_numpy", "bits", "crossings", "points"):
        assert r[k] == real[mc]["result"][k], k


def _edit_column(src: Path, dest: Path, col: int, fn) -> Path:
    lines = src.read_text().splitlines()
    rows = [ln.split() for ln in lines[1:]]
    for i, w in enumerate(rows):
        t = float(w[0])
        w[col] = f"{fn(t, float(w[col])):.12e}"
    dest.write_text("\n".join([lines[0]] + [" ".join(w) for w in rows]) + "\n")
    return dest


@pytest.mark.parametrize("damage", ["no_wave", "garbled_wave", "cut_wave", "lab3_columns",
                                    "mc_other_level", "mc_switches", "no_done", "no_q_vdd",
                                    "other_vdd", "other_temp"])
def test_run_refuses_a_damaged_ngspice_output(real, fake_ngspice, tmp_path, damage):
    mc = 1
    log, dat = real[mc]["log"], real[mc]["wave"]
    vdd = float(spec()["corners"]["tt"]["vdd"])
    if damage == "no_wave":
        dat = None
    elif damage == "garbled_wave":
        lines = dat.read_text().splitlines()
        lines[len(lines) // 3] = "1.0e-10 x 0.6 0.6 -1e-6"
        dat = tmp_path / "garbled.dat"
        dat.write_text("\n".join(lines) + "\n")
    elif damage == "cut_wave":
        dat = truncated_copy(dat, tmp_path / "cut.dat")
    elif damage == "lab3_columns":          # a lab-3 waveform: no v(mc)
        lines = dat.read_text().splitlines()
        rows = [" ".join(w[:2] + w[3:]) for w in (ln.split() for ln in lines)]
        dat = tmp_path / "lab3.dat"
        dat.write_text("\n".join(rows) + "\n")
    elif damage == "mc_other_level":        # MC held 2 % of VDD below the spec's level
        dat = _edit_column(dat, tmp_path / "mc.dat", 2, lambda t, v: v - 0.02 * vdd)
    elif damage == "mc_switches":           # MC goes low half-way through the run
        half = float(dat.read_text().splitlines()[-1].split()[0]) / 2
        dat = _edit_column(dat, tmp_path / "mc.dat", 2, lambda t, v: v if t < half else 0.0)
    elif damage == "no_done":
        log = log.replace("FLINDRA_DONE", "")
    elif damage == "no_q_vdd":
        line = re.search(r"^FLINDRA_RESULT q_vdd .*$", log, re.M).group(0)
        log = log.replace(line + "\n", "")
    elif damage == "other_vdd":
        log = re.sub(r"^FLINDRA_RESULT vdd_applied .*$", "FLINDRA_RESULT vdd_applied 1.1", log,
                     flags=re.M)
    else:
        log = log.replace("TEMP = ", "TEMP = 1")
    with pytest.raises(CheckError) as err:
        fake_ngspice(real, mc, log, dat)
    if damage.startswith("mc_"):
        assert "the written MC" in str(err.value), err.value
