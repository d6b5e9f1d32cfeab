"""Liberty record of the 2/3 prescaler fl_div23_x1 from ngspice.

    record(cell, corner, netlist, gds, run_dir, pool=None) -> dict   the Liberty record
    tied_netlist(netlist, cell, level, out_dir) -> (path, name)      MC tied to VSS or VDD

The cell (cells/fl_div23_x1/fl_div23_x1.v, spec.yaml cells.fl_div23_x1): two TSPC flip-flops,
state S1 (Liberty IQ1), S2 (IQ2), Q = !S2; at each rising CLK edge S1 <= !(S1 | (!S2 & MC)),
S2 <= !S1. The Liberty writes the first ff's next state with the pin Q for !S2 (IQN2):
OpenSTA warns (Warning 1130, "next_state references unknown port") when a next state names the
variable of an ff group declared after it, and either order has one such reference. MC low: Q toggles on every rising edge (divide by 2), as fl_tspc_div2_x1's Q does;
MC high: divide by 3. MC is sampled by the rising edge on which Q falls (the "deciding edge").
Settings: spec.yaml views.liberty.div23 and, for what this cell shares with the divide-by-2
cell, views.liberty.seq. flindra/charz_seq.py's benches and searches run here on copies of the
extracted netlist with MC tied (tied_netlist: the .subckt without its MC port, MC joined to VSS
or VDD by a 1 ohm resistor inside), so each is the bench that characterises fl_tspc_div2_x1. Every
ngspice run is a job of the pool in its own folder. What is measured:

- CLK -> Q (rising_edge) tables over CLK transition x Q load: charz_seq's table rows with MC
  tied low (charz_seq's division judge and model) and with MC tied high (the lab-4 judge,
  flindra.prescaler.judge_division, against the cell's Verilog model with MC held high, over
  div3_measure_cycles periods: two Q rises, two falls, two periods without a Q edge). Each
  delay and transition entry is the greater of the two moduli's (greater_tables).
- internal_power: from the MC-low rows, charz_seq's definition (the VDD energy of the CLK period
  in which Q rises, less C_load VDD^2; of the period in which it falls). Dividing by 3, one
  period in three has no Q edge: its energy is in no entry (its figure at the nominal point is
  in a comment).
- The CLK transition limit: charz_seq.transition_search in both moduli (every load must divide
  at the template's top).
- min_pulse_width: charz_seq.mpw_search in both moduli, its three runs each; the greatest width.
- min_period: the greatest of 1 / fmax of each modulus (flindra.prescaler.fmax, the lab-4
  bench on the netlist with its MC port) and the high + low pulse at the first mpw transition.
- MC setup_rising / hold_rising (constraint_search): rise_constraint for MC rising, fall for
  MC falling, over MC transition x CLK transition (CONSTRAINT_4x4_fl_clk: the mpw index). A run:
  CLK of constraint.period_ns, the first deciding edge E at or after settle_cycles (a probe run
  with MC held at its old level finds it: Q rose at edge E-1 and falls at E, so the state
  before E is (0, 0)); MC changes once, its 50 % crossing tau before E (setup) or tau after E
  (hold). The outcome (taken()): the level edge E took, read from Q sampled at sample_phase of
  each period: Q low for 2 periods after E if it took 1, for 1 if it took 0, and the periods
  after it as the model gives with MC at its new level, each period with at most one Q crossing
  and Q at its rails (rail_margin); anything else is undecided. Setup = the least tau at which
  E takes the new level, hold = the least tau at which E still takes the old one: a fixed-step
  bisection (charz_seq.bisect) between +span (must pass) and -span.
- MC capacitance: the charge MC's source delivers over its ramp / VDD, in the first run of the
  setup search at the first index point (MC crossing span_ns before E, CLK low): rise from an
  MC rise, fall from an MC fall (the charge taken back).
- CLK capacitance: flindra.kitref.clk_cap_run (edge; as charz_seq) on both tied copies; each of
  rise and fall the greater of the two moduli.
- Leakage: flindra.kitref.leakage_cases on both tied copies (MC high: Q need not toggle on each
  edge, and the clock stops after three counts one apart, one per state of the cycle by 3); per
  CLK level the greatest case, cell_leakage_power the greatest of all.
- The lowest working frequency per modulus: flindra.prescaler.run at each of low_freq_hz in
  turn (downward, lab 4's node shunt, low_measure_cycles measured periods: the lab-4 bench's 24
  passed the cell at ss dividing by 3 at 1 MHz where it slips from period 36 on) to the first
  that does not divide.

Errors: a failed, garbled or truncated run, a missing value, a search that cannot start or
decide, an MC that did not cross where the bench put it -> CheckError; a cell that fails a
bench it must pass (prescaler.fmax, kitref's states) -> Miss, as there. Pure helpers
(q_sequence, taken, deciding_edge, greater_tables) are tested on synthetic data.
"""
from __future__ import annotations

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from flindra import charz_seq, divider, kitref, liberty, pex, prescaler, sim
from flindra.config import CheckError, spec

