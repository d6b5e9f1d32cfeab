"""labs/lab3/compare.yaml and spec.yaml labs.lab3.limits, measured again.

`make compare` (flindra/compare.py) writes the figures of the reference slice fl_tspc_div2_x1 and
of the kit's sg13g2_dfrbp_1 wired as a divide-by-2; spec.yaml takes the kit's fmax and the pass
mark ratios from them. Here, on the current tree:
- both cells are extracted again (flindra.pex.extract, kitref.kit_netlist) at every corner and
  their fmax searched again (flindra.divider.fmax): each within one bisection step of the
  figure in compare.yaml, and the kit's also of spec.yaml kit_fmax_ghz;
- a second method (flindra.crosscheck: ngspice `.measure`, no waveform) at BELOW x and ABOVE x
  the reported fmax: both cells at every corner divide at the first and not at the second;
- the energy per cycle by the second integration (mean VDD current over other periods, in a
  run of its own) agrees with compare.yaml's within ENERGY_AGREE; a factor 2 would not;
- the pass mark ratios: the hand CDL with wiring_allowance_ff on each internal net, fmax / kit
  fmax, rounded down to 0.01, is fmax_pass_ratio (one bisection step of slack);
- compare.yaml's fmax_ratio is its own fmax figures' ratio; the reference reaches target_ratio.
A missing compare.yaml fails every test (it is an input of the lab, not an option).
The measurements run once per module, side by side (ThreadPoolExecutor, conftest.sim_workers).
"""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache

import pytest
import yaml

from flindra import column, crosscheck, kitref, pex
from flindra import divider as dv
from flindra.config import CELLS, REPO, spec
from conftest import sim_workers

LAB = "lab3"
COMPARE = REPO / "labs" / LAB / "compare.yaml"
CELL = dv.lab_cell(LAB)
KIT = kitref.KIT_CELL
CORNERS = list(spec()["corners"])
LIMITS = spec()["labs"][LAB]["limits"]
B = dv.bench_settings(LAB)
E_CORNER = B["energy_corner"]
# one step of the fmax search: consecutive bisection bounds differ by this factor
STEP = math.exp(math.log(B["f_hi_hz"] / B["f_lo_hz"]) / 2 ** B["steps"])
# compare.yaml and spec.yaml give fmax in GHz to 3 decimals: half a unit of the last one
ROUND_GHZ = 0.0005
# the second energy integration within spec.yaml labs.lab3.crosscheck.energy_agree_rel of the
# reported figure
ENERGY_AGREE = crosscheck.settings()["energy_agree_rel"]


@lru_cache(maxsize=None)
def _load() -> dict | None:
    return yaml.safe_load(COMPARE.read_text()) if COMPARE.is_file() else None


def table() -> dict:
    """compare.yaml; a missing file fails the test that asks for it."""
    t = _load()
    if t is None:
        pytest.fail(f"{COMPARE.relative_to(REPO)} is missing: run `make compare` first")
    return t


def fig(cell: str, corner: str, key: str) -> float:
    return float(table()["cells"][cell]["corners"][corner][key])


def within_one_step(f_hz: float, figure_ghz: float) -> bool:
    """A fresh fmax f_hz and a reported figure (GHz, 3 decimals) differ by one bisection step at
    most (plus the rounding of the figure)."""
    return abs(math.log(f_hz / (figure_ghz * 1e9))) <= math.log(STEP) + ROUND_GHZ / figure_ghz


def floor2(x: float) -> float:
    return math.floor(x * 100 + 1e-9) / 100


