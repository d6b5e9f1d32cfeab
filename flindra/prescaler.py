"""Behaviour of a 2/3 prescaler slice (a cell with a modulus control MC): does it divide by the
modulus MC selects, up to which frequency, at what energy, and as its Verilog model does.

    run(netlist, cell, corner, f_hz, run_dir[, lab, mc, models, rshunt]) -> dict   one transient
    judge_division(t, q, vdd, period_s, t_first_s, settle, measure, rail_margin, sample_phase,
                   model_seqs, mc, moduli) -> (ok, reason)                        pure
    fmax(netlist, cell, corner, run_dir[, lab, mc]) -> {"f_hz", "steps", ...}  per modulus
    low_freq(netlist, cell, corner, run_dir[, lab, mc]) -> (ok, reason)       at f_low_hz
    energy(netlist, cell, corner, f_hz, run_dir[, lab, mc]) -> {"e_cycle_j", ...}
    switch_runs(netlist, cell, corner, run_dir[, lab]) -> {(a, b): result}    the MC changes
    model_sequence(n_periods, start, run_dir, sample_phase, mc[, lab, model]) -> [bits]  Icarus
    model_sequences(run_dir, mc[, lab, model]) -> {start: bits}               the 4 start states

The lab-3 divide-by-2 bench (flindra/divider.py) with one more input: the timing (divider.timing),
the clock check (divider.check_clock), the per-period measurement of Q (divider.measure_division),
the waveform reader (divider.read_wave with the v(mc) column) and the fixed-step fmax bisection
(divider.fmax with this module's transient) are divider.py's; the settings come from spec.yaml
labs.<lab>.bench, with the keys of lab 3's bench plus mc_switch and low_rshunt_ohm.

MC (`mc` of run and of the others): 0 or 1, a DC level held over the whole run; or a pair
(a, b): MC is a until rising CLK edge number mc_switch.edge (0 = the first rising edge) plus
mc_switch.phase of a period, and b from there on (a PWL edge as fast as CLK's, centred there).
Which modulus each level selects: spec.yaml cells.<cell>.modulus {mc_low, mc_high}.

"Divides correctly" at a frequency, over measure_cycles CLK periods after settle_cycles periods
(a period runs from one rising CLK edge, at VDD/2, to the next):
- Q crosses VDD/2 at most once in each period (it only changes after a rising CLK edge), and
  as the modulus n demands: in every n consecutive periods exactly twice (n = 2: once in each
  period; n = 3: twice in every three). With an MC change, the old modulus holds for the windows
  that end by the period of the change, the new one for those that start two periods after it
  (in between, the Q period under way ends as the model says: the last check decides there);
- between two consecutive crossings Q reaches VDD*(1-rail_margin) when high and VDD*rail_margin
  when low;
- Q sampled at sample_phase of each period (VDD/2 threshold) equals the sequence of the cell's
  Verilog model in Icarus for the same stimulus (CLK and MC), started from one of its four
  states (the prescaler has no reset; the model's two state registers are named in spec.yaml
  labs.<lab>.model_state).

Errors: a failed, truncated or garbled run, a missing or NaN value, a bench that applied another
VDD, temperature, clock or MC than the spec, a missing iverilog/vvp or a model output without a
0/1 for every period, an undecided search (still dividing at f_hi) -> CheckError. A circuit that
does not divide at f_lo of the search -> Miss.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from flindra import divider, pex, sim
from flindra.config import CELLS, CheckError, Miss, spec, versus

TEMPLATE = "div23_tran.spice.j2"
TB_TEMPLATE = "div23_tb.v.j2"
BENCH_NET = {"Q": "q", "MC": "mc", "CLK": "clk", "VDD": "vdd", "VSS": "0", "VPB": "vdd",
             "VNB": "0"}
REQUIRED_PORTS = ("Q", "MC", "CLK", "VDD", "VSS")
WAVE_COLUMNS = ("time", "v(clk)", "v(mc)", "v(q)", "i(vvdd)")
RESULT_KEYS = divider.RESULT_KEYS
STARTS = ((0, 0), (0, 1), (1, 0), (1, 1))        # the model's (first, second) state register


def next_state(state: tuple, mc: int) -> tuple[int, int]:
    """The 2/3 prescaler's state (S1, S2) after a rising CLK edge with MC at mc (pure):
    S1 <= !(S1 | (!S2 & MC)), S2 <= !S1, as the cell's Verilog model and its Liberty ff groups
    give it; Q = !S2."""
    s1, s2 = state
    return int(not (s1 or (not s2 and mc))), int(not s1)
TB_STEPS = divider.TB_STEPS


# --------------------------------------------------------------------------------------------
# spec

def settings(lab: str = "lab4") -> dict:
    """divider.bench_settings of the lab, plus mc_switch {edge, phase, f_hz, changes},
    low_rshunt_ohm, model_state (the model's two state registers) and moduli {0: n, 1: n}
    (spec.yaml cells.<cell>.modulus)."""
    b = divider.bench_settings(lab)
    try:
        lab_spec = spec()["labs"][lab]
        raw = lab_spec["bench"]
        sw = raw["mc_switch"]
        cell = str(lab_spec["cell"])
        mod = spec()["cells"][cell]["modulus"]
        extra = {
            "mc_switch": {"edge": int(sw["edge"]), "phase": float(sw["phase"]),
                          "f_hz": float(sw["f_ghz"]) * 1e9,
                          "changes": [tuple(int(x) for x in c) for c in sw["changes"]]},
            "low_rshunt_ohm": float(raw["low_rshunt_ohm"]),
            "sweep_ratio": float(raw["fmax_search"]["sweep_ratio"]),
            "model_state": [str(x) for x in lab_spec["model_state"]],
            "moduli": {0: int(mod["mc_low"]), 1: int(mod["mc_high"])},
        }
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml labs.{lab} (bench.mc_switch, bench.low_rshunt_ohm, "
                         f"model_state) or the cell's modulus incomplete: {exc!r}") from exc
    sw, n = extra["mc_switch"], b["settle_cycles"] + b["measure_cycles"]
    if not (b["settle_cycles"] <= sw["edge"] < n - 2 and 0 < sw["phase"] < 1
            and extra["sweep_ratio"] > 1
            and math.isfinite(sw["f_hz"]) and sw["f_hz"] > 0 and sw["changes"]
            and all(len(c) == 2 and set(c) <= {0, 1} and c[0] != c[1] for c in sw["changes"])
            and math.isfinite(extra["low_rshunt_ohm"]) and extra["low_rshunt_ohm"] > 0
            and len(extra["model_state"]) == 2
            and all(s.isidentifier() for s in extra["model_state"])
            and all(m >= 2 for m in extra["moduli"].values())):
        raise CheckError(f"spec.yaml labs.{lab}: mc_switch, low_rshunt_ohm, model_state or the "
                         f"cell's modulus out of range: {extra}")
    if any(b["measure_cycles"] % m for m in extra["moduli"].values()):
        raise CheckError(f"spec.yaml labs.{lab}.bench.measure_cycles {b['measure_cycles']} is not "
                         f"a whole number of Q periods of every modulus {extra['moduli']}")
    return {**b, **extra}


def schedule(mc, b: dict) -> dict:
    """MC as {"a", "b", "edge", "phase"}: a DC level (edge None) or a change from a to b at rising
    CLK edge `edge` plus `phase` of a period (spec.yaml mc_switch)."""
    if isinstance(mc, (tuple, list)) and len(mc) == 2 and all(x in (0, 1) for x in mc) \
            and not isinstance(mc[0], bool) and mc[0] != mc[1]:
        return {"a": int(mc[0]), "b": int(mc[1]), "edge": b["mc_switch"]["edge"],
                "phase": b["mc_switch"]["phase"]}
    if mc in (0, 1) and not isinstance(mc, bool):
        return {"a": int(mc), "b": int(mc), "edge": None, "phase": None}
    raise CheckError(f"MC {mc!r}: want 0, 1, or a change (a, b) between them")


def describe_mc(s: dict) -> str:
    if s["edge"] is None:
        return f"held at {s['a']}"
    return f"{s['a']} -> {s['b']} at rising CLK edge {s['edge']} + {s['phase']:g} period"


def mc_tag(s: dict) -> str:
    return f"mc{s['a']}" if s["edge"] is None else f"mc{s['a']}to{s['b']}"


def switch_time(s: dict, tm: dict) -> float | None:
    """When MC crosses VDD/2 (s), or None for a DC level."""
    if s["edge"] is None:
        return None
    return tm["t_first"] + (s["edge"] + s["phase"]) * tm["period"]


def lab_cell(lab: str = "lab4") -> str:
    return divider.lab_cell(lab)


# --------------------------------------------------------------------------------------------
# rendering and running

def mc_pwl(s: dict, vdd: float, tm: dict) -> str:
    """The PWL points (time value pairs) of MC over the whole run."""
    f = sim._fmt
    va, vb = vdd * s["a"], vdd * s["b"]
    ts = switch_time(s, tm)
    if ts is None:
        pts = [(0.0, va), (tm["tstop"], va)]
    else:
        pts = [(0.0, va), (ts - tm["edge"] / 2, va), (ts + tm["edge"] / 2, vb), (tm["tstop"], vb)]
    return " ".join(f"{f(t)} {f(v)}" for t, v in pts)


def bench(lab: str = "lab4", measure: int | None = None) -> dict:
    """settings(lab), with measure_cycles replaced by `measure` if given (a longer run of the
    same bench: a whole number of Q periods of every modulus, at least the spec's)."""
    b = settings(lab)
    if measure is None:
        return b
    if not isinstance(measure, int) or measure < b["measure_cycles"] \
            or any(measure % m for m in b["moduli"].values()):
        raise CheckError(f"{measure!r} measured periods: an integer of at least "
                         f"{b['measure_cycles']}, whole Q periods of every modulus {b['moduli']}")
    return {**b, "measure_cycles": measure}


def render(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path, lab: str = "lab4",
           mc=0, rshunt: float | None = None, measure: int | None = None,
           search: bool = False) -> tuple[Path, Path]:
    """Write the bench deck into run_dir; return (deck, waveform path it will write).
    measure: measured periods in place of the spec's (bench()); search: a run of the fmax
    search (its step control, flindra.divider.timing)."""
    netlist = Path(netlist).resolve()
    sub = pex.read_subckt(netlist, cell)
    pex.check_bodies(sub)
    c = sim.corner_settings(corner)
    b = bench(lab, measure)
    s = schedule(mc, b)
    tm = divider.timing(f_hz, b, search)
    stem = f"{cell}_{corner}_div23_{mc_tag(s)}_{divider._ftag(f_hz)}"
    wave = run_dir / f"{stem}.dat"
    f = sim._fmt
    values = {
        "cell": cell, "corner": corner, "lab": lab, "netlist": str(netlist),
        "dut_nodes": sim.bench_nodes(sub.ports, cell, BENCH_NET, REQUIRED_PORTS, "prescaler bench"),
        "section": c["section"], "corner_lib": c["corner_lib"], "vdd": f(c["vdd"]),
        "temp_c": f(c["temp_c"]), "f_hz": f(f_hz), "edge_ps": f(b["clk_edge_ps"]),
        "load_ff": f(b["load_ff"]), "settle_cycles": b["settle_cycles"],
        "measure_cycles": b["measure_cycles"], "points_per_period": b["points_per_period"],
        "tmax_points_per_period": b["search_tmax_points"] if search else b["points_per_period"],
        "trtol": f(b["search_trtol"]) if search else None,
        "rshunt": f(sim.RSHUNT_OHM if rshunt is None else rshunt),
        "mc_text": describe_mc(s), "mc_pwl": mc_pwl(s, c["vdd"], tm),
        "wave": wave.name, **{k: f(v) for k, v in tm.items()},
    }
    return sim.render_bench(TEMPLATE, values, run_dir / f"{stem}.spice"), wave


def check_mc(t: np.ndarray, mc: np.ndarray, vdd: float, s: dict, tm: dict, b: dict,
             where: str) -> None:
    """CheckError unless the written MC is the schedule's: at a*VDD before the change and b*VDD
    after it (within clock_tolerance of VDD, outside the edge), crossing VDD/2 once, within
    clock_tolerance of a period of the switch time (none for a DC level)."""
    tol = b["clock_tolerance"]
    ts = switch_time(s, tm)
    cross = divider._crossings(t, mc, vdd / 2)
    if ts is None:
        before, after = np.ones_like(t, bool), np.zeros_like(t, bool)
        ok_cross = len(cross) == 0
    else:
        before, after = t < ts - tm["edge"] / 2, t > ts + tm["edge"] / 2
        ok_cross = len(cross) == 1 and abs(cross[0] - ts) <= tol * tm["period"]
    bad_level = (np.any(before) and np.max(np.abs(mc[before] - vdd * s["a"])) > tol * vdd) or \
        (np.any(after) and np.max(np.abs(mc[after] - vdd * s["b"])) > tol * vdd)
    if bad_level or not ok_cross:
        raise CheckError(f"{where}: the written MC ({mc.min():.4g} .. {mc.max():.4g} V, "
                         f"{len(cross)} crossing(s) of VDD/2) is not the spec's MC "
                         f"{describe_mc(s)}")


def run(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path, lab: str = "lab4",
        mc=0, models: dict | None = None, rshunt: float | None = None,
        measure: int | None = None, search: bool = False) -> dict:
    """One transient of `cell` at CLK = f_hz with MC `mc`: the measured values and the division
    verdict. models: model_sequences(run_dir, mc, lab) if already at hand; rshunt: the shunt
    from every node (ohm), sim.RSHUNT_OHM unless given; measure: measured periods in place of
    the spec's (bench(); the models must then cover them); search: a run of the fmax search
    (its step control, flindra.divider.timing)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    b = bench(lab, measure)
    s = schedule(mc, b)
    deck, wave = render(netlist, cell, corner, f_hz, run_dir, lab, mc, rshunt, measure, search)
    for old in (wave, deck.with_suffix(".log"), deck.with_suffix(".json")):
        old.unlink(missing_ok=True)
    out = sim.run_ngspice(deck)
    c = sim.corner_settings(corner)
    tm = divider.timing(f_hz, b, search)
    where = deck.name
    r = sim.parse_results(out, RESULT_KEYS, where)
    vdd = c["vdd"]
    if abs(r["vdd_applied"] - vdd) > 1e-6 * vdd:
        raise CheckError(f"{where}: VDD applied {r['vdd_applied']} V, spec {vdd} V")
    temps = sim._applied_temps(out)
    if temps != {c["temp_c"]}:
        raise CheckError(f"{where}: analysis temperature(s) {sorted(temps)} C, spec {c['temp_c']} C")
    w = divider.read_wave(wave, tm["tstop"], tm["tmax"], WAVE_COLUMNS)
    divider.check_clock(w["t"], w["clk"], vdd, tm, b, where)
    check_mc(w["t"], w["mc"], vdd, s, tm, b, where)
    if models is None:
        models = model_sequences(run_dir / "model", mc, lab, measure=measure)
    args = (w["t"], w["q"], vdd, tm["period"], tm["t_first"], b["settle_cycles"],
            b["measure_cycles"])
    meas = divider.measure_division(*args, b["sample_phase"])
    ok, reason = judge_division(*args, b["rail_margin"], b["sample_phase"], models, s,
                                b["moduli"])
    ncyc = b["measure_cycles"]
    e_meas = -vdd * r["q_vdd"] / ncyc
    m = (w["t"] > tm["e_from"]) & (w["t"] < tm["e_to"])
    tt = np.concatenate(([tm["e_from"]], w["t"][m], [tm["e_to"]]))
    ii = np.interp(tt, w["t"], w["i_vdd"])
    e_np = -vdd * float(np.trapezoid(ii, tt)) / ncyc
    result = {
        "cell": cell, "corner": corner, "f_hz": f_hz, "vdd": vdd, "temp_c": c["temp_c"],
        "section": c["section"], "netlist": str(netlist), "deck": str(deck),
        "mc": describe_mc(s), "divides": ok, "reason": reason, "e_cycle_j": e_meas,
        "e_cycle_j_numpy": e_np, "points": int(len(w["t"])), **meas,
    }
    deck.with_suffix(".json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# --------------------------------------------------------------------------------------------
# the division (pure)

def _windows(counts: list[int], first: int, n: int, lo: int, hi: int):
    """(start period, sum) of each window of n consecutive measured periods lying in the
    absolute periods lo .. hi (inclusive); counts[0] is absolute period `first`."""
    for k in range(max(lo, first), min(hi, first + len(counts) - 1) - n + 2):
        yield k, sum(counts[k - first:k - first + n])


def _times(n: int) -> str:
    return {0: "not once", 1: "once", 2: "twice"}.get(n, f"{n} times")


def judge_division(t, q, vdd: float, period_s: float, t_first_s: float, settle_cycles: int,
                   measure_cycles: int, rail_margin: float, sample_phase: float,
                   model_seqs: dict, mc: dict, moduli: dict) -> tuple[bool, str]:
    """(divides, reason) from the Q waveform. model_seqs: {start: bits} of the Verilog model
    over settle_cycles + measure_cycles periods for each of the four start states; mc: the
    schedule (schedule()); moduli: {0: n, 1: n}, the division of each MC level."""
    m = divider.measure_division(t, q, vdd, period_s, t_first_s, settle_cycles, measure_cycles,
                                 sample_phase)
    if set(model_seqs) != set(STARTS):
        raise CheckError(f"model sequences for starts {sorted(model_seqs)}, need {list(STARTS)}")
    n_all = settle_cycles + measure_cycles
    for start, seq in model_seqs.items():
        if not isinstance(seq, list) or len(seq) != n_all or any(x not in (0, 1) for x in seq):
            raise CheckError(f"model sequence (start {start}) is not {n_all} bits of 0/1: {seq}")
    if set(moduli) != {0, 1} or any(not isinstance(v, int) or v < 2 for v in moduli.values()):
        raise CheckError(f"moduli {moduli!r}: want an integer >= 2 for MC 0 and MC 1")
    counts, first = m["crossings"], settle_cycles
    for k, c in enumerate(counts):
        if c > 1:
            return False, (f"Q crossed VDD/2 {_times(c)} in CLK period {first + k} (at most once "
                           "expected: Q changes only after a rising CLK edge): Q glitches")
    last = first + measure_cycles - 1
    if mc["edge"] is None:
        spans = [(mc["a"], first, last)]
    else:
        spans = [(mc["a"], first, mc["edge"]), (mc["b"], mc["edge"] + 2, last)]
    for level, lo, hi in spans:
        n = moduli[level]
        for k, total in _windows(counts, first, n, lo, hi):
            if total == 2:
                continue
            if n == 2:
                k0 = k if counts[k - first] == 0 else k + 1
                what = f"never crossed VDD/2 in CLK period {k0}"
            else:
                what = f"crossed VDD/2 {_times(total)} in CLK periods {k} to {k + n - 1}"
            return False, (f"Q {what} (MC {level} divides by {n}: Q crosses VDD/2 twice in "
                           f"every {n} periods" + (", once in each" if n == 2 else "") + ")"
                           + (": Q misses a change (too slow at this frequency, or a node "
                              "that does not hold its level)" if total < 2
                              else ": Q divides by another ratio"))
    # four decimals: a level just past the margin must not print as the margin itself
    miss = divider.rail_miss(m["halves"], vdd, rail_margin, digits=4)
    if miss:
        return False, miss
    bits = m["bits"]
    if not any(bits == list(seq[settle_cycles:]) for seq in model_seqs.values()):
        distinct = sorted({"".join(map(str, seq[settle_cycles:])) for seq in model_seqs.values()})
        return False, (f"Q sampled at {sample_phase:g} of each CLK period gives "
                       f"{''.join(map(str, bits))}, the Verilog model with MC {describe_mc(mc)} "
                       f"{' or '.join(distinct)}")
    return True, (f"divides: MC {describe_mc(mc)}, Q crossings as the modulus demands over "
                  f"{measure_cycles} periods, rails reached, samples match the model")


# --------------------------------------------------------------------------------------------
# Verilog model (Icarus)

def model_path(lab: str = "lab4") -> Path:
    cell = lab_cell(lab)
    return CELLS / cell / f"{cell}.v"


def model_sequence(n_periods: int, start: tuple, run_dir: Path, sample_phase: float, mc,
                   lab: str = "lab4", model: Path | None = None) -> list[int]:
    """Q of the lab cell's Verilog model (cells/<cell>/<cell>.v unless `model` is given), its two
    state registers (spec.yaml labs.<lab>.model_state) deposited as `start`, clocked and driven
    with MC as the bench does, printed at sample_phase of each of n_periods periods."""
    if tuple(start) not in STARTS or n_periods < 1 or not 0 < sample_phase < 1:
        raise CheckError(f"model_sequence: start {start!r}, n_periods {n_periods!r}, "
                         f"sample_phase {sample_phase!r}")
    b = settings(lab)
    s = schedule(mc, b)
    cell = lab_cell(lab)
    model = Path(model) if model is not None else model_path(lab)
    if not model.is_file():
        raise CheckError(f"Verilog model missing: {model}")
    half = TB_STEPS // 2
    sample = round(sample_phase * TB_STEPS)
    if sample in (0, half, TB_STEPS):
        raise CheckError(f"sample_phase {sample_phase} falls on a CLK edge of the model bench")
    mc_at = None
    if s["edge"] is not None:
        mc_at = TB_STEPS // 4 + s["edge"] * TB_STEPS + round(s["phase"] * TB_STEPS)
        if round(s["phase"] * TB_STEPS) in (0, TB_STEPS):
            raise CheckError(f"mc_switch phase {s['phase']} falls on a rising CLK edge")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tag = f"{mc_tag(s)}_s{start[0]}{start[1]}"
    tb = sim.render_bench(TB_TEMPLATE, dict(
        module=cell, model=str(model), steps=TB_STEPS, half=half, t_first=TB_STEPS // 4,
        sample=sample, start=tuple(start), n_periods=n_periods, s1=b["model_state"][0],
        s2=b["model_state"][1], mc_a=s["a"], mc_b=s["b"], mc_at=mc_at, mc_edge=s["edge"],
        mc_phase=s["phase"]), run_dir / f"{cell}_model_tb_{tag}.v")
    log = sim.run_icarus(tb, model)
    return read_bits(log, n_periods, tb.name)


def read_bits(log: str, n_periods: int, where: str) -> list[int]:
    """The FLINDRA_BIT lines of a model bench's output: a 0 or 1 for each period, once each,
    and FLINDRA_DONE; anything else that looks like a bit line is an error."""
    bits: dict[int, int] = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("FLINDRA_BIT"):
            continue
        mm = divider._BIT.match(line)
        if not mm:
            raise CheckError(f"{where}: garbled model output line {line!r}")
        k = int(mm.group(1))
        if mm.group(2) not in "01":
            raise CheckError(f"{where}: the model's Q is {mm.group(2)} in period {k}")
        if k in bits:
            raise CheckError(f"{where}: the model printed period {k} twice")
        bits[k] = int(mm.group(2))
    if not any(ln.strip() == "FLINDRA_DONE" for ln in log.splitlines()) \
            or sorted(bits) != list(range(n_periods)):
        raise CheckError(f"the model bench {where} did not print Q for all {n_periods} periods")
    return [bits[k] for k in range(n_periods)]


def model_sequences(run_dir: Path, mc, lab: str = "lab4", model: Path | None = None,
                    measure: int | None = None) -> dict:
    """{start: bits} for the four start states, over settle_cycles + measure_cycles periods
    (measure: in place of the spec's measure_cycles, bench())."""
    b = bench(lab, measure)
    n = b["settle_cycles"] + b["measure_cycles"]
    return {st: model_sequence(n, st, run_dir, b["sample_phase"], mc, lab, model)
            for st in STARTS}


# --------------------------------------------------------------------------------------------
# what is built on one run

def _run_dir(run_dir: Path | None, cell: str, corner: str, what: str) -> Path:
    return sim.run_folder(run_dir, "div23", f"{cell}_{corner}_{what}_")


def modulus(mc, lab: str = "lab4") -> int:
    s = schedule(mc, settings(lab))
    if s["edge"] is not None:
        raise CheckError(f"MC {mc!r}: a modulus needs a DC level")
    return settings(lab)["moduli"][s["a"]]


def sweep_search(divides, lo: float, hi: float, ratio: float, steps: int) -> tuple[float | None, float]:
    """(good, bad) Hz (pure): divides(f) at lo, then upward at lo x ratio^k until the first
    frequency that does not divide, then `steps` bisections on log f between the last that
    divided and that one. good: the highest frequency found to divide, every sweep point below
    it having divided; None if lo does not divide (bad = lo). CheckError if every sweep point
    below hi divides (the range is too low to decide) or the settings are out of range."""
    if not (0 < lo < hi and ratio > 1 and steps >= 0):
        raise CheckError(f"sweep search: lo {lo}, hi {hi}, ratio {ratio}, steps {steps}")
    if not divides(lo):
        return None, lo
    good = lo
    while True:
        f = good * ratio
        if f >= hi:
            raise CheckError(f"divides at every sweep point up to {good / 1e9:.4g} GHz, the last "
                             f"below the top of the search {hi / 1e9:g} GHz: the range is too low "
                             "to decide")
        if not divides(f):
            bad = f
            break
        good = f
    a, z = math.log(good), math.log(bad)
    for _ in range(steps):
        mid = (a + z) / 2
        if divides(math.exp(mid)):
            a = mid
        else:
            z = mid
    return math.exp(a), math.exp(z)


def fmax(netlist: Path, cell: str, corner: str, run_dir: Path | None = None, lab: str = "lab4",
         mc=0) -> dict:
    """Highest CLK frequency at which `cell` divides by the modulus of the DC level mc, by
    sweep_search (spec.yaml fmax_search: an upward sweep by sweep_ratio from f_lo, then `steps`
    bisections): a 2/3 prescaler can fail in a band of frequencies below one where it divides
    again, which a bisection alone steps over. Miss if it does not divide at f_lo; CheckError
    if it still divides at f_hi."""
    n = modulus(mc, lab)
    b = settings(lab)
    run_dir = _run_dir(run_dir, cell, corner, f"fmax_mc{mc}")
    models = model_sequences(run_dir / "model", mc, lab)
    divider.timing(b["f_hi_hz"], b)
    steps = []

    def divides(f: float) -> bool:
        r = run(netlist, cell, corner, f, run_dir, lab, mc, models, search=True)
        steps.append((f, r["divides"], r["reason"]))
        return r["divides"]

    try:
        good, bad = sweep_search(divides, b["f_lo_hz"], b["f_hi_hz"], b["sweep_ratio"], b["steps"])
    except CheckError as exc:
        raise CheckError(f"{cell} at {corner}, MC {mc}: {exc}") from None
    if good is None:
        raise Miss(f"{cell} at {corner}: does not divide by {n} (MC {mc}) at "
                   f"{b['f_lo_hz'] / 1e9:g} GHz, the lowest frequency of the fmax search: "
                   f"{steps[-1][2]}")
    r = {"cell": cell, "corner": corner, "f_hz": good, "f_fail_hz": bad, "steps": steps,
         "mc": mc, "modulus": n}
    (run_dir / f"{cell}_{corner}_fmax.json").write_text(json.dumps(r, indent=1) + "\n")
    return r


def low_freq(netlist: Path, cell: str, corner: str, run_dir: Path | None = None,
             lab: str = "lab4", mc=0) -> tuple[bool, str]:
    """Does it divide by the modulus of mc at f_low_hz, with low_rshunt_ohm from every node
    (the dynamic nodes hold their charge for up to a period; sim.RSHUNT_OHM, 1e12 ohm, would
    itself discharge a femtofarad node within milliseconds)?"""
    run_dir = _run_dir(run_dir, cell, corner, f"low_mc{mc}")
    b = settings(lab)
    f = b["f_low_hz"]
    r = run(netlist, cell, corner, f, run_dir, lab, mc, rshunt=b["low_rshunt_ohm"])
    return r["divides"], f"at {divider._hz(f)}, MC {mc}: {r['reason']}"


def energy(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path | None = None,
           lab: str = "lab4", mc=0) -> dict:
    """Energy per CLK period drawn from VDD over the measured periods (J), MC held at mc:
    ngspice INTEG of the VDD source current and a numpy trapezoid over the written waveform
    (measure_cycles holds whole Q periods of either modulus). CheckError if the two differ by
    more than energy_agree_rel, or the energy is not positive."""
    run_dir = _run_dir(run_dir, cell, corner, f"energy_mc{mc}")
    b = settings(lab)
    r = run(netlist, cell, corner, f_hz, run_dir, lab, mc)
    e, e_np = r["e_cycle_j"], r["e_cycle_j_numpy"]
    if not (math.isfinite(e) and e > 0):
        raise CheckError(f"{cell} at {corner}, MC {mc}: energy per cycle {e!r} J is not positive")
    if abs(e - e_np) > b["energy_agree_rel"] * abs(e):
        raise CheckError(f"{cell} at {corner}, MC {mc}: INTEG {e:.5g} J and numpy {e_np:.5g} J "
                         f"per cycle differ by more than {b['energy_agree_rel']:.1%}")
    return {"cell": cell, "corner": corner, "f_hz": f_hz, "mc": mc, "modulus": modulus(mc, lab),
            "e_cycle_j": e, "e_cycle_j_numpy": e_np, "p_avg_w": e * f_hz,
            "divides": r["divides"], "reason": r["reason"]}


def switch_runs(netlist: Path, cell: str, corner: str, run_dir: Path | None = None,
                lab: str = "lab4") -> dict:
    """The MC changes of spec.yaml mc_switch.changes, each one run at mc_switch.f_ghz:
    {(a, b): run result}; each compared with the model given the same change."""
    run_dir = _run_dir(run_dir, cell, corner, "switch")
    sw = settings(lab)["mc_switch"]
    return {c: run(netlist, cell, corner, sw["f_hz"], run_dir, lab, c) for c in sw["changes"]}


# --------------------------------------------------------------------------------------------
# the lab's verdict (flindra/grade.py, kind "prescaler"): per corner and modulus

MODULI_KEYS = ("div2", "div3")


class Verdict(NamedTuple):
    corner: str
    term: str            # "fmax div2" / "fmax div3", "f_low div2" / ..., "switch 01" / "switch 10"
    value: float         # fmax: Hz; otherwise 1.0 if it held, else 0.0
    limit: float         # fmax: the pass mark in Hz; otherwise 1.0
    ok: bool


def mod_key(n: int) -> str:
    return f"div{n}"


def pass_marks(limits: dict, corners) -> dict[tuple[str, str], float]:
    """{(corner, "div2"/"div3"): pass mark Hz}: limits.fmax_pass_ratio x limits.kit_fmax_ghz,
    each per corner and modulus (spec.yaml labs.<lab>.limits)."""
    try:
        ratio, kit = limits["fmax_pass_ratio"], limits["kit_fmax_ghz"]
        marks = {(c, m): float(ratio[c][m]) * float(kit[c][m]) * 1e9
                 for c in corners for m in MODULI_KEYS}
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml prescaler limits incomplete: {exc!r}") from exc
    bad = [k for k, v in marks.items() if not (math.isfinite(v) and v > 0)]
    if bad:
        raise CheckError(f"spec.yaml prescaler limits: no positive pass mark at {bad}")
    return marks


def _field(results: dict, corner: str, key: str) -> dict:
    r = results.get(corner, {}).get(key) if isinstance(results.get(corner), dict) else None
    if not isinstance(r, dict):
        raise CheckError(f"corner {corner}: no {key} result")
    return r


def judge(results: dict, limits: dict, corners=None) -> list[Verdict]:
    """Per corner (spec.yaml's unless given) and modulus: fmax at or above the pass mark and a
    division at the lowest frequency; per MC change of the model-compare runs: it divided as the
    model does. results[corner] = {"div2": {"fmax_hz", "f_low_ok", ...}, "div3": {...},
    "switch": {"01": {"ok", "reason"}, "10": {...}}}. A missing or undecided item: CheckError."""
    corners = list(corners if corners is not None else spec()["corners"])
    if not corners:
        raise CheckError("no corners to judge")
    marks = pass_marks(limits, corners)
    out = []
    for c in corners:
        for m in MODULI_KEYS:
            r = _field(results, c, m)
            try:
                f = float(r["fmax_hz"])
            except (KeyError, TypeError, ValueError):
                raise CheckError(f"corner {c} {m}: no fmax") from None
            if not (math.isfinite(f) and f > 0):
                raise CheckError(f"corner {c} {m}: fmax {f} is not a positive frequency")
            if not isinstance(r.get("f_low_ok"), bool):
                raise CheckError(f"corner {c} {m}: lowest-frequency result undecided")
            out.append(Verdict(c, f"fmax {m}", f, marks[(c, m)], f >= marks[(c, m)]))
            out.append(Verdict(c, f"f_low {m}", float(r["f_low_ok"]), 1.0, r["f_low_ok"]))
        sw = _field(results, c, "switch")
        if not sw:
            raise CheckError(f"corner {c}: no MC change was run")
        for k, r in sorted(sw.items()):
            if not isinstance(r, dict) or not isinstance(r.get("ok"), bool):
                raise CheckError(f"corner {c}: MC change {k} undecided")
            out.append(Verdict(c, f"switch {k}", float(r["ok"]), 1.0, r["ok"]))
    return out


def least_ratio(results: dict, limits: dict, corners=None) -> tuple[str, str, float]:
    """(corner, modulus key, fmax / kit fmax) where that ratio is least over corners and moduli."""
    corners = list(corners if corners is not None else spec()["corners"])
    try:
        ratios = {(c, m): float(_field(results, c, m)["fmax_hz"]) / (float(limits["kit_fmax_ghz"][c][m]) * 1e9)
                  for c in corners for m in MODULI_KEYS}
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as exc:
        raise CheckError(f"least fmax ratio: {exc!r}") from exc
    if not ratios:
        raise CheckError("no corners to compare")
    (c, m) = min(ratios, key=ratios.__getitem__)
    return c, m, ratios[(c, m)]


def describe(results: dict, limits: dict, f_low_hz: float, corners=None) -> str:
    """One part per corner for the grader: fmax per modulus with its pass mark, the lowest
    frequency, the MC changes."""
    corners = list(corners if corners is not None else spec()["corners"])
    marks = pass_marks(limits, corners)
    parts = []
    for c in corners:
        mods = ", ".join(
            f"{m} fmax {float(_field(results, c, m)['fmax_hz']) / 1e9:.2f} GHz "
            f"(pass mark {marks[(c, m)] / 1e9:.2f})" for m in MODULI_KEYS)
        low = "divides" if all(_field(results, c, m).get("f_low_ok") for m in MODULI_KEYS) \
            else "does not divide"
        sw = "follows" if all(r.get("ok") for r in _field(results, c, "switch").values()) \
            else "does not follow"
        parts.append(f"{c}: {mods}; {low} at {divider._hz(f_low_hz)} in both moduli; "
                     f"{sw} the model through the MC changes")
    return "; ".join(parts)


def explain(v: Verdict, results: dict) -> str:
    """The reason of one failed verdict, in words a student can act on."""
    kind, key = v.term.split(" ", 1)
    if kind == "fmax":
        r = results.get(v.corner, {}).get(key, {})
        above = ""
        if r.get("fmax_fail_hz") and r.get("fmax_fail_reason"):
            above = f"; at {r['fmax_fail_hz'] / 1e9:.2f} GHz: {r['fmax_fail_reason']}"
        fmax = versus(v.value, v.limit, "at least", "GHz", 2, 1e9, "the pass mark")
        return (f"{v.corner}: {key} fmax {fmax}{above}: the capacitance your wiring and diffusions "
                "add to the internal nodes and to Q sets fmax (the device sizes are the hand CDL's)")
    if kind == "f_low":
        reason = results.get(v.corner, {}).get(key, {}).get("f_low_reason", "")
        return (f"{v.corner}: does not {key.replace('div', 'divide by ')} at the lowest input "
                f"frequency ({reason}): a dynamic node loses its charge within half a period "
                "(a leaking or floating node)")
    reason = results.get(v.corner, {}).get("switch", {}).get(key, {}).get("reason", "")
    return (f"{v.corner}: with MC changing {key[0]} -> {key[1]} the output does not follow the "
            f"Verilog model ({reason}): check that MC reaches the first flip-flop's gating and "
            "that MC and CLK are not swapped")


# --------------------------------------------------------------------------------------------

def _mc_arg(text: str):
    if text in ("0", "1"):
        return int(text)
    if text in ("01", "10"):
        return (int(text[0]), int(text[1]))
    raise argparse.ArgumentTypeError("MC: 0, 1, or a change 01 / 10")


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m flindra.prescaler",
                                description=__doc__.split("\n")[0])
    sp = p.add_subparsers(dest="what", required=True)
    for name in ("run", "fmax", "low", "energy", "switch"):
        q = sp.add_parser(name)
        q.add_argument("netlist"), q.add_argument("cell"), q.add_argument("corner")
        q.add_argument("run_dir"), q.add_argument("--lab", default="lab4")
        if name != "switch":
            q.add_argument("--mc", type=_mc_arg, default=0,
                           help="0 or 1 (DC); run also takes 01 or 10 (the spec's MC change)")
        if name == "run":
            q.add_argument("f_hz", type=float)
        if name == "energy":
            q.add_argument("--f-hz", type=float, default=None)
    a = p.parse_args(argv)
    net, d = Path(a.netlist), Path(a.run_dir)
    try:
        if a.what == "run":
            r = run(net, a.cell, a.corner, a.f_hz, d, a.lab, a.mc)
            print(json.dumps({k: r[k] for k in ("f_hz", "mc", "divides", "reason", "e_cycle_j",
                                                  "e_cycle_j_numpy", "bits", "crossings")}))
        elif a.what == "fmax":
            print(json.dumps(fmax(net, a.cell, a.corner, d, a.lab, a.mc), indent=1))
        elif a.what == "low":
            print(low_freq(net, a.cell, a.corner, d, a.lab, a.mc))
        elif a.what == "energy":
            f = a.f_hz if a.f_hz else settings(a.lab)["energy_f_hz"]
            print(json.dumps(energy(net, a.cell, a.corner, f, d, a.lab, a.mc)))
        else:
            res = switch_runs(net, a.cell, a.corner, d, a.lab)
            print(json.dumps({f"{x}->{y}": {k: r[k] for k in ("divides", "reason", "bits")}
                              for (x, y), r in res.items()}, indent=1))
    except Miss as exc:
        print(f"miss: {exc}")
        return 1
    except CheckError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