LAB = "lab4"
KIT_CONSTRAINT = "CONSTRAINT_4x4"
ARC_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# (timing_type, table) of the MC constraints; each search: (kind, direction)
CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


# --------------------------------------------------------------------------------------------
# spec

def settings() -> dict:
    """spec.yaml views.liberty.div23, checked and typed."""
    try:
        d = spec()["views"]["liberty"]["div23"]
        c = d["constraint"]
        out = {"cell": str(d["cell"]), "div3_measure": int(d["div3_measure_cycles"]),
               "period": float(c["period_ns"]) * 1e-9, "settle": int(c["settle_cycles"]),
               "after": int(c["after_cycles"]), "span": float(c["span_ns"]) * 1e-9,
               "steps": int(c["steps"]), "template": str(d["templates"]["constraint"]),
               "low_freq_hz": [float(f) for f in d["low_freq_hz"]],
               "low_measure": int(d["low_measure_cycles"])}
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml views.liberty.div23 incomplete: {exc!r}") from exc
    lf = out["low_freq_hz"]
    if out["div3_measure"] < 6 or out["div3_measure"] % 6 or out["settle"] < 3 \
            or out["after"] < 7 or out["span"] <= 0 or out["steps"] < 1 \
            or not out["span"] < out["period"] / 2 or not lf \
            or any(a <= b for a, b in zip(lf, lf[1:])):
        raise CheckError(f"spec.yaml views.liberty.div23 out of range: {out}")
    return out


# --------------------------------------------------------------------------------------------
# the netlist with MC tied