# --------------------------------------------------------------------------------------------
# the measurements, once per module

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Every figure measured again: {name: result or the exception it raised}, and the wall
    time of each job under "_seconds"."""
    if _load() is None:
        return None
    t = table()
    root = tmp_path_factory.mktemp("lab3_compare")
    gds = column.generate_cell(CELL, root / "build")
    with ThreadPoolExecutor(max_workers=sim_workers()) as pool:
        ref_f = {c: pool.submit(pex.extract, gds, CELL, root / "pex" / c,
                                rc=str(spec()["corners"][c]["rc"])) for c in CORNERS}
        kit_f = {c: pool.submit(kitref.kit_netlist, c, root / "kit", LAB) for c in CORNERS}
        ref = {c: f.result() for c, f in ref_f.items()}
        kit = {c: f.result() for c, f in kit_f.items()}
    sch = dv.schematic_netlist(CELLS / CELL / f"{CELL}.cdl", CELL, root / "sch" / f"{CELL}.spice",
                               node_cap_ff=float(LIMITS["wiring_allowance_ff"]))
    w = kitref.WRAPPER
    e_f = B["energy_f_hz"]
    jobs = {}                 # name -> (function, args), the longest first
    for c in CORNERS:
        jobs[f"fmax kit {c}"] = (dv.fmax, (kit[c], w, c, root / "fmax_kit" / c, LAB))
    for c in CORNERS:
        jobs[f"xfmax kit {c}"] = (crosscheck.check_fmax, (
            kit[c], w, c, fig(KIT, c, "fmax_ghz") * 1e9, root / "x_kit" / c, LAB))
    jobs["energy kit"] = (crosscheck.energy, (kit[E_CORNER], w, E_CORNER, e_f,
                                              root / "e_kit", LAB))
    for c in CORNERS:
        jobs[f"fmax ref {c}"] = (dv.fmax, (ref[c], CELL, c, root / "fmax_ref" / c, LAB))
    for c in CORNERS:
        jobs[f"fmax sch {c}"] = (dv.fmax, (sch, CELL, c, root / "fmax_sch" / c, LAB))
    for c in CORNERS:
        jobs[f"xfmax ref {c}"] = (crosscheck.check_fmax, (
            ref[c], CELL, c, fig(CELL, c, "fmax_ghz") * 1e9, root / "x_ref" / c, LAB))
    jobs["energy ref"] = (crosscheck.energy, (ref[E_CORNER], CELL, E_CORNER, e_f,
                                              root / "e_ref", LAB))

    def timed(fn, args):
        t0 = time.monotonic()
        try:
            return fn(*args), time.monotonic() - t0
        except Exception as exc:            # kept: the test that needs it raises it
            return exc, time.monotonic() - t0

    out: dict = {"_seconds": {}, "_root": root}
    with ThreadPoolExecutor(max_workers=sim_workers()) as pool:
        futures = {name: pool.submit(timed, fn, args) for name, (fn, args) in jobs.items()}
        for name, f in futures.items():
            out[name], out["_seconds"][name] = f.result()
    (root / "seconds.yaml").write_text(yaml.safe_dump(out["_seconds"]))
    return out


def result(measured, name):
    table()
    r = measured[name]
    if isinstance(r, Exception):
        raise r
    return r


# --------------------------------------------------------------------------------------------
# compare.yaml itself

def test_compare_yaml_holds_both_cells_at_every_corner():
    t = table()
    assert t["lab"] == LAB and t["command"] and t["commit"]
    assert set(t["cells"]) == {CELL, KIT}
    for cell in (CELL, KIT):
        assert list(t["cells"][cell]["corners"]) == CORNERS, cell
        for c in CORNERS:
            row = t["cells"][cell]["corners"][c]
            assert row["rc"] == str(spec()["corners"][c]["rc"])
            assert float(row["fmax_ghz"]) > 0
        row = t["cells"][cell]["corners"][E_CORNER]
        assert float(row["energy_f_ghz"]) * 1e9 == pytest.approx(B["energy_f_hz"], rel=1e-9)
        assert float(row["energy_fj"]) > 0
    assert set(t["fmax_ratio"]) == set(CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_ratio_in_compare_yaml_is_its_fmax_ratio(corner):
    ours, kit = fig(CELL, corner, "fmax_ghz"), fig(KIT, corner, "fmax_ghz")
    assert float(table()["fmax_ratio"][corner]) == pytest.approx(ours / kit, abs=5e-4)


@pytest.mark.parametrize("corner", CORNERS)
def test_spec_kit_fmax_is_compare_yamls(corner):
    assert float(LIMITS["kit_fmax_ghz"][corner]) == pytest.approx(fig(KIT, corner, "fmax_ghz"),
                                                                  abs=ROUND_GHZ)


# --------------------------------------------------------------------------------------------
# fmax measured again

@pytest.mark.parametrize("corner", CORNERS)
def test_kit_fmax_again(measured, corner):
    r = result(measured, f"fmax kit {corner}")
    f = r["f_hz"]
    assert within_one_step(f, fig(KIT, corner, "fmax_ghz")), (f, fig(KIT, corner, "fmax_ghz"))
    assert within_one_step(f, float(LIMITS["kit_fmax_ghz"][corner])), (
        f, LIMITS["kit_fmax_ghz"][corner])


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_fmax_again(measured, corner):
    f = result(measured, f"fmax ref {corner}")["f_hz"]
    assert within_one_step(f, fig(CELL, corner, "fmax_ghz")), (f, fig(CELL, corner, "fmax_ghz"))


def test_one_step_is_the_search_resolution():
    """within_one_step accepts one step (and the figure's rounding) and refuses two."""
    g = 2.5
    assert within_one_step(g * 1e9 * STEP, g) and within_one_step(g * 1e9 / STEP, g)
    assert not within_one_step(g * 1e9 * STEP ** 2, g)
    assert not within_one_step(g * 1e9 / STEP ** 2, g)


@pytest.mark.parametrize("corner", CORNERS)
def test_measured_ratio_is_compare_yamls(measured, corner):
    ours = result(measured, f"fmax ref {corner}")["f_hz"]
    kit = result(measured, f"fmax kit {corner}")["f_hz"]
    ratio = float(table()["fmax_ratio"][corner])
    # each fmax is known to one step: the ratio to two, plus the 3-decimal rounding of the yaml
    assert abs(math.log((ours / kit) / ratio)) <= 2 * math.log(STEP) + 5e-4 / ratio, (ours / kit, ratio)


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_reaches_the_target_ratio(measured, corner):
    target = float(LIMITS["target_ratio"])
    ours = result(measured, f"fmax ref {corner}")["f_hz"]
    kit = result(measured, f"fmax kit {corner}")["f_hz"]
    for what, ratio in (("measured here", ours / kit),
                        ("in compare.yaml", float(table()["fmax_ratio"][corner]))):
        assert ratio >= target, (f"the reference slice does not reach the target: at {corner} its "
                                 f"fmax is {ratio:.3f} x the kit cell's ({what}), target "
                                 f"{target:g} x")


# --------------------------------------------------------------------------------------------
# the second method: divides at BELOW x fmax, not at ABOVE x fmax

@pytest.mark.parametrize("who", [f"{w} {c}" for w in ("ref", "kit") for c in CORNERS])
def test_crosscheck_of_the_reported_fmax(measured, who):
    r = result(measured, f"xfmax {who}")
    assert r["below"]["divides"], (f"{who}: does not divide at {crosscheck.BELOW} x the reported "
                                   f"fmax: {r['below']['reason']}")
    assert not r["above"]["divides"], (f"{who}: still divides at {crosscheck.ABOVE} x the reported "
                                       f"fmax: {r['above']['reason']}")
    assert r["ok"]
    b = r["below"]
    assert b["count_cycles"] == crosscheck.LONG * B["measure_cycles"]
    assert len(b["q_rises"]) == b["count_cycles"] // 2


# --------------------------------------------------------------------------------------------
# energy: a second integration

@pytest.mark.parametrize("who", ["ref", "kit"])
def test_energy_second_integration(measured, who):
    cell = CELL if who == "ref" else KIT
    r = result(measured, f"energy {who}")
    reported = fig(cell, E_CORNER, "energy_fj") * 1e-15
    rel = crosscheck.agreement(r["e_cycle_j"], reported)
    assert rel <= ENERGY_AGREE, (f"{cell}: {r['e_cycle_j'] * 1e15:.3f} fJ by the mean VDD current "
                                 f"over {r['e_cycles']} periods, {reported * 1e15:.3f} fJ in "
                                 f"compare.yaml ({rel:.2%} apart)")
    # the tolerance catches a factor 2 either way
    assert crosscheck.agreement(2 * r["e_cycle_j"], reported) > ENERGY_AGREE
    assert crosscheck.agreement(r["e_cycle_j"] / 2, reported) > ENERGY_AGREE


# --------------------------------------------------------------------------------------------
# the pass mark ratios of spec.yaml

@pytest.mark.parametrize("corner", CORNERS)
def test_pass_mark_ratio_from_the_cdl_with_wiring_allowance(measured, corner):
    r = result(measured, f"fmax sch {corner}")
    kit = float(LIMITS["kit_fmax_ghz"][corner]) * 1e9
    # the true fmax lies in [f_hz, f_fail_hz): its ratio rounds down to one of these
    can = {floor2(r["f_hz"] / kit), floor2(r["f_fail_hz"] / kit)}
    want = float(LIMITS["fmax_pass_ratio"][corner])
    assert any(abs(want - x) < 1e-9 for x in can), (
        f"{corner}: the CDL with {LIMITS['wiring_allowance_ff']} fF per net divides up to "
        f"{r['f_hz'] / 1e9:.3f} GHz = {r['f_hz'] / kit:.4f} x the kit's; spec.yaml "
        f"fmax_pass_ratio is {want}")
