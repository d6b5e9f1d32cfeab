"""A second method for the divider figures (fmax, energy): ngspice decides, no waveform is read.

    count_run(netlist, cell, corner, f_hz, run_dir[, lab, rshunt, modulus]) -> dict   one long run
    check_fmax(netlist, cell, corner, fmax_hz, run_dir[, lab, modulus]) -> {"below", "above", "ok"}
    energy(netlist, cell, corner, f_hz, run_dir[, lab, modulus]) -> {"e_cycle_j", ...}
    agreement(e_a, e_b) -> relative difference
    python -m flindra.crosscheck NETLIST CELL CORNER FMAX_HZ RUN_DIR [--lab L --modulus N]

flindra/divider.py decides "divides" in Python on the waveform that ngspice writes (wrdata,
judge_division) and integrates the VDD current with `.measure INTEG` over measure_cycles periods.
This module runs the same stimulus and load (benches/div2_count.spice.j2: divider.timing, the
bench settings of spec.yaml labs.<lab>.bench) for LONG x measure_cycles periods after
settle_cycles, and lets ngspice measure everything with `.measure` statements:

- the times of Q's rising crossings of VDD/2 in the counted periods (WHEN ... RISE=k), one more
  than a divide-by-`modulus` has (that one must fail), and of CLK's rising crossings;
- Q's MAX and MIN in each window of `modulus` CLK periods;
- the mean VDD source current (AVG) over whole Q periods (a multiple of `modulus` CLK periods)
  that start where divider.energy's window ends: energy per period = -VDD x mean current x period.

"Divides by modulus" here (modulus 2 unless given: a divide-by-2; 3 for the 2/3 prescaler with MC
tied high, flindra/charz_div23.py tied_netlist): Q rises exactly long x measure_cycles / modulus
times in the counted periods, each `modulus` CLK periods after the one before within less than
spacing_tol of a period, and in every window of `modulus` periods Q reaches VDD x (1 -
rail_margin) and VDD x rail_margin. The counted periods must hold a whole number of Q periods
(CheckError otherwise). check_fmax runs this at below x and above x a reported fmax: a true fmax
divides at the first and not at the second.

below, above, long and spacing_tol are this cross-check's own settings (issue item 6), spec.yaml
labs.<lab>.crosscheck (settings(lab)), not bench settings; every function reads the block of the
lab it is given. BELOW, ABOVE, LONG and SPACING_TOL are lab 3's (the module's default lab). The
clock's tolerance and Q's levels are spec.yaml labs.<lab>.bench's (clock_tolerance, rail_margin).

Errors: a failed or unfinished ngspice run, a value line missing, printed twice, garbled or not
finite, a Q crossing measured after one that failed, a bench that applied another VDD,
temperature or clock than the spec, a modulus that is no integer >= 2 or whose Q period does not
fit a whole number of times in the counted periods -> CheckError. A circuit that does not divide
(by the modulus) is no error: count_run reports it (divides False, with the reason).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from flindra import divider, pex, sim
from flindra.config import CheckError, rail_short, spec

TEMPLATE = "div2_count.spice.j2"


def settings(lab: str = "lab3") -> dict:
    """spec.yaml labs.<lab>.crosscheck: below / above (fractions of the reported fmax), long
    (counted periods = long x the bench's measure_cycles), spacing_tol_periods, energy_agree_rel."""
    try:
        c = spec()["labs"][lab]["crosscheck"]
        out = {"below": float(c["below"]), "above": float(c["above"]), "long": int(c["long"]),
               "spacing_tol": float(c["spacing_tol_periods"]),
               "energy_agree_rel": float(c["energy_agree_rel"])}
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml labs.{lab}.crosscheck incomplete: {exc!r}") from exc
    if not (0 < out["below"] < 1 < out["above"] and out["long"] >= 1
            and 0 < out["spacing_tol"] < 1 and 0 < out["energy_agree_rel"] < 1):
        raise CheckError(f"spec.yaml labs.{lab}.crosscheck out of range: {out}")
    return out


_S = settings()
# lab 3's (the default lab's): frequencies of the fmax check, as fractions of the reported fmax;
# counted periods: LONG x the divider bench's measure_cycles; the spacing tolerance of two Q
# rises, in CLK periods. Another lab's runs read settings(lab).
BELOW, ABOVE, LONG, SPACING_TOL = _S["below"], _S["above"], _S["long"], _S["spacing_tol"]


def check_modulus(modulus) -> int:
    """The division ratio a run is judged for: an int >= 2 (not a bool)."""
    if isinstance(modulus, bool) or not isinstance(modulus, int) or modulus < 2:
        raise CheckError(f"crosscheck: modulus {modulus!r}: want an integer >= 2")
    return modulus


def plan(f_hz: float, lab: str = "lab3", modulus: int = 2) -> dict:
    """The times and counts of one long run at f_hz (s): divider.timing with long x
    measure_cycles counted periods (a whole number of Q periods of `modulus` CLK periods, else
    CheckError), the CLK and Q measurement windows, the energy window (whole Q periods)."""
    mod = check_modulus(modulus)
    b = divider.bench_settings(lab)
    n = settings(lab)["long"] * b["measure_cycles"]
    if n % mod:
        raise CheckError(f"crosscheck: {n} counted periods (spec.yaml labs.{lab}: long x "
                         f"measure_cycles) are not a whole number of Q periods of a "
                         f"divide-by-{mod}")
    tm = divider.timing(f_hz, {**b, "measure_cycles": n})
    p = tm["period"]
    m = b["measure_cycles"]
    e_cycles = (n - m) - (n - m) % mod          # whole Q periods: as many Q-rise as Q-fall edges
    if e_cycles < mod:
        raise CheckError(f"crosscheck: no whole Q period left for the energy window ({n} periods)")
    e_from = (b["settle_cycles"] + m) * p       # where divider.py's INTEG window ends
    windows = [{"j": j + 1, "a": tm["t_from"] + mod * j * p, "b": tm["t_from"] + mod * (j + 1) * p}
               for j in range(n // mod)]
    return {**tm, "bench": b, "modulus": mod, "count_cycles": n, "q_rises": n // mod,
            "windows": windows, "clk_from": tm["t_from"] - p / 2, "clk_to": tm["t_to"] - p / 2,
            "e_from": e_from, "e_to": e_from + e_cycles * p, "e_cycles": e_cycles,
            "spacing_tol": settings(lab)["spacing_tol"]}


def render(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path,
           lab: str = "lab3", rshunt: float | None = None,
           modulus: int = 2) -> tuple[Path, dict]:
    """Write the cross-check deck into run_dir; return (deck, plan). rshunt: the shunt from
    every node (ohm), sim.RSHUNT_OHM unless given; modulus: as plan()."""
    netlist = Path(netlist).resolve()
    sub = pex.read_subckt(netlist, cell)
    pex.check_bodies(sub)
    c = sim.corner_settings(corner)
    pl = plan(f_hz, lab, modulus)
    b = pl["bench"]
    f = sim._fmt
    values = {
        "cell": cell, "corner": corner, "lab": lab, "netlist": str(netlist),
        "dut_nodes": divider.dut_nodes(sub.ports, cell), "section": c["section"],
        "corner_lib": c["corner_lib"], "vdd": f(c["vdd"]), "half": f(c["vdd"] / 2),
        "temp_c": f(c["temp_c"]), "f_hz": f(f_hz), "edge_ps": f(b["clk_edge_ps"]),
        "load_ff": f(b["load_ff"]), "settle_cycles": b["settle_cycles"],
        "count_cycles": pl["count_cycles"], "q_rises": pl["q_rises"], "e_cycles": pl["e_cycles"],
        "modulus": pl["modulus"],
        "rshunt": f(sim.RSHUNT_OHM if rshunt is None else rshunt),
        "window_list": [{"j": w["j"], "a": f(w["a"]), "b": f(w["b"])} for w in pl["windows"]],
        **{k: f(pl[k]) for k in ("period", "edge", "t_first", "td", "pw", "t_from", "t_to",
                                 "tstop", "tstep", "e_from", "e_to", "clk_from", "clk_to")},
    }
    # lab 3's deck names as they were; another modulus is named in the deck's name
    tag = "count" if pl["modulus"] == 2 else f"count_div{pl['modulus']}"
    deck = sim.render_bench(TEMPLATE, values,
                            Path(run_dir) / f"{cell}_{corner}_{tag}_{divider._ftag(f_hz)}.spice")
    return deck, pl


def read_values(text: str, keys, where: str = "ngspice output") -> dict[str, float | None]:
    """The FLINDRA_RESULT values of `keys`: a finite number, or None where ngspice printed an
    empty value (a `.measure` that failed). A key missing or printed twice, a garbled or
    non-finite value -> CheckError (sim.parse_results)."""
    return sim.parse_results(text, keys, where, allow_failed=True)


def decide(tq: list[float | None], windows: list[tuple[float, float]], period_s: float,
           vdd: float, rail_margin: float, modulus: int = 2,
           spacing_tol: float | None = None) -> tuple[bool, str]:
    """(divides by modulus, reason) from ngspice's measurements (pure). tq: Q's rising
    crossings k = 1 .. q_rises + 1 (None: not found); windows: (max, min) of Q per `modulus`
    CLK periods. Two Q rises must lie `modulus` CLK periods apart within spacing_tol periods
    (SPACING_TOL, lab 3's, unless given)."""
    mod = check_modulus(modulus)
    tol = SPACING_TOL if spacing_tol is None else float(spacing_tol)
    if not 0 < tol < 1:
        raise CheckError(f"crosscheck: spacing tolerance {spacing_tol!r} periods: want 0 .. 1")
    q_rises = len(tq) - 1
    if q_rises < 1 or len(windows) != q_rises:
        raise CheckError(f"crosscheck: {len(tq)} Q crossings and {len(windows)} windows measured")
    n = next((k for k, t in enumerate(tq) if t is None), len(tq))
    if any(t is not None for t in tq[n:]):
        raise CheckError("crosscheck: a Q crossing was measured after one that failed")
    reasons = []
    if n == 0:
        reasons.append("Q never rises through VDD/2 in the counted periods")
    elif n != q_rises:
        more = "more" if n > q_rises else f"only {n}"
        reasons.append(f"Q rises through VDD/2 {more} times in {mod * q_rises} CLK periods "
                       f"({q_rises} for a divide-by-{mod})")
    times = [t for t in tq[:n]]
    for k, (a, b) in enumerate(zip(times[:-1], times[1:])):
        if abs((b - a) - mod * period_s) >= tol * period_s:
            reasons.append(f"Q rises {k + 1} and {k + 2} are {(b - a) / period_s:.4f} CLK periods "
                           f"apart, not {mod} (within {tol:g} periods)")
            break
    hi, lo = vdd * (1 - rail_margin), vdd * rail_margin
    for j, (qmax, qmin) in enumerate(windows):
        if qmax < hi or qmin > lo:
            reasons.append(f"in CLK periods {mod * j}..{mod * j + mod - 1} of the count Q "
                           + rail_short(qmax, qmin, hi, lo))
            break
    if reasons:
        return False, "; ".join(reasons)
    return True, (f"divides: {q_rises} Q rises {mod} CLK periods apart over {mod * q_rises} "
                  "periods, rails reached in every Q period")


def count_run(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path,
              lab: str = "lab3", rshunt: float | None = None, modulus: int = 2) -> dict:
    """One long run at CLK = f_hz; ngspice measures, decide() judges the division by
    `modulus`. Also the energy per period from the mean VDD current (J). rshunt: as render()."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    deck, pl = render(netlist, cell, corner, f_hz, run_dir, lab, rshunt, modulus)
    deck.with_suffix(".log").unlink(missing_ok=True)
    deck.with_suffix(".json").unlink(missing_ok=True)
    out = sim.run_ngspice(deck)
    r = {"cell": cell, "netlist": str(Path(netlist).resolve()), "deck": str(deck),
         **read_run(out, pl, corner, f_hz, deck.name)}
    deck.with_suffix(".json").write_text(json.dumps(r, indent=1) + "\n")
    return r


def read_run(out: str, pl: dict, corner: str, f_hz: float, where: str) -> dict:
    """Check and reduce one cross-check output (count_run's ngspice text) to its figures."""
    if "FLINDRA_DONE" not in [ln.strip() for ln in out.splitlines()]:
        raise CheckError(f"{where}: ngspice did not finish the control block")
    c = sim.corner_settings(corner)
    b = pl["bench"]
    vdd, p, n = c["vdd"], pl["period"], pl["count_cycles"]
    tc_keys = [f"tc{k}" for k in range(1, n + 1)]
    tq_keys = [f"tq{k}" for k in range(1, pl["q_rises"] + 2)]
    w_keys = [f"q{x}{w['j']}" for w in pl["windows"] for x in ("max", "min")]
    r = read_values(out, ["vdd_applied", "iavg", *tc_keys, *tq_keys, *w_keys], where)
    missing = [k for k in ["vdd_applied", "iavg", *tc_keys, *w_keys] if r[k] is None]
    if missing:
        raise CheckError(f"{where}: not measured: {', '.join(missing[:5])}")
    if abs(r["vdd_applied"] - vdd) > 1e-6 * vdd:
        raise CheckError(f"{where}: VDD applied {r['vdd_applied']} V, spec {vdd} V")
    temps = sim._applied_temps(out)
    if temps != {c["temp_c"]}:
        raise CheckError(f"{where}: analysis temperature(s) {sorted(temps)} C, spec {c['temp_c']} C")
    tol = b["clock_tolerance"]
    for k, key in enumerate(tc_keys):
        if abs(r[key] - (pl["t_from"] + k * p)) > tol * p:
            raise CheckError(f"{where}: CLK rising edge {k + 1} at {r[key]:.6g} s, not at "
                             f"{pl['t_from'] + k * p:.6g} s: the bench applied another clock")
    windows = [(r[f"qmax{w['j']}"], r[f"qmin{w['j']}"]) for w in pl["windows"]]
    ok, reason = decide([r[k] for k in tq_keys], windows, p, vdd, b["rail_margin"],
                        pl["modulus"], pl["spacing_tol"])
    return {"corner": corner, "f_hz": f_hz, "modulus": pl["modulus"], "divides": ok,
            "reason": reason,
            "q_rises": [r[k] for k in tq_keys if r[k] is not None],
            "e_cycle_j": -vdd * r["iavg"] * p, "e_cycles": pl["e_cycles"],
            "e_window_s": [pl["e_from"], pl["e_to"]], "count_cycles": n}


def _run_dir(run_dir: Path | None, cell: str, corner: str, what: str) -> Path:
    return sim.run_folder(run_dir, "crosscheck", f"{cell}_{corner}_{what}_")


def check_fmax(netlist: Path, cell: str, corner: str, fmax_hz: float,
               run_dir: Path | None = None, lab: str = "lab3", modulus: int = 2) -> dict:
    """A reported fmax (of a divide-by-`modulus`) by the second method: count_run at below x
    and at above x fmax_hz (spec.yaml labs.<lab>.crosscheck). ok: it divides at the first and
    does not at the second."""
    if not (isinstance(fmax_hz, (int, float)) and math.isfinite(fmax_hz) and fmax_hz > 0):
        raise CheckError(f"crosscheck: fmax {fmax_hz!r} Hz is not a positive number")
    s = settings(lab)
    run_dir = _run_dir(run_dir, cell, corner, "fmax")
    below = count_run(netlist, cell, corner, s["below"] * fmax_hz, run_dir, lab,
                      modulus=modulus)
    above = count_run(netlist, cell, corner, s["above"] * fmax_hz, run_dir, lab,
                      modulus=modulus)
    result = {"cell": cell, "corner": corner, "fmax_hz": fmax_hz, "modulus": modulus,
              "below_x": s["below"], "above_x": s["above"], "below": below, "above": above,
              "ok": below["divides"] and not above["divides"]}
    (run_dir / f"{cell}_{corner}_crosscheck_fmax.json").write_text(
        json.dumps(result, indent=1) + "\n")
    return result


def energy(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path | None = None,
           lab: str = "lab3", modulus: int = 2) -> dict:
    """Energy per CLK period drawn from VDD (J) by the second method: mean VDD current (AVG)
    over e_cycles periods (whole Q periods of a divide-by-`modulus`) of a long run of its own.
    CheckError if the divider does not divide by `modulus` there (an energy of a circuit that
    does not run as a divider is no figure)."""
    run_dir = _run_dir(run_dir, cell, corner, "energy")
    r = count_run(netlist, cell, corner, f_hz, run_dir, lab, modulus=modulus)
    if not r["divides"]:
        raise CheckError(f"{cell} at {corner}: does not divide by {r['modulus']} at {f_hz:g} Hz "
                         f"({r['reason']}): no energy figure")
    e = r["e_cycle_j"]
    if not (math.isfinite(e) and e > 0):
        raise CheckError(f"{cell} at {corner}: energy per cycle {e!r} J is not positive")
    return {"cell": cell, "corner": corner, "f_hz": f_hz, "modulus": r["modulus"],
            "e_cycle_j": e, "e_cycles": r["e_cycles"], "e_window_s": r["e_window_s"]}


def agreement(e_a: float, e_b: float) -> float:
    """|e_a - e_b| / |e_b| (e_b: the figure checked)."""
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (e_a, e_b)) or e_b == 0:
        raise CheckError(f"crosscheck: energies {e_a!r} and {e_b!r} J cannot be compared")
    return abs(e_a - e_b) / abs(e_b)


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m flindra.crosscheck",
                                description=__doc__.split("\n")[0])
    p.add_argument("netlist"), p.add_argument("cell"), p.add_argument("corner")
    p.add_argument("fmax_hz", type=float), p.add_argument("run_dir")
    p.add_argument("--lab", default="lab3")
    p.add_argument("--modulus", type=int, default=2,
                   help="the division ratio to check (3: a 2/3 prescaler with MC tied high)")
    a = p.parse_args(argv)
    try:
        fm = check_fmax(Path(a.netlist), a.cell, a.corner, a.fmax_hz, Path(a.run_dir), a.lab,
                        a.modulus)
        f_e = divider.bench_settings(a.lab)["energy_f_hz"]
        en = energy(Path(a.netlist), a.cell, a.corner, f_e, Path(a.run_dir), a.lab, a.modulus)
    except CheckError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2
    print(json.dumps({"fmax_ok": fm["ok"], "below": fm["below"]["reason"],
                      "above": fm["above"]["reason"], "e_cycle_j": en["e_cycle_j"]}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