def tied_netlist(netlist: Path, cell: str, level: int, out_dir: Path) -> tuple[Path, str]:
    """A copy of the extracted netlist whose .subckt <cell>_mc<level> has no MC port; inside,
    a 1 ohm resistor joins MC to VSS (level 0) or VDD (1): 1 mohm made ngspice stop ("Timestep
    too small" at MC) in a 100 kHz run, 1 ohm did not, and MC draws gate leakage only, so the
    drop across it is far below a microvolt. Every other line is the extraction's."""
    if level not in (0, 1):
        raise CheckError(f"MC tie level {level!r}: 0 or 1")
    netlist = Path(netlist).resolve()
    sub = pex.read_subckt(netlist, cell)
    if "MC" not in sub.ports or not {"VDD", "VSS"} <= set(sub.ports):
        raise CheckError(f"{cell}: ports {sub.ports}, want MC, VDD and VSS")
    name = f"{cell}_mc{level}"
    lines, found = [], False
    for line in netlist.read_text().splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            if found:
                raise CheckError(f"{netlist}: two .subckt {cell}")
            found = True
            lines.append(" ".join([".subckt", name] + [p for p in w[2:] if p != "MC"]))
            lines.append(f"* MC tied {'high' if level else 'low'} by flindra/charz_div23.py "
                         "(1 ohm)")
            lines.append(f"Rtie_mc MC {'VDD' if level else 'VSS'} 1")
            continue
        if w and w[0].lower() == ".subckt":
            raise CheckError(f"{netlist}: a second .subckt {w[1:2]}: a flat cell netlist expected")
        lines.append(line)
    if not found:
        raise CheckError(f"{netlist}: no .subckt {cell}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{name}.spice"
    out.write_text("\n".join(lines) + "\n")
    sub = pex.read_subckt(out, name)
    if "MC" in sub.ports:
        raise CheckError(f"{out}: .subckt {name} still has an MC port ({sub.ports})")
    pex.check_bodies(sub)
    return out, name


# --------------------------------------------------------------------------------------------
# the state machine and the constraint outcome (pure)

def q_sequence(state: tuple[int, int], mcs: list[int]) -> list[int]:
    """Q (= !S2) after each edge, from `state` with MC mcs[k] at edge k."""
    out = []
    for mc in mcs:
        state = prescaler.next_state(state, mc)
        out.append(1 - state[1])
    return out


def deciding_edge(bits: list[int], first: int, last: int) -> int | None:
    """The first edge e in first..last at which Q (bits[k]: Q sampled in period k, after edge
    k) falls with Q having risen at e-1: the state before e is (0, 0); None if there is none."""
    for e in range(max(first, 2), last + 1):
        if bits[e - 2] == 0 and bits[e - 1] == 1 and bits[e] == 0:
            return e
    return None


def taken(bits: list[int], crossings: list[int], rail_miss: str | None, e: int,
          new: int) -> tuple[int | None, str]:
    """(the level deciding edge e took, or None, and why): from Q sampled in periods e.. (Q
    low 2 periods if it took 1, 1 period if it took 0, then the model with MC at `new`),
    at most one Q crossing in each of those periods and Q at its rails (rail_miss None)."""
    n = len(bits) - e
    if n < 5:
        raise CheckError(f"{n} periods after the deciding edge {e}: at least 5 needed")
    if bits[e - 1] != 1:
        return None, f"Q is not high in period {e - 1}, before the deciding edge {e}"
    many = [k for k in range(e, len(bits)) if crossings[k] > 1]
    if many:
        return None, f"Q crosses VDD/2 {crossings[many[0]]} times in period {many[0]}"
    if rail_miss:
        return None, rail_miss
    for level in (0, 1):
        want = q_sequence((0, 0), [level] + [new] * (n - 1))
        if bits[e:] == want:
            return level, f"edge {e} took MC {level}: Q {''.join(map(str, bits[e:]))}"
    return None, (f"Q {''.join(map(str, bits[e:]))} from edge {e} is neither the model's "
                  f"sequence for MC 0 nor for MC 1 taken there (MC then {new})")


def greater_tables(a: dict, b: dict, names=ARC_TABLES) -> dict:
    """Entry by entry the greater of two sets of tables (the delay or transition written)."""
    out = {}
    for k in names:
        x, y = np.asarray(a[k], float), np.asarray(b[k], float)
        if x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise CheckError(f"{k}: tables of shapes {x.shape} and {y.shape}, or not finite")
        out[k] = [[charz_seq._r(v) for v in r] for r in np.maximum(x, y)]
    return out


# --------------------------------------------------------------------------------------------
# the constraint runs

def _mc_pwl(t_cross: float, ramp: float, old: int, new: int, vdd: float, tstop: float) -> str:
    a, z = t_cross - ramp / 2, t_cross + ramp / 2
    if a <= 0 or z >= tstop:
        raise CheckError(f"MC ramp {a:.4g} .. {z:.4g} s outside the run (0 .. {tstop:.4g} s)")
    pts = [(0.0, old * vdd), (a, old * vdd), (z, new * vdd), (tstop, new * vdd)]
    return " ".join(f"{sim._fmt(t)} {sim._fmt(v)}" for t, v in pts)


def constraint_run(netlist, cell, corner, run_dir, stem, clk_tr, mc_tr, old, new,
                   t_cross: float | None, d: dict, s: dict, e: int | None,
                   mc_window: bool = False) -> dict:
    """One constraint run: MC `old` -> `new` crossing VDD/2 at t_cross (None: held at old, the
    probe). Returns bits, crossings, the deciding edge (given e, or the probe's), the outcome
    (taken) and, with mc_window, the charge MC's source delivered over its ramp."""
    vdd = sim.corner_settings(corner)["vdd"]
    b = divider.bench_settings("lab3")
    n = d["settle"] + d["after"]
    period = d["period"]
    ramp = clk_tr * 1e-9 / 0.6
    mc_ramp = mc_tr * 1e-9 / 0.6
    edges = charz_seq.clock_edges(period, period / 2, n)
    tstop = charz_seq.bench_stop(edges[0][0], n, period)
    sc = dict(s, settle=0, measure=n)
    got = {}

    def judge(t, q, vdd_, per, t_first):
        m = divider.measure_division(t, q, vdd_, per, t_first, 0, n, b["sample_phase"])
        got.update(bits=m["bits"], crossings=m["crossings"])
        edge = e if e is not None else deciding_edge(m["bits"], d["settle"], n - 5)
        got["e"] = edge
        if edge is None:
            got.update(level=None, why="no deciding edge in the run")
            return False, got["why"]
        halves = [h for h in m["halves"] if h["t_to"] > t_first + (edge - 1) * per]
        level, why = taken(m["bits"], m["crossings"],
                           divider.rail_miss(halves, vdd_, b["rail_margin"]), edge, new)
        got.update(level=level, why=why)
        return level is not None, why

    if t_cross is None:
        pwl = " ".join(f"{sim._fmt(t)} {sim._fmt(old * vdd)}" for t in (0.0, tstop))
        win = None
    else:
        pwl = _mc_pwl(t_cross, mc_ramp, old, new, vdd, tstop)
        win = [(t_cross - mc_ramp / 2, t_cross + mc_ramp / 2)] if mc_window else None
    res = charz_seq.run_bench(netlist, cell, corner, run_dir, stem,
                              f"MC {old} -> {new} constraint run, CLK {clk_tr} ns, MC {mc_tr} ns",
                              [s["nominal_load_pf"]], ramp, period, edges, sc, {}, arc=False,
                              judge=judge, mc_pwl=pwl, mc_windows=win)
    if t_cross is not None:
        # within half a bisection step (0.24 ps at span 1 ns, 12 steps): the value written is
        # the tau the bench was given
        tol = d["span"] / 2 ** d["steps"]
        if res["mc_t50"] is None or abs(res["mc_t50"] - t_cross) > tol:
            raise CheckError(f"{stem}: MC crossed VDD/2 at {res['mc_t50']} s, not within "
                             f"{tol:.3g} s of {t_cross:.6g} s")
    out = {**got, "t_cross": t_cross, "rises": [r for r, _ in edges]}
    if win:
        out["q_mc"] = res["q_mc"][0]
    return out


def constraint_search(netlist, cell, corner, run_dir, kind: str, direction: str,
                      mc_tr: float, clk_tr: float, d: dict, s: dict) -> dict:
    """setup or hold, MC rising ("rise") or falling ("fall"), at one MC and CLK transition:
    the least tau (s) that passes (module docstring), bisection between +span and -span."""
    if (kind, direction) not in CONSTRAINTS:
        raise CheckError(f"constraint {kind} {direction}: one of {CONSTRAINTS}")
    old, new = (0, 1) if direction == "rise" else (1, 0)
    run_dir = Path(run_dir)
    probe = constraint_run(netlist, cell, corner, run_dir / "probe", "probe", clk_tr, mc_tr,
                           old, old, None, d, s, None)
    e = probe["e"]
    if e is None:
        raise CheckError(f"{cell} at {corner}: no deciding edge (Q rising then falling) from "
                         f"period {d['settle']} on with MC held at {old}: Q "
                         f"{''.join(map(str, probe['bits']))}")
    if probe["level"] != old:
        raise CheckError(f"{cell} at {corner}: with MC held at {old} the probe run is not the "
                         f"model's sequence: {probe['why']}")
    t_e = probe["rises"][e]
    want = new if kind == "setup" else old
    runs = {}

    def pred(tau):
        t_cross = t_e - tau if kind == "setup" else t_e + tau
        # every run measures MC's charge (the first run's is kept): a setup and a hold search
        # of one point then run the same decks at the same MC crossings, which a shared
        # FLINDRA_SIM_CACHE runs once (flindra/sim.py)
        r = constraint_run(netlist, cell, corner, run_dir / f"tau_{tau * 1e12:+.3f}ps",
                           "run", clk_tr, mc_tr, old, new, t_cross, d, s, e, mc_window=True)
        runs[tau] = r
        return r["level"] == want

    bi = charz_seq.bisect(pred, d["span"], -d["span"], d["steps"],
                          what=f"{cell} at {corner}: MC {kind} ({direction}), MC {mc_tr} ns, "
                               f"CLK {clk_tr} ns")
    if bi["bad"] is None:
        raise CheckError(f"{cell} at {corner}: MC {kind} ({direction}) passes at both ends of "
                         f"the search (+-{d['span'] * 1e9:g} ns): undecided")
    far = runs[-d["span"]]
    if far["level"] != 1 - want:
        raise CheckError(f"{cell} at {corner}: MC {kind} ({direction}) at -{d['span'] * 1e9:g} ns "
                         f"does not show the other level ({far['why']}): the search has no "
                         "failing end")
    first = runs[d["span"]]
    return {"kind": kind, "direction": direction, "mc_tr_ns": mc_tr, "clk_tr_ns": clk_tr,
            "value_s": bi["good"], "fails_s": bi["bad"], "edge": e,
            "q_mc": first.get("q_mc"), "runs": [(x, ok) for x, ok in bi["runs"]],
            "outcomes": {f"{k:.6g}": (v["level"], v["why"]) for k, v in runs.items()}}


def constraint_tables(found: list[dict], index) -> dict:
    """{(kind): {rise_constraint, fall_constraint}} 4x4 (ns): row = MC transition, column =
    CLK transition (pure). CheckError if a point is missing or found twice."""
    out = {}
    for kind in ("setup", "hold"):
        tabs = {}
        for direction, table in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
            v = np.full((len(index), len(index)), np.nan)
            for f in found:
                if f["kind"] != kind or f["direction"] != direction:
                    continue
                i, j = index.index(f["mc_tr_ns"]), index.index(f["clk_tr_ns"])
                if not np.isnan(v[i, j]):
                    raise CheckError(f"{kind} {direction} at ({i}, {j}) found twice")
                v[i, j] = f["value_s"] * 1e9
            if np.isnan(v).any():
                raise CheckError(f"{kind} {direction}: {int(np.isnan(v).sum())} points missing")
            tabs[table] = [[charz_seq._r(x) for x in r] for r in v]
        out[kind] = tabs
    return out


def mc_capacitance(found: list[dict], index, vdd: float) -> dict:
    """MC rise / fall capacitance (pF) from the setup searches' first runs at the first index
    point (pure): rise = charge delivered on MC's rise / VDD, fall = charge taken back on its
    fall / VDD. CheckError unless both are there and positive."""
    out = {}
    for direction in ("rise", "fall"):
        q = [f["q_mc"] for f in found if f["kind"] == "setup" and f["direction"] == direction
             and f["mc_tr_ns"] == index[0] and f["clk_tr_ns"] == index[0]]
        if len(q) != 1 or q[0] is None:
            raise CheckError(f"MC capacitance ({direction}): {len(q)} runs with a charge")
        # the source's current is positive into its + node: delivered charge = -integral
        c = (-q[0] if direction == "rise" else q[0]) / vdd * 1e12
        if not (math.isfinite(c) and c > 0):
            raise CheckError(f"MC {direction} capacitance {c!r} pF is not positive")
        out[direction] = charz_seq._r(c)
    return out


# --------------------------------------------------------------------------------------------
# the other measurements

def low_search(netlist, cell, corner, run_dir, freqs, mc,
               measure: int) -> list[tuple[float, bool, str]]:
    """flindra.prescaler.run (lab 4's node shunt, `measure` measured periods) at each frequency
    of `freqs` in turn, MC held at mc, down to the first that does not divide; as
    charz_seq.low_search (a run that cannot finish below a frequency that divided counts as not
    dividing, undecided)."""
    b = prescaler.settings(LAB)
    models = prescaler.model_sequences(Path(run_dir) / "model", mc, LAB, measure=measure)
    return charz_seq.descend(freqs, lambda f_hz: prescaler.run(
        netlist, cell, corner, f_hz, Path(run_dir) / f"f_{f_hz:.0f}", LAB, mc, models,
        b["low_rshunt_ohm"], measure))


def _div3_judge(s3: dict, models: dict):
    b = prescaler.settings(LAB)
    sched = prescaler.schedule(1, b)

    def judge(t, q, vdd, period, t_first):
        return prescaler.judge_division(t, q, vdd, period, t_first, s3["settle"], s3["measure"],
                                        b["rail_margin"], b["sample_phase"], models, sched,
                                        b["moduli"])
    return judge


def _quiet_energy_pj(rows3: list[dict], index_1, loads, s: dict) -> tuple[float, float]:
    """The mean VDD energy (pJ) of the divide-by-3 periods without a Q edge at the nominal
    CLK transition (first row) and the load nearest views.nominal (reported, not written)."""
    j = int(np.argmin([abs(x - s["nominal_load_pf"]) for x in loads]))
    cp = rows3[0]["copies"][j]
    edges = {e["p"] for e in cp["events"]}
    quiet = [x for p, x in enumerate(cp["energy_j"]) if p not in edges]
    if not quiet:
        raise CheckError("no divide-by-3 period without a Q edge was measured")
    return float(np.mean(quiet)) * 1e12, loads[j]


# --------------------------------------------------------------------------------------------
# the record

def record(cell: str, corner: str, netlist: Path, gds: Path, run_dir: Path, pool=None) -> dict:
    """The Liberty record of fl_div23_x1 at `corner` (units ns, pF, pJ, pW). Every ngspice run
    is a job of `pool` (searches run their steps in one job); pool None: one worker. A side
    file <cell>_<corner>_div23.json in run_dir keeps every search and time."""
    t0 = time.time()
    d = settings()
    s = charz_seq.settings()
    if cell != d["cell"]:
        raise CheckError(f"charz_div23 characterises {d['cell']} (spec views.liberty.div23.cell), "
                         f"not {cell}")
    own = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=1)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    vdd = sim.corner_settings(corner)["vdd"]
    tpl = charz_seq.templates(corner, s)
    if not tpl["own"]:
        raise CheckError("charz_div23 expects charz_seq's own templates (transition_top_ns below "
                         "the kit's top)")
    i1, loads, mi = tpl["index_1"], tpl["index_2"], tpl["mpw_index"]
    kit = liberty.kit_templates(corner)
    if KIT_CONSTRAINT not in kit:
        raise CheckError(f"kit Liberty of {corner} has no template {KIT_CONSTRAINT}")
    tpl["defs"][d["template"]] = {
        **{k: v for k, v in kit[KIT_CONSTRAINT].items() if k in ("kind", "variable_1", "variable_2")},
        "index_1": mi, "index_2": mi}
    kit_top = float(charz_seq._kit_indices(corner)[charz_seq.KIT_DELAY][0][-1])
    b3 = divider.bench_settings("lab3")
    s3 = dict(s, measure=d["div3_measure"])
    n2, n3 = charz_seq._periods(s), charz_seq._periods(s3)
    models2 = {q: divider.model_sequence(n2, q, run_dir / "model2", b3["sample_phase"], "lab3")
               for q in (0, 1)}
    models3 = {st: prescaler.model_sequence(n3, st, run_dir / "model3", b3["sample_phase"], 1, LAB)
               for st in prescaler.STARTS}
    judge3 = _div3_judge(s3, models3)
    tied = {lvl: tied_netlist(netlist, cell, lvl, run_dir / "tied") for lvl in (0, 1)}
    net2, name2 = tied[0]
    net3, name3 = tied[1]
    sub = pool.submit
    T = charz_seq._timed
    try:
        futs = {
            "search2": sub(T, charz_seq.transition_search, net2, name2, corner,
                           run_dir / "trsearch2", i1[-1], kit_top, loads, s, models2),
            "search3": sub(T, charz_seq.transition_search, net3, name3, corner,
                           run_dir / "trsearch3", i1[-1], kit_top, loads, s3, models3, judge3),
            "fmax2": sub(T, prescaler.fmax, netlist, cell, corner, run_dir / "fmax2", LAB, 0),
            "fmax3": sub(T, prescaler.fmax, netlist, cell, corner, run_dir / "fmax3", LAB, 1),
            "cap2": sub(T, charz_seq._clk_cap, net2, name2, corner, run_dir / "clkcap2"),
            "cap3": sub(T, charz_seq._clk_cap, net3, name3, corner, run_dir / "clkcap3"),
            "leak2": sub(T, kitref.leakage_cases, net2, name2, corner, run_dir / "leak2", "lab3"),
            "leak3": sub(T, kitref.leakage_cases, net3, name3, corner, run_dir / "leak3", "lab3",
                         False, (0, 1, 2)),
            "low2": sub(T, low_search, netlist, cell, corner, run_dir / "low2",
                        d["low_freq_hz"], 0, d["low_measure"]),
            "low3": sub(T, low_search, netlist, cell, corner, run_dir / "low3",
                        d["low_freq_hz"], 1, d["low_measure"]),
        }
        for i, tr in enumerate(i1):
            futs[f"row2_{i}"] = sub(T, charz_seq.row, net2, name2, corner,
                                    run_dir / f"table2_{i}", tr, loads, s, models2)
            futs[f"row3_{i}"] = sub(T, charz_seq.row, net3, name3, corner,
                                    run_dir / f"table3_{i}", tr, loads, s3, models3, True,
                                    judge3, True)
        for i, tr in enumerate(mi):
            for ph in ("high", "low"):
                for par in charz_seq.MPW_RUNS:
                    futs[f"mpw2_{ph}_{i}_{par}"] = sub(
                        T, charz_seq.mpw_search, net2, name2, corner,
                        run_dir / f"mpw2_{ph}_{i}_{par}", tr, ph, par, s, models2)
                    futs[f"mpw3_{ph}_{i}_{par}"] = sub(
                        T, charz_seq.mpw_search, net3, name3, corner,
                        run_dir / f"mpw3_{ph}_{i}_{par}", tr, ph, par, s3, models3, judge3)
        for kind, direction in CONSTRAINTS:
            for i, mtr in enumerate(mi):
                for j, ctr in enumerate(mi):
                    futs[f"con_{kind}_{direction}_{i}_{j}"] = sub(
                        T, constraint_search, netlist, cell, corner,
                        run_dir / f"con_{kind}_{direction}_{i}_{j}", kind, direction, mtr, ctr,
                        d, s)
        done, walls = {}, {}
        for k, fu in futs.items():
            done[k], walls[k] = fu.result()
    finally:
        if own:
            pool.shutdown()

    where = f"{cell} at {corner}"
    rows2 = [done[f"row2_{i}"] for i in range(len(i1))]
    rows3 = [done[f"row3_{i}"] for i in range(len(i1))]
    tab2 = charz_seq.tables_from_rows(rows2, i1, loads, vdd, s, f"{where}, MC low")
    tab3 = charz_seq.tables_from_rows(rows3, i1, loads, vdd, s3, f"{where}, MC high")
    arcs = greater_tables(tab2, tab3)
    quiet_pj, quiet_load = _quiet_energy_pj(rows3, i1, loads, s)
    mpws = [v for k, v in done.items() if k.startswith("mpw")]
    cons = charz_seq.constraints(mpws, mi, 2 * len(charz_seq.MPW_RUNS))     # both moduli
    fm = {2: done["fmax2"], 3: done["fmax3"]}
    min_period = charz_seq.greatest([1e9 / fm[2]["f_hz"], 1e9 / fm[3]["f_hz"],
                                     cons["rise_constraint"][0] + cons["fall_constraint"][0]])
    found = [v for k, v in done.items() if k.startswith("con_")]
    ctab = constraint_tables(found, mi)
    mc_c = mc_capacitance(found, mi, vdd)
    cap = {2: done["cap2"], 3: done["cap3"]}
    c_rise = charz_seq.greatest([cap[m]["c_f"] for m in (2, 3)]) * 1e12
    c_fall = charz_seq.greatest([cap[m]["fall_f"] for m in (2, 3)]) * 1e12
    cases = [dict(x, mc=m) for m, key in ((0, "leak2"), (1, "leak3"))
             for x in done[key]["cases"]]
    by_level = charz_seq.leakage_by_clk(cases)
    lows = {2: done["low2"], 3: done["low3"]}
    low = {m: charz_seq.lowest_frequency([(f, ok) for f, ok, _ in lows[m]]) for m in (2, 3)}
    searches = {2: done["search2"], 3: done["search3"]}
    comments = _comments(cell, tpl, searches, fm, cons, min_period, by_level, cases, low, s, d,
                         quiet_pj, quiet_load)
    rec = {
        "name": cell, "area": kitref.area_um2(gds, cell), "comments": comments,
        "templates": tpl["defs"],
        "cell_leakage_power": charz_seq._r(charz_seq.greatest(by_level.values())),
        "leakage_power": [{"when": "!CLK", "value": charz_seq._r(by_level[0])},
                          {"when": "CLK", "value": charz_seq._r(by_level[1])}],
        "ff": [{"names": ["IQ1", "IQN1"], "clocked_on": "CLK",
                "next_state": "!(IQ1 | (Q & MC))"},
               {"names": ["IQ2", "IQN2"], "clocked_on": "CLK", "next_state": "IQN1"}],
        "pins": [
            {"name": "Q", "direction": "output", "function": "IQN2",
             "max_capacitance": loads[-1], "min_capacitance": loads[0],
             "timing": [{"related_pin": "CLK", "timing_sense": s["clk_q_sense"],
                         "timing_type": "rising_edge", "template": tpl["delay"],
                         "index_1": i1, "index_2": loads, "tables": arcs}],
             "internal_power": [{"related_pin": "CLK", "template": tpl["power"],
                                 "index_1": i1, "index_2": loads,
                                 "tables": {k: tab2[k] for k in ("rise_power", "fall_power")}}]},
            {"name": "MC", "direction": "input", "max_transition": mi[-1],
             "capacitance": charz_seq._r((mc_c["rise"] + mc_c["fall"]) / 2),
             "rise_capacitance": mc_c["rise"], "fall_capacitance": mc_c["fall"],
             "timing": [{"related_pin": "CLK", "timing_type": f"{kind}_rising",
                         "template": d["template"], "index_1": mi, "index_2": mi,
                         "tables": ctab[kind]} for kind in ("setup", "hold")]},
            {"name": "CLK", "direction": "input", "clock": True,
             "capacitance": charz_seq._r((c_rise + c_fall) / 2),
             "rise_capacitance": charz_seq._r(c_rise), "fall_capacitance": charz_seq._r(c_fall),
             "max_transition": i1[-1], "min_period": charz_seq._r(min_period),
             "timing": [{"related_pin": "CLK", "timing_type": "min_pulse_width",
                         "template": tpl["mpw"], "index_1": mi, "tables": cons}]}],
    }
    side = {"corner": corner, "templates": tpl, "searches": searches, "fmax": fm, "mpw": mpws,
            "constraints": found, "mc_cap_pf": mc_c, "clk_cap": cap, "leakage": cases,
            "low_freq": lows, "lowest": low, "quiet_energy_pj": quiet_pj,
            "tables_mc_low": tab2, "tables_mc_high": tab3,
            "job_wall_s": walls, "job_wall_sum_s": sum(walls.values()),
            "wall_s": time.time() - t0}
    (run_dir / f"{cell}_{corner}_div23.json").write_text(
        json.dumps({"record": rec, "runs": side}, indent=1, default=str) + "\n")
    return rec


