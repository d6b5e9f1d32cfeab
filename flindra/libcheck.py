"""Independent cross-check of a Liberty file: points of each entry re-simulated by benches of its own.

    check_cell(lib_path, cell, netlist, corner, run_dir, pool=None[, only]) -> [Result]
    python -m flindra.libcheck LIB CELL NETLIST CORNER RUN_DIR

Reads only the Liberty file (flindra.liberty read/cell/pin/timing/table/interp) and the cell's
SPICE netlist; it shares no code with the characterisers (flindra/charz.py, charz_seq.py,
charz_div23.py). Its benches (benches/chk_comb, chk_seq, chk_leak, chk_constraint, chk_pincap
.spice.j2) give every value by ngspice's own
.measure statements (TRIG/TARG, WHEN, FIND, INTEG, AVG); this module only chooses the points,
compares and decides. Tolerances and bench settings: spec.yaml views.crosscheck (reasons there).

Per Liberty entry type present for the cell, one point:
- combinational arc (timing_type combinational): cell_rise/cell_fall and rise/fall_transition at
  the table's grid point where rise and fall differ most (in tolerances; they must differ by more
  than twice the tolerance there, for both delay and transition, else CheckError: a swapped
  rise/fall could not be caught). The input edge is the one timing_sense names (positive_unate:
  output rise on input rise); the output must move the way the table says (else the Result fails:
  a wrong unateness). Side inputs hold a value that sensitises the arc (from `function`).
- internal_power rise_power/fall_power at the grid point where the internal energy is largest
  against C_load x VDD^2 (the subtraction best conditioned). rise_power = VDD energy over the
  output-rising window - C_load VDD^2; fall_power = VDD energy over the output-falling window;
  both less the static power of the state reached times the window (the definition of spec.yaml
  views.liberty.internal_power).
- pin rise/fall_capacitance at spec.yaml views.nominal: the charge the input source delivers over
  its ramp / VDD.
- leakage_power per `when`: VDD x I(VDD) held in that state (the inputs' own power added when
  spec says so); cell_leakage_power, when every `when` was simulated, against their mean (a
  combinational cell) or their greatest (a clocked cell, as its characterisers write it).
- clocked cells (ff groups on one rising-edge clock; next_state the inverted state, or (one ff)
  a data pin that can be tied to the inverted output, or constant levels of the other inputs
  under which Q toggles on every rising edge, found from the next_state functions (parse_bool;
  fl_div23_x1's two ffs: MC low); clear/preset tied inactive): rising_edge clock -> Q arc as above
  (the output must toggle), its internal power over the whole clock period of the event (the
  clock's rising and falling edges: a dynamic cell draws on both; less C_load VDD^2 when the
  output rises); min_pulse_width rise/fall_constraint at the table's first index and
  min_period: the clock pulse (or period) at fail_at x the written value must fail to divide and
  at pass_at x it must divide (a pulse width: in three clocks, every pulse that narrow and a
  lone narrow pulse in the even / odd periods of an otherwise 50 % clock; at pass_at all three
  must divide, at fail_at one must fail). "Divides" is judged here from .measure values (judge_division),
  with the lab-3 bench's definition: in each measured period Q crosses VDD/2 exactly once, Q
  sampled at sample_phase of each period (from the rising edge's 50 % point) alternates about
  VDD/2, and in each two periods Q reaches both rails within rail_margin. A cell that also
  divides by another modulus at other constant levels of those inputs (divider_modes;
  fl_div23_x1 with MC high: by 3) has every pulse and min_period run made in each mode as well
  (judge_sequence: the samples one phase of the machine's cycle, a crossing in each period where
  they change and in no other, both rails in every window of `modulus` periods): at pass_at
  every run of every mode must divide, at fail_at one must fail, so a value written for one
  mode only fails where another needs more. The arc, its power and the clock capacitance are
  simulated at the toggle level only (the characteriser of fl_div23_x1 writes the greater of
  its two moduli there; at the first CLK transition the two lie within 0.1 % of each other at
  every load at tt and ss, the side files of `make views VIEWS_INSTALL=1` at commit 3f752b4:
  far inside the tolerances).
- a toggle-level input of a clocked cell (fl_div23_x1's MC): pin rise/fall_capacitance at
  views.nominal = the charge its source delivers over its ramp / VDD, with CLK held LOW
  (PINCAP_CLOCK_LEVEL: there the first stage follows MC reversibly), the mean over two pulses
  with Q one toggle apart (benches/chk_pincap). Leakage: the clock runs (per clock level one
  per state of the cycle at those levels: 2 by 2, 3 by 3) are made with each toggle-level input
  held at each level (driven by a source, its power counted as an input's);
  a `when` naming only CLK then holds in the states of both MC levels, and the table value is
  compared with the GREATEST of every state it holds in (reduce_states; the clocked cells'
  characterisers write the greatest state a stopped clock leaves: a dynamic cell holds none),
  each state listed in the note; a state whose output settled between the levels counts for a
  `when` that does not name the output.
- setup_rising / hold_rising rise_constraint (the pin 0 -> 1) and fall_constraint (1 -> 0) of a
  toggle-level input, at the tables' FIRST index (pin and clock transition 0.0186 ns here: the
  views.nominal transition, and the point where a value depends least on the level at which
  the pin's gates switch; the load views.nominal): the pin's change (its 50 % point) placed at
  written + margin before (setup) / after (hold) the deciding edge's 50 % point must give the
  passing outcome (setup: the edge takes the NEW level; hold: it keeps the OLD), at written -
  margin it must not; margin = max(rel x |written|, abs_ns) of spec.yaml
  views.crosscheck.constraint (constraint_margin; CheckError when the entry is missing). From
  the ff next_state functions (constraint_model): the deciding state (the one whose next state
  depends on the pin: fl_div23_x1's (S1, S2) = (0, 0), Q high), at which Q falls whichever
  level is taken, and the Q sequence after it for either level with the pin held at the new
  level after. Per edge of the pin one probe run with the pin held at the old level finds the
  deciding edge after settle_cycles as the rising edge at which Q falls (locate_deciding; the
  probe must divide as the old level's cycle says, else the runs are not made and the entries
  fail), then one run per value and side (benches/chk_constraint, the same clock: 50 %, of
  constraint.period_ns, longer where the change and its ramps need it inside the period around
  the edge or an arc run's half period is longer); the run confirms the edge itself (Q high in
  the period before it, else CheckError) and its
  .measure values decide (constraint_outcome): a level is taken when Q sampled at sample_phase
  of each of 3 cycles' periods from the edge is that level's sequence, each period has at most
  one crossing of VDD/2 and reaches the rail its sample reads; anything else is "undecided",
  which fails the check on either side (at -margin the other level must be taken cleanly).
  Catches a value written at 2x (a true value above abs_ns) or 0.5x (above 2 x abs_ns), rise
  and fall or setup and hold swapped, the least of two written where the greater belongs: wherever the written and the true value lie more than a
  margin apart at that point (rel < 0.5 is demanded of the spec for the 2x case).

A Liberty, netlist or ngspice output that is missing or garbled raises CheckError; a figure
outside its tolerance, and a constraint run that Q leaves undecided, is a Result with ok False.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from flindra import liberty, pex, sim
from flindra.config import CheckError, Miss, rail_short, spec

ENTRY_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
              "fall_transition": "transition", "rise_power": "power", "fall_power": "power",
              "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
              "leakage_power": "leakage", "cell_leakage_power": "leakage",
              "min_pulse_width": "pulse", "min_period": "pulse", "function": "function",
              "setup_rising": "constraint", "hold_rising": "constraint"}
KINDS = ("delay", "transition", "power", "capacitance", "leakage", "pulse", "constraint")
# the outcome at which a setup / hold constraint passes: the deciding edge takes the NEW level of
# the constrained pin (setup: the change came early enough) / keeps the OLD level (hold: late enough)
CONSTRAINT_PASS = {"setup_rising": "new", "hold_rising": "old"}
OUTCOMES = ("new", "old", "undecided")
SUPPLY_NODE = {"VDD": "vdd", "VPB": "vdd", "VSS": "0", "VNB": "0"}
# the Liberty header the benches assume (thresholds in %, units)
HEADER_WANT = {"time_unit": "1ns", "capacitive_load_unit": "1,pf", "leakage_power_unit": "1pW",
               "voltage_unit": "1V", "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
               "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
               "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
               "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80}
RAMP_PER_TRANSITION = 1 / 0.6
TRANSITION_VARS = ("input_net_transition", "input_transition_time")     # a linear 0-100 % ramp lasts the 20-80 % transition / 0.6


class Result(NamedTuple):
    entry: str          # Liberty entry: cell_rise, rise_power, rise_capacitance, leakage_power, ...
    arc: str            # "A->Y", "CLK->Q", a pin, or a `when`
    point: str          # where it was simulated
    table: float        # the Liberty value (Liberty units: ns, pF, pJ, pW)
    sim: float | None   # the simulated value (same units); None where none could be measured
    tol: float          # allowed |sim - table| (same units); pulses: the factor applied
    ok: bool
    note: str = ""

    def render(self) -> str:
        s = "-" if self.sim is None else f"{self.sim:.6g}"
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.entry:18s} {self.arc:14s} table {self.table:.6g} "
                f"sim {s} tol {self.tol:.4g} at {self.point}" + (f" ({self.note})" if self.note else ""))


# --------------------------------------------------------------------------------------------
# spec

def settings() -> dict:
    """spec.yaml views.crosscheck, checked."""
    try:
        c = spec()["views"]["crosscheck"]
        s = {k: {kk: float(vv) if not isinstance(vv, bool) else vv for kk, vv in c[k].items()}
             for k in KINDS if k != "constraint"}
        # the setup/hold margin: read here, demanded only where a constraint is checked
        # (constraint_margin raises CheckError when it is missing)
        con = c.get("constraint")
        s["constraint"] = None if con is None else {kk: float(vv) for kk, vv in con.items()}
        b = c["bench"]
        bench = {k: float(b[k]) for k in ("lead_ns", "settle_factor", "settle_min_ns", "tail_ns",
                                          "steps_per_edge", "rail_margin", "sample_phase",
                                          "other_phase_ns", "lone_period_ns", "rshunt_ohm", "clock_tolerance",
                                          "points_per_period")}
        bench.update({k: int(b[k]) for k in ("settle_cycles", "measure_cycles",
                                             "arc_settle_cycles", "arc_measure_cycles")})
        lk = c["leakage_bench"]
        leak = {k: float(lk[k]) for k in ("hold_us", "avg_us", "settle_max", "tstep_ns",
                                          "rshunt_ohm", "period_ns")}
        leak["warmup_cycles"] = int(lk["warmup_cycles"])
        nominal = spec()["views"]["nominal"]
        nom = {"transition_ns": float(nominal["transition_ns"]), "load_pf": float(nominal["load_pf"])}
    except (KeyError, TypeError, ValueError, AttributeError) as exc:
        raise CheckError(f"spec.yaml views.crosscheck incomplete: {exc!r}") from exc
    for k in ("delay", "transition"):
        if set(s[k]) != {"rel", "abs_ns"}:
            raise CheckError(f"spec.yaml views.crosscheck.{k}: want rel and abs_ns")
    for k in ("power", "capacitance", "leakage"):
        if "rel" not in s[k]:
            raise CheckError(f"spec.yaml views.crosscheck.{k}: no rel")
    con = s["constraint"]
    if con is not None and (set(con) != {"rel", "abs_ns", "period_ns"} or not 0 < con["rel"] < 0.5
                            or not 0 < con["abs_ns"] < 1 or not 0 < con["period_ns"] < 1000):
        # rel < 0.5: a value written at 2x lies more than its margin above the true one
        raise CheckError(f"spec.yaml views.crosscheck.constraint: want rel (0 .. 0.5), abs_ns "
                         f"(0 .. 1) and period_ns (0 .. 1000): {con}")
    p = s["pulse"]
    if not (0 < p.get("fail_at", 0) < 1 < p.get("pass_at", 0)):
        raise CheckError(f"spec.yaml views.crosscheck.pulse: want 0 < fail_at < 1 < pass_at: {p}")
    if not (0 < bench["rail_margin"] < 0.5 and 0 < bench["sample_phase"] < 1
            and bench["settle_cycles"] >= 1 and bench["measure_cycles"] >= 4
            and bench["arc_measure_cycles"] >= 2 and bench["steps_per_edge"] >= 4
            and 0 < bench["tail_ns"] < bench["settle_min_ns"]):
        raise CheckError(f"spec.yaml views.crosscheck.bench out of range: {bench}")
    if not (0 < 2 * leak["avg_us"] < leak["hold_us"] and 0 < leak["settle_max"] < 1):
        raise CheckError(f"spec.yaml views.crosscheck.leakage_bench out of range: {leak}")
    return {**s, "bench": bench, "leak": leak, "nominal": nom}


# --------------------------------------------------------------------------------------------
# the judge (pure)

def tolerance(kind: str, table: float, s: dict) -> float:
    """Allowed |sim - table| of an entry of `kind`: max(rel x |table|, abs)."""
    t = s[kind]
    floor = t.get("abs_ns", t.get("abs", 0.0))
    return max(t["rel"] * abs(table), floor)


def judge(entry: str, arc: str, point: str, table: float, simulated: float | None, s: dict,
          note: str = "") -> Result:
    """One figure against its table value; a missing simulated value fails (with the note)."""
    kind = ENTRY_KIND[entry]
    if not (isinstance(table, (int, float)) and math.isfinite(table)):
        raise CheckError(f"{entry} {arc}: table value {table!r} is not a number")
    tol = tolerance(kind, table, s)
    if simulated is None:
        return Result(entry, arc, point, table, None, tol, False, note or "not measured")
    if not math.isfinite(simulated):
        raise CheckError(f"{entry} {arc}: simulated value {simulated!r} is not finite")
    return Result(entry, arc, point, table, simulated, tol, abs(simulated - table) <= tol, note)


def judge_pulse(entry: str, arc: str, written: float, factor: float, divides: bool,
                reason: str = "") -> Result:
    """A pulse width or period tried at factor x the written value: below 1 it must fail to
    divide (the written value is not pessimistic by more than the margin), above 1 it must
    divide (it is enough: a min written for a max fails here)."""
    if not isinstance(divides, bool):
        raise CheckError(f"{entry} {arc}: division at {factor} x undecided ({divides!r})")
    want = factor > 1
    what = "divides" if divides else "does not divide"
    return Result(entry, arc, f"{factor:g} x written", written, written * factor, factor,
                  divides == want, f"{what}; must {'' if want else 'not '}divide. {reason}".strip())


def order_separation(a: float, b: float, kind: str, s: dict) -> float:
    """|a - b| in units of twice the kind's absolute tolerance floor (2 x 2 ps): above 1, the
    rise/fall order check (judge_order) tells a swapped pair from a right one."""
    return abs(a - b) / (2 * tolerance(kind, 0.0, s))


def judge_order(kind: str, arc: str, point: str, tab_rise: float, tab_fall: float,
                sim_rise: float | None, sim_fall: float | None) -> Result:
    """Rise/fall order: the simulated rise - fall difference must lie within half of the table's
    own rise - fall difference of it. A table with rise and fall swapped has the opposite
    difference, 2 x |diff| away: it fails, also where rise and fall lie closer together than the
    value tolerance (a symmetric cell such as fl_schm_inv_x1). The two values of each side come
    from one run, so the method's error on their difference is far below |diff| (>= 4 ps)."""
    d_tab = tab_rise - tab_fall
    entry = "cell_rise-cell_fall" if kind == "delay" else "rise-fall_transition"
    if sim_rise is None or sim_fall is None:
        return Result(entry, arc, point, d_tab, None, abs(d_tab) / 2, False, "a side was not measured")
    d_sim = sim_rise - sim_fall
    return Result(entry, arc, point, d_tab, d_sim, abs(d_tab) / 2, abs(d_sim - d_tab) <= abs(d_tab) / 2,
                  "rise minus fall: a swapped rise/fall reads the opposite sign")


