"""The independent Liberty cross-check (flindra/libcheck.py): its judge on synthetic numbers at
each tolerance, then real ngspice runs on the kit's own cells (kit SPICE netlist, a cut of the
kit's Liberty in tests/fixtures/lib_kit_cells.lib) with the Liberty damaged in memory-written
copies, and on our Liberty and extracted netlists (the session fixture views_run)."""
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import apply_patch, sim_workers
from flindra import libcheck, liberty, sim
from flindra.config import REPO, CheckError, pdk_root, spec
from flindra.libcheck import (judge, judge_constraint, judge_division, judge_order, judge_pulse,
                              pick_arc_point)

FIXTURE = REPO / "tests" / "fixtures" / "lib_kit_cells.lib"
PATCH = REPO / "tests" / "damage" / "views" / "lib_delay_halved.patch"
S = libcheck.settings()


def kit_netlist() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# --------------------------------------------------------------------------------------------
# the judge (pure)

@pytest.mark.parametrize("entry", ["cell_rise", "fall_transition"])
def test_judge_5_percent_and_2_ps_each_side(entry):
    rel, floor = S["delay"]["rel"], S["delay"]["abs_ns"]
    big, small = 1.0, 0.02            # 5 % of 1 ns is 50 ps > 2 ps; 5 % of 20 ps is 1 ps < 2 ps
    assert rel * big > floor > rel * small
    for table, tol in ((big, rel * big), (small, floor)):
        for sign in (+1, -1):
            assert judge(entry, "A->Y", "p", table, table + sign * tol * 0.99, S).ok
            assert not judge(entry, "A->Y", "p", table, table + sign * tol * 1.01, S).ok


@pytest.mark.parametrize("entry,kind", [("rise_power", "power"), ("fall_capacitance", "capacitance"),
                                        ("leakage_power", "leakage")])
def test_judge_power_cap_leakage_each_side_and_factor_2(entry, kind):
    rel = S[kind]["rel"]
    table = 3.7
    for sign in (+1, -1):
        assert judge(entry, "x", "p", table, table * (1 + sign * rel * 0.99), S).ok
        assert not judge(entry, "x", "p", table, table * (1 + sign * rel * 1.01), S).ok
    # a table written at 2x or at 0.5x fails even with the methods 20 % apart the wrong way
    assert not judge(entry, "x", "p", 2 * table, table * 1.2, S).ok
    assert not judge(entry, "x", "p", table / 2, table * 0.8, S).ok


def test_judge_missing_value_fails_and_garbage_is_an_error():
    assert not judge("cell_rise", "A->Y", "p", 0.5, None, S).ok
    with pytest.raises(CheckError):
        judge("cell_rise", "A->Y", "p", 0.5, math.nan, S)
    with pytest.raises(CheckError):
        judge("cell_rise", "A->Y", "p", "0.5ns", 0.5, S)


def test_one_entry_failing_while_the_rest_pass():
    rows = [judge("cell_rise", "A->Y", "p", 0.8, 0.81, S), judge("cell_fall", "A->Y", "p", 0.6, 0.59, S),
            judge("rise_power", "A->Y", "p", 0.01, 0.011, S),
            judge("rise_capacitance", "A", "p", 0.003, 0.0061, S),     # the one: 2x
            judge("leakage_power", "A&!Y", "p", 50.0, 45.0, S)]
    assert [r.ok for r in rows] == [True, True, True, False, True]


def _divides(true_limit):
    return lambda width: width >= true_limit


@pytest.mark.parametrize("entry", ["min_pulse_width", "min_period"])
def test_pulse_margins_each_side_min_for_max(entry):
    lo, hi = S["pulse"]["fail_at"], S["pulse"]["pass_at"]
    written = 0.12

    def verdicts(true_limit):
        d = _divides(true_limit)
        return [judge_pulse(entry, "CLK", written, f, d(written * f)).ok for f in (lo, hi)]

    assert verdicts(written) == [True, True]                   # written at the limit
    assert verdicts(written * lo * 1.001) == [True, True]      # just inside on each side
    assert verdicts(written * hi * 0.999) == [True, True]
    assert verdicts(written * lo * 0.999) == [False, True]     # written too pessimistic
    assert verdicts(written * hi * 1.001) == [True, False]     # too small: a min written for a max
    # min_pulse_width over rise and fall written as the min of the two: caught
    rise_limit, fall_limit = 0.10, 0.13
    for a, b in ((rise_limit, fall_limit), (fall_limit, rise_limit)):
        w = min(a, b)
        worse = max(a, b)
        assert not judge_pulse(entry, "CLK", w, hi, _divides(worse)(w * hi)).ok
        assert judge_pulse(entry, "CLK", worse, hi, _divides(worse)(worse * hi)).ok
    with pytest.raises(CheckError):
        judge_pulse(entry, "CLK", written, hi, None)


def test_arc_point_catches_a_swap_and_refuses_when_it_cannot():
    cr = [[0.02, 0.30], [0.04, 0.38]]
    cf = [[0.02, 0.20], [0.05, 0.30]]
    rt = [[0.01, 0.50], [0.03, 0.55]]
    ft = [[0.01, 0.35], [0.03, 0.40]]
    i, j, sd, st = pick_arc_point(cr, cf, rt, ft, S)
    assert (i, j) == (0, 1) and sd > 1 and st > 1
    assert pick_arc_point(cf, cr, ft, rt, S)[:2] == (i, j)     # either order: the same point
    # swapped tables at that point are off the simulated value by more than the tolerance
    assert not judge("cell_rise", "A->Y", "p", cf[i][j], cr[i][j], S).ok
    with pytest.raises(CheckError, match="swapped"):
        pick_arc_point(cr, cr, rt, ft, S)
    with pytest.raises(CheckError, match="swapped"):
        pick_arc_point(cr, cf, rt, rt, S)


def test_order_catches_a_swap_of_close_rise_and_fall():
    """A symmetric cell: rise 1.00 ns, fall 0.96 ns (4 % apart, inside the 5 % value tolerance,
    so the value judges pass a swapped table); the order check fails it, passes the right one."""
    tab_r, tab_f, sim_r, sim_f = 1.00, 0.96, 0.995, 0.957
    assert judge("cell_rise", "A->Y", "p", tab_f, sim_r, S).ok        # swapped, value judge passes
    assert judge_order("delay", "A->Y", "p", tab_r, tab_f, sim_r, sim_f).ok
    assert not judge_order("delay", "A->Y", "p", tab_f, tab_r, sim_r, sim_f).ok
    assert not judge_order("transition", "A->Y", "p", tab_r, tab_f, sim_r, None).ok


