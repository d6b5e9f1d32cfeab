"""A miss's reason that sets a measured figure against its limit prints the two differently and
names the side of the limit on which the figure must lie (flindra.config.versus), in every lab:
the rail levels of the divider and prescaler benches (labs 3, 4; the case c-rail-miss-digits),
fmax against its pass mark (labs 3, 4), the hysteresis terms (lab 1), and the rail reasons of
the second methods (flindra/libcheck.py, flindra/crosscheck.py). Each on planted figures just
past the limit, on each side, where a figure rounded to the usual decimals equals the limit."""
import pytest

from conftest import shown_pair
from flindra import crosscheck as cx
from flindra import divider as dv
from flindra import libcheck
from flindra import prescaler as ps
from flindra import sim
from flindra.config import CheckError, spec, versus

VDD = 1.20
RM = spec()["labs"]["lab3"]["bench"]["rail_margin"]


def half(high: bool, level: float) -> dict:
    return {"high": high, "extreme": level, "t_from": 2.51e-9, "t_to": 2.821e-9}


def test_versus_prints_the_gap_and_the_sense():
    assert versus(0.1204, 0.12, "at most", "V") == "0.1204 V (must be at most 0.1200 V)"
    assert versus(1.0796, 1.08, "at least", "V") == "1.0796 V (must be at least 1.0800 V)"
    assert versus(0.15, 0.12, "at most", "V") == "0.150 V (must be at most 0.120 V)"
    assert versus(6.6299e9, 6.63e9, "at least", "GHz", 2, 1e9, "the pass mark") == \
        "6.6299 GHz (must be at least the pass mark 6.6300 GHz)"
    assert versus(-1e-6, 0.0, "at least", "ns", 4) == "-0.000001 ns (must be at least 0.000000 ns)"
    with pytest.raises(CheckError):
        versus(1.0, 2.0, "below", "V")


@pytest.mark.parametrize("digits", [3, 4], ids=["lab3", "lab4"])
def test_rail_miss_case_low(digits):
    """The case c-rail-miss-digits: Q's lowest level 0.1204 V, the limit 0.1 x 1.20 V."""
    assert RM == pytest.approx(0.1)
    got = dv.rail_miss([half(True, VDD), half(False, 0.1204)], VDD, RM, digits)
    assert got.startswith("Q low only 0.1204 V (must be at most 0.1200 V) between 2.51e-09 and "
                          "2.821e-09 s"), got
    value, limit = shown_pair(got, "at most")
    assert value != limit


@pytest.mark.parametrize("digits", [3, 4], ids=["lab3", "lab4"])
@pytest.mark.parametrize("gap", [4e-4, 1e-6])
def test_rail_miss_both_levels_just_past(digits, gap):
    hi, lo = VDD * (1 - RM), VDD * RM
    for high, level, sense in ((True, hi - gap, "at least"), (False, lo + gap, "at most")):
        got = dv.rail_miss([half(high, level)], VDD, RM, digits)
        assert got.startswith(f"Q {'high' if high else 'low'} only "), got
        value, limit = shown_pair(got, sense)
        assert value != limit, got
        assert (float(value) < float(limit)) if high else (float(value) > float(limit)), got
        assert float(limit) == pytest.approx(hi if high else lo, abs=10 ** -digits)
    # inside the limit on either side: no reason
    assert dv.rail_miss([half(True, hi + gap), half(False, lo - gap)], VDD, RM, digits) is None


def test_divider_fmax_reason_just_under_the_pass_mark():
    mark = 6.63e9
    v = dv.Verdict("tt", "fmax", mark * (1 - 1e-5), mark, False)
    got = dv.explain(v, {})
    value, limit = shown_pair(got, "at least the pass mark", "GHz")
    assert value != limit and float(value) < float(limit), got


@pytest.mark.parametrize("mod", ps.MODULI_KEYS)
def test_prescaler_fmax_reason_just_under_the_pass_mark(mod):
    mark = 5.4e9
    v = ps.Verdict("ss", f"fmax {mod}", mark * (1 - 1e-5), mark, False)
    got = ps.explain(v, {})
    assert got.startswith(f"ss: {mod} fmax "), got
    value, limit = shown_pair(got, "at least the pass mark", "GHz")
    assert value != limit and float(value) < float(limit), got


@pytest.mark.parametrize("term,sense", sorted(sim.SENSE.items()))
def test_hysteresis_reason_names_the_sense(term, sense):
    """Each term of the lab-1 verdict just past its limit (1e-5 V, which .3f would hide)."""
    limit = 0.24
    value = limit - 1e-5 if sense == "at least" else limit + 1e-5
    got = sim.explain(sim.Verdict("tt", term, value, limit, False))
    assert got.startswith(f"tt {term} "), got
    shown_value, shown_limit = shown_pair(got, sense)
    assert shown_value != shown_limit, got
    below = float(shown_value) < float(shown_limit)
    assert below if sense == "at least" else not below, got


def test_sim_sense_covers_every_term_of_the_verdict():
    r = {"vth": 0.8, "vtl": 0.4, "vh": 0.4}
    limits = {"hysteresis_min": 0.2, "vtl_min": 0.25, "vth_max": 0.75, "centre_offset_max": 0.06}
    terms = {v.term for v in sim.judge({"tt": r}, limits, {"tt": VDD})}
    assert terms == set(sim.SENSE)


@pytest.mark.parametrize("side", ["high", "low"])
def test_second_methods_name_the_failing_side(side):
    hi, lo = VDD * (1 - RM), VDD * RM
    qmax, qmin = (hi - 1e-6, 0.0) if side == "high" else (VDD, lo + 1e-6)
    sense = "at least" if side == "high" else "at most"
    got = libcheck._rail_miss([(qmax, qmin)], VDD, RM, 2)
    assert f"Q {side} only " in got and f"Q {'low' if side == 'high' else 'high'} only" not in got
    value, limit = shown_pair(got, sense)
    assert value != limit, got
    n = cx.LONG
    tq = [1e-9 + 2 * k * 1e-9 for k in range(n + 1)]
    windows = [(VDD, 0.0)] * n
    windows[0] = (qmax, qmin)
    ok, got = cx.decide(tq, windows, 1e-9, VDD, RM)
    assert not ok and f"Q {side} only " in got, got
    value, limit = shown_pair(got, sense)
    assert value != limit, got