def pick_arc_point(cr, cf, rt, ft, s: dict) -> tuple[int, int, float, float]:
    """(i, j, delay separation, transition separation) of the grid point where cell_rise and
    cell_fall, and rise_ and fall_transition, differ most in absolute terms (the lesser
    order_separation the greatest): there the rise/fall order check (judge_order) catches a swap.
    CheckError if at that point either differs by no more than twice its absolute tolerance
    floor (4 ps): a swapped rise/fall could not be caught."""
    cr, cf, rt, ft = (np.asarray(x, float) for x in (cr, cf, rt, ft))
    if not (cr.shape == cf.shape == rt.shape == ft.shape) or cr.ndim != 2 or cr.size == 0:
        raise CheckError(f"arc tables of unequal shape: {cr.shape} {cf.shape} {rt.shape} {ft.shape}")
    best = None
    for i in range(cr.shape[0]):
        for j in range(cr.shape[1]):
            sd = order_separation(cr[i, j], cf[i, j], "delay", s)
            st = order_separation(rt[i, j], ft[i, j], "transition", s)
            if best is None or min(sd, st) > min(best[2], best[3]):
                best = (i, j, sd, st)
    i, j, sd, st = best
    if sd <= 1 or st <= 1:
        raise CheckError(f"no grid point where cell_rise and cell_fall (separation {sd:.2f}) and "
                         f"rise_ and fall_transition ({st:.2f}) both differ by more than twice "
                         "the absolute tolerance: a swapped rise/fall could not be caught")
    return i, j, sd, st


def pick_power_point(power, loads, vdd: float) -> tuple[int, int]:
    """Grid point where |internal energy| / (C_load x VDD^2) is greatest (pJ / (pF V^2))."""
    p = np.abs(np.asarray(power, float))
    c = np.asarray(loads, float)[None, :] * vdd ** 2
    if p.ndim != 2 or p.shape[1] != c.shape[1]:
        raise CheckError(f"power table of shape {p.shape} for {c.shape[1]} loads")
    i, j = np.unravel_index(int(np.argmax(p / c)), p.shape)
    return int(i), int(j)


def _check_measured(samples, windows, period: float, vdd: float, rail_margin: float) -> None:
    """CheckError when a sample or a window extreme of Q was not measured or the bench's period,
    VDD or rail margin cannot be judged with."""
    if any(x is None or not math.isfinite(x) for x in samples):
        raise CheckError("division: a sample of Q was not measured")
    if any(x is None or not math.isfinite(x) for w in windows for x in w):
        raise CheckError("division: Q's extreme in a window was not measured")
    if not (period > 0 and vdd > 0 and 0 < rail_margin < 0.5):
        raise CheckError(f"division: period {period}, VDD {vdd}, rail margin {rail_margin}")


def _rail_miss(windows, vdd: float, rail_margin: float, per: int) -> str | None:
    """The reason of the first window of `per` measured periods in which Q does not reach both
    rails within rail_margin, or None."""
    hi_v, lo_v = vdd * (1 - rail_margin), vdd * rail_margin
    for j, (qmax, qmin) in enumerate(windows):
        if qmax < hi_v or qmin > lo_v:
            return (f"in measured periods {per * j + 1}..{per * (j + 1)} Q "
                    f"{rail_short(qmax, qmin, hi_v, lo_v)}: Q does not reach the rail")
    return None


def judge_division(samples, crossings, windows, t_from: float, period: float, vdd: float,
                   rail_margin: float) -> tuple[bool, str]:
    """(divides, reason) from .measure values: samples = Q at the sample phase of each of M
    measured periods; crossings = times of Q's crossings of VDD/2 number 1..M+1 after t_from
    (None where ngspice found none); windows = (max, min) of Q over each two measured periods.
    Divides, as the lab-3 bench judges (flindra.divider.judge_division): crossing n lies in
    period n (exactly one crossing per period, none more in the window), the samples read at
    VDD/2 alternate, and in each two periods Q reaches both rails within rail_margin."""
    m = len(samples)
    if m < 2 or len(crossings) != m + 1 or len(windows) != m // 2:
        raise CheckError(f"division: {m} samples, {len(crossings)} crossings and {len(windows)} "
                         "windows (want M, M+1 and M/2)")
    _check_measured(samples, windows, period, vdd, rail_margin)
    for n in range(1, m + 1):
        c = crossings[n - 1]
        lo, hi = t_from + (n - 1) * period, t_from + n * period
        if c is None:
            return False, f"Q crossed VDD/2 only {n - 1} times in {m} periods"
        if not lo <= c < hi:
            return False, (f"Q's crossing {n} at {c:.5g} s lies outside period {n} "
                           f"({lo:.5g} .. {hi:.5g} s): not one crossing per period")
    extra = crossings[m]
    if extra is not None and extra < t_from + m * period:
        return False, "Q crossed VDD/2 more than once in a period"
    miss = _rail_miss(windows, vdd, rail_margin, 2)
    if miss:
        return False, miss
    bits = [int(v > vdd / 2) for v in samples]
    if any(a == b for a, b in zip(bits, bits[1:])):
        return False, f"Q sampled {''.join(map(str, bits))}: does not alternate"
    return True, f"divides: one crossing per period over {m} periods, samples {''.join(map(str, bits))}"


def judge_sequence(samples, crossings, windows, t_from: float, period: float, vdd: float,
                   rail_margin: float, seqs: list, modulus: int) -> tuple[bool, str]:
    """(divides, reason) of a divider that is not a toggle (fl_div23_x1 with MC high: by 3) from
    .measure values, as judge_division judges a toggle: samples = Q at the sample phase of each
    of M measured periods; crossings = times of Q's crossings of VDD/2 number 1..M+1 after
    t_from; windows = (max, min) of Q over each `modulus` measured periods; seqs = the Q bits the
    ff machine gives over the period before t_from and the M measured ones (M + 1 bits; one per
    phase of its cycle). Divides: the samples are one of seqs, Q crosses VDD/2 once in each
    period whose bit differs from the one before and in no other (no crossing beyond), and in
    each window Q reaches both rails within rail_margin."""
    m = len(samples)
    if m < modulus or m % modulus or len(crossings) != m + 1 or len(windows) != m // modulus:
        raise CheckError(f"division by {modulus}: {m} samples, {len(crossings)} crossings and "
                         f"{len(windows)} windows (want M a multiple of {modulus}, M+1, M/{modulus})")
    if not seqs or any(len(q) != m + 1 or set(q) - {0, 1} for q in seqs):
        raise CheckError(f"division by {modulus}: expected sequences of {m + 1} bits wanted")
    _check_measured(samples, windows, period, vdd, rail_margin)
    bits = [int(v > vdd / 2) for v in samples]
    match = [q for q in seqs if q[1:] == bits]
    if not match:
        return False, (f"Q sampled {''.join(map(str, bits))}: none of the machine's sequences "
                       f"dividing by {modulus} ({', '.join(''.join(map(str, q[1:])) for q in seqs)})")
    q = match[0]
    want = [k for k in range(m) if q[k + 1] != q[k]]
    for n, k in enumerate(want, 1):
        c = crossings[n - 1]
        lo, hi = t_from + k * period, t_from + (k + 1) * period
        if c is None or not lo <= c < hi:
            return False, (f"Q's crossing {n} at {c} s is not in measured period {k + 1} "
                           f"({lo:.5g} .. {hi:.5g} s), where its samples change")
    extra = crossings[len(want)]
    if extra is not None and extra < t_from + m * period:
        return False, f"Q crossed VDD/2 {len(want) + 1} or more times in {m} periods, {len(want)} expected"
    miss = _rail_miss(windows, vdd, rail_margin, modulus)
    if miss:
        return False, miss
    return True, (f"divides by {modulus}: samples {''.join(map(str, bits))}, "
                  f"{len(want)} crossings where they change")


def constraint_margin(written: float, s: dict) -> float:
    """The margin of a setup/hold check at a written value (ns): max(rel x |written|, abs_ns) of
    spec.yaml views.crosscheck.constraint; CheckError when that entry is missing."""
    t = s.get("constraint")
    if t is None:
        raise CheckError("spec.yaml views.crosscheck.constraint is missing (want rel, abs_ns, period_ns): "
                         "the setup_rising / hold_rising check cannot run")
    if isinstance(written, bool) or not isinstance(written, (int, float)) or not math.isfinite(written):
        raise CheckError(f"constraint value {written!r} is not a number")
    return max(t["rel"] * abs(written), t["abs_ns"])


def judge_constraint(entry: str, arc: str, written: float, margin: float, side: int,
                     outcome: str, reason: str = "") -> Result:
    """A setup_rising / hold_rising value tried with the constrained pin's change placed at
    written + side x margin (setup: that long before the deciding clock edge; hold: that long
    after it). At +margin the outcome must be the passing one (CONSTRAINT_PASS: setup takes the
    new level, hold keeps the old), at -margin it must be the other level, taken cleanly. An
    undecided outcome (Q took neither level cleanly) fails on either side: it shows neither
    that the value holds nor that it is needed."""
    if entry not in CONSTRAINT_PASS:
        raise CheckError(f"{entry}: not a constraint this check knows ({', '.join(CONSTRAINT_PASS)})")
    if side not in (1, -1):
        raise CheckError(f"{entry} {arc}: side {side!r}, want +1 or -1")
    if outcome not in OUTCOMES:
        raise CheckError(f"{entry} {arc}: outcome {outcome!r} undecided by the bench")
    if not (isinstance(margin, (int, float)) and math.isfinite(margin) and margin > 0):
        raise CheckError(f"{entry} {arc}: margin {margin!r}")
    want = side > 0
    passing = outcome == CONSTRAINT_PASS[entry]
    ok = outcome != "undecided" and passing == want
    took = {"new": "took the new level", "old": "kept the old level",
            "undecided": "took neither level cleanly (undecided: fails on either side)"}[outcome]
    need = "take the new level" if entry == "setup_rising" else "keep the old level"
    other = "keep the old level" if entry == "setup_rising" else "take the new level"
    return Result(entry, arc, f"written {'+' if want else '-'} margin", written,
                  written + side * margin, margin, ok,
                  f"the deciding edge {took}; must {need if want else other}. {reason}".strip())


def constraint_outcome(before: float | None, samples, windows, crossings, t50, want: dict,
                       vdd: float, rail_margin: float) -> tuple[str, str]:
    """Which level the deciding edge took ("new", "old" or "undecided", and why), from .measure
    values: before = Q sampled in the period before the deciding edge; samples and windows
    (max, min) = Q in the n periods from the deciding edge on (period k from t50[k] to
    t50[k+1], n + 1 times); crossings = the times of Q's crossings of VDD/2 number 1..n+1 after
    t50[0] (None where there was none); want = {"old": bits, "new": bits}, the Q sample bits
    the ff next_state functions give for either level taken (the pin held at the new level
    after). A level is taken when the bits are its sequence, Q crosses VDD/2 at most once in
    each period and reaches the rail its sample reads in each (within rail_margin x VDD).
    CheckError if Q was not high before the edge (the run does not show a deciding edge where
    its probe found one) or a value is missing."""
    n = len(samples)
    if not (n >= 2 and len(windows) == n and len(crossings) == n + 1 and len(t50) == n + 1
            and set(want) == {"old", "new"} and all(len(w) == n for w in want.values())):
        raise CheckError(f"constraint outcome: {n} samples, {len(windows)} windows, "
                         f"{len(crossings)} crossings, {len(t50)} period starts, expected bits "
                         f"{ {k: len(v) for k, v in want.items()} }")
    if want["old"] == want["new"]:
        raise CheckError("constraint outcome: the old and the new level give the same Q sequence")
    if any(x is None or not math.isfinite(x) for x in list(samples) + [v for w in windows for v in w]):
        raise CheckError("constraint outcome: a sample or extreme of Q was not measured")
    if not (vdd > 0 and 0 < rail_margin < 0.5):
        raise CheckError(f"constraint outcome: VDD {vdd}, rail margin {rail_margin}")
    if before is None or not before > vdd / 2:
        raise CheckError(f"Q at {before} V in the period before the deciding edge, not high: the run "
                         "does not show the deciding edge its probe run found")
    hi_v, lo_v = vdd * (1 - rail_margin), vdd * rail_margin
    bits = [int(v > vdd / 2) for v in samples]
    text = "".join(map(str, bits))
    for k, (b, (qmax, qmin)) in enumerate(zip(bits, windows)):
        if (b and qmax < hi_v) or (not b and qmin > lo_v):
            short = rail_short(qmax if b else None, None if b else qmin, hi_v, lo_v)
            return "undecided", (f"Q sampled {text} from the deciding edge; in period {k} it reads "
                                 f"{b} but is {short}: not at the rail")
    counts = [0] * n
    for c in crossings:
        if c is None or c >= t50[n]:
            continue
        k = int(np.searchsorted(np.asarray(t50, float), c, side="right")) - 1
        if k < 0:
            raise CheckError(f"constraint outcome: a crossing at {c} s before the deciding edge")
        counts[k] += 1
    many = [k for k, m in enumerate(counts) if m > 1]
    if many:
        return "undecided", f"Q crossed VDD/2 {counts[many[0]]} times in period {many[0]} after the deciding edge"
    for name in ("new", "old"):
        if bits == list(want[name]):
            return name, f"Q sampled {text} from the deciding edge on: the {name} level's sequence"
    return "undecided", (f"Q sampled {text} from the deciding edge on: neither the old level's "
                         f"{''.join(map(str, want['old']))} nor the new level's "
                         f"{''.join(map(str, want['new']))}")