@pytest.mark.parametrize("d_sim, ok", [(0.0299, True), (0.0301, False), (0.0101, True), (0.0099, False)])
def test_order_limit_each_side(d_sim, ok):
    """Table difference 0.02 ns: the simulated difference passes within half of it (0.01 .. 0.03)."""
    assert judge_order("delay", "A->Y", "p", 0.52, 0.50, 0.50 + d_sim, 0.50).ok is ok


def test_power_point_is_where_internal_energy_dominates():
    p = [[0.0015, 0.0016], [0.011, 0.003]]
    assert libcheck.pick_power_point(p, [0.001, 0.3], 1.2) == (1, 0)


def _division(m=8, period=1.0, t0=10.0, delay=0.2):
    samples = [1.2 * ((k + 1) % 2) for k in range(m)]
    crossings = [t0 + k * period + delay for k in range(m)] + [None]
    windows = [(1.2, 0.0)] * (m // 2)
    return samples, crossings, windows, t0, period


def test_division_judge():
    s, c, w, t0, p = _division()
    assert judge_division(s, c, w, t0, p, 1.2, 0.1)[0]
    bad = list(c)
    bad[3] = None
    bad[4:] = [None] * (len(bad) - 4)
    assert not judge_division(s, bad, w, t0, p, 1.2, 0.1)[0]                    # stopped
    two = c[:3] + [c[2] + 0.3] + c[3:-1]
    assert not judge_division(s, two, w, t0, p, 1.2, 0.1)[0]                     # glitch
    assert not judge_division(s, c[:-1] + [t0 + 7.9], w, t0, p, 1.2, 0.1)[0]     # one extra
    assert not judge_division([1.2] * 8, c, w, t0, p, 1.2, 0.1)[0]               # no toggle
    wrong = list(s)
    wrong[2] = 0.59                                  # just below VDD/2 where Q should be high
    assert not judge_division(wrong, c, w, t0, p, 1.2, 0.1)[0]
    near = list(s)
    near[2] = 0.61                                   # just above VDD/2: read as high
    assert judge_division(near, c, w, t0, p, 1.2, 0.1)[0]
    # the rail: one window of four short of it, on each side, just past the 10 % margin
    for k, (mx, mn) in enumerate([(1.079, 0.0), (1.2, 0.121)]):
        one = list(w)
        one[k + 1] = (mx, mn)
        assert not judge_division(s, c, one, t0, p, 1.2, 0.1)[0], (mx, mn)
        one[k + 1] = (1.081, 0.119)                  # just inside on both sides
        assert judge_division(s, c, one, t0, p, 1.2, 0.1)[0]
    with pytest.raises(CheckError):
        judge_division(s[:-1] + [None], c, w, t0, p, 1.2, 0.1)
    with pytest.raises(CheckError):
        judge_division(s, c, w[:-1] + [(None, 0.0)], t0, p, 1.2, 0.1)
    with pytest.raises(CheckError):
        judge_division(s, c, w[:-1], t0, p, 1.2, 0.1)


@pytest.mark.parametrize("expr,values,want", [
    ("!(A)", {"A": 0}, 1), ("A&!Y", {"A": 1, "Y": 0}, 1), ("!CLK&D&RESET_B&!Q*Q_N",
     {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0, "Q_N": 1}, 1), ("(A+B)^C", {"A": 0, "B": 1, "C": 1}, 0),
    ("A B'", {"A": 1, "B": 0}, 1)])
def test_bool_expressions(expr, values, want):
    names, f = libcheck.parse_bool(expr)
    assert names == set(values) and f(values) == want


@pytest.mark.parametrize("expr", ["A&", "(A", "A$B", ""])
def test_bool_garbled(expr):
    with pytest.raises(CheckError):
        libcheck.parse_bool(expr)


# ---- setup_rising / hold_rising (the constrained input of a clocked cell: fl_div23_x1's MC)

def _cell_with(true_limit: float, entry: str):
    """The outcome of a cell whose true constraint is true_limit (ns): setup takes the new level
    when the change comes at least that long before the deciding edge, hold keeps the old level
    when it comes at least that long after it (either may be negative)."""
    passing = libcheck.CONSTRAINT_PASS[entry]
    other = "old" if passing == "new" else "new"
    return lambda x: passing if x >= true_limit else other


def _verdicts(entry: str, written: float, true_limit: float) -> list[bool]:
    """[at written + margin, at written - margin] of the check on that cell."""
    m = libcheck.constraint_margin(written, S)
    cell = _cell_with(true_limit, entry)
    return [judge_constraint(entry, "MC x", written, m, side, cell(written + side * m)).ok
            for side in (1, -1)]


# about fl_div23_x1's figures at tt, the first index, with this bench (its own searches, 0.3 ps
# apart, not committed), and one value below the absolute floor
CON_VALUES = [("setup_rising", "rise", 0.083), ("setup_rising", "fall", 0.052),
              ("hold_rising", "rise", -0.082), ("hold_rising", "fall", -0.051),
              ("setup_rising", "rise", 0.001)]


def test_constraint_margin_from_spec():
    con = S["constraint"]
    assert con is not None, "spec.yaml views.crosscheck.constraint is missing"
    assert libcheck.constraint_margin(1.0, S) == max(con["rel"], con["abs_ns"])
    assert libcheck.constraint_margin(0.0, S) == con["abs_ns"]
    assert libcheck.constraint_margin(-0.3, S) == max(con["rel"] * 0.3, con["abs_ns"])
    for bad in (math.nan, None, "0.1"):
        with pytest.raises(CheckError):
            libcheck.constraint_margin(bad, S)
    with pytest.raises(CheckError, match="views.crosscheck.constraint"):
        libcheck.constraint_margin(0.1, {**S, "constraint": None})


@pytest.mark.parametrize("entry,edge,written", CON_VALUES)
def test_constraint_just_past_the_margin_each_side(entry, edge, written):
    m = libcheck.constraint_margin(written, S)
    assert _verdicts(entry, written, written) == [True, True]
    assert _verdicts(entry, written, written - 0.99 * m) == [True, True]
    assert _verdicts(entry, written, written + 0.99 * m) == [True, True]
    # the true value more than a margin below the written one: at written - margin it passes
    assert _verdicts(entry, written, written - 1.01 * m) == [True, False]
    # more than a margin above: at written + margin it does not pass (too small for the cell)
    assert _verdicts(entry, written, written + 1.01 * m) == [False, True]


@pytest.mark.parametrize("entry", ["setup_rising", "hold_rising"])
def test_constraint_undecided_fails_on_either_side(entry):
    m = libcheck.constraint_margin(0.05, S)
    assert not judge_constraint(entry, "MC x", 0.05, m, 1, "undecided").ok
    assert not judge_constraint(entry, "MC x", 0.05, m, -1, "undecided").ok
    # at -margin only the other level, taken cleanly, passes
    other = "old" if entry == "setup_rising" else "new"
    assert judge_constraint(entry, "MC x", 0.05, m, -1, other).ok
    assert not judge_constraint(entry, "MC x", 0.05, m, -1, libcheck.CONSTRAINT_PASS[entry]).ok
    for bad in ("maybe", None, True):
        with pytest.raises(CheckError):
            judge_constraint(entry, "MC x", 0.05, m, 1, bad)
    with pytest.raises(CheckError):
        judge_constraint(entry, "MC x", 0.05, m, 0, "new")
    with pytest.raises(CheckError):
        judge_constraint("recovery_rising", "MC x", 0.05, m, 1, "new")


@pytest.mark.parametrize("entry,edge,true", [v for v in CON_VALUES if abs(v[2]) > 0.02])
def test_constraint_written_at_2x_or_half_fails(entry, edge, true):
    assert not all(_verdicts(entry, 2 * true, true))
    assert not all(_verdicts(entry, true / 2, true))


def test_constraint_swaps_fail():
    """rise/fall swapped (83 against 52 ps: 31 ps, more than two margins) and setup/hold
    swapped (+-82 ps): every swapped entry fails a side."""
    true = {(e, d): v for e, d, v in CON_VALUES[:4]}
    for (e, d), v in true.items():
        other = "fall" if d == "rise" else "rise"
        assert not all(_verdicts(e, true[(e, other)], v)), (e, d)
        flip = "hold_rising" if e == "setup_rising" else "setup_rising"
        assert not all(_verdicts(e, true[(flip, d)], v)), (e, d)


@pytest.mark.parametrize("a,b", [(0.083, 0.052), (0.052, 0.083), (-0.082, -0.051), (-0.051, -0.082)])
def test_constraint_least_written_where_the_greatest_belongs(a, b):
    """Both edges' values written as the least of the two: the edge whose true value is the
    greater fails at written + margin, in either order of the inputs."""
    entry = "setup_rising" if a > 0 else "hold_rising"
    w = min(a, b)
    worse = max(a, b)
    assert _verdicts(entry, w, worse) == [False, True]
    assert _verdicts(entry, w, w) == [True, True]
    assert _verdicts(entry, worse, worse) == [True, True]


def test_one_constraint_failing_while_the_rest_pass():
    true = {(e, d): v for e, d, v in CON_VALUES[:4]}
    written = dict(true)
    written[("hold_rising", "fall")] = 2 * true[("hold_rising", "fall")]       # the one
    rows = []
    for (e, d), w in written.items():
        m = libcheck.constraint_margin(w, S)
        cell = _cell_with(true[(e, d)], e)
        rows += [judge_constraint(e, f"MC {d}_constraint", w, m, side, cell(w + side * m))
                 for side in (1, -1)]
    assert [r.ok for r in rows] == [True] * 6 + [False, True]


def _q_run(bits, before=1.2, vdd=1.2, t0=10.0, period=2.0):
    """Synthetic .measure values of n periods from a deciding edge: Q at the rail each period
    reads, crossings 0.1 after the period start where Q changes."""
    n = len(bits)
    samples = [vdd * b for b in bits]
    windows = []
    crossings = []
    prev = 1
    for k, b in enumerate(bits):
        lo_, hi_ = (0.0, vdd) if b != prev else ((vdd, vdd) if b else (0.0, 0.0))
        windows.append((hi_, lo_))
        if b != prev:
            crossings.append(t0 + k * period + 0.1)
        prev = b
    crossings = (crossings + [None] * (n + 1))[:n + 1]
    t50 = [t0 + k * period for k in range(n + 1)]
    return before, samples, windows, crossings, t50


WANT = {"old": [0, 1, 0, 0, 1, 0, 0, 1, 0], "new": [0, 0, 1, 0, 0, 1, 0, 0, 1]}


def test_constraint_outcome():
    co = libcheck.constraint_outcome
    assert co(*_q_run(WANT["new"]), WANT, 1.2, 0.1)[0] == "new"
    assert co(*_q_run(WANT["old"]), WANT, 1.2, 0.1)[0] == "old"
    assert co(*_q_run([0, 1, 0, 1, 0, 1, 0, 1, 0]), WANT, 1.2, 0.1)[0] == "undecided"
    b, s, w, c, t = _q_run(WANT["new"])
    w[2] = (1.079, 0.0)                              # high but short of the rail: undecided
    assert co(b, s, w, c, t, WANT, 1.2, 0.1)[0] == "undecided"
    w[2] = (1.081, 0.0)
    assert co(b, s, w, c, t, WANT, 1.2, 0.1)[0] == "new"
    b, s, w, c, t = _q_run(WANT["old"])
    glitch = sorted([x for x in c if x is not None] + [t[3] + 0.5, t[3] + 0.6])
    c2 = (glitch + [None] * 10)[:len(c)]              # two more crossings in period 3
    assert co(b, s, w, c2, t, WANT, 1.2, 0.1)[0] == "undecided"
    with pytest.raises(CheckError, match="not high"):
        co(0.3, s, w, c, t, WANT, 1.2, 0.1)
    with pytest.raises(CheckError):
        co(b, s[:-1] + [None], w, c, t, WANT, 1.2, 0.1)
    with pytest.raises(CheckError):
        co(b, s, w[:-1], c, t, WANT, 1.2, 0.1)
    with pytest.raises(CheckError):
        co(b, s, w, c, t, {"old": WANT["old"], "new": WANT["old"]}, 1.2, 0.1)


def test_locate_deciding():
    """MC low (divide by 2): the cycle reads Q low in the deciding edge's period, then high."""
    cyc = [0, 1]
    w = [(1.2, 0.0)] * 16
    for parity, want in ((0, 9), (1, 10)):           # Q high in even / odd periods
        s = [1.2 * ((k + parity + 1) % 2) for k in range(16)]
        d, why = libcheck.locate_deciding(s, w, 8, cyc, 1.2, 0.1)
        assert d == want, why
    s = [1.2 * ((k + 1) % 2) for k in range(16)]
    stuck = s[:12] + [1.2] * 4                       # stops dividing
    assert libcheck.locate_deciding(stuck, w, 8, cyc, 1.2, 0.1)[0] is None
    three = [1.2 * (k % 3 == 0) for k in range(16)]  # divides by 3 where 2 was asked for
    assert libcheck.locate_deciding(three, w, 8, cyc, 1.2, 0.1)[0] is None
    low = list(w)
    low[10] = (1.07, 0.0)                            # a high period short of the rail
    assert libcheck.locate_deciding(s, low, 8, cyc, 1.2, 0.1)[0] is None
    with pytest.raises(CheckError):
        libcheck.locate_deciding(s[:-1] + [None], w, 8, cyc, 1.2, 0.1)


def _rows(rows) -> str:
    return ", ".join(f'"{", ".join(f"{v:g}" for v in r)}"' for r in rows)


def div23_placeholder_lib(path: Path, next1: str = "!(IQ1 | (IQN2 & MC))") -> Path:
    """fl_div23_x1 in the format its Liberty entry has (two ff groups, Q = IQN2, an MC pin with
    setup/hold tables): every number a PLACEHOLDER, not characterised; for the structure and the
    error paths only."""
    idx7 = [0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9]
    ld7 = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    idx4 = [0.0186, 0.19488, 0.4593, 0.9]

    def tab(name, tmpl, i1, i2, f):
        return (f'{name} ({tmpl}) {{ index_1 ("{", ".join(map(str, i1))}"); index_2 ("{", ".join(map(str, i2))}"); '
                f"values ({_rows([[f(a, b) for b in i2] for a in i1])}); }}")

    arcs = " ".join(tab(n, "D7", idx7, ld7, lambda a, b, k=k: 0.1 + k * 0.02 + 5 * b + a / 4)
                    for k, n in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition")))
    cons = " ".join(
        f"timing () {{ related_pin : CLK; timing_type : {tt}; "
        + " ".join(tab(f"{d}_constraint", "C4", idx4, idx4, lambda a, b, v=v: v) for d, v in vals)
        + " }" for tt, vals in (("setup_rising", (("rise", 0.05), ("fall", 0.04))),
                                ("hold_rising", (("rise", -0.05), ("fall", -0.04)))))
    head = " ".join(f'{k} : {v if isinstance(v, (int, float)) else chr(34) + v + chr(34)};'
                    for k, v in libcheck.HEADER_WANT.items() if k != "capacitive_load_unit")
    path.write_text(f"""library (placeholder) {{ {head} capacitive_load_unit (1, pf);
  nom_voltage : 1.2; nom_temperature : 25;
  lu_table_template (D7) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("{", ".join(map(str, idx7))}"); index_2 ("{", ".join(map(str, ld7))}"); }}
  lu_table_template (C4) {{ variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("{", ".join(map(str, idx4))}"); index_2 ("{", ".join(map(str, idx4))}"); }}
  cell (fl_div23_x1) {{
    ff (IQ1, IQN1) {{ clocked_on : "CLK"; next_state : "{next1}"; }}
    ff (IQ2, IQN2) {{ clocked_on : "CLK"; next_state : "IQN1"; }}
    pin (Q) {{ direction : output; function : "IQN2";
      timing () {{ related_pin : CLK; timing_sense : non_unate; timing_type : rising_edge; {arcs} }} }}
    pin (MC) {{ direction : input; capacitance : 0.002; {cons} }}
    pin (CLK) {{ direction : input; clock : true; capacitance : 0.01; min_period : 0.2; }}
    leakage_power () {{ value : 1e5; when : "!CLK"; }}
    leakage_power () {{ value : 1e7; when : "CLK"; }}
  }}
}}
""")
    return path


def test_div23_roles_and_constraint_model(tmp_path):
    """From the ff next_state functions: MC low makes Q toggle on every edge (the toggle bench);
    MC rising from low: the deciding edge (Q falls there) taken as low gives Q 0 1 0 0 1 ..., as
    high 0 0 1 0 0 1 ... (dividing by 3 after); MC falling: 0 0 1 0 1 ... against 0 1 0 1 ..."""
    lib = liberty.read(div23_placeholder_lib(tmp_path / "p.lib"))
    cg = liberty.cell(lib, "fl_div23_x1")
    pins = {liberty._arg(p): p for p in cg.get_groups("pin")}
    ro = libcheck._seq_roles(cg, pins, 2)
    assert (ro["clock"], ro["out"], ro["levels"], ro["ties"]) == ("CLK", "Q", {"MC": 0}, {"MC": "0"})
    m = ro["machine"]
    rise = libcheck.constraint_model(m, ro["out_f"], "MC", {}, 0, 1)
    fall = libcheck.constraint_model(m, ro["out_f"], "MC", {}, 1, 0)
    assert rise["cycle_bits"] == [0, 1] and fall["cycle_bits"] == [0, 0, 1]
    assert rise["want"] == {"old": [0, 1, 0, 0, 1, 0, 0, 1, 0], "new": [0, 0, 1, 0, 0, 1, 0, 0, 1]}
    assert fall["want"] == {"old": [0, 0, 1, 0, 1, 0, 1, 0, 1], "new": [0, 1, 0, 1, 0, 1, 0, 1, 0]}
    # a next_state in which MC never matters: no deciding edge, the check cannot run
    lib = liberty.read(div23_placeholder_lib(tmp_path / "q.lib", next1="!(IQ1 | IQN2) & MC"))
    cg = liberty.cell(lib, "fl_div23_x1")
    pins = {liberty._arg(p): p for p in cg.get_groups("pin")}
    with pytest.raises(CheckError):
        ro = libcheck._seq_roles(cg, pins, 2)
        libcheck.constraint_model(ro["machine"], ro["out_f"], "MC", {}, 0, 1)


@pytest.mark.parametrize("next1", ["!(IQ1 | (IQN2 & MC))", "!(IQ1 | (Q & MC))"])
def test_div23_divider_modes(tmp_path, next1):
    """The modes in which the cell divides: MC low by 2 (the toggle bench), MC high by 3 (the
    pulse and period runs are made there too); the first next_state may name the output Q for
    IQN2 (as our Liberty writes it, for OpenSTA) with the same machine."""
    lib = liberty.read(div23_placeholder_lib(tmp_path / "p.lib", next1=next1))
    cg = liberty.cell(lib, "fl_div23_x1")
    pins = {liberty._arg(p): p for p in cg.get_groups("pin")}
    ro = libcheck._seq_roles(cg, pins, 2)
    assert ro["levels"] == {"MC": 0}
    assert [(md["levels"], md["modulus"], md["ties"]) for md in ro["modes"]] == [
        ({"MC": 1}, 3, {"MC": "vdd"})]
    assert sorted(ro["modes"][0]["cycle"]) == [0, 0, 1]
    all_modes = libcheck.divider_modes(ro["machine"], ro["out_f"], ["MC"], {})
    assert [(md["levels"], md["modulus"]) for md in all_modes] == [({"MC": 0}, 2), ({"MC": 1}, 3)]


def test_div23_output_in_next_state_must_be_of_the_state(tmp_path):
    p = div23_placeholder_lib(tmp_path / "p.lib", next1="!(IQ1 | (Q & MC))")
    p.write_text(p.read_text().replace('function : "IQN2"', 'function : "IQN2 & MC"'))
    cg = liberty.cell(liberty.read(p), "fl_div23_x1")
    pins = {liberty._arg(g): g for g in cg.get_groups("pin")}
    with pytest.raises(CheckError):
        libcheck.ff_machine(cg, pins)


def _div3_run(bits_meas, before=1, period=1.0, t0=10.0, delay=0.2, vdd=1.2, shift=None):
    """.measure values of a divide-by-3 run: Q samples, crossing times where the bits change
    (delay after the period's start; shift: {crossing index: added time}), 3-period windows."""
    seq = [before] + list(bits_meas)
    m = len(bits_meas)
    samples = [vdd * b for b in bits_meas]
    cross = [t0 + k * period + delay for k in range(m) if seq[k + 1] != seq[k]]
    for i, dt in (shift or {}).items():
        cross[i] += dt
    crossings = (cross + [None] * (m + 1))[:m + 1]
    windows = [(vdd, 0.0)] * (m // 3)
    return samples, crossings, windows, t0, period, vdd


def test_judge_sequence_divide_by_3():
    cyc = [0, 0, 1]
    seqs = [[cyc[(ph + k) % 3] for k in range(7)] for ph in range(3)]
    bits = [0, 0, 1, 0, 0, 1]
    ok, why = libcheck.judge_sequence(*_div3_run(bits, before=1), 0.1, seqs, 3)
    assert ok, why
    # a crossing moved into the next period, one crossing more, a window short of a rail, bits
    # of a divide-by-2, each fails
    assert not libcheck.judge_sequence(*_div3_run(bits, shift={1: 1.0}), 0.1, seqs, 3)[0]
    sm, cr, wi, *rest = _div3_run(bits)
    cr2 = list(cr)
    cr2[4] = 10.0 + 5.5
    assert not libcheck.judge_sequence(sm, cr2, wi, *rest, 0.1, seqs, 3)[0]
    wi2 = list(wi)
    wi2[1] = (1.2 * 0.89, 0.0)
    assert not libcheck.judge_sequence(sm, cr, wi2, *rest, 0.1, seqs, 3)[0]
    assert not libcheck.judge_sequence(*_div3_run([0, 1, 0, 1, 0, 1]), 0.1, seqs, 3)[0]
    # garbled or inconsistent input is an error
    with pytest.raises(CheckError):
        libcheck.judge_sequence(sm[:5], cr, wi, *rest, 0.1, seqs, 3)
    with pytest.raises(CheckError):
        libcheck.judge_sequence([None] + sm[1:], cr, wi, *rest, 0.1, seqs, 3)
    with pytest.raises(CheckError):
        libcheck.judge_sequence(sm, cr, wi, *rest, 0.1, [q[:-1] for q in seqs], 3)


@pytest.mark.parametrize("order", [1, -1])
def test_reduce_states_greatest_and_mean_both_orders(order):
    ps = [3e-9, 5e-9, 4e-9][::order]
    assert libcheck.reduce_states(ps, "greatest") == 5e-9
    assert libcheck.reduce_states(ps, "mean") == pytest.approx(4e-9)
    with pytest.raises(CheckError):
        libcheck.reduce_states([], "greatest")
    with pytest.raises(CheckError):
        libcheck.reduce_states(ps, "least")


def div23_schematic(tmp_path) -> Path:
    """fl_div23_x1's hand CDL as an ngspice netlist (flindra.divider.schematic_netlist, 2.4 fF
    per internal net as the sizing study): a netlist that exists before any extraction."""
    from flindra import divider
    return divider.schematic_netlist(REPO / "cells" / "fl_div23_x1" / "fl_div23_x1.cdl",
                                     "fl_div23_x1", tmp_path / "fl_div23_x1.sch.spice", 2.4)


def _div23_plan(tmp_path):
    """libcheck's plan (jobs and judges, nothing run) for fl_div23_x1 at tt on its schematic."""
    lib = liberty.read(div23_placeholder_lib(tmp_path / "p.lib"))
    cg = liberty.cell(lib, "fl_div23_x1")
    pins = {liberty._arg(p): p for p in cg.get_groups("pin")}
    plan = libcheck._Plan()
    libcheck._plan_seq(plan, lib, cg, pins, div23_schematic(tmp_path), sim.corner_settings("tt"),
                       "tt", tmp_path / "run", S, set(libcheck.KINDS))
    return plan


def test_div23_jobs_each_have_a_folder_of_their_own(tmp_path):
    """Every planned run of fl_div23_x1 (the constraint probes and runs, MC's capacitance, the
    leakage runs at both MC levels among them) in a folder of its own (_job_deck)."""
    plan = _div23_plan(tmp_path)
    decks = [a for _, _, args in plan.jobs for a in args if isinstance(a, Path) and a.suffix == ".spice"]
    decks += [a["deck"] for _, _, args in plan.jobs for a in args if isinstance(a, dict) and "deck" in a]
    names = [n for n, _, _ in plan.jobs]
    assert len(decks) == len(plan.jobs), names
    assert len({d.parent for d in decks}) == len(decks)
    assert all(d.parent.name == d.stem for d in decks)
    assert {"cap_MC", "con_MC_rise_probe", "con_MC_fall_probe", "leak_7"} <= set(names), names
    assert sum(n.startswith("con_MC_") and "probe" not in n for n in names) == 8
    # leakage: per MC level and CLK level one run per state of the cycle (by 2: 2, by 3: 3)
    assert sum(n.startswith("leak_") for n in names) == 2 * 2 + 2 * 3, names


def _cap_mc_judge(tmp_path):
    plan = _div23_plan(tmp_path)
    found = []
    for j in plan.judges:
        try:
            j({"cap_MC": {"qa0": -2.4e-15, "qa1": -2.6e-15, "qb0": 2.4e-15, "qb1": 2.6e-15,
                          "ob0": 1.2, "ob1": 0.0}})
        except (KeyError, TypeError):
            continue
        found.append(j)
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("ob", [(1.2, 1.2), (0.0, 0.0)])
def test_mc_capacitance_not_one_toggle_apart_is_an_error(tmp_path, ob):
    """The two MC pulses of the capacitance run must meet the output in both states: the same
    state twice is no mean over both (CheckError, never a verdict)."""
    judge_it = _cap_mc_judge(tmp_path)
    r = {"qa0": -2.4e-15, "qa1": -2.6e-15, "qb0": 2.4e-15, "qb1": 2.6e-15,
         "ob0": ob[0], "ob1": ob[1]}
    with pytest.raises(CheckError, match="not one toggle apart"):
        judge_it({"cap_MC": r})


def test_pin_without_capacitance_fails():
    """A pin whose Liberty has neither rise/fall_capacitance nor capacitance: a failing Result
    for each simulated value, never a silent skip."""
    pg = {"rise_capacitance": None, "fall_capacitance": None, "capacitance": None}
    sims = {"rise_capacitance": 2.5e-15, "fall_capacitance": 2.5e-15}
    out = libcheck._judge_cap({}, "MC", pg, sims, "nominal", 1.2, S)
    assert len(out) == 2 and not any(x.ok for x in out)
    assert all("no capacitance" in x.note for x in out)
    assert all(x.render().startswith("FAIL") for x in out)


@pytest.mark.parametrize("garble", ["drop", "empty", "text", "nodone"])
def test_garbled_constraint_output(tmp_path, monkeypatch, garble):
    """The constraint bench's ngspice output garbled (a line gone, a sample unmeasured, a value
    not a number, the run cut short): CheckError, never a verdict."""
    real = sim.run_ngspice
    seen = []

    def fake(deck):
        out = real(deck)
        if "chk_con_" not in deck.name:
            return out
        seen.append(deck.name)
        if garble == "drop":
            return "\n".join(l for l in out.splitlines() if not l.startswith("FLINDRA_RESULT s12 "))
        if garble == "empty":
            return re.sub(r"(FLINDRA_RESULT s12) \S+", r"\1 ", out)
        if garble == "text":
            return re.sub(r"(FLINDRA_RESULT ck_period) \S+", r"\1 two.ns", out)
        raise CheckError(f"ngspice did not finish the control block of {deck.name}")

    monkeypatch.setattr(libcheck.sim, "run_ngspice", fake)
    lib = div23_placeholder_lib(tmp_path / "p.lib")
    why = {"drop": "no value for s12", "empty": "not measured", "text": "is not a number",
           "nodone": "did not finish"}[garble]
    with pytest.raises(CheckError, match=why):
        libcheck.check_cell(lib, "fl_div23_x1", div23_schematic(tmp_path), "tt", tmp_path / "run",
                            only={"constraint"})
    assert seen and all("probe" in n for n in seen), seen     # the first run of each edge: its probe


# --------------------------------------------------------------------------------------------
# inputs missing or garbled: CheckError, never a pass

def test_missing_or_garbled_liberty(tmp_path):
    with pytest.raises(CheckError):
        libcheck.check_cell(tmp_path / "none.lib", "sg13g2_inv_1", kit_netlist(), "tt", tmp_path)
    cut = tmp_path / "cut.lib"
    cut.write_text(FIXTURE.read_text()[: len(FIXTURE.read_text()) // 2])
    with pytest.raises(CheckError):
        libcheck.check_cell(cut, "sg13g2_inv_1", kit_netlist(), "tt", tmp_path)
    with pytest.raises(CheckError):
        libcheck.check_cell(FIXTURE, "nokit_inv", kit_netlist(), "tt", tmp_path)
    with pytest.raises(CheckError):
        libcheck.check_cell(FIXTURE, "sg13g2_inv_1", tmp_path / "none.spice", "tt", tmp_path)


@pytest.mark.parametrize("garble", ["drop", "text", "nodone"])
def test_garbled_ngspice_output(tmp_path, monkeypatch, garble):
    real = sim.run_ngspice

    def fake(deck):
        out = real(deck)
        if garble == "drop":
            return "\n".join(l for l in out.splitlines() if not l.startswith("FLINDRA_RESULT dr"))
        if garble == "text":
            return re.sub(r"(FLINDRA_RESULT vdd_applied) \S+", r"\1 one.two", out)
        if "FLINDRA_DONE" in out:      # as run_ngspice does on a truncated run
            raise CheckError(f"ngspice did not finish the control block of {deck.name}")
        return out

    monkeypatch.setattr(libcheck.sim, "run_ngspice", fake)
    with pytest.raises(CheckError):
        libcheck.check_cell(FIXTURE, "sg13g2_inv_1", kit_netlist(), "tt", tmp_path, only={"delay"})


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_dfrbp_1"])
def test_each_job_has_a_folder_of_its_own(tmp_path, monkeypatch, cell):
    """ngspice reads .spiceinit from its deck's folder and run_ngspice writes it there: two jobs
    of one check sharing a folder ran into each other in CI at 5409257 (an empty netlist read)."""
    decks = []

    def fake(template, values, deck, keys, corner):
        decks.append(deck)
        raise CheckError("not run: the test looks at the deck paths only")

    monkeypatch.setattr(libcheck, "_run_job", fake)
    with pytest.raises(CheckError):
        libcheck.check_cell(FIXTURE, cell, kit_netlist(), "tt", tmp_path)
    assert len(decks) >= 2
    assert len({d.parent for d in decks}) == len(decks), decks


# --------------------------------------------------------------------------------------------
# the kit's cells: the cut of the kit's Liberty passes; each damaged copy fails

def _inv_block(text: str) -> tuple[int, int]:
    a = text.index("cell (sg13g2_inv_1)")
    return a, text.index("cell (sg13g2_dfrbp_1)")


def _table_span(text, cell_from, cell_to, name):
    a = text.index(f"{name} (", cell_from, cell_to)
    return a, text.index(");", text.index("values", a)) + 2


def _halve_at(text: str, name: str, i: int, j: int) -> str:
    a, b = _inv_block(text)
    t0, t1 = _table_span(text, a, b, name)
    block = text[t0:t1]
    rows = re.findall(r'"([^"]*)"', block.split("values", 1)[1])
    vals = [float(x) for x in rows[i].split(",")]
    vals[j] /= 2
    new_row = ", ".join(f"{v:g}" for v in vals)
    body = block.split("values", 1)[1].replace(f'"{rows[i]}"', f'"{new_row}"', 1)
    return text[:t0] + block.split("values", 1)[0] + "values" + body + text[t1:]


def _swap(text: str, x: str, y: str) -> str:
    a, b = _inv_block(text)
    cell = text[a:b].replace(f"{x} (", "@@X@@ (").replace(f"{y} (", f"{x} (").replace("@@X@@ (", f"{y} (")
    return text[:a] + cell + text[b:]


@pytest.fixture(scope="module")
def pool():
    with ThreadPoolExecutor(max_workers=sim_workers()) as p:
        yield p


def _inv_point():
    lib = liberty.read(FIXTURE)
    tg = liberty.timing(liberty.pin(liberty.cell(lib, "sg13g2_inv_1"), "Y"), "A")
    tabs = [libcheck.arc_table(lib, tg, n)[2] for n in ("cell_rise", "cell_fall", "rise_transition",
                                                         "fall_transition")]
    return pick_arc_point(*tabs, S)[:2]


def test_kit_inv_arc_and_damaged_copies(tmp_path, pool):
    text = FIXTURE.read_text()
    i, j = _inv_point()
    cases = {
        "as_written": text,
        "delay_halved": _halve_at(text, "cell_rise", i, j),
        "rise_fall_swapped": _swap(_swap(text, "cell_rise", "cell_fall"), "rise_transition",
                                   "fall_transition"),
        "positive_unate": text.replace("timing_sense : negative_unate", "timing_sense : positive_unate", 1),
    }
    results = {}
    for name, t in cases.items():
        lib = tmp_path / f"{name}.lib"
        lib.write_text(t)
        results[name] = pool.submit(libcheck.check_cell, lib, "sg13g2_inv_1", kit_netlist(), "tt",
                                    tmp_path / name, None, {"delay", "transition"})
    got = {k: f.result() for k, f in results.items()}
    assert all(r.ok for r in got["as_written"]), [r.render() for r in got["as_written"]]
    bad = [r.entry for r in got["delay_halved"] if not r.ok]
    # the halved value and the rise - fall order it breaks
    assert bad == ["cell_rise", "cell_rise-cell_fall"], [r.render() for r in got["delay_halved"]]
    assert {r.entry for r in got["rise_fall_swapped"] if not r.ok} == {
        "cell_rise", "cell_fall", "rise_transition", "fall_transition", "cell_rise-cell_fall",
        "rise-fall_transition"}
    unate = [r for r in got["positive_unate"] if not r.ok]
    values = [r for r in unate if "-" not in r.entry]
    assert len(values) == 4 and all("unateness" in r.note for r in values)
    assert len(unate) == 6      # and both order checks, which then have no measured side


def test_kit_dfrbp_pulse_width_min_for_max(tmp_path, pool):
    """The kit's CLK min_pulse_width (rise 0.111847, fall 0.131073 ns at 0.0186 ns) holds on the
    kit netlist at 0.95x / 1.05x; written as the min of rise and fall for both, the fall
    constraint fails to divide at 1.05x."""
    text = FIXTURE.read_text()
    a = text.index("cell (sg13g2_dfrbp_1)")
    fall = text.index("fall_constraint (mpw_CONSTRAINT_4x4)", a)
    fall = text.index("values", fall)
    row = re.search(r'"([^"]*)"', text[fall:])
    vals = row.group(1).split(", ")
    rise = text.index("values", text.index("rise_constraint (mpw_CONSTRAINT_4x4)", a))
    rise_first = re.search(r'"([^"]*)"', text[rise:]).group(1).split(", ")[0]
    assert float(rise_first) < float(vals[0])
    damaged = text[:fall + row.start(1)] + ", ".join([rise_first] + vals[1:]) + text[fall + row.end(1):]
    libs = {"as_written": text, "min_for_max": damaged}
    futures = {}
    for name, t in libs.items():
        lib = tmp_path / f"{name}.lib"
        lib.write_text(t)
        futures[name] = pool.submit(libcheck.check_cell, lib, "sg13g2_dfrbp_1", kit_netlist(), "tt",
                                    tmp_path / name, None, {"pulse"})
    got = {k: f.result() for k, f in futures.items()}
    assert len(got["as_written"]) == 4 and all(r.ok for r in got["as_written"]), \
        [r.render() for r in got["as_written"]]
    bad = [r for r in got["min_for_max"] if not r.ok]
    assert len(bad) == 1 and bad[0].arc == "CLK fall_constraint" and bad[0].tol > 1, \
        [r.render() for r in got["min_for_max"]]


# --------------------------------------------------------------------------------------------
# our Liberty on our extracted netlists (views_run: the lead's session fixture)

CELLS_WITH_PINS = ("fl_schm_inv_x1", "fl_tspc_div2_x1", "fl_div23_x1")


def _root(views_run) -> Path:
    """The run folder of the fixture (a namespace with .run, or the folder itself)."""
    return Path(getattr(views_run, "run", views_run))


def _ours(views_run, corner):
    return _root(views_run) / "lib" / liberty.ours_name(corner)


def _pex(views_run, cell, corner):
    return _root(views_run) / "pex" / cell / corner / f"{cell}.pex.spice"


@pytest.mark.parametrize("corner", list(spec()["corners"]))
@pytest.mark.parametrize("cell", CELLS_WITH_PINS)
def test_ours_every_entry_within_tolerance(views_run, cell, corner, tmp_path, pool):
    results = libcheck.check_cell(_ours(views_run, corner), cell, _pex(views_run, cell, corner),
                                  corner, tmp_path, pool)
    kinds = {libcheck.ENTRY_KIND[r.entry] for r in results if r.entry in libcheck.ENTRY_KIND}
    assert {r.entry for r in results} >= {"cell_rise-cell_fall", "rise-fall_transition"}
    assert {"delay", "transition", "capacitance"} <= kinds, kinds
    if cell in ("fl_tspc_div2_x1", "fl_div23_x1"):
        assert {r.entry for r in results} >= {"min_pulse_width", "min_period"}
    if cell == "fl_div23_x1":
        # MC: its capacitance (CLK held low) and each setup/hold value at +- its margin
        assert {r.arc for r in results if r.entry.endswith("capacitance")} == {"CLK", "MC"}
        assert sorted((r.entry, r.arc) for r in results if r.entry in libcheck.CONSTRAINT_PASS) == sorted(
            (e, f"MC {d}_constraint") for e in libcheck.CONSTRAINT_PASS for d in ("rise", "fall")
            for _ in (1, -1))
    assert all(r.ok for r in results), "\n".join(r.render() for r in results)


def _scale_first(text: str, cell: str, ttype: str, table: str, factor: float) -> str:
    """The first value of `table` in the timing group `ttype` of `cell`, times factor."""
    a = text.index(f"cell ({cell})")
    a = text.index(f"timing_type : {ttype};", a)
    a = text.index("values", text.index(f"{table} (", a))
    m = re.search(r'"\s*([-+0-9.eE]+)', text[a:])
    v = float(m.group(1)) * factor
    return text[:a + m.start(1)] + f"{v:.6g}" + text[a + m.end(1):]


def test_ours_div23_constraints_at_2x(views_run, tmp_path, pool):
    """The committed fl_div23_x1 setup/hold values at the first index written at 2x in a copy:
    each whose value lies above three absolute margins (where 2x is more than a margin off
    for certain) fails at exactly one side, the others keep passing."""
    text = _ours(views_run, "tt").read_text()
    lib = liberty.read(_ours(views_run, "tt"))
    mc = liberty.pin(liberty.cell(lib, "fl_div23_x1"), "MC")
    firsts = {(tt, d): float(liberty.table(liberty.timing(mc, "CLK", tt), f"{d}_constraint")[2][0, 0])
              for tt in libcheck.CONSTRAINT_PASS for d in ("rise", "fall")}
    for (tt, d) in firsts:
        text = _scale_first(text, "fl_div23_x1", tt, f"{d}_constraint", 2.0)
    big = {k for k, v in firsts.items() if abs(v) > 3 * S["constraint"]["abs_ns"]}
    assert big, f"no setup/hold value above three margins: {firsts}"
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(text)
    res = libcheck.check_cell(damaged, "fl_div23_x1", _pex(views_run, "fl_div23_x1", "tt"), "tt",
                              tmp_path / "run", pool, {"constraint"})
    for (tt, d) in firsts:
        bad = [r for r in res if r.entry == tt and r.arc == f"MC {d}_constraint" and not r.ok]
        if (tt, d) in big:
            assert len(bad) == 1, "\n".join(r.render() for r in res)


def test_ours_tap_has_nothing_to_check(views_run, tmp_path):
    assert libcheck.check_cell(_ours(views_run, "tt"), "fl_tap", _pex(views_run, "fl_tap", "tt"),
                               "tt", tmp_path) == []


def test_ours_damage_lib_delay_halved(views_run, tmp_path):
    """tests/damage/views/lib_delay_halved.patch halves the cell_rise value of fl_schm_inv_x1 at
    the point the check simulates, in the committed typ Liberty: the arc check catches it and
    nothing else changes."""
    assert PATCH.is_file(), f"{PATCH} is missing (see the note of issue 7's libcheck helper)"
    head = PATCH.read_text().split("\n--- ", 1)[0].lower()
    assert "deliberate test bug" in "\n".join(head.splitlines()[:5]) and "libcheck" in head
    rel = Path("views") / liberty.ours_name("tt")
    root = tmp_path / "copy"
    (root / rel).parent.mkdir(parents=True)
    (root / rel).write_bytes((REPO / rel).read_bytes())
    apply_patch(PATCH, root)
    args = ("fl_schm_inv_x1", _pex(views_run, "fl_schm_inv_x1", "tt"), "tt")
    clean = libcheck.check_cell(REPO / rel, *args, tmp_path / "clean", None, {"delay"})
    hurt = libcheck.check_cell(root / rel, *args, tmp_path / "hurt", None, {"delay"})
    assert all(r.ok for r in clean), [r.render() for r in clean]
    # the halved value, and the rise - fall order it breaks
    assert [r.entry for r in hurt if not r.ok] == ["cell_rise", "cell_rise-cell_fall"], \
        [r.render() for r in hurt]


_LEAK_LIB = """library (nokit_leak) {
  cell (fl_clocked) {
    cell_leakage_power : %s;
    leakage_power () { when : "!CLK"; value : 100; }
    leakage_power () { when : "CLK"; value : 2000; }
  }
}
"""


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("written,ok", [(2000, True), (1000, False)])
def test_clocked_cell_leakage_power_is_the_greatest(tmp_path, order, written, ok):
    """A clocked cell's cell_leakage_power is judged against the greatest of its `when` values
    (states in both orders): the greatest written passes, the least of the CLK-high states
    (1000 pW, half the greatest) fails."""
    f = tmp_path / "leak.lib"
    f.write_text(_LEAK_LIB % written)
    cg = liberty.cell(liberty.read(f), "fl_clocked")
    states = [{"values": {"CLK": 0}, "p_vdd": 50e-12, "p_in": 0.0, "state": "!CLK a"},
              {"values": {"CLK": 0}, "p_vdd": 100e-12, "p_in": 0.0, "state": "!CLK b"},
              {"values": {"CLK": 1}, "p_vdd": 1000e-12, "p_in": 0.0, "state": "CLK a"},
              {"values": {"CLK": 1}, "p_vdd": 2000e-12, "p_in": 0.0, "state": "CLK b"}][::order]
    out, skipped = libcheck._leak_results(cg, states, False, S, "fl_clocked", False, "greatest")
    total = [r for r in out if r.entry == "cell_leakage_power"]
    assert len(total) == 1 and total[0].arc == "greatest"
    assert total[0].sim == pytest.approx(2000)
    assert total[0].ok is ok
    assert not [x for x in skipped if x.startswith("cell_leakage_power")]