def _comments(cell, tpl, searches, fm, cons, min_period, by_level, cases, low, s, d,
              quiet_pj, quiet_load) -> list[str]:
    """The cell's comment lines: what was measured and how (each names its method)."""
    hz = divider._hz

    def lim(x):
        return (f"up to {x['good']:.4g} ns, not at {x['bad']:.4g} ns" if x["bad"] else
                f"up to {x['good']:.4g} ns (the top of the search divides)")

    def rng(m):
        lo = low[m]
        return (f"divides by {m} at {hz(lo['divides_at'])}"
                + (f", not shown at {hz(lo['not_at'])}" if lo["not_at"] else " (the lowest tried)")
                + (f", again at {', '.join(hz(f) for f in lo['again'])}" if lo["again"] else "")
                + f", up to fmax {fm[m]['f_hz'] / 1e9:.3f} GHz")
    held = {lvl: ", ".join(f"MC {x['mc']} Q {x['q_set']} {'held' if x['held'] else 'lost'}"
                           for x in cases if x["clk"] == lvl) for lvl in (0, 1)}
    mpw = cons["rise_constraint"][0] + cons["fall_constraint"][0]
    c = d
    return [
        f"{cell}: 2/3 prescaler of two TSPC flip-flops, state IQ1 (S1), IQ2 (S2), Q = !S2; at "
        "each rising CLK edge S1 <= !(S1 | (!S2 & MC)), S2 <= !S1. MC low divides by 2, high by "
        "3; MC is sampled by the rising CLK edge on which Q falls. DYNAMIC: it needs CLK running "
        "within its frequency range.",
        f"Frequency range at this corner (flindra.prescaler.run at "
        f"{', '.join(hz(f) for f in c['low_freq_hz'])} in turn, down to the first that fails, "
        f"lab 4's node shunt, {c['low_measure']} measured periods; flindra.prescaler.fmax, the "
        f"lab-4 bench): {rng(2)}; {rng(3)}.",
        f"CLK transition (charz_seq.transition_search, all table loads, {s['period'] * 1e9:g} ns "
        f"period): MC low divides {lim(searches[2])}; MC high {lim(searches[3])}. Templates "
        f"{tpl['delay']}, {tpl['power']}, {tpl['mpw']}, {c['template']}: the kit's indices "
        f"scaled to end at {tpl['index_1'][-1]} ns (spec views.liberty.seq), CLK and MC "
        "max_transition.",
        "CLK->Q: delay CLK 50 % -> Q 50 %, transition Q 20-80 %, on copies of the extracted "
        "netlist with MC tied low (Q toggles each edge) and tied high (divides by 3); each entry "
        f"the greater of the two; the mean of the repeated edges after {s['settle']} periods, "
        f"CLK {s['period'] * 1e9:g} ns period 50 % duty.",
        "internal_power (related CLK, on Q): from the MC-low runs: rise_power = VDD energy over "
        "the CLK period in which Q rises less C_load x VDD^2, fall_power = over a period in "
        "which Q falls (flindra/charz_seq.py). Dividing by 3, one period in three has no Q edge: "
        f"its energy, {quiet_pj:.4g} pJ at CLK {tpl['index_1'][0]} ns and Q load {quiet_load} pF, "
        "is in no entry here.",
        "min_pulse_width: charz_seq's search (the greatest of its three runs) in both moduli, "
        f"the greater written. min_period {min_period:.4g} ns = the greatest of 1/fmax by 2 "
        f"({1e9 / fm[2]['f_hz']:.4g} ns), by 3 ({1e9 / fm[3]['f_hz']:.4g} ns) and the high + "
        f"low pulse at {tpl['mpw_index'][0]} ns ({mpw:.4g} ns).",
        "MC setup_rising / hold_rising: index_1 MC transition, index_2 CLK transition; the "
        "least time from MC's 50 % crossing to the sampling CLK edge's (setup), or from the "
        "edge to MC's (hold), at which that edge takes the new (setup) or still the old (hold) "
        "MC level, read from Q's next periods against the model; bisection of "
        f"{c['steps']} steps over +-{c['span'] * 1e9:g} ns, CLK {c['period'] * 1e9:g} ns period, "
        f"Q load {s['nominal_load_pf']} pF (flindra/charz_div23.py). rise_constraint: MC rising.",
        "MC capacitance: the charge MC's source delivers over its ramp / VDD (rise), takes back "
        f"over its fall (fall), MC {tpl['mpw_index'][0]} ns crossing {c['span'] * 1e9:g} ns "
        "before the sampling edge, CLK low. CLK capacitance: flindra.kitref.clk_cap_run (edge) "
        "at 1 GHz with MC tied low and high, the greater of each.",
        "leakage: static power with CLK stopped (flindra.kitref.leakage_cases, MC tied low: "
        "stopped after 2 clock counts one apart, MC tied high: after 3, so that each state of "
        f"its cycle is held once; the state held or lost: CLK low {held[0]}; CLK high "
        f"{held[1]}), so no `when` names Q or MC: each value is the greatest of its cases, "
        "cell_leakage_power the greater of the two.",
    ]


def main(argv: list[str] | None = None) -> int:
    return charz_seq.cli(argv, "python -m flindra.charz_div23", settings()["cell"], record)


if __name__ == "__main__":
    raise SystemExit(main())