def locate_deciding(samples, windows, settle: int, cycle_bits, vdd: float,
                    rail_margin: float) -> tuple[int | None, str]:
    """(k, why) of a probe run (the constrained pin held at its old level): k = the first rising
    edge after `settle` periods at which Q falls (sampled high in period k-1, low in period k),
    the deciding edge the ff next_state functions put where Q falls; None (with why) when Q does
    not follow the old level's cycle of sample bits cycle_bits (from the deciding edge's period
    on) in every period from `settle` on, or misses a rail."""
    m, L = len(samples), len(cycle_bits)
    if len(windows) != m or L < 2 or not 1 <= settle < m - L:
        raise CheckError(f"probe: {m} samples, {len(windows)} windows, settle {settle}, cycle {L}")
    if any(x is None or not math.isfinite(x) for x in list(samples) + [v for w in windows for v in w]):
        raise CheckError("probe: a sample or extreme of Q was not measured")
    bits = [int(v > vdd / 2) for v in samples]
    text = "".join(map(str, bits[settle:]))
    hi_v, lo_v = vdd * (1 - rail_margin), vdd * rail_margin
    for k in range(settle, m):
        qmax, qmin = windows[k]
        if (bits[k] and qmax < hi_v) or (not bits[k] and qmin > lo_v):
            short = rail_short(qmax if bits[k] else None, None if bits[k] else qmin, hi_v, lo_v)
            return None, (f"with the pin held, Q in period {k} reads {bits[k]} but is {short}: "
                          "not at the rail")
    found = [k for k in range(settle + 1, settle + 1 + L) if bits[k - 1] == 1 and bits[k] == 0]
    if not found:
        return None, f"with the pin held, Q sampled {text} from period {settle} on: no fall in {L} periods"
    d = found[0]
    want = [cycle_bits[(k - d) % L] for k in range(settle, m)]
    if bits[settle:] != want:
        return None, (f"with the pin held, Q sampled {text} from period {settle} on, not the "
                      f"cycle {''.join(map(str, want))} of the ff next_state functions")
    return d, f"Q falls at rising edge {d} (Q sampled {text} from period {settle} on)"


# --------------------------------------------------------------------------------------------
# Liberty boolean expressions (function, when, clear): a small parser

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])")


def parse_bool(expr: str):
    """(names, f) of a Liberty boolean expression: f(values: {name: 0/1}) -> 0/1. Operators:
    ! and postfix ' (not), & * and juxtaposition (and), | + (or), ^ (xor), parentheses."""
    text = str(expr).strip().strip('"')
    toks, pos = [], 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                break
            raise CheckError(f"cannot read the Liberty expression {expr!r} at {text[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
    names: set[str] = set()
    at = [0]

    def peek():
        return toks[at[0]] if at[0] < len(toks) else None

    def take():
        at[0] += 1
        return toks[at[0] - 1]

    def primary():
        t = peek()
        if t is None:
            raise CheckError(f"Liberty expression {expr!r} ends early")
        take()
        if t == "!":
            f = primary()
            node = lambda v, f=f: 1 - f(v)
        elif t == "(":
            node = alt()
            if take_is(")") is False:
                raise CheckError(f"Liberty expression {expr!r}: unbalanced parentheses")
        elif t in ("0", "1"):
            node = lambda v, k=int(t): k
        elif re.match(r"[A-Za-z_]", t):
            names.add(t)
            node = lambda v, n=t: int(v[n])
        else:
            raise CheckError(f"Liberty expression {expr!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            node = lambda v, f=node: 1 - f(v)
        return node

    def take_is(t):
        if peek() == t:
            take()
            return True
        return False

    def conj():
        node = primary()
        while peek() is not None and (peek() in ("&", "*") or peek() == "!" or peek() == "("
                                      or re.match(r"[A-Za-z_01]", peek())):
            if peek() in ("&", "*"):
                take()
            rhs = primary()
            node = lambda v, a=node, b=rhs: a(v) & b(v)
        return node

    def xor():
        node = conj()
        while take_is("^"):
            rhs = conj()
            node = lambda v, a=node, b=rhs: a(v) ^ b(v)
        return node

    def alt():
        node = xor()
        while peek() in ("|", "+"):
            take()
            rhs = xor()
            node = lambda v, a=node, b=rhs: a(v) | b(v)
        return node

    if not toks:
        raise CheckError(f"empty Liberty expression {expr!r}")
    f = alt()
    if at[0] != len(toks):
        raise CheckError(f"Liberty expression {expr!r}: unexpected {toks[at[0]]!r}")
    return names, f


def _assignments(names):
    names = sorted(names)
    for k in range(2 ** len(names)):
        yield {n: (k >> i) & 1 for i, n in enumerate(names)}


# --------------------------------------------------------------------------------------------
# the ff groups as a state machine (the model the clocked benches expect of the cell)

class Machine(NamedTuple):
    clock: str          # clocked_on of every ff group
    state: tuple        # the state variables (each ff's first name, IQ), in file order
    inverse: dict       # each ff's second name (IQN) -> its IQ
    nxt: dict           # IQ -> next_state function of {IQ.., IQN.., input pins, outputs}
    inputs: tuple       # the input pins the next_state functions name
    outputs: dict = {}  # an output pin a next_state names -> its function of the state


def ff_machine(cg, pins) -> Machine:
    """The cell's ff groups as a machine clocked on one rising-edge pin; CheckError for what the
    benches cannot run (no ff, two clocks, a next_state naming neither a state nor an input)."""
    cell = liberty._arg(cg)
    ffs = cg.get_groups("ff")
    if not ffs:
        raise CheckError(f"{cell}: no ff group")
    state, inverse, nxt, clocks = [], {}, {}, set()
    for ff in ffs:
        if len(ff.args) != 2:
            raise CheckError(f"{cell}: ff group with {ff.args}, want (IQ, IQN)")
        iq, iqn = (_s(a) for a in ff.args)
        if iq in state or iq in inverse or iqn in state or iqn in inverse or iq == iqn:
            raise CheckError(f"{cell}: ff ({iq}, {iqn}) repeats a state name")
        state.append(iq)
        inverse[iqn] = iq
        if ff["clocked_on"] is None or ff["next_state"] is None:
            raise CheckError(f"{cell}: ff ({iq}, {iqn}) without clocked_on or next_state")
        clocks.add(_s(ff["clocked_on"]))
        nxt[iq] = parse_bool(_s(ff["next_state"]))
    if len(clocks) != 1:
        raise CheckError(f"{cell}: ff groups clocked on {sorted(clocks)} (one rising-edge clock pin "
                         "is supported)")
    clock = clocks.pop()
    if clock not in pins:
        raise CheckError(f"{cell}: clocked_on {clock!r} is not a pin (only a rising-edge clock "
                         "pin is supported)")
    known = set(state) | set(inverse)
    inputs, outputs = set(), {}
    for iq, (names, _) in nxt.items():
        for n in names - known:
            if n in pins and _s(pins[n]["direction"]) == "output" and pins[n]["function"] is not None:
                # an output pin whose function is of the state only (fl_div23_x1: Q = IQN2,
                # written so because OpenSTA warns on an ff variable declared later)
                onames, of = parse_bool(_s(pins[n]["function"]))
                if not onames <= known:
                    raise CheckError(f"{cell}: next_state of {iq} names output {n}, whose function "
                                     f"{_s(pins[n]['function'])} is not of the state alone")
                outputs[n] = of
                continue
            if n not in pins or n == clock or _s(pins[n]["direction"]) != "input":
                raise CheckError(f"{cell}: next_state of {iq} names {n}, neither a state nor an input pin")
            inputs.add(n)
    return Machine(clock, tuple(state), inverse, {k: f for k, (_, f) in nxt.items()},
                   tuple(sorted(inputs)), outputs)


def _state_values(m: Machine, bits: tuple, inputs: dict) -> dict:
    v = dict(inputs)
    for iq, b in zip(m.state, bits):
        v[iq] = b
    for iqn, iq in m.inverse.items():
        v[iqn] = 1 - v[iq]
    for p, f in m.outputs.items():
        v[p] = f(v)
    return v


def machine_step(m: Machine, bits: tuple, inputs: dict) -> tuple:
    """The state after a rising clock edge with the inputs at these levels."""
    v = _state_values(m, bits, inputs)
    return tuple(m.nxt[iq](v) for iq in m.state)


def _starts(m: Machine):
    return [tuple((k >> i) & 1 for i in range(len(m.state))) for k in range(2 ** len(m.state))]


def toggle_levels(m: Machine, out_f, free: list[str], fixed: dict, settle: int) -> dict | None:
    """The first constant levels of the free inputs (all low first) under which the output
    toggles on every rising edge after at most `settle` edges, from every start state."""
    for a in _assignments(free):
        inputs = {**fixed, **a}
        ok = True
        for s in _starts(m):
            qs = []
            for k in range(settle + 5):
                s = machine_step(m, s, inputs)
                if k >= settle - 1:
                    qs.append(out_f(_state_values(m, s, inputs)))
            if any(x == y for x, y in zip(qs, qs[1:])):
                ok = False
                break
        if ok:
            return a
    return None


def divider_modes(m: Machine, out_f, free: list[str], fixed: dict) -> list[dict]:
    """Every constant level of the free inputs under which the machine divides: from every start
    state it ends in one cycle (the same one, up to its phase) in which the output changes twice
    (once up, once down). [{"levels": {pin: 0/1}, "modulus": cycle length, "cycle": the output's
    bits over the cycle}] in the order of _assignments (fl_div23_x1: MC low by 2, MC high by 3)."""
    out = []
    for a in _assignments(free):
        inputs = {**fixed, **a}
        cycles = set()
        for s0 in _starts(m):
            st = s0
            for _ in range(2 ** len(m.state)):
                st = machine_step(m, st, inputs)
            c = [st]
            while (st := machine_step(m, st, inputs)) != c[0]:
                c.append(st)
            k = c.index(min(c))                 # one phase for every start: the same cycle
            cycles.add(tuple(c[k:] + c[:k]))
        if len(cycles) != 1:
            continue
        cyc = cycles.pop()
        bits = [out_f(_state_values(m, st, inputs)) for st in cyc]
        if sum(x != y for x, y in zip(bits, bits[1:] + bits[:1])) == 2:
            out.append({"levels": dict(a), "modulus": len(cyc), "cycle": bits})
    return out


def constraint_model(m: Machine, out_f, pin: str, fixed: dict, old: int, new: int) -> dict:
    """From the ff next_state functions, for a change of `pin` from old to new (the other inputs
    at `fixed`): the cycle every start state ends in with the pin held at old, its one deciding
    state (the next state depends on the pin), at which Q falls whichever level the edge takes
    (so a run finds the deciding edge where Q falls); the Q bits of that cycle from the deciding
    edge's period on; the Q bits in n_obs periods from the deciding edge if it takes the old or
    the new level with the pin held at new after (n_obs = 3 cycles of the longer of the two
    levels' cycles: the division after the edge is seen for two of them). CheckError where the
    bench cannot decide (no or several deciding states, Q not falling there, equal sequences)."""
    n = len(m.state)

    def step(s, level):
        return machine_step(m, s, {**fixed, pin: level})

    def q(s):
        return out_f(_state_values(m, s, {**fixed, pin: old}))

    def cycle(level):
        found = None
        for s0 in _starts(m):
            s = s0
            for _ in range(2 ** n):
                s = step(s, level)
            c = [s]
            while (s := step(s, level)) != c[0]:
                c.append(s)
            if found is None:
                found = c
            elif set(c) != set(found):
                raise CheckError(f"with {pin} held at {level} the ff next_state functions end in more "
                                 "than one cycle: a run could not tell which")
        return found

    cyc = cycle(old)
    deciding = [s for s in cyc if step(s, 0) != step(s, 1)]
    if len(deciding) != 1:
        raise CheckError(f"with {pin} held at {old}, {len(deciding)} states of the cycle depend on "
                         f"{pin} (want one deciding state)")
    sd = deciding[0]
    if q(sd) != 1 or q(step(sd, 0)) != 0 or q(step(sd, 1)) != 0:
        raise CheckError(f"Q does not fall at the deciding edge of {pin} whichever level it takes: "
                         "the bench locates that edge by Q's fall")
    i = cyc.index(sd)
    order = cyc[i + 1:] + cyc[:i + 1]           # the states after the deciding edge, in turn
    cycle_bits = [q(s) for s in order]
    falls = sum(1 for a, b in zip(cycle_bits, cycle_bits[1:] + cycle_bits[:1]) if a == 1 and b == 0)
    if falls != 1:
        raise CheckError(f"with {pin} held at {old} Q falls {falls} times per cycle: the bench "
                         "locates the deciding edge by Q's one fall")
    n_obs = 3 * max(len(cyc), len(cycle(new)))
    want = {}
    for name, level in (("old", old), ("new", new)):
        s = step(sd, level)
        bits = [q(s)]
        for _ in range(n_obs - 1):
            s = step(s, new)
            bits.append(q(s))
        want[name] = bits
    if want["old"] == want["new"]:
        raise CheckError(f"{pin} {old}->{new}: the old and the new level give the same Q sequence")
    return {"cycle_bits": cycle_bits, "want": want, "n_obs": n_obs}


# --------------------------------------------------------------------------------------------
# reading the Liberty

def _s(value) -> str:
    return str(value).strip().strip('"')


def _num(group, key: str, what: str) -> float:
    v = group[key]
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise CheckError(f"{what}: {key} = {v!r} is not a number") from None
    if not math.isfinite(v):
        raise CheckError(f"{what}: {key} is not finite")
    return v


def check_header(lib) -> None:
    """The units and thresholds the benches assume; anything else: CheckError."""
    h = liberty.header(lib)
    bad = []
    for k, want in HEADER_WANT.items():
        got = h[k]
        same = (float(got) == float(want)) if isinstance(want, (int, float)) \
            else str(got).replace(" ", "").lower() == str(want).lower()
        if not same:
            bad.append(f"{k} {got!r} (want {want!r})")
    if bad:
        raise CheckError("Liberty header other than the benches assume: " + "; ".join(bad))


def arc_table(lib, group, name: str):
    """(transitions, loads, values[transition, load]) of a two-index table, whichever order its
    template names its variables in."""
    return liberty.ordered_table(lib, group, name, lambda x: x in TRANSITION_VARS,
                                 lambda x: x == "total_output_net_capacitance",
                                 "input transition and load")


def _has(group, name: str) -> bool:
    return len(group.get_groups(name)) > 0


# --------------------------------------------------------------------------------------------
# benches: each job renders its deck and runs ngspice in its own folder (pool jobs)

def _f(x: float) -> str:
    return f"{x:.10g}"


def _node(pin: str) -> str:
    return "n_" + pin.lower()


def _job_deck(run_dir: Path, stem: str) -> Path:
    """A job's deck in a folder of its own (ngspice reads .spiceinit from the deck's folder)."""
    return Path(run_dir) / stem / f"{stem}.spice"


def _run_job(template: str, values: dict, deck: Path, keys, corner: dict) -> dict:
    """Render, run, parse (a failed .measure gives None), check VDD and temperature."""
    deck.parent.mkdir(parents=True, exist_ok=True)
    for old in deck.parent.glob(deck.stem + ".*"):
        old.unlink()
    sim.render_bench(template, values, deck)
    out = sim.run_ngspice(deck)
    r = sim.parse_results(out, list(keys), deck.name, allow_failed=True)
    if r.get("vdd_applied") is None or abs(r["vdd_applied"] - corner["vdd"]) > 1e-6 * corner["vdd"]:
        raise CheckError(f"{deck.name}: VDD applied {r.get('vdd_applied')} V, spec {corner['vdd']} V")
    temps = sim._applied_temps(out)
    if temps != {corner["temp_c"]}:
        raise CheckError(f"{deck.name}: analysis temperature(s) {sorted(temps)} C, spec "
                         f"{corner['temp_c']} C")
    deck.with_suffix(".json").write_text(json.dumps(r, indent=1) + "\n")
    return r


class Dut(NamedTuple):
    cell: str
    netlist: str
    ports: list
    nodes: dict          # port -> bench node


def read_dut(netlist: Path, cell: str, pins: list[str], ties: dict | None = None) -> Dut:
    """The cell's .subckt: every port a supply, a Liberty pin, or a tied pin (ties: pin -> node)."""
    netlist = Path(netlist).resolve()
    sub = pex.read_subckt(netlist, cell)
    try:
        pex.check_bodies(sub)
    except Miss as exc:
        raise CheckError(f"{cell}: {exc}") from exc
    ties = ties or {}
    nodes = {}
    for p in sub.ports:
        if p in SUPPLY_NODE:
            nodes[p] = SUPPLY_NODE[p]
        elif p in ties:
            nodes[p] = ties[p]
        elif p in pins:
            nodes[p] = _node(p)
        else:
            raise CheckError(f"{cell}: port {p} of {netlist.name} is neither a supply nor a "
                             f"Liberty pin ({' '.join(pins)})")
    missing = [p for p in list(pins) + ["VDD", "VSS"] if p not in sub.ports]
    if missing:
        raise CheckError(f"{cell}: the netlist's .subckt has no port(s) {', '.join(missing)}")
    return Dut(cell, str(netlist), sub.ports, nodes)


def _common(dut: Dut, corner: dict, cname: str) -> dict:
    vdd = corner["vdd"]
    return {"cell": dut.cell, "corner": cname, "netlist": dut.netlist, "section": corner["section"],
            "corner_lib": corner["corner_lib"], "vdd": _f(vdd), "temp_c": _f(corner["temp_c"]),
            "dut_nodes": " ".join(dut.nodes[p] for p in dut.ports),
            "half": _f(vdd / 2), "lo": _f(0.2 * vdd), "hi": _f(0.8 * vdd)}


COMB_KEYS = ("yb", "ya", "dr", "df", "sr", "sf", "ev", "qi", "qr", "il")


def comb_job(dut: Dut, corner: dict, cname: str, inp: str, out: str, side: dict,
             tr_ns: float, load_pf: float, settle_ns: float, step_ns: float, s: dict, deck: Path) -> dict:
    """The combinational bench at one point (ns, pF); values in s, F, J, A."""
    b = s["bench"]
    ramp = tr_ns * RAMP_PER_TRANSITION
    t1 = b["lead_ns"]
    t2 = t1 + ramp + settle_ns
    ts = t2 + ramp + settle_ns
    v = _common(dut, corner, cname)
    v.update(input=inp, output=out, transition_ns=_f(tr_ns), ramp_ns=_f(ramp), load_pf=_f(load_pf),
             t1=_f(t1), t1r=_f(t1 + ramp), t2=_f(t2), t2r=_f(t2 + ramp), tstop=_f(ts),
             # the run goes two steps past the last window's end, so that a value measured AT
             # the end lies inside the simulated interval
             tsim=_f(ts + 2 * step_ns),
             tail_ns=_f(b["tail_ns"]), rshunt=_f(b["rshunt_ohm"]), in_node=dut.nodes[inp],
             out_node=dut.nodes[out], tmax_ps=_f(step_ns * 1000),
             side=[{"pin": p, "node": dut.nodes[p], "level": _f(corner["vdd"] * x)}
                   for p, x in sorted(side.items())],
             windows=[{"e": 1, "tf": _f(t1), "te": _f(t2), "tr": _f(t1 + ramp), "edge": "RISE",
                       "tail": _f(t2 - b["tail_ns"])},
                      {"e": 2, "tf": _f(t2), "te": _f(ts), "tr": _f(t2 + ramp), "edge": "FALL",
                       "tail": _f(ts - b["tail_ns"])}])
    keys = [f"{k}{e}" for e in (1, 2) for k in COMB_KEYS] + ["vdd_applied", "in_top"]
    r = _run_job("chk_comb.spice.j2", v, deck, keys, corner)
    r["_windows"] = {1: (t1 * 1e-9, t2 * 1e-9), 2: (t2 * 1e-9, ts * 1e-9)}
    r["_ramp"] = ramp * 1e-9
    if r["in_top"] is None or abs(r["in_top"] - corner["vdd"]) > 1e-6 * corner["vdd"]:
        raise CheckError(f"{deck.name}: input top {r['in_top']} V, not VDD")
    return r


SEQ_EDGE_KEYS = ("qb", "qa", "dr", "df", "sr", "sf", "eh", "el", "qr", "qf")


def lone_highs(n: int, settle: int, parity: int, period: float, phase: str,
               width: float) -> list[float]:
    """High widths (50 % to 50 %) of n clock periods with one narrow pulse (phase "high": a
    high of `width`; "low": a low of `width`) in each measured period k >= settle of the given
    parity, the other periods 50 % (pure)."""
    half = period / 2
    narrow = width if phase == "high" else period - width
    return [narrow if k >= settle and k % 2 == parity else half for k in range(n)]


def seq_job(dut: Dut, corner: dict, cname: str, clock: str, out: str, ties: list,
            tr_ns: float, load_pf: float, high_ns: float, low_ns: float, settle: int,
            measure: int, step_ns: float, s: dict, deck: Path, purpose: str,
            lone: dict | None = None, expect: dict | None = None) -> dict:
    """The clocked bench: high/low are 50 %-to-50 % widths (ns). lone = {"parity", "phase",
    "width_ns"}: the period stays high + low, each measured period of that parity has one
    narrow pulse (lone_highs), the others are 50 % (a PWL clock instead of PULSE). expect =
    {"modulus": n, "cycle": [Q bits of the machine's cycle]}: a divider by n that is not a
    toggle, judged by judge_sequence over windows of n periods (None: the toggle,
    judge_division)."""
    nwin = 2 if expect is None else int(expect["modulus"])
    b = s["bench"]
    vdd = corner["vdd"]
    ramp = tr_ns * RAMP_PER_TRANSITION * 1e-9
    high, low = high_ns * 1e-9, low_ns * 1e-9
    period = high + low
    n_all = settle + measure + 1
    highs = ([high] * n_all if lone is None else
             lone_highs(n_all, settle, lone["parity"], period, lone["phase"], lone["width_ns"] * 1e-9))
    if min(min(highs), period - max(highs)) <= ramp:
        raise CheckError(f"{deck.name}: a {min(highs) * 1e9:.4g} / {(period - max(highs)) * 1e9:.4g} "
                         f"ns high/low phase does not hold a {ramp * 1e9:.4g} ns edge")
    high = highs[settle]            # the first measured period's high (its ck_high)
    td = period / 4
    # periods counted from the rising edge's 50 % point, as the lab-3 bench counts them
    # (flindra.divider.timing): the samples at sample_phase and the crossing windows
    t_from = td + ramp / 2 + settle * period
    t_to = t_from + measure * period
    tstop = t_to + period / 2
    samples = [t_from + (k + b["sample_phase"]) * period for k in range(measure)]
    if measure % 2 or measure % nwin:
        raise CheckError(f"{deck.name}: {measure} measured periods, a multiple of 2 and of "
                         f"{nwin} is needed")
    windows = [{"j": j, "a": _f(t_from + nwin * j * period),
                "b": _f(t_from + nwin * (j + 1) * period)} for j in range(measure // nwin)]
    edges = []
    for j in (0, 1):
        rise = t_from - ramp / 2 + j * period      # the rising ramp's start
        fall = rise + highs[settle + j]     # the falling ramp starts one high width later
        edges.append({"j": j, "rise": _f(rise), "fall": _f(fall), "next": _f(rise + period),
                      "rise_end": _f(rise + ramp), "fall_end": _f(fall + ramp)})
    pwl = []
    for k, h in enumerate(highs):
        r0 = td + k * period
        pwl += [(r0, 0.0), (r0 + ramp, vdd), (r0 + h, vdd), (r0 + h + ramp, 0.0)]
    v = _common(dut, corner, cname)
    v.update(clk_pwl=None if lone is None else " ".join(f"{_f(t)} {_f(x)}" for t, x in [(0.0, 0.0)] + pwl),
             lone=None if lone is None else f"lone narrow {lone['phase']} pulses of "
             f"{lone['width_ns']:.6g} ns in the measured periods of parity {lone['parity']}, the "
             "other periods 50 %")
    v.update(purpose=purpose, clock=clock, out=out, ramp=_f(ramp), high=_f(high), low=_f(period - high),
             period=_f(period), td=_f(td), flat=_f(high - ramp), settle=settle, measure=measure,
             t_from=_f(t_from), t_to=_f(t_to), tstop=_f(tstop), load_pf=_f(load_pf),
             ties=ties, phase=_f(b["sample_phase"]), samples=[_f(x) for x in samples],
             windows=windows,
             edges=edges, clk_node=dut.nodes[clock], out_node=dut.nodes[out],
             rshunt=_f(b["rshunt_ohm"]), tmax=_f(step_ns * 1e-9))
    keys = ([f"s{k}" for k in range(measure)] + [f"c{n}" for n in range(1, measure + 2)]
            + [f"w{x}{j}" for j in range(measure // nwin) for x in ("max", "min")]
            + ["ck_rise", "ck_high", "ck_period", "ck_min", "ck_max", "vdd_applied"]
            + [f"{k}{j}" for j in (0, 1) for k in SEQ_EDGE_KEYS])
    r = _run_job("chk_seq.spice.j2", v, deck, keys, corner)
    tol = b["clock_tolerance"]
    want = {"ck_rise": t_from, "ck_high": high, "ck_period": period}
    for k, w in want.items():
        if r[k] is None or abs(r[k] - w) > tol * period:
            raise CheckError(f"{deck.name}: the clock's {k[3:]} is {r[k]} s, not {w:.6g} s")
    if r["ck_min"] is None or r["ck_max"] is None or abs(r["ck_min"]) > tol * vdd \
            or abs(r["ck_max"] - vdd) > tol * vdd:
        raise CheckError(f"{deck.name}: the clock spans {r['ck_min']} .. {r['ck_max']} V, not 0 .. VDD")
    meas = ([r[f"s{k}"] for k in range(measure)], [r[f"c{n}"] for n in range(1, measure + 2)],
            [(r[f"wmax{j}"], r[f"wmin{j}"]) for j in range(measure // nwin)])
    if expect is None:
        ok, reason = judge_division(*meas, t_from, period, vdd, b["rail_margin"])
    else:
        cyc = list(expect["cycle"])
        seqs = [[cyc[(ph + k) % len(cyc)] for k in range(measure + 1)] for ph in range(len(cyc))]
        ok, reason = judge_sequence(*meas, t_from, period, vdd, b["rail_margin"], seqs, nwin)
    r.update(_divides=ok, _reason=reason, _period=period, _high=high, _ramp=ramp,
             _edges=[(float(e["rise"]), float(e["fall"]), float(e["next"])) for e in edges])
    (deck.with_suffix(".json")).write_text(json.dumps(
        {k: v for k, v in r.items() if not k.startswith("_")} | {"divides": ok, "reason": reason},
        indent=1) + "\n")
    return r


CON_KEYS = ("ck_rise", "ck_period", "ck_min", "ck_max", "mc_t50", "mc_off", "mc_first", "mc_last",
            "vdd_applied")


def constraint_job(dut: Dut, corner: dict, cname: str, clock: str, pin: str, out: str, ties: list,
                   tr_clk: float, tr_pin: float, load_pf: float, half_ns: float, n_all: int,
                   n_obs: int, old: int, new: int, dk: int, offset_ns: float | None,
                   offset_tol_ns: float, step_ns: float, s: dict, deck: Path, purpose: str) -> dict:
    """The constrained-input bench (benches/chk_constraint.spice.j2): a 50 % clock of period
    2 x half_ns, n_all periods from the DC solution; `pin` at `old`, and (offset_ns given) a
    change to `new` whose 50 % point lies offset_ns from the 50 % point of rising edge dk
    (negative: before it). Without offset_ns the pin stays at old (a probe run). The run's
    own clock and pin edges are checked against the plan (clock_tolerance; the pin's crossing
    against the edge's within offset_tol_ns): else CheckError."""
    b = s["bench"]
    vdd = corner["vdd"]
    ramp = tr_clk * RAMP_PER_TRANSITION * 1e-9
    r_pin = tr_pin * RAMP_PER_TRANSITION * 1e-9
    half = half_ns * 1e-9
    period = 2 * half
    if half <= ramp:
        raise CheckError(f"{deck.name}: a {half_ns:.4g} ns phase does not hold a {ramp * 1e9:.4g} ns edge")
    if not 1 <= dk < n_all - n_obs:
        raise CheckError(f"{deck.name}: deciding edge {dk} outside 1 .. {n_all - n_obs - 1}")
    td = period / 4
    t50 = [td + k * period + ramp / 2 for k in range(n_all + 1)]
    tstop = t50[n_all] + 2 * step_ns * 1e-9
    samples = [t50[k] + b["sample_phase"] * period for k in range(n_all)]
    v_old, v_new = old * vdd, new * vdd
    if offset_ns is None:
        pwl, text, last = f"0 {_f(v_old)} {_f(tstop)} {_f(v_old)}", f"held at {v_old:g} V (a probe run)", v_old
    else:
        tm = t50[dk] + offset_ns * 1e-9
        if not (t50[dk - 1] + ramp / 2 < tm - r_pin / 2 and tm + r_pin / 2 < t50[dk + 1] - ramp / 2):
            raise CheckError(f"{deck.name}: the {pin} edge at {tm:.6g} s (ramp {r_pin:.4g} s) leaves "
                             f"the period around rising edge {dk}")
        pwl = " ".join(f"{_f(a)} {_f(x)}" for a, x in ((0.0, v_old), (tm - r_pin / 2, v_old),
                                                         (tm + r_pin / 2, v_new), (tstop, v_new)))
        text = (f"{v_old:g} V, then to {v_new:g} V in a linear edge of {_f(r_pin)} s (0-100 %) whose "
                f"50 % point lies {offset_ns * 1e3:+.6g} ps from t50({dk})")
        last = v_new
    v = _common(dut, corner, cname)
    v.update(purpose=purpose, clock=clock, mc=pin, out=out, ramp=_f(ramp), high=_f(half),
             low=_f(half), period=_f(period), td=_f(td), flat=_f(half - ramp), n_all=n_all,
             mc_text=text, mc_pwl=pwl, load_pf=_f(load_pf), ties=ties, phase=_f(b["sample_phase"]),
             samples=[_f(x) for x in samples], t50=[_f(x) for x in t50], dk=dk, n_cross=n_obs + 1,
             clk_node=dut.nodes[clock], mc_node=dut.nodes[pin], out_node=dut.nodes[out],
             rshunt=_f(b["rshunt_ohm"]), tmax=_f(step_ns * 1e-9), tstop=_f(tstop))
    keys = ([f"{x}{k}" for k in range(n_all) for x in ("s", "wmax", "wmin")]
            + [f"c{n}" for n in range(1, n_obs + 2)] + list(CON_KEYS))
    r = _run_job("chk_constraint.spice.j2", v, deck, keys, corner)
    tol = b["clock_tolerance"]
    for k, w in (("ck_rise", t50[dk]), ("ck_period", period)):
        if r[k] is None or abs(r[k] - w) > tol * period:
            raise CheckError(f"{deck.name}: the clock's {k[3:]} is {r[k]} s, not {w:.6g} s")
    if r["ck_min"] is None or r["ck_max"] is None or abs(r["ck_min"]) > tol * vdd \
            or abs(r["ck_max"] - vdd) > tol * vdd:
        raise CheckError(f"{deck.name}: the clock spans {r['ck_min']} .. {r['ck_max']} V, not 0 .. VDD")
    for k, w in (("mc_first", v_old), ("mc_last", last)):
        if r[k] is None or abs(r[k] - w) > tol * vdd:
            raise CheckError(f"{deck.name}: {pin} at {r[k]} V, not {w:g} V ({k})")
    if offset_ns is None:
        if r["mc_t50"] is not None or r["mc_off"] is not None:
            raise CheckError(f"{deck.name}: {pin} crossed VDD/2 in a run that holds it")
    elif r["mc_off"] is None or abs(r["mc_off"] - offset_ns * 1e-9) > offset_tol_ns * 1e-9:
        raise CheckError(f"{deck.name}: {pin}'s 50 % point lies {r['mc_off']} s from the clock "
                         f"edge's, not {offset_ns * 1e3:+.6g} ps within {offset_tol_ns * 1e3:.3g} ps")
    r.update(_t50=t50, _period=period)
    return r


def probe_job(model: dict, settle: int, kw: dict) -> dict:
    """constraint_job(**kw) with the pin held at old (kw offset_ns None): which rising edge is a
    deciding one (locate_deciding), or None with why."""
    r = constraint_job(**kw)
    n_all = kw["n_all"]
    d, why = locate_deciding([r[f"s{k}"] for k in range(n_all)],
                             [(r[f"wmax{k}"], r[f"wmin{k}"]) for k in range(n_all)], settle,
                             model["cycle_bits"], kw["corner"]["vdd"], kw["s"]["bench"]["rail_margin"])
    r.update(_deciding=d, _why=why)
    kw["deck"].with_suffix(".json").write_text(json.dumps(
        {k: v for k, v in r.items() if not k.startswith("_")} | {"deciding_edge": d, "why": why},
        indent=1) + "\n")
    return r


def constraint_test_job(probe: dict, model: dict, kind: str, x_ns: float, kw: dict) -> dict:
    """One constraint run after its probe: constraint_job(**kw) with the pin's change x_ns before
    (setup_rising) or after (hold_rising) the deciding edge the probe found; the outcome
    (constraint_outcome). A probe that found no deciding edge: {"_undone": why}, not run."""
    if probe["_deciding"] is None:
        return {"_undone": probe["_why"]}
    d = probe["_deciding"]
    kw = {**kw, "dk": d, "offset_ns": -x_ns if kind == "setup_rising" else x_ns}
    r = constraint_job(**kw)
    n_obs = kw["n_obs"]
    out, why = constraint_outcome(
        r[f"s{d - 1}"], [r[f"s{k}"] for k in range(d, d + n_obs)],
        [(r[f"wmax{k}"], r[f"wmin{k}"]) for k in range(d, d + n_obs)],
        [r[f"c{n}"] for n in range(1, n_obs + 2)], r["_t50"][d:d + n_obs + 1], model["want"],
        kw["corner"]["vdd"], kw["s"]["bench"]["rail_margin"])
    r.update(_outcome=out, _why=why, _deciding=d)
    kw["deck"].with_suffix(".json").write_text(json.dumps(
        {k: v for k, v in r.items() if not k.startswith("_")}
        | {"deciding_edge": d, "outcome": out, "why": why}, indent=1) + "\n")
    return r


PINCAP_KEYS = ("qa", "qb", "ob", "ckmax", "ckmin", "top")
# the clock level while a clocked cell's input capacitance is measured: low. In fl_div23_x1 the
# first stage follows MC while CLK is low (its clocked PMOS on), so each MC ramp meets the same
# reversible state; with CLK high MC rising in the Q-high state discharges X1 for good.
PINCAP_CLOCK_LEVEL = 0


def pincap_job(dut: Dut, corner: dict, cname: str, clock: str, pin: str, out: str, ties: list,
               level: int, tr_ns: float, load_pf: float, half_ns: float, warm: int, step_ns: float,
               s: dict, deck: Path) -> dict:
    """The input-capacitance bench of a clocked cell (benches/chk_pincap.spice.j2): `warm`
    clock cycles (period 2 x half_ns) with the pin at its toggle level, the clock held at
    PINCAP_CLOCK_LEVEL, a pulse of the pin away from its level and back; one more clock cycle;
    a second pulse. Edges of tr_ns (20-80 %) for clock and pin; values in C, V."""
    if PINCAP_CLOCK_LEVEL != 0:
        raise CheckError("pincap_job holds the clock low only")
    b = s["bench"]
    vdd = corner["vdd"]
    ramp = tr_ns * RAMP_PER_TRANSITION * 1e-9
    half = half_ns * 1e-9
    period, gap = 2 * half, half
    if half <= ramp:
        raise CheckError(f"{deck.name}: a {half_ns:.4g} ns phase does not hold a {ramp * 1e9:.4g} ns edge")
    clk = [(0.0, 0.0)]

    def cycle(r0):
        clk.extend([(r0, 0.0), (r0 + ramp, vdd), (r0 + half, vdd), (r0 + half + ramp, 0.0)])
        return r0 + half + ramp

    t = 0.0
    for k in range(warm):
        t = cycle(period / 4 + k * period)
    lv, other = level * vdd, (1 - level) * vdd
    pts = [(0.0, lv)]
    pulses = []
    for j in (0, 1):
        ta = t + gap
        tb = ta + ramp + gap
        pts += [(ta, lv), (ta + ramp, other), (tb, other), (tb + ramp, lv)]
        pulses.append({"j": j, "ta": _f(ta), "ta_end": _f(ta + ramp), "tb": _f(tb), "tb_end": _f(tb + ramp)})
        t = tb + ramp + gap
        if j == 0:
            t = cycle(t) + gap / 2
    tstop = t
    clk.append((tstop, 0.0))
    pts.append((tstop, lv))
    v = _common(dut, corner, cname)
    v.update(pin=pin, clock=clock, out=out, warm=warm, period=_f(period), ramp=_f(ramp),
             clock_level="low", level=_f(lv), pin_ramp=_f(ramp), transition_ns=_f(tr_ns),
             load_pf=_f(load_pf), ties=ties, pulses=pulses,
             clk_pwl=" ".join(f"{_f(a)} {_f(x)}" for a, x in clk),
             pin_pwl=" ".join(f"{_f(a)} {_f(x)}" for a, x in pts),
             clk_node=dut.nodes[clock], pin_node=dut.nodes[pin], out_node=dut.nodes[out],
             rshunt=_f(b["rshunt_ohm"]), tmax=_f(step_ns * 1e-9), tstop=_f(tstop))
    keys = [f"{k}{j}" for j in (0, 1) for k in PINCAP_KEYS] + ["vdd_applied"]
    r = _run_job("chk_pincap.spice.j2", v, deck, keys, corner)
    tol = b["clock_tolerance"]
    for j in (0, 1):
        for k in PINCAP_KEYS:
            if r[f"{k}{j}"] is None:
                raise CheckError(f"{deck.name}: {k}{j} was not measured")
        if r[f"ckmax{j}"] > tol * vdd or r[f"ckmin{j}"] < -tol * vdd:
            raise CheckError(f"{deck.name}: {clock} spans {r[f'ckmin{j}']} .. {r[f'ckmax{j}']} V over "
                             f"pulse {j}, not held low")
        if abs(r[f"top{j}"] - other) > tol * vdd:
            raise CheckError(f"{deck.name}: {pin} at {r[f'top{j}']} V in pulse {j}, not {other:g} V")
    return r


LEAK_KEYS = ("ivdd", "ivddp", "vdd_applied")


def leak_job(dut: Dut, corner: dict, cname: str, drives: dict, loads: dict, hold_from: float,
             s: dict, deck: Path, state: str) -> dict:
    """drives: pin -> PWL points [(t s, level 0/1)]; the state is held from hold_from to the end."""
    lk = s["leak"]
    vdd = corner["vdd"]
    hold, avg = lk["hold_us"] * 1e-6, lk["avg_us"] * 1e-6
    tstop = hold_from + hold
    signal = sorted({n for p, n in dut.nodes.items() if n not in ("vdd", "0")})
    v = _common(dut, corner, cname)
    v.update(state=state, hold_from=_f(hold_from), tstop=_f(tstop), avg=_f(avg),
             avg_from=_f(tstop - avg), prev_from=_f(tstop - 2 * avg), rshunt=_f(lk["rshunt_ohm"]),
             tstep=_f(lk["tstep_ns"] * 1e-9), nodes=signal,
             loads=[{"node": dut.nodes[p], "pf": _f(c)} for p, c in sorted(loads.items())],
             sources=[{"pin": p, "node": dut.nodes[p],
                       "pwl": " ".join(f"{_f(t)} {_f(x * vdd)}" for t, x in pts)}
                      for p, pts in sorted(drives.items())])
    keys = list(LEAK_KEYS) + [f"iin_{p}" for p in sorted(drives)] + [f"v_{n}" for n in signal]
    r = _run_job("chk_leak.spice.j2", v, deck, keys, corner)
    for k in keys:
        if r[k] is None:
            raise CheckError(f"{deck.name}: {k} was not measured")
    now, before = -r["ivdd"], -r["ivddp"]
    if abs(now - before) > lk["settle_max"] * abs(now):
        raise CheckError(f"{deck.name}: the VDD current still moves by "
                         f"{abs(now - before) / abs(now):.1%} over the hold (settle_max "
                         f"{lk['settle_max']:.0%})")
    r["_p_vdd_w"] = vdd * now - vdd * vdd / lk["rshunt_ohm"]     # less the vdd node's own shunt
    r["_p_in_w"] = sum(-r[f"iin_{p}"] * (pts[-1][1] * vdd) for p, pts in drives.items())
    r["_levels"] = {p: r[f"v_{dut.nodes[p]}"] / vdd for p in dut.nodes if dut.nodes[p] not in ("vdd", "0")}
    return r


# --------------------------------------------------------------------------------------------
# the check

def _pt(tr: float, load: float) -> str:
    return f"transition {tr:g} ns, load {load:g} pF"


def _settle_ns(values: list[float], s: dict) -> float:
    b = s["bench"]
    return max(b["settle_min_ns"], b["settle_factor"] * sum(abs(v) for v in values))


def _step_ns(tr_ns: float, values: list[float], s: dict) -> float:
    smallest = min([tr_ns * RAMP_PER_TRANSITION] + [abs(v) for v in values if abs(v) > 0])
    return smallest / s["bench"]["steps_per_edge"]


class _After(NamedTuple):
    """An argument of a planned job: the result of the job `name` planned before it."""
    name: str


def _call(fn, args, futures):
    return fn(*[futures[a.name].result() if isinstance(a, _After) else a for a in args])


class _Plan:
    """Jobs to submit and, per job, how to turn its result into Results."""

    def __init__(self):
        self.jobs = []       # (name, fn, args)
        self.judges = []     # fn(results by name) -> [Result]
        self.skipped = []    # entries present but not checked, with why


def check_cell(lib_path, cell: str, netlist, corner: str, run_dir, pool=None,
               only: set | None = None) -> list[Result]:
    """Re-simulate one point of each Liberty entry of `cell` (see the module docstring); `only`
    limits the check to some kinds (delay, transition, power, capacitance, leakage, pulse,
    constraint).
    Writes run_dir/<cell>_<corner>_libcheck.json. CheckError when it cannot run or decide."""
    s = settings()
    c = sim.corner_settings(corner)
    lib = liberty.read(Path(lib_path))
    check_header(lib)
    cg = liberty.cell(lib, cell)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    kinds = set(KINDS) if only is None else set(only)
    if not kinds <= set(KINDS):
        raise CheckError(f"unknown entry kinds {sorted(kinds - set(KINDS))}")
    pins = {liberty._arg(p): p for p in cg.get_groups("pin")}
    if not pins and not cg.get_groups("leakage_power"):
        _write(run_dir, cell, corner, lib_path, netlist, [], ["no pins, no leakage: nothing to check"])
        return []
    plan = _Plan()
    if cg.get_groups("ff"):
        _plan_seq(plan, lib, cg, pins, netlist, c, corner, run_dir, s, kinds)
    else:
        _plan_comb(plan, lib, cg, pins, netlist, c, corner, run_dir, s, kinds)
    own = pool is None
    pool = pool or ThreadPoolExecutor(max_workers=1)
    try:
        futures = {}
        for name, fn, args in plan.jobs:
            if name in futures:
                raise CheckError(f"{cell}: two jobs named {name}")
            for a in args:
                if isinstance(a, _After) and a.name not in futures:
                    raise CheckError(f"{cell}: job {name} waits for {a.name}, not planned before it")
            # a job waiting for another was submitted after it: a pool takes jobs in turn, so
            # the one waited for has started (or ended) before the waiting one starts
            futures[name] = pool.submit(_call, fn, args, futures)
        done = {name: f.result() for name, f in futures.items()}
    finally:
        if own:
            pool.shutdown()
    results = [r for j in plan.judges for r in j(done)]
    if not results:
        raise CheckError(f"{cell}: no Liberty entry of the kinds {sorted(kinds)} to check")
    _write(run_dir, cell, corner, lib_path, netlist, results, plan.skipped)
    return results


def _write(run_dir, cell, corner, lib_path, netlist, results, skipped) -> None:
    (Path(run_dir) / f"{cell}_{corner}_libcheck.json").write_text(json.dumps(
        {"cell": cell, "corner": corner, "liberty": str(lib_path), "netlist": str(netlist),
         "results": [r._asdict() for r in results], "not_checked": skipped}, indent=1) + "\n")


# ---- combinational cells

def _sensitise(function: str, inp: str, inputs: list[str], out: str) -> dict:
    names, f = parse_bool(function)
    if not names <= set(inputs):
        raise CheckError(f"function of {out} {function!r} names pins that are not inputs")
    others = sorted(set(inputs) - {inp})
    for a in _assignments(others):
        if f({**a, inp: 0}) != f({**a, inp: 1}):
            return a
    raise CheckError(f"{out} = {function}: no side-input values make {out} depend on {inp}")


def _plan_comb(plan, lib, cg, pins, netlist, c, cname, run_dir, s, kinds) -> None:
    cell = liberty._arg(cg)
    inputs = [p for p, g in pins.items() if _s(g["direction"]) == "input"]
    outputs = [p for p, g in pins.items() if _s(g["direction"]) == "output"]
    dut = read_dut(netlist, cell, list(pins))
    vdd = c["vdd"]
    nom = s["nominal"]
    cap_done = set()
    for out in outputs:
        og = pins[out]
        function = og["function"]
        for tg in og.get_groups("timing"):
            ttype = _s(tg["timing_type"] or "combinational")
            inp = _s(tg["related_pin"])
            if ttype != "combinational":
                plan.skipped.append(f"{out} timing {ttype} related to {inp}: not a combinational arc")
                continue
            if function is None:
                raise CheckError(f"{cell} pin {out} has a timing arc but no function")
            sense = _s(tg["timing_sense"])
            if sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise CheckError(f"{cell} {inp}->{out}: timing_sense {sense!r}")
            side = _sensitise(_s(function), inp, inputs, out)
            arc = f"{inp}->{out}"
            tabs = {n: arc_table(lib, tg, n) for n in ("cell_rise", "cell_fall", "rise_transition",
                                                       "fall_transition")}
            tr_i, ld_i = tabs["cell_rise"][0], tabs["cell_rise"][1]
            for n, (a, b, _) in tabs.items():
                if not (np.array_equal(a, tr_i) and np.array_equal(b, ld_i)):
                    raise CheckError(f"{cell} {arc}: {n} has other indices than cell_rise")
            if kinds & {"delay", "transition"}:
                i, j, sd, st = pick_arc_point(*(tabs[n][2] for n in tabs), s)
                tr, ld = float(tr_i[i]), float(ld_i[j])
                at = {n: liberty.interp(tabs[n][0], tabs[n][1], tabs[n][2], tr, ld) for n in tabs}
                name = f"arc_{inp}_{out}"
                plan.jobs.append((name, comb_job, (
                    dut, c, cname, inp, out, side, tr, ld, _settle_ns(
                        [max(at["cell_rise"], at["cell_fall"]),
                         max(at["rise_transition"], at["fall_transition"])], s),
                    _step_ns(tr, list(at.values()), s), s,
                    _job_deck(run_dir, f"{cell}_{cname}_chk_{name}"))))
                plan.judges.append(lambda d, name=name, arc=arc, sense=sense, at=at, tr=tr, ld=ld,
                                   sd=sd, st=st: _judge_comb_arc(d[name], arc, sense, at, tr, ld,
                                                                  sd, st, vdd, s, kinds))
            ips = [g for g in og.get_groups("internal_power") if _s(g["related_pin"]) == inp]
            if "power" in kinds and ips:
                ip = liberty._one(ips, f"internal_power of {out} related to {inp}")
                ptabs = {n: arc_table(lib, ip, n) for n in ("rise_power", "fall_power") if _has(ip, n)}
                if not ptabs:
                    raise CheckError(f"{cell} {arc}: internal_power without rise_ or fall_power")
                first = ptabs.get("rise_power") or ptabs["fall_power"]
                i, j = pick_power_point(first[2], first[1], vdd)
                tr, ld = float(first[0][i]), float(first[1][j])
                pat = {n: liberty.interp(t[0], t[1], t[2], tr, ld) for n, t in ptabs.items()}
                dl = {n: liberty.interp(tabs[n][0], tabs[n][1], tabs[n][2], tr, ld) for n in tabs}
                name = f"power_{inp}_{out}"
                plan.jobs.append((name, comb_job, (
                    dut, c, cname, inp, out, side, tr, ld,
                    _settle_ns([max(dl["cell_rise"], dl["cell_fall"]),
                                max(dl["rise_transition"], dl["fall_transition"])], s),
                    _step_ns(tr, list(dl.values()), s), s,
                    _job_deck(run_dir, f"{cell}_{cname}_chk_{name}"))))
                plan.judges.append(lambda d, name=name, arc=arc, sense=sense, pat=pat, tr=tr, ld=ld:
                                   _judge_comb_power(d[name], arc, sense, pat, tr, ld, vdd, s))
            if "capacitance" in kinds and inp not in cap_done:
                cap_done.add(inp)
                tr, ld = nom["transition_ns"], nom["load_pf"]
                dl = {n: liberty.interp(tabs[n][0], tabs[n][1], tabs[n][2], tr, ld) for n in tabs}
                name = f"cap_{inp}"
                plan.jobs.append((name, comb_job, (
                    dut, c, cname, inp, out, side, tr, ld,
                    _settle_ns([max(dl["cell_rise"], dl["cell_fall"]),
                                max(dl["rise_transition"], dl["fall_transition"])], s),
                    _step_ns(tr, list(dl.values()), s), s,
                    _job_deck(run_dir, f"{cell}_{cname}_chk_{name}"))))
                plan.judges.append(lambda d, name=name, inp=inp: _judge_cap(
                    d[name], inp, pins[inp], {"rise_capacitance": -d[name]["qr1"] if d[name]["qr1"] is not None else None,
                                              "fall_capacitance": d[name]["qr2"]},
                    _pt(nom["transition_ns"], nom["load_pf"]), vdd, s))
    for p in inputs:
        if p not in cap_done and "capacitance" in kinds:
            plan.skipped.append(f"pin {p}: no arc to drive it by, capacitance not checked")
    if "leakage" in kinds and cg.get_groups("leakage_power"):
        _plan_comb_leakage(plan, cg, pins, inputs, outputs, dut, c, cname, run_dir, s)


def _edge_for(sense: str, out_dir: str, r: dict, vdd: float, margin: float) -> tuple[int, str]:
    """The window whose input edge the sense names for an output edge (1: input rises, 2: falls);
    non_unate: the window where the output went that way."""
    if sense == "positive_unate":
        return (1 if out_dir == "rise" else 2), ""
    if sense == "negative_unate":
        return (2 if out_dir == "rise" else 1), ""
    for e in (1, 2):
        if _moved(r, e, out_dir, vdd, margin):
            return e, ""
    return 1, "non_unate: the output went that way on neither input edge"


def _moved(r: dict, e, out_dir: str, vdd: float, margin: float, b="yb", a="ya") -> bool:
    yb, ya = r[f"{b}{e}"], r[f"{a}{e}"]
    if yb is None or ya is None:
        raise CheckError(f"output level around edge {e} not measured")
    lo, hi = vdd * margin, vdd * (1 - margin)
    return (yb < lo and ya > hi) if out_dir == "rise" else (yb > hi and ya < lo)


def _judge_comb_arc(r, arc, sense, at, tr, ld, sd, st, vdd, s, kinds) -> list[Result]:
    m = s["bench"]["rail_margin"]
    point = _pt(tr, ld) + f" (rise/fall apart by {sd:.1f} / {st:.1f} x twice the absolute tolerance)"
    out = []
    sims: dict[str, float | None] = {}
    for d in ("rise", "fall"):
        e, why = _edge_for(sense, d, r, vdd, m)
        edge = "rises" if e == 1 else "falls"
        moved = _moved(r, e, d, vdd, m)
        key = "dr" if d == "rise" else "df"
        skey = "sr" if d == "rise" else "sf"
        t0, t1 = r["_windows"][e]
        delay, slew, note = r[f"{key}{e}"], r[f"{skey}{e}"], ""
        if not moved:
            note = why or (f"{sense}: the input {edge} and the output went {r[f'yb{e}']:.3f} -> "
                           f"{r[f'ya{e}']:.3f} V, not a {d}: the unateness is wrong")
            delay = slew = None
        else:
            if delay is None or slew is None:
                raise CheckError(f"{arc}: the output {d} was seen but its delay or transition "
                                 "was not measured")
            if not (t0 < t0 + r["_ramp"] / 2 + delay < t1 and 0 < slew < t1 - t0):
                raise CheckError(f"{arc}: the {d} delay {delay} s or transition {slew} s lies "
                                 "outside its window")
            delay, slew = delay * 1e9, slew * 1e9
        out += _judge_edge(d, arc, point, at, delay, slew, note, sims, s, kinds)
    return out + _order_results(arc, point, at, sims, kinds)


def _judge_edge(d, arc, point, at, delay, slew, note, sims, s, kinds) -> list[Result]:
    """The delay and transition of one output edge d ("rise"/"fall") against the tables, the
    simulated values kept in sims for the order check (combinational and clocked arcs alike)."""
    sims[f"cell_{d}"], sims[f"{d}_transition"] = delay, slew
    out = []
    if "delay" in kinds:
        out.append(judge(f"cell_{d}", arc, point, at[f"cell_{d}"], delay, s, note))
    if "transition" in kinds:
        out.append(judge(f"{d}_transition", arc, point, at[f"{d}_transition"], slew, s, note))
    return out


def _order_results(arc, point, at, sims, kinds) -> list[Result]:
    out = []
    if "delay" in kinds:
        out.append(judge_order("delay", arc, point, at["cell_rise"], at["cell_fall"],
                               sims["cell_rise"], sims["cell_fall"]))
    if "transition" in kinds:
        out.append(judge_order("transition", arc, point, at["rise_transition"],
                               at["fall_transition"], sims["rise_transition"], sims["fall_transition"]))
    return out


def _judge_comb_power(r, arc, sense, pat, tr, ld, vdd, s) -> list[Result]:
    m = s["bench"]["rail_margin"]
    out = []
    for d in ("rise", "fall"):
        name = f"{d}_power"
        if name not in pat:
            continue
        e, why = _edge_for(sense, d, r, vdd, m)
        if not _moved(r, e, d, vdd, m):
            out.append(judge(name, arc, _pt(tr, ld), pat[name], None, s,
                             why or "the output did not move the way the sense says"))
            continue
        t0, t1 = r["_windows"][e]
        if r[f"ev{e}"] is None or r[f"il{e}"] is None:
            raise CheckError(f"{arc}: supply energy of window {e} not measured")
        energy = -vdd * r[f"ev{e}"] - (-vdd * r[f"il{e}"]) * (t1 - t0)
        if d == "rise":
            energy -= ld * 1e-12 * vdd * vdd
        out.append(judge(name, arc, _pt(tr, ld), pat[name], energy * 1e12, s,
                         f"window {(t1 - t0) * 1e9:.3g} ns"))
    return out


def _judge_cap(r, pin, pg, sims, point, vdd, s) -> list[Result]:
    out = []
    for name, q in sims.items():
        key = name if pg[name] is not None else "capacitance"
        if pg[key] is None:
            out.append(Result(name, pin, point, math.nan, None if q is None else q / vdd * 1e12,
                              math.nan, False, "the pin has no capacitance in the Liberty"))
            continue
        table = _num(pg, key, f"pin {pin}")
        out.append(judge(name, pin, point, table, None if q is None else q / vdd * 1e12, s,
                         "" if key == name else "written as capacitance only"))
    return out


def reduce_states(ps: list[float], how: str) -> float:
    """The power compared with a `when` that holds in several simulated states: their mean
    (a combinational cell's convention, as the kit's) or their greatest (a clocked cell's: its
    characterisers write the greatest state a stopped clock can leave)."""
    if not ps or how not in ("mean", "greatest"):
        raise CheckError(f"reduce {how!r} over {len(ps)} states")
    return float(np.mean(ps)) if how == "mean" else float(max(ps))


def _leak_results(cg, states: list[dict], counts_inputs: bool, s: dict, where: str,
                  all_needed: bool, how: str = "mean") -> tuple[list[Result], list[str]]:
    """states: [{"values": {pin: 0/1}, "p_vdd": W, "p_in": W, "state": str}] simulated;
    each leakage_power `when` compared with the states it holds in (reduce_states `how`)."""
    out, skipped = [], []
    sims = []
    for g in cg.get_groups("leakage_power"):
        when = g["when"]
        table = _num(g, "value", f"leakage_power of {where}")
        if when is None:
            skipped.append("leakage_power without when: not checked")
            continue
        names, f = parse_bool(_s(when))
        hits = [x for x in states if names <= set(x["values"]) and f(x["values"])]
        if not hits:
            skipped.append(f"leakage_power when {_s(when)}: no simulated state holds it")
            continue
        # a `when` that leaves an internal state open (a flip-flop's Q) holds in several
        # simulated states: the table is compared with their mean or greatest (how), each
        # listed in the note
        ps = [x["p_vdd"] + (x["p_in"] if counts_inputs else 0.0) for x in hits]
        sims.append(reduce_states(ps, how))
        note = "; ".join(f"{x['state']}: VDD {x['p_vdd'] * 1e12:.4g} pW, inputs "
                         f"{x['p_in'] * 1e12:.4g} pW" for x in hits)
        out.append(judge("leakage_power", _s(when), " | ".join(x["state"] for x in hits)
                         + (f" ({how})" if len(hits) > 1 else ""), table, sims[-1] * 1e12, s,
                         note + ("" if counts_inputs else " (inputs not counted)")))
    total = cg["cell_leakage_power"]
    if total is not None:
        if all_needed and not skipped and sims:
            out.append(judge("cell_leakage_power", "mean", "the states above",
                             _num(cg, "cell_leakage_power", where), float(np.mean(sims)) * 1e12, s))
        elif how == "greatest" and not skipped and sims:
            # a clocked cell: its characterisers write the greatest state a stopped clock leaves
            out.append(judge("cell_leakage_power", "greatest", "the states above",
                             _num(cg, "cell_leakage_power", where), float(max(sims)) * 1e12, s))
        else:
            skipped.append("cell_leakage_power: not checked (a `when` was not simulated)")
    if cg.get_groups("leakage_power") and not out:
        raise CheckError(f"{where}: no leakage_power state could be simulated")
    return out, skipped


def _plan_comb_leakage(plan, cg, pins, inputs, outputs, dut, c, cname, run_dir, s) -> None:
    funcs = {o: parse_bool(_s(pins[o]["function"]))[1] for o in outputs if pins[o]["function"]}
    wanted = []
    for g in cg.get_groups("leakage_power"):
        if g["when"] is None:
            continue
        names, f = parse_bool(_s(g["when"]))
        for a in _assignments(inputs):
            full = {**a, **{o: fn(a) for o, fn in funcs.items()}}
            if names <= set(full) and f(full):
                if a not in wanted:
                    wanted.append(a)
                break
        else:
            raise CheckError(f"{liberty._arg(cg)}: no input values hold when {_s(g['when'])}")
    nom = s["nominal"]
    names = []
    for k, a in enumerate(wanted):
        name = f"leak_{k}"
        names.append((name, a))
        state = "&".join(f"{'' if v else '!'}{p}" for p, v in sorted(a.items()))
        plan.jobs.append((name, leak_job, (
            dut, c, cname, {p: [(0.0, v)] for p, v in a.items()},
            {o: nom["load_pf"] for o in outputs}, 0.0, s,
            _job_deck(run_dir, f"{liberty._arg(cg)}_{cname}_chk_{name}"), state)))

    def judge_all(d, names=names):
        states = []
        for name, a in names:
            r = d[name]
            lv = r["_levels"]
            for o, fn in funcs.items():
                want = fn(a)
                if abs(lv[o] - want) > s["bench"]["rail_margin"]:
                    raise CheckError(f"{name}: {o} at {lv[o]:.3f} x VDD with inputs {a}; the "
                                     f"function gives {want}")
            vals = {**a, **{o: fn(a) for o, fn in funcs.items()}}
            states.append({"values": vals, "p_vdd": r["_p_vdd_w"], "p_in": r["_p_in_w"],
                           "state": "&".join(f"{'' if v else '!'}{p}" for p, v in sorted(vals.items()))})
        res, skipped = _leak_results(cg, states, bool(s["leakage"].get("counts_inputs", False)), s,
                                     liberty._arg(cg), True)
        plan.skipped.extend(skipped)
        return res

    plan.judges.append(judge_all)


# ---- clocked cells

def _seq_roles(cg, pins, settle: int) -> dict:
    """Clock, output, ties (pin -> node) and levels (pin -> 0/1) of a rising-edge flip-flop cell
    that the toggle bench can run: next_state the inverted state, or (one ff) a data pin tied to
    the inverted output, or (any number of ffs) constant levels of the other inputs under which
    the output toggles on every rising edge (toggle_levels, from the next_state functions: for
    fl_div23_x1, MC low); clear/preset held inactive. The output: the output pin whose function
    is a state variable (an ff's IQ before an IQN)."""
    cell = liberty._arg(cg)
    m = ff_machine(cg, pins)
    ffs = cg.get_groups("ff")
    clock = m.clock
    names = set(m.state) | set(m.inverse)
    outs = {p: _s(g["function"]) for p, g in pins.items()
            if _s(g["direction"]) == "output" and g["function"] is not None and _s(g["function"]) in names}
    out = [p for p, f in outs.items() if f in m.state] or list(outs)
    if len(out) != 1:
        raise CheckError(f"{cell}: {len(out)} output pins whose function is a state variable "
                         f"({', '.join(out) or 'none'}): want one")
    out_f = parse_bool(outs[out[0]])[1]
    ties, roles, levels = {}, {clock: "clock", out[0]: "out"}, {}
    for ff in ffs:
        for attr in ("clear", "preset"):
            expr = ff[attr]
            if expr is None:
                continue
            cnames, f = parse_bool(_s(expr))
            for a in _assignments(cnames):
                if not f(a):
                    for p, v in a.items():
                        ties[p] = "vdd" if v else "0"
                        roles[p] = f"tied {'high' if v else 'low'} ({attr} off)"
                    break
            else:
                raise CheckError(f"{cell}: {attr} {_s(expr)} cannot be held inactive")
    iq = m.state[0]
    iqn = [k for k, v in m.inverse.items() if v == iq][0]
    nxt = _s(ffs[0]["next_state"])
    outn = [p for p, f in outs.items() if len(ffs) == 1 and f == iqn]
    if len(ffs) == 1 and nxt in (iqn, f"!{iq}", f"!({iq})"):
        pass
    elif len(ffs) == 1 and nxt in pins and outn:
        ties[nxt] = _node(outn[0])
        roles[nxt] = f"tied to {outn[0]}"
    else:
        free = [p for p in m.inputs if p not in ties]
        fixed = {p: int(ties[p] == "vdd") for p in m.inputs if p in ties and ties[p] in ("vdd", "0")}
        a = toggle_levels(m, out_f, free, fixed, settle)
        if a is None:
            raise CheckError(f"{cell}: no constant level of {', '.join(free) or 'no input'} makes "
                             f"{out[0]} toggle on every rising {clock} edge (next_state "
                             f"{'; '.join(_s(f['next_state']) for f in ffs)}): the toggle bench cannot run it")
        for p, v in a.items():
            levels[p] = v
            ties[p] = "vdd" if v else "0"
            roles[p] = f"tied {'high' if v else 'low'} ({out[0]} toggles on every rising {clock} edge)"
    for p, g in pins.items():
        if p not in roles and _s(g["direction"]) == "input":
            raise CheckError(f"{cell}: input {p} has no role on the toggle bench")
    # the other levels of those inputs under which the cell divides (by another modulus)
    modes = []
    if levels:
        fixed = {p: int(ties[p] == "vdd") for p in m.inputs
                 if p in ties and p not in levels and ties[p] in ("vdd", "0")}
        for md in divider_modes(m, out_f, sorted(levels), fixed):
            if md["levels"] == levels:
                continue
            mt = dict(ties)
            for p, v in md["levels"].items():
                mt[p] = "vdd" if v else "0"
            modes.append({**md, "ties": mt})
    return {"clock": clock, "out": out[0], "outn": outn[0] if outn else None, "ties": ties,
            "roles": roles, "iq": iq, "levels": levels, "machine": m, "out_f": out_f,
            "modes": modes}


def _plan_seq(plan, lib, cg, pins, netlist, c, cname, run_dir, s, kinds) -> None:
    cell = liberty._arg(cg)
    b = s["bench"]
    ro = _seq_roles(cg, pins, int(b["arc_settle_cycles"]))
    clock, out = ro["clock"], ro["out"]
    dut = read_dut(netlist, cell, list(pins), ro["ties"])
    vdd = c["vdd"]
    nom = s["nominal"]
    tie_text = [{"pin": p, "node": n} for p, n in sorted(ro["ties"].items())]
    for p, g in pins.items():
        for tg in g.get_groups("timing"):
            tt = _s(tg["timing_type"] or "combinational")
            rel = _s(tg["related_pin"])
            if not ((p == out and tt == "rising_edge" and rel == clock)
                    or (p == clock and tt == "min_pulse_width")
                    or (p in ro["levels"] and tt in CONSTRAINT_PASS and rel == clock)):
                plan.skipped.append(f"{p} timing {tt} related to {rel}: not checked")

    # the other divider modes (fl_div23_x1: MC high, by 3): each its own DUT ties; a pulse or
    # period run is made in every mode, the measured periods a multiple of 2 and its modulus
    modes = [{**md, "dut": read_dut(netlist, cell, list(pins), md["ties"]),
              "tie_text": [{"pin": p, "node": n} for p, n in sorted(md["ties"].items())],
              "tag": "_".join(f"{p}{v}" for p, v in sorted(md["levels"].items())),
              "measure": int(math.lcm(2, md["modulus"]) * math.ceil(
                  b["measure_cycles"] / math.lcm(2, md["modulus"])))}
             for md in ro["modes"]]

    def seq(name, tr, ld, high, low, settle, measure, values, purpose, lone=None, mode=None):
        step = min(_step_ns(tr, values, s), (high + low) / b["points_per_period"],
                   *([lone["width_ns"] / b["steps_per_edge"]] if lone else []))
        if mode is None:
            plan.jobs.append((name, seq_job, (
                dut, c, cname, clock, out, tie_text, tr, ld, high, low, settle, measure, step, s,
                _job_deck(run_dir, f"{cell}_{cname}_chk_{name}"), purpose, lone)))
        else:
            plan.jobs.append((name, seq_job, (
                mode["dut"], c, cname, clock, out, mode["tie_text"], tr, ld, high, low, settle,
                mode["measure"], step, s, _job_deck(run_dir, f"{cell}_{cname}_chk_{name}"),
                f"{purpose}, {mode['tag']} (divides by {mode['modulus']})", lone,
                {"modulus": mode["modulus"], "cycle": mode["cycle"]})))

    og = pins[out]
    tg = liberty.timing(og, clock, "rising_edge") if any(
        _s(t["timing_type"]) == "rising_edge" for t in og.get_groups("timing")) else None
    tabs = None
    if tg is not None:
        tabs = {n: arc_table(lib, tg, n) for n in ("cell_rise", "cell_fall", "rise_transition",
                                                   "fall_transition")}
    arc = f"{clock}->{out}"

    def half_ns(tr, ld):
        if tabs is None:
            return b["other_phase_ns"]
        at = {n: liberty.interp(t[0], t[1], t[2], tr, ld) for n, t in tabs.items()}
        return tr * RAMP_PER_TRANSITION + _settle_ns(
            [max(at["cell_rise"], at["cell_fall"]), max(at["rise_transition"], at["fall_transition"])], s)

    def arc_values(tr, ld):
        return [] if tabs is None else [liberty.interp(t[0], t[1], t[2], tr, ld) for t in tabs.values()]

    if tabs is not None and kinds & {"delay", "transition"}:
        i, j, sd, st = pick_arc_point(*(t[2] for t in tabs.values()), s)
        tr, ld = float(tabs["cell_rise"][0][i]), float(tabs["cell_rise"][1][j])
        at = {n: liberty.interp(t[0], t[1], t[2], tr, ld) for n, t in tabs.items()}
        h = half_ns(tr, ld)
        seq("arc", tr, ld, h, h, b["arc_settle_cycles"], b["arc_measure_cycles"], arc_values(tr, ld),
            f"{arc} arc at {_pt(tr, ld)}")
        plan.judges.append(lambda d, at=at, tr=tr, ld=ld, sd=sd, st=st: _judge_seq_arc(
            d["arc"], arc, at, _pt(tr, ld) + f" (rise/fall apart by {sd:.1f} / {st:.1f} x twice "
            "the absolute tolerance)", vdd, s, kinds))
    ips = [g for g in og.get_groups("internal_power") if _s(g["related_pin"]) == clock]
    if "power" in kinds and ips:
        ip = liberty._one(ips, f"internal_power of {out} related to {clock}")
        ptabs = {n: arc_table(lib, ip, n) for n in ("rise_power", "fall_power") if _has(ip, n)}
        first = ptabs.get("rise_power") or ptabs["fall_power"]
        i, j = pick_power_point(first[2], first[1], vdd)
        tr, ld = float(first[0][i]), float(first[1][j])
        pat = {n: liberty.interp(t[0], t[1], t[2], tr, ld) for n, t in ptabs.items()}
        h = half_ns(tr, ld)
        seq("power", tr, ld, h, h, b["arc_settle_cycles"], b["arc_measure_cycles"], arc_values(tr, ld),
            f"{arc} internal power at {_pt(tr, ld)}")
        plan.judges.append(lambda d, pat=pat, tr=tr, ld=ld: _judge_seq_power(
            d["power"], arc, pat, tr, ld, vdd, s))
    for p, g in pins.items():
        if p != out and g.get_groups("internal_power"):
            plan.skipped.append(f"internal_power of pin {p}: not checked")
    if "capacitance" in kinds:
        tr, ld = nom["transition_ns"], nom["load_pf"]
        h = half_ns(tr, ld)
        seq("cap", tr, ld, h, h, b["arc_settle_cycles"], b["arc_measure_cycles"], arc_values(tr, ld),
            f"{clock} capacitance at {_pt(tr, ld)}")
        plan.judges.append(lambda d: _judge_seq_cap(d["cap"], clock, pins[clock], _pt(tr, ld), vdd, s))
        for p in ro["ties"]:
            if p in pins and p not in ro["levels"]:
                plan.skipped.append(f"pin {p} ({ro['roles'][p]}): capacitance not checked")
        for p in sorted(ro["levels"]):
            _plan_pincap(plan, cell, pins, p, ro, netlist, c, cname, run_dir, s, half_ns(tr, ld),
                         arc_values(tr, ld))
    cpin = pins[clock]
    if "pulse" in kinds:
        mpw = [t for t in cpin.get_groups("timing") if _s(t["timing_type"]) == "min_pulse_width"]
        if mpw:
            mg = liberty._one(mpw, f"min_pulse_width of {clock}")
            for name, phase in (("rise_constraint", "high"), ("fall_constraint", "low")):
                if not _has(mg, name):
                    continue
                i1, _, vals = liberty.table(mg, name)
                tr, w = float(i1[0]), float(vals[0])
                for f in (s["pulse"]["fail_at"], s["pulse"]["pass_at"]):
                    # every pulse that narrow, and lone narrow pulses in even / odd measured
                    # periods of a lone_period_ns clock: the written width must hold in all
                    # three (pass_at), and at fail_at at least one must fail
                    # ... in every divider mode (the toggle and, e.g., MC high): at pass_at all
                    # runs of all modes must divide, at fail_at one must fail
                    keys = []
                    hi, lo = (w * f, b["other_phase_ns"]) if phase == "high" else (b["other_phase_ns"], w * f)
                    half = b["lone_period_ns"] / 2
                    for mode in [None] + modes:
                        sfx = "" if mode is None else f"_{mode['tag']}"
                        key = f"mpw_{phase}_{f:g}{sfx}"
                        seq(key, tr, nom["load_pf"], hi, lo, b["settle_cycles"], b["measure_cycles"],
                            arc_values(tr, nom["load_pf"]),
                            f"{clock} {phase} pulse {f:g} x min_pulse_width {name} {w:g} ns",
                            mode=mode)
                        keys.append(key)
                        for par in (0, 1):
                            key = f"mpw_{phase}_{f:g}_lone{par}{sfx}"
                            seq(key, tr, nom["load_pf"], half, half, b["settle_cycles"],
                                b["measure_cycles"], arc_values(tr, nom["load_pf"]),
                                f"{clock} lone {phase} pulses {f:g} x min_pulse_width {name} {w:g} ns",
                                {"parity": par, "phase": phase, "width_ns": w * f}, mode=mode)
                            keys.append(key)
                    plan.judges.append(lambda d, keys=keys, name=name, w=w, f=f, tr=tr: [judge_pulse(
                        "min_pulse_width", f"{clock} {name}", w, f,
                        all(d[k]["_divides"] for k in keys),
                        f"clock transition {tr:g} ns; " + "; ".join(
                            f"{k[len('mpw_'):]}: {d[k]['_reason']}" for k in keys))])
        if cpin["min_period"] is not None:
            t = _num(cpin, "min_period", f"pin {clock}")
            tr, ld = nom["transition_ns"], nom["load_pf"]
            for f in (s["pulse"]["fail_at"], s["pulse"]["pass_at"]):
                keys = []
                for mode in [None] + modes:
                    key = f"period_{f:g}" + ("" if mode is None else f"_{mode['tag']}")
                    seq(key, tr, ld, t * f / 2, t * f / 2, b["settle_cycles"], b["measure_cycles"],
                        arc_values(tr, ld), f"period {f:g} x min_period {t:g} ns", mode=mode)
                    keys.append(key)
                plan.judges.append(lambda d, keys=keys, f=f, t=t: [judge_pulse(
                    "min_period", clock, t, f, all(d[k]["_divides"] for k in keys),
                    f"at {_pt(tr, ld)}; " + "; ".join(f"{k}: {d[k]['_reason']}" for k in keys))])
    if "constraint" in kinds:
        for p in sorted(ro["levels"]):
            tgs = [t for t in pins[p].get_groups("timing")
                   if _s(t["timing_type"] or "") in CONSTRAINT_PASS and _s(t["related_pin"]) == clock]
            if tgs:
                _plan_constraint(plan, lib, cell, pins, p, tgs, ro, netlist, c, cname, run_dir, s,
                                 half_ns, arc_values)
    if "leakage" in kinds and cg.get_groups("leakage_power"):
        _plan_seq_leakage(plan, cg, pins, ro, netlist, c, cname, run_dir, s)


def _seq_edges(r: dict, vdd: float, m: float, where: str) -> dict:
    """{"rise": j, "fall": j}: which of the two measured edges made the output rise / fall."""
    dirs = {}
    for j in (0, 1):
        if _moved(r, j, "rise", vdd, m, "qb", "qa"):
            dirs.setdefault("rise", j)
        elif _moved(r, j, "fall", vdd, m, "qb", "qa"):
            dirs.setdefault("fall", j)
    return dirs


def _judge_seq_arc(r, arc, at, point, vdd, s, kinds) -> list[Result]:
    m = s["bench"]["rail_margin"]
    dirs = _seq_edges(r, vdd, m, arc)
    out = []
    sims: dict[str, float | None] = {}
    for d in ("rise", "fall"):
        delay = slew = None
        note = "" if r["_divides"] else f"does not divide: {r['_reason']}"
        if d not in dirs:
            note = (note + "; " if note else "") + f"the output did not {d} on either clock edge"
        else:
            j = dirs[d]
            rise, fall, nxt = r["_edges"][j]
            delay, slew = r[f"{'dr' if d == 'rise' else 'df'}{j}"], r[f"{'sr' if d == 'rise' else 'sf'}{j}"]
            if delay is None or slew is None or not rise < rise + r["_ramp"] / 2 + delay < nxt:
                raise CheckError(f"{arc}: the output {d} was seen but its delay or transition "
                                 "was not measured in its period")
            delay, slew = delay * 1e9, slew * 1e9
        out += _judge_edge(d, arc, point, at, delay, slew, note, sims, s, kinds)
    return out + _order_results(arc, point, at, sims, kinds)


def _judge_seq_power(r, arc, pat, tr, ld, vdd, s) -> list[Result]:
    dirs = _seq_edges(r, vdd, s["bench"]["rail_margin"], arc)
    out = []
    for d in ("rise", "fall"):
        name = f"{d}_power"
        if name not in pat:
            continue
        j = dirs.get(d)
        if j is None or r[f"eh{j}"] is None or r[f"el{j}"] is None:
            out.append(judge(name, arc, _pt(tr, ld), pat[name], None, s, f"no output {d} measured"))
            continue
        # the whole clock period of the event: the rising edge's and the falling edge's energy
        e = -vdd * (r[f"eh{j}"] + r[f"el{j}"]) - (ld * 1e-12 * vdd * vdd if d == "rise" else 0.0)
        out.append(judge(name, arc, _pt(tr, ld), pat[name], e * 1e12, s,
                         "VDD energy over the clock period from the rising edge's start to the "
                         "next rising edge's start"))
    return out


def _judge_seq_cap(r, clock, pg, point, vdd, s) -> list[Result]:
    for k in ("qr0", "qr1", "qf0", "qf1"):
        if r[k] is None:
            raise CheckError(f"{clock} capacitance: {k} not measured")
    sims = {"rise_capacitance": -(r["qr0"] + r["qr1"]) / 2, "fall_capacitance": (r["qf0"] + r["qf1"]) / 2}
    return _judge_cap(r, clock, pg, sims, point + " (mean over both output states)", vdd, s)


def _plan_seq_leakage(plan, cg, pins, ro, netlist, c, cname, run_dir, s) -> None:
    """Per level of the toggle-level pins (fl_div23_x1: MC low, MC high; each driven by a source
    at that level from the start) and per clock level, one run per state of the cycle the cell
    runs through at those levels (its modulus: by 2, warmup or warmup+1 cycles, the output one
    toggle apart; by 3, warmup+2 as well), then the clock held low or high for the hold."""
    lk = s["leak"]
    nom = s["nominal"]
    period = lk["period_ns"] * 1e-9
    ramp = nom["transition_ns"] * RAMP_PER_TRANSITION * 1e-9
    cell = liberty._arg(cg)
    free = {p: n for p, n in ro["ties"].items() if p not in ro["levels"]}
    dut = read_dut(netlist, cell, list(pins), free)
    names = []
    modulus = {tuple(sorted(ro["levels"].items())): 2,
               **{tuple(sorted(md["levels"].items())): md["modulus"] for md in ro["modes"]}}
    for held in _assignments(sorted(ro["levels"])):
        states = modulus.get(tuple(sorted(held.items())), 2)
        for level, extra in ((lvl, x) for lvl in (0, 1) for x in range(states)):
            n = lk["warmup_cycles"] + extra
            pts = [(0.0, 0)]
            for i in range(n):
                r0 = period / 2 + i * period
                pts += [(r0, 0), (r0 + ramp, 1), (r0 + period / 2, 1), (r0 + period / 2 + ramp, 0)]
            t = period / 2 + n * period
            if level:
                pts += [(t, 0), (t + ramp, 1)]
                t += ramp
            name = f"leak_{len(names)}"
            names.append(name)
            plan.jobs.append((name, leak_job, (
                dut, c, cname, {ro["clock"]: pts, **{p: [(0.0, v)] for p, v in held.items()}},
                {ro["out"]: nom["load_pf"]}, t, s,
                _job_deck(run_dir, f"{dut.cell}_{cname}_chk_{name}"),
                f"{ro['clock']} {'high' if level else 'low'} after {n} cycles"
                + "".join(f", {p} held {'high' if v else 'low'}" for p, v in held.items()))))

    def judge_all(d):
        m = s["bench"]["rail_margin"]
        states = []
        for name in names:
            r = d[name]
            vals = {}
            for p in pins:
                lv = r["_levels"].get(p)
                if lv is None and p in ro["ties"]:
                    node = ro["ties"][p]
                    lv = 1.0 if node == "vdd" else 0.0 if node == "0" else r[f"v_{node}"] / c["vdd"]
                if lv is None:
                    continue
                if m < lv < 1 - m:
                    # a dynamic node lost its level in the hold: the state is kept for the
                    # `when`s that do not name this pin (the power is that of where it settled)
                    plan.skipped.append(f"{name}: {p} at {lv:.2f} x VDD in the hold: not a level, "
                                        f"the state counts only for a `when` without {p}")
                    continue
                vals[p] = int(lv >= 0.5)
            states.append({"values": vals, "p_vdd": r["_p_vdd_w"], "p_in": r["_p_in_w"],
                           "state": "&".join(f"{'' if v else '!'}{p}" for p, v in sorted(vals.items()))
                           + f" ({name})"})
        res, skipped = _leak_results(cg, states, bool(s["leakage"].get("counts_inputs", False)), s,
                                     dut.cell, False, "greatest")
        plan.skipped.extend(skipped)
        return res

    plan.judges.append(judge_all)


def _plan_pincap(plan, cell, pins, pin, ro, netlist, c, cname, run_dir, s, half, values) -> None:
    """pin rise/fall_capacitance of a toggle-level input of a clocked cell at views.nominal: the
    charge its source delivers over its ramp / VDD with the clock held low (PINCAP_CLOCK_LEVEL),
    the mean over two pulses the output one toggle apart."""
    b, nom, vdd = s["bench"], s["nominal"], c["vdd"]
    tr, ld = nom["transition_ns"], nom["load_pf"]
    ties = {p: n for p, n in ro["ties"].items() if p != pin}
    dut = read_dut(netlist, cell, list(pins), ties)
    level = ro["levels"][pin]
    step = min(_step_ns(tr, values, s), 2 * half / b["points_per_period"])
    name = f"cap_{pin}"
    plan.jobs.append((name, pincap_job, (
        dut, c, cname, ro["clock"], pin, ro["out"], [{"pin": p, "node": n} for p, n in sorted(ties.items())],
        level, tr, ld, half, int(b["arc_settle_cycles"] + b["arc_measure_cycles"]), step, s,
        _job_deck(run_dir, f"{cell}_{cname}_chk_{name}"))))

    def judge_it(d):
        r = d[name]
        up, down = ("qa", "qb") if level == 0 else ("qb", "qa")
        sims = {"rise_capacitance": -(r[f"{up}0"] + r[f"{up}1"]) / 2,
                "fall_capacitance": (r[f"{down}0"] + r[f"{down}1"]) / 2}
        states = "/".join("high" if r[f"ob{j}"] > vdd / 2 else "low" for j in (0, 1))
        if states not in ("high/low", "low/high"):
            raise CheckError(f"{cell} {pin} capacitance at {cname}: {ro['out']} is {states} at "
                             "the two pulses, not one toggle apart: the mean the check takes is "
                             "not over both output states")
        point = (_pt(tr, ld) + f", {ro['clock']} held low, mean over two pulses with "
                 f"{ro['out']} {states}")
        return _judge_cap(r, pin, pins[pin], sims, point, vdd, s)

    plan.judges.append(judge_it)


def _plan_constraint(plan, lib, cell, pins, pin, tgs, ro, netlist, c, cname, run_dir, s, half_ns,
                     arc_values) -> None:
    """setup_rising / hold_rising rise_ and fall_constraint of `pin` (a toggle-level input): at
    the tables' first index (pin and clock transition), each value tried at written + margin
    (must pass) and written - margin (must not), margin = constraint_margin. Per edge of the pin
    (rise: 0 -> 1, fall: 1 -> 0) one probe run with the pin held at the old level finds the
    deciding edge (where Q falls), then one run per value and side."""
    b, nom = s["bench"], s["nominal"]
    clock, out = ro["clock"], ro["out"]
    groups = {}
    for tg in tgs:
        tt = _s(tg["timing_type"])
        if tt in groups:
            raise CheckError(f"{cell} pin {pin}: two {tt} groups related to {clock}")
        groups[tt] = tg
    tables = {}
    for tt, tg in sorted(groups.items()):
        for d in ("rise", "fall"):
            if _has(tg, f"{d}_constraint"):
                tables[(tt, d)] = liberty.constraint_table(lib, tg, f"{d}_constraint")
        if not any(k[0] == tt for k in tables):
            raise CheckError(f"{cell} pin {pin}: {tt} without rise_ or fall_constraint")
    first = next(iter(tables.values()))
    for k, (i1, i2, _) in tables.items():
        if not (np.array_equal(i1, first[0]) and np.array_equal(i2, first[1])):
            raise CheckError(f"{cell} pin {pin}: {k[0]} {k[1]}_constraint has other indices than "
                             "the other constraint tables")
    # the first index: the views.nominal transition (the lab's 30 ps edges), and the one where a
    # value depends least on the threshold at which the pin's gates switch (a short ramp)
    tr_pin, tr_clk = float(first[0][0]), float(first[1][0])
    written = {k: float(v[0, 0]) for k, (_, _, v) in tables.items()}
    margins = {k: constraint_margin(w, s) for k, w in written.items()}
    m, out_f = ro["machine"], ro["out_f"]
    fixed = {p: v for p, v in ro["levels"].items() if p != pin and p in m.inputs}
    fixed.update({p: int(n == "vdd") for p, n in ro["ties"].items()
                  if p in m.inputs and p not in ro["levels"] and n in ("vdd", "0")})
    ties = {p: n for p, n in ro["ties"].items() if p != pin}
    dut = read_dut(netlist, cell, list(pins), ties)
    tie_text = [{"pin": p, "node": n} for p, n in sorted(ties.items())]
    settle = int(b["settle_cycles"])
    ld = nom["load_pf"]
    r_sum = (tr_pin + tr_clk) * RAMP_PER_TRANSITION
    point = f"{pin} transition {tr_pin:g} ns, {clock} transition {tr_clk:g} ns, load {ld:g} pF"
    for d, (old, new) in (("rise", (0, 1)), ("fall", (1, 0))):
        keys = [k for k in tables if k[1] == d]
        if not keys:
            continue
        model = constraint_model(m, out_f, pin, fixed, old, new)
        n_obs, period_len = model["n_obs"], len(model["cycle_bits"])
        tries = [(k, side, written[k] + side * margins[k]) for k in keys for side in (1, -1)]
        # a 50 % clock of spec constraint.period_ns, or longer where its period must hold the
        # pin's furthest change and both ramps inside the period before (setup) or after (hold)
        # the deciding edge with settle_min_ns to spare, or an arc run's half period
        half = max(half_ns(tr_clk, ld), s["constraint"]["period_ns"] / 2,
                   (max(abs(x) for _, _, x in tries) + r_sum / 2 + b["settle_min_ns"]) / 2)
        n_all = settle + 1 + period_len + n_obs
        # the step of the other clocked runs (and the pin's ramp / steps_per_edge): at tt the
        # values found at 3 ps steps and at 0.5 ps agreed to the 0.6 ps of the search
        step = min(_step_ns(tr_clk, arc_values(tr_clk, ld), s),
                   tr_pin * RAMP_PER_TRANSITION / b["steps_per_edge"], 2 * half / b["points_per_period"])
        base = dict(dut=dut, corner=c, cname=cname, clock=clock, pin=pin, out=out, ties=tie_text,
                    tr_clk=tr_clk, tr_pin=tr_pin, load_pf=ld, half_ns=half, n_all=n_all,
                    n_obs=n_obs, old=old, new=new, dk=settle, offset_ns=None,
                    offset_tol_ns=b["clock_tolerance"] * min(margins[k] for k in keys), step_ns=step,
                    s=s)
        probe = f"con_{pin}_{d}_probe"
        plan.jobs.append((probe, probe_job, (model, settle, {
            **base, "deck": _job_deck(run_dir, f"{cell}_{cname}_chk_{probe}"),
            "purpose": f"{pin} held at {old}: the probe of its {d}_constraint runs"})))
        for k, side, x in tries:
            tt = k[0]
            name = f"con_{pin}_{tt}_{d}_{'plus' if side > 0 else 'minus'}"
            plan.jobs.append((name, constraint_test_job, (_After(probe), model, tt, x, {
                **base, "deck": _job_deck(run_dir, f"{cell}_{cname}_chk_{name}"),
                "purpose": f"{tt} {d}_constraint {written[k]:g} ns {'+' if side > 0 else '-'} "
                           f"margin {margins[k]:g} ns"})))
            plan.judges.append(lambda dd, name=name, tt=tt, d=d, k=k, side=side, half=half:
                               _judge_constraint_run(dd[name], tt, f"{pin} {d}_constraint",
                                                     written[k], margins[k], side,
                                                     f"{point}, period {2 * half:.4g} ns"))


def _judge_constraint_run(r, entry, arc, written, margin, side, point) -> list[Result]:
    if "_undone" in r:
        return [Result(entry, arc, point, written, None, margin, False,
                       f"not run: the probe found no deciding edge ({r['_undone']})")]
    res = judge_constraint(entry, arc, written, margin, side, r["_outcome"], r["_why"])
    return [res._replace(point=f"{res.point} at {point}; deciding edge {r['_deciding']}")]


# --------------------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m flindra.libcheck", description=__doc__.split("\n")[0])
    p.add_argument("lib"), p.add_argument("cell"), p.add_argument("netlist")
    p.add_argument("corner"), p.add_argument("run_dir")
    p.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    p.add_argument("--only", default=None, help="comma-separated kinds: " + ",".join(KINDS))
    a = p.parse_args(argv)
    only = set(a.only.split(",")) if a.only else None
    try:
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
            results = check_cell(Path(a.lib), a.cell, Path(a.netlist), a.corner, Path(a.run_dir),
                                 pool, only)
    except CheckError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2
    for r in results:
        print(r.render())
    bad = [r for r in results if not r.ok]
    print(f"{a.cell} {a.corner}: {len(results) - len(bad)}/{len(results)} entries within tolerance")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
