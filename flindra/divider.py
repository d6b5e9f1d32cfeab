"""Behaviour of a divide-by-2 slice: does it divide, up to which frequency, at what energy.

    run(netlist, cell, corner, f_hz, run_dir[, lab]) -> dict      one transient at CLK = f_hz
    judge_division(t, q, vdd, period_s, t_first_s, ...) -> (ok, reason)      pure
    fmax(netlist, cell, corner, run_dir[, lab]) -> {"f_hz", "steps"}   bisection on log f
    low_freq(netlist, cell, corner, run_dir[, lab]) -> (ok, reason)    at f_low_hz
    energy(netlist, cell, corner, f_hz, run_dir[, lab]) -> {"e_cycle_j", "e_cycle_j_numpy", ...}
    model_sequence(n_periods, start, run_dir, sample_phase[, lab]) -> [bits]   via Icarus
    schematic_netlist(cdl, cell, out[, node_cap_ff]) -> Path       a CDL as an ngspice netlist

The bench (benches/div2_tran.spice.j2) takes a netlist with a `.subckt <cell> <ports>` whose
ports are a subset of Q CLK VDD VSS VPB VNB (Q, CLK, VDD, VSS required): an extracted netlist
from flindra/pex.py, the schematic of a CDL (schematic_netlist) or a wrapper of a kit cell.
Ports go to the bench nodes of BENCH_NET: the bodies where a tapped column puts them. CLK is a
pulse source (edges, period from spec.yaml labs.<lab>.bench), Q drives load_ff. ngspice writes
the waveform with `wrdata`; the division is judged on it in Python (judge_division, pure) and
the supply energy comes from an ngspice `.measure ... INTEG` of the VDD source current, with a
numpy trapezoid over the written waveform as a cross-check.

"Divides correctly" at a frequency, over measure_cycles CLK periods after settle_cycles periods
(a period runs from one rising CLK edge, at VDD/2, to the next): Q crosses VDD/2 exactly once
in each period; between two consecutive crossings Q reaches VDD*(1-rail_margin) when high and
VDD*rail_margin when low; Q sampled at sample_phase of each period (VDD/2 threshold) gives the
sequence that the cell's Verilog model gives in Icarus for the same stimulus, started with Q=0
or with Q=1 (the divider has no reset).

Errors: a failed, truncated or garbled run, a missing or NaN value, a bench that applied another
VDD, temperature or clock than the spec, a missing iverilog/vvp, an undecided search (still
dividing at f_hi) -> CheckError. A circuit that does not divide at f_lo of the search -> Miss.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from flindra import pex, sim
from flindra.config import CELLS, CheckError, Miss, spec, versus

TEMPLATE = "div2_tran.spice.j2"
TB_TEMPLATE = "div2_tb.v.j2"
BENCH_NET = {"Q": "q", "CLK": "clk", "VDD": "vdd", "VSS": "0", "VPB": "vdd", "VNB": "0"}
REQUIRED_PORTS = ("Q", "CLK", "VDD", "VSS")
WAVE_COLUMNS = ("time", "v(clk)", "v(q)", "i(vvdd)")
WAVE_KEYS = {"v(clk)": "clk", "v(mc)": "mc", "v(q)": "q", "i(vvdd)": "i_vdd"}
RESULT_KEYS = ("q_vdd", "vdd_applied")
BENCH_KEYS = ("clk_edge_ps", "load_ff", "settle_cycles", "measure_cycles", "rail_margin",
              "sample_phase", "points_per_period", "fmax_search", "f_low_hz", "energy_f_ghz",
              "energy_corner", "energy_agree_rel", "clock_tolerance")
# model bench resolution: one CLK period is this many Verilog time units
TB_STEPS = 1000
_BIT = re.compile(r"^FLINDRA_BIT\s+(\d+)\s+([01xXzZ])\s*$")


# --------------------------------------------------------------------------------------------
# spec

def bench_settings(lab: str = "lab3") -> dict:
    """labs.<lab>.bench of spec.yaml, checked and typed."""
    try:
        b = spec()["labs"][lab]["bench"]
        missing = [k for k in BENCH_KEYS if k not in b]
        if missing:
            raise KeyError(", ".join(missing))
        fs = b["fmax_search"]
        s = {
            "clk_edge_ps": float(b["clk_edge_ps"]), "load_ff": float(b["load_ff"]),
            "settle_cycles": int(b["settle_cycles"]), "measure_cycles": int(b["measure_cycles"]),
            "rail_margin": float(b["rail_margin"]), "sample_phase": float(b["sample_phase"]),
            "points_per_period": int(b["points_per_period"]),
            "f_lo_hz": float(fs["f_lo_ghz"]) * 1e9, "f_hi_hz": float(fs["f_hi_ghz"]) * 1e9,
            "steps": int(fs["steps"]), "f_low_hz": float(b["f_low_hz"]),
            "search_tmax_points": int(fs["tmax_points_per_period"]),
            "search_trtol": float(fs["trtol"]),
            "energy_f_hz": float(b["energy_f_ghz"]) * 1e9, "energy_corner": str(b["energy_corner"]),
            "energy_agree_rel": float(b["energy_agree_rel"]),
            "clock_tolerance": float(b["clock_tolerance"]),
        }
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml labs.{lab}.bench incomplete: {exc}") from exc
    bad = [k for k, v in s.items() if isinstance(v, float) and not math.isfinite(v)]
    if bad or s["settle_cycles"] < 1 or s["measure_cycles"] < 3 or s["points_per_period"] < 20 \
            or not 20 <= s["search_tmax_points"] <= s["points_per_period"] \
            or not s["search_trtol"] > 0 \
            or not 0 < s["rail_margin"] < 0.5 or not 0 < s["sample_phase"] < 1 \
            or not 0 < s["f_lo_hz"] < s["f_hi_hz"] or s["steps"] < 1 or s["clk_edge_ps"] <= 0 \
            or s["load_ff"] < 0 or s["f_low_hz"] <= 0 or s["energy_f_hz"] <= 0:
        raise CheckError(f"spec.yaml labs.{lab}.bench out of range: {s}")
    return s


def lab_cell(lab: str = "lab3") -> str:
    try:
        return str(spec()["labs"][lab]["cell"])
    except (KeyError, TypeError) as exc:
        raise CheckError(f"spec.yaml labs.{lab}.cell missing: {exc}") from exc


def timing(f_hz: float, b: dict, search: bool = False) -> dict:
    """Times of the stimulus at f_hz (s): first rising edge (VDD/2) at a quarter period. tstep:
    the .tran step; tmax: the largest step, tstep itself (a fixed step) unless `search`, where
    it is the fmax search's (fmax_search tmax_points_per_period, with its trtol)."""
    if not (math.isfinite(f_hz) and f_hz > 0):
        raise CheckError(f"clock frequency {f_hz!r} Hz is not a positive number")
    period = 1.0 / f_hz
    edge = b["clk_edge_ps"] * 1e-12
    if edge >= period / 2:
        raise CheckError(f"a {b['clk_edge_ps']} ps clock edge does not fit in half of a "
                         f"{period * 1e12:.1f} ps period ({f_hz / 1e9:.3f} GHz)")
    t_first = period / 4
    n = b["settle_cycles"] + b["measure_cycles"]
    return {"period": period, "edge": edge, "t_first": t_first, "td": t_first - edge / 2,
            "pw": period / 2 - edge, "t_from": t_first + b["settle_cycles"] * period,
            "t_to": t_first + n * period, "tstop": t_first + n * period + period / 4,
            # energy window: the same number of whole periods, from the middle of a low phase
            # (quiet) to the middle of a low phase, so no switching edge straddles a boundary
            "e_from": b["settle_cycles"] * period, "e_to": n * period,
            "tstep": period / b["points_per_period"],
            "tmax": period / (b["search_tmax_points"] if search else b["points_per_period"])}


# --------------------------------------------------------------------------------------------
# netlists

def dut_nodes(ports: list[str], cell: str) -> str:
    return sim.bench_nodes(ports, cell, BENCH_NET, REQUIRED_PORTS, "divider bench")


def _inner_tied_bodies(cdl: Path, cell: str) -> set[str]:
    """The inner body nets of `cell` that an ntap1 tie joins to VDD (not the VPB port)."""
    out, inside = set(), False
    for raw in cdl.read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("r") and len(words) >= 4 \
                and words[3] == "ntap1" and "VDD" in words[1:3]:
            out |= {w for w in words[1:3] if w not in ("VDD", "VPB")}
    return out


def schematic_netlist(cdl: Path, cell: str, out: Path, node_cap_ff: float = 0.0) -> Path:
    """Write the .subckt `cell` of a kit-style CDL as an ngspice netlist: each MOS line `M...`
    becomes an instance `XM...` of the kit's model subcircuit; a kit ntap1 tie (R ... ntap1)
    from VDD to VPB is dropped, since the bench ties VPB to VDD anyway; one from VDD to an
    inner body net (a second NWell island of a taller slice, e.g. VPB_1) joins that net to VDD
    (the MOS bodies on it are written on VDD, as Magic extracts a tied island). node_cap_ff > 0
    adds that capacitance from every internal net (not a port) to VSS, as a stand-in for
    wiring."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise CheckError(f"CDL missing: {cdl}")
    lines, nets, ports, inside, seen = [], set(), [], False, False
    tied = _inner_tied_bodies(cdl, cell)
    for raw in cdl.read_text().splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, seen, ports = True, True, words[2:]
            lines.append(" ".join([".subckt", cell, *ports]))
        elif inside and key == ".ends":
            nets -= set(ports)
            if node_cap_ff > 0:
                lines += [f"Cwire_{n} {n} VSS {node_cap_ff:.6g}f" for n in sorted(nets)]
            lines.append(".ends")
            inside = False
        elif inside and key.startswith("m"):
            if len(words) < 6:
                raise CheckError(f"{cdl.name}: short MOS line {raw!r}")
            words[1:5] = ["VDD" if w in tied else w for w in words[1:5]]
            nets |= set(words[1:5])
            lines.append(" ".join(["X" + words[0], *words[1:]]))
        elif inside and key.startswith("r") and len(words) >= 4 and words[3] == "ntap1":
            pair = {words[1], words[2]}
            body = (pair - {"VDD"}).pop() if "VDD" in pair and len(pair) == 2 else None
            if body is None or (body in ports and body != "VPB"):
                raise CheckError(f"{cdl.name}: ntap1 tie between {words[1]} and {words[2]}, "
                                 "not VDD and VPB or an inner body net")

        elif inside:
            raise CheckError(f"{cdl.name}: unexpected line in {cell}: {raw!r}")
    if not seen or inside:
        raise CheckError(f"{cdl.name}: no complete .subckt {cell}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {cell} from {cdl} by flindra.divider.schematic_netlist "
                   f"(node_cap_ff={node_cap_ff:g})\n" + "\n".join(lines) + "\n")
    return out


# --------------------------------------------------------------------------------------------
# rendering and running

def _ftag(f_hz: float) -> str:
    return f"{f_hz:.6e}".replace(".", "p").replace("+", "")


def render(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path,
           lab: str = "lab3", rshunt: float | None = None,
           search: bool = False) -> tuple[Path, Path]:
    """Write the bench deck into run_dir; return (deck, waveform path it will write). rshunt:
    the shunt from every node (ohm), sim.RSHUNT_OHM unless given."""
    netlist = Path(netlist).resolve()
    sub = pex.read_subckt(netlist, cell)
    pex.check_bodies(sub)
    c = sim.corner_settings(corner)
    b = bench_settings(lab)
    tm = timing(f_hz, b, search)
    stem = f"{cell}_{corner}_div2_{_ftag(f_hz)}"
    wave = run_dir / f"{stem}.dat"
    f = sim._fmt
    values = {
        "cell": cell, "corner": corner, "lab": lab, "netlist": str(netlist),
        "dut_nodes": dut_nodes(sub.ports, cell), "section": c["section"],
        "corner_lib": c["corner_lib"], "vdd": f(c["vdd"]), "temp_c": f(c["temp_c"]),
        "f_hz": f(f_hz), "edge_ps": f(b["clk_edge_ps"]), "load_ff": f(b["load_ff"]),
        "settle_cycles": b["settle_cycles"], "measure_cycles": b["measure_cycles"],
        "points_per_period": b["points_per_period"],
        "tmax_points_per_period": b["search_tmax_points"] if search else b["points_per_period"],
        "trtol": f(b["search_trtol"]) if search else None,
        "rshunt": f(sim.RSHUNT_OHM if rshunt is None else rshunt),
        "wave": wave.name, **{k: f(v) for k, v in tm.items()},
    }
    return sim.render_bench(TEMPLATE, values, run_dir / f"{stem}.spice"), wave


def read_wave(path: Path, tstop: float, tstep: float,
              columns: tuple = WAVE_COLUMNS) -> dict[str, np.ndarray]:
    """The wrdata file: header with the vector names, then rows of numbers. CheckError if it is
    missing, garbled, holds NaN, stops before tstop (a truncated run) or has a step above tstep
    (the run's largest step, timing()["tmax"]). columns: the header
    the bench writes (lab 3's unless given; flindra/prescaler.py adds v(mc)); each vector is
    returned under WAVE_KEYS of its name."""
    if not path.is_file():
        raise CheckError(f"ngspice wrote no waveform {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CheckError(f"waveform {path.name} is empty")
    head = [w.lower() for w in lines[0].split()]
    if tuple(head) != tuple(columns):
        raise CheckError(f"waveform {path.name}: columns {head}, expected {list(columns)}")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as exc:
        raise CheckError(f"waveform {path.name} is garbled: {exc}") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise CheckError(f"waveform {path.name} has rows of unequal length (truncated?)")
    if not np.all(np.isfinite(data)):
        raise CheckError(f"waveform {path.name} holds NaN or infinite values")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise CheckError(f"waveform {path.name}: time does not increase")
    if abs(t[0]) > 1e-15 or t[-1] < tstop - 1e-3 * tstep:
        raise CheckError(f"waveform {path.name} covers {t[0]:.4g} .. {t[-1]:.6g} s, not the "
                         f"whole run 0 .. {tstop:.6g} s (truncated)")
    if np.max(np.diff(t)) > tstep * (1 + 1e-6):
        raise CheckError(f"waveform {path.name}: a time step of {np.max(np.diff(t)):.4g} s, "
                         f"above the largest step {tstep:.4g} s")
    return {"t": t, **{WAVE_KEYS[c]: data[:, i] for i, c in enumerate(columns) if i > 0}}


def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool | None = None) -> np.ndarray:
    """Times where v crosses level (linear interpolation); rising True/False/None for either."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        idx = idx[above[idx + 1] == rising]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def check_clock(t: np.ndarray, clk: np.ndarray, vdd: float, tm: dict, b: dict, where: str) -> None:
    """CheckError unless the written CLK is the spec's: 0..VDD, rising through VDD/2 at
    t_first + k*period (within clock_tolerance of a period)."""
    tol = b["clock_tolerance"]
    if abs(clk.max() - vdd) > tol * vdd or abs(clk.min()) > tol * vdd:
        raise CheckError(f"{where}: CLK spans {clk.min():.4g} .. {clk.max():.4g} V, not 0 .. {vdd} V")
    rises = _crossings(t, clk, vdd / 2, rising=True)
    n = b["settle_cycles"] + b["measure_cycles"]
    want = tm["t_first"] + tm["period"] * np.arange(n + 1)
    want = want[want < t[-1]]
    if len(rises) != len(want) or np.max(np.abs(rises - want)) > tol * tm["period"]:
        raise CheckError(f"{where}: CLK rising edges are not those of {1 / tm['period']:.6g} Hz "
                         f"({len(rises)} edges, expected {len(want)})")


# --------------------------------------------------------------------------------------------
# the division (pure)

def measure_division(t, q, vdd: float, period_s: float, t_first_s: float, settle_cycles: int,
                     measure_cycles: int, sample_phase: float) -> dict:
    """From the Q waveform: per measured period the number of VDD/2 crossings and Q sampled at
    sample_phase; the crossing times; Q's extreme in each half period between two crossings."""
    t, q = np.asarray(t, float), np.asarray(q, float)
    if t.shape != q.shape or t.ndim != 1 or len(t) < 2:
        raise CheckError("waveform: time and Q differ in length or are empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(q))):
        raise CheckError("waveform holds NaN or infinite values")
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(period_s) and period_s > 0):
        raise CheckError(f"VDD {vdd!r} V or period {period_s!r} s is not a positive number")
    half = vdd / 2
    start = t_first_s + settle_cycles * period_s
    end = start + measure_cycles * period_s
    sample_t = start + (np.arange(measure_cycles) + sample_phase) * period_s
    if t[0] > start or t[-1] < max(end, sample_t[-1]):
        raise CheckError(f"waveform covers {t[0]:.4g} .. {t[-1]:.4g} s, not the measured "
                         f"window {start:.4g} .. {end:.4g} s")
    tc = _crossings(t, q, half)
    counts = [int(np.count_nonzero((tc >= start + k * period_s) & (tc < start + (k + 1) * period_s)))
              for k in range(measure_cycles)]
    bits = [int(np.interp(ts, t, q) > half) for ts in sample_t]
    inside = tc[(tc >= start) & (tc < end)]
    halves = []
    for a, b in zip(inside[:-1], inside[1:]):
        m = (t > a) & (t < b)
        seg = q[m] if np.any(m) else np.array([np.interp((a + b) / 2, t, q)])
        high = bool(np.interp((a + b) / 2, t, q) > half)
        halves.append({"t_from": float(a), "t_to": float(b), "high": high,
                       "extreme": float(seg.max() if high else seg.min())})
    return {"crossings": counts, "crossing_times": [float(x) for x in inside], "bits": bits,
            "halves": halves}


def rail_miss(halves: list[dict], vdd: float, rail_margin: float, digits: int = 3) -> str | None:
    """The first half period (measure_division's "halves") in which Q does not reach its rail
    within rail_margin x VDD, in words with `digits` decimals of volts (more where the level and
    its limit would print alike, config.versus); None if every one does."""
    hi, lo = vdd * (1 - rail_margin), vdd * rail_margin
    for h in halves:
        if h["high"] and h["extreme"] < hi:
            return (f"Q high only {versus(h['extreme'], hi, 'at least', 'V', digits)} between "
                    f"{h['t_from']:.4g} and {h['t_to']:.4g} s: Q does not reach the rail")
        if not h["high"] and h["extreme"] > lo:
            return (f"Q low only {versus(h['extreme'], lo, 'at most', 'V', digits)} between "
                    f"{h['t_from']:.4g} and {h['t_to']:.4g} s: Q does not reach the rail")
    return None


def judge_division(t, q, vdd: float, period_s: float, t_first_s: float, settle_cycles: int,
                   measure_cycles: int, rail_margin: float, sample_phase: float,
                   model_seqs: dict) -> tuple[bool, str]:
    """(divides, reason) from the Q waveform. model_seqs: {start: bits} of the Verilog model
    over settle_cycles + measure_cycles periods, for start 0 and start 1."""
    m = measure_division(t, q, vdd, period_s, t_first_s, settle_cycles, measure_cycles,
                         sample_phase)
    if set(model_seqs) != {0, 1}:
        raise CheckError(f"model sequences for starts {sorted(model_seqs)}, need 0 and 1")
    n = settle_cycles + measure_cycles
    for start, seq in model_seqs.items():
        if len(seq) != n or any(b not in (0, 1) for b in seq):
            raise CheckError(f"model sequence (start {start}) is not {n} bits of 0/1: {seq}")
    for k, c in enumerate(m["crossings"]):
        if c != 1:
            what = "never crossed VDD/2" if c == 0 else f"crossed VDD/2 {c} times"
            return False, (f"Q {what} in CLK period {settle_cycles + k} (once per period "
                           f"expected: Q toggles on each rising CLK edge)"
                           + (": too slow at this frequency, or Q does not toggle" if c == 0
                              else ": Q glitches, or the slice divides by another ratio"))
    miss = rail_miss(m["halves"], vdd, rail_margin)
    if miss:
        return False, miss
    bits = m["bits"]
    if not any(bits == list(seq[settle_cycles:]) for seq in model_seqs.values()):
        return False, (f"Q sampled at {sample_phase:g} of each CLK period gives "
                       f"{''.join(map(str, bits))}, the Verilog model "
                       f"{''.join(map(str, model_seqs[0][settle_cycles:]))} or "
                       f"{''.join(map(str, model_seqs[1][settle_cycles:]))}")
    return True, (f"divides: one Q crossing per CLK period over {measure_cycles} periods, "
                  f"rails reached, samples match the model")


# --------------------------------------------------------------------------------------------
# Verilog model (Icarus)

def model_sequence(n_periods: int, start: int, run_dir: Path, sample_phase: float,
                   lab: str = "lab3") -> list[int]:
    """Q of the lab cell's Verilog model (cells/<cell>/<cell>.v), started with Q = start and
    clocked as the bench does, printed at sample_phase of each of n_periods periods."""
    if start not in (0, 1) or n_periods < 1 or not 0 < sample_phase < 1:
        raise CheckError(f"model_sequence: start {start!r}, n_periods {n_periods!r}, "
                         f"sample_phase {sample_phase!r}")
    cell = lab_cell(lab)
    model = CELLS / cell / f"{cell}.v"
    if not model.is_file():
        raise CheckError(f"Verilog model missing: {model}")
    half = TB_STEPS // 2
    sample = round(sample_phase * TB_STEPS)
    if sample in (0, half, TB_STEPS):
        raise CheckError(f"sample_phase {sample_phase} falls on a CLK edge of the model bench")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = sim.render_bench(TB_TEMPLATE, dict(
        module=cell, model=str(model), steps=TB_STEPS, half=half, t_first=TB_STEPS // 4,
        sample=sample, start=start, n_periods=n_periods), run_dir / f"{cell}_model_tb_s{start}.v")
    log = sim.run_icarus(tb, model)
    bits: dict[int, int] = {}
    for line in log.splitlines():
        m = _BIT.match(line.strip())
        if m:
            if m.group(2) not in "01":
                raise CheckError(f"the model's Q is {m.group(2)} in period {m.group(1)}")
            bits[int(m.group(1))] = int(m.group(2))
    if "FLINDRA_DONE" not in log or sorted(bits) != list(range(n_periods)):
        raise CheckError(f"the model bench {tb.name} did not print Q for all {n_periods} periods")
    return [bits[k] for k in range(n_periods)]


def model_sequences(run_dir: Path, lab: str = "lab3") -> dict[int, list[int]]:
    b = bench_settings(lab)
    n = b["settle_cycles"] + b["measure_cycles"]
    return {s: model_sequence(n, s, Path(run_dir) / "model", b["sample_phase"], lab) for s in (0, 1)}


# --------------------------------------------------------------------------------------------
# one run, and what is built on it

def run(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path, lab: str = "lab3",
        models: dict | None = None, rshunt: float | None = None, search: bool = False) -> dict:
    """One transient of `cell` at CLK = f_hz: the measured values and the division verdict.
    models: the Verilog model's sequences (model_sequences) if already at hand; rshunt: as
    render(); search: a run of the fmax search (its step control, timing())."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    deck, wave = render(netlist, cell, corner, f_hz, run_dir, lab, rshunt, search)
    for old in (wave, deck.with_suffix(".log"), deck.with_suffix(".json")):
        old.unlink(missing_ok=True)
    out = sim.run_ngspice(deck)
    c = sim.corner_settings(corner)
    b = bench_settings(lab)
    tm = timing(f_hz, b, search)
    where = deck.name
    r = sim.parse_results(out, RESULT_KEYS, where)
    vdd = c["vdd"]
    if abs(r["vdd_applied"] - vdd) > 1e-6 * vdd:
        raise CheckError(f"{where}: VDD applied {r['vdd_applied']} V, spec {vdd} V")
    temps = sim._applied_temps(out)
    if temps != {c["temp_c"]}:
        raise CheckError(f"{where}: analysis temperature(s) {sorted(temps)} C, spec {c['temp_c']} C")
    w = read_wave(wave, tm["tstop"], tm["tmax"])
    check_clock(w["t"], w["clk"], vdd, tm, b, where)
    if models is None:
        models = model_sequences(run_dir, lab)
    args = (w["t"], w["q"], vdd, tm["period"], tm["t_first"], b["settle_cycles"],
            b["measure_cycles"])
    meas = measure_division(*args, b["sample_phase"])
    ok, reason = judge_division(*args, b["rail_margin"], b["sample_phase"], models)
    # supply energy per CLK period over the measured periods (source current is negative when
    # the source delivers: energy = -VDD * integral of i(vvdd))
    ncyc = b["measure_cycles"]
    e_meas = -vdd * r["q_vdd"] / ncyc
    m = (w["t"] > tm["e_from"]) & (w["t"] < tm["e_to"])
    tt = np.concatenate(([tm["e_from"]], w["t"][m], [tm["e_to"]]))
    ii = np.interp(tt, w["t"], w["i_vdd"])
    e_np = -vdd * float(np.trapezoid(ii, tt)) / ncyc
    result = {
        "cell": cell, "corner": corner, "f_hz": f_hz, "vdd": vdd, "temp_c": c["temp_c"],
        "section": c["section"], "netlist": str(netlist), "deck": str(deck),
        "divides": ok, "reason": reason, "e_cycle_j": e_meas, "e_cycle_j_numpy": e_np,
        "points": int(len(w["t"])), **meas,
    }
    deck.with_suffix(".json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def _run_dir(run_dir: Path | None, cell: str, corner: str, what: str) -> Path:
    return sim.run_folder(run_dir, "div2", f"{cell}_{corner}_{what}_")


def fmax(netlist: Path, cell: str, corner: str, run_dir: Path | None = None,
         lab: str = "lab3", run_one=None, what: str = "divide by 2") -> dict:
    """Highest dividing CLK frequency by bisection on log f between f_lo and f_hi of
    spec.yaml fmax_search, a fixed number of steps: f_hz is the highest frequency found to
    divide (the search's lower bound). Miss if it does not divide at f_lo; CheckError if it
    still divides at f_hi (the range is too low to decide). run_one(f_hz, run_dir) -> dict with
    "divides" and "reason": one transient (unless given, this module's run with the lab cell's
    model sequences and the fmax search's step control); what: the division in the Miss's
    words."""
    run_dir = _run_dir(run_dir, cell, corner, "fmax")
    b = bench_settings(lab)
    if run_one is None:
        models = model_sequences(run_dir, lab)

        def run_one(f: float, where: Path) -> dict:
            return run(netlist, cell, corner, f, where, lab, models, search=True)
    steps = []

    def divides(f: float) -> bool:
        r = run_one(f, run_dir)
        steps.append((f, r["divides"], r["reason"]))
        return r["divides"]

    lo, hi = b["f_lo_hz"], b["f_hi_hz"]
    timing(hi, b)
    if not divides(lo):
        raise Miss(f"{cell} at {corner}: does not {what} at {lo / 1e9:g} GHz, the lowest "
                   f"frequency of the fmax search: {steps[-1][2]}")
    if divides(hi):
        raise CheckError(f"{cell} at {corner}: still divides at {hi / 1e9:g} GHz, the top of "
                         "the fmax search: the range is too low to decide")
    a, z = math.log(lo), math.log(hi)
    for _ in range(b["steps"]):
        mid = (a + z) / 2
        if divides(math.exp(mid)):
            a = mid
        else:
            z = mid
    result = {"cell": cell, "corner": corner, "f_hz": math.exp(a), "f_fail_hz": math.exp(z),
              "steps": steps}
    (run_dir / f"{cell}_{corner}_fmax.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def low_freq(netlist: Path, cell: str, corner: str, run_dir: Path | None = None,
             lab: str = "lab3") -> tuple[bool, str]:
    """Does it divide at f_low_hz (the dynamic nodes hold their charge for half a period)?"""
    run_dir = _run_dir(run_dir, cell, corner, "low")
    f = bench_settings(lab)["f_low_hz"]
    r = run(netlist, cell, corner, f, run_dir, lab)
    return r["divides"], f"at {f:g} Hz: {r['reason']}"


def energy(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path | None = None,
           lab: str = "lab3") -> dict:
    """Energy per CLK period drawn from VDD over the measured periods (J): ngspice INTEG of the
    VDD source current, and a numpy trapezoid over the written waveform. The CLK source's own
    energy (charging the CLK input) is not counted; the Q load's is (it comes through VDD).
    CheckError if the two integrations differ by more than energy_agree_rel."""
    run_dir = _run_dir(run_dir, cell, corner, "energy")
    b = bench_settings(lab)
    r = run(netlist, cell, corner, f_hz, run_dir, lab)
    e, e_np = r["e_cycle_j"], r["e_cycle_j_numpy"]
    if not (math.isfinite(e) and e > 0):
        raise CheckError(f"{cell} at {corner}: energy per cycle {e!r} J is not positive")
    if abs(e - e_np) > b["energy_agree_rel"] * abs(e):
        raise CheckError(f"{cell} at {corner}: INTEG {e:.5g} J and numpy {e_np:.5g} J per cycle "
                         f"differ by more than {b['energy_agree_rel']:.1%}")
    return {"cell": cell, "corner": corner, "f_hz": f_hz, "e_cycle_j": e, "e_cycle_j_numpy": e_np,
            "p_avg_w": e * f_hz, "divides": r["divides"], "reason": r["reason"]}


# --------------------------------------------------------------------------------------------


# --------------------------------------------------------------------------------------------
# the divider lab's verdict (pure: numbers in, verdict out)

class Verdict(NamedTuple):
    corner: str
    term: str            # "fmax" or "f_low"
    value: float         # fmax: Hz; f_low: 1.0 if it divided at f_low_hz, else 0.0
    limit: float         # fmax: the pass mark in Hz; f_low: 1.0
    ok: bool


def pass_marks(limits: dict, corners) -> dict[str, float]:
    """The fmax pass mark (Hz) of each corner: labs.<lab>.limits.fmax_pass_ratio of the corner
    times the kit cell's fmax on the same bench (limits.kit_fmax_ghz of the corner)."""
    try:
        ratio, kit = limits["fmax_pass_ratio"], limits["kit_fmax_ghz"]
        marks = {c: float(ratio[c]) * float(kit[c]) * 1e9 for c in corners}
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml divider limits incomplete: {exc!r}") from exc
    bad = [c for c, v in marks.items() if not (math.isfinite(v) and v > 0)]
    if bad:
        raise CheckError(f"spec.yaml divider limits: no positive pass mark at {', '.join(bad)}")
    return marks


def corner_result(results: dict, corner: str) -> tuple[float, bool]:
    """(fmax Hz, divided at f_low) of one corner; CheckError if missing or undecided."""
    r = results.get(corner) if isinstance(results, dict) else None
    if not isinstance(r, dict) or "fmax_hz" not in r or "f_low_ok" not in r:
        raise CheckError(f"corner {corner}: no fmax or lowest-frequency result")
    try:
        f = float(r["fmax_hz"])
    except (TypeError, ValueError):
        raise CheckError(f"corner {corner}: fmax {r['fmax_hz']!r} is not a number") from None
    if not (math.isfinite(f) and f > 0):
        raise CheckError(f"corner {corner}: fmax {f} is not a positive frequency")
    if not isinstance(r["f_low_ok"], bool):
        raise CheckError(f"corner {corner}: lowest-frequency result {r['f_low_ok']!r} is undecided")
    return f, r["f_low_ok"]


def judge(results: dict, limits: dict, corners=None) -> list[Verdict]:
    """Per corner (spec.yaml's corners unless given): fmax at or above the pass mark, and a
    division at the lowest input frequency. A corner without a result is a CheckError."""
    corners = list(corners if corners is not None else spec()["corners"])
    if not corners:
        raise CheckError("no corners to judge")
    marks = pass_marks(limits, corners)
    out = []
    for c in corners:
        f, low = corner_result(results, c)
        out.append(Verdict(c, "fmax", f, marks[c], f >= marks[c]))
        out.append(Verdict(c, "f_low", 1.0 if low else 0.0, 1.0, low))
    return out


def least_fmax(results: dict, corners=None) -> tuple[str, float]:
    """(corner, fmax Hz) of the corner with the least fmax."""
    corners = list(corners if corners is not None else spec()["corners"])
    if not corners:
        raise CheckError("no corners to compare")
    values = {c: corner_result(results, c)[0] for c in corners}
    worst = min(values, key=values.__getitem__)
    return worst, values[worst]


def describe(results: dict, limits: dict, f_low_hz: float, corners=None) -> str:
    """One line per corner for the grader: fmax, its ratio to the kit cell, the pass mark, and
    the division at the lowest frequency."""
    corners = list(corners if corners is not None else spec()["corners"])
    marks = pass_marks(limits, corners)
    parts = []
    for c in corners:
        f, low = corner_result(results, c)
        kit = float(limits["kit_fmax_ghz"][c]) * 1e9
        parts.append(f"{c}: fmax {f / 1e9:.2f} GHz = {f / kit:.2f} x the kit's {kit / 1e9:.2f} GHz "
                     f"(pass mark {marks[c] / 1e9:.2f} GHz), "
                     f"{'divides' if low else 'does not divide'} at {_hz(f_low_hz)}")
    return "; ".join(parts)


def explain(v: Verdict, results: dict) -> str:
    """The reason of one failed verdict, in words a student can act on."""
    if v.term == "fmax":
        r = results.get(v.corner, {}) if isinstance(results, dict) else {}
        above = ""
        if r.get("fmax_fail_hz") and r.get("fmax_fail_reason"):
            above = f"; at {r['fmax_fail_hz'] / 1e9:.2f} GHz: {r['fmax_fail_reason']}"
        fmax = versus(v.value, v.limit, "at least", "GHz", 2, 1e9, "the pass mark")
        return (f"{v.corner}: fmax {fmax}{above}: the capacitance your wiring and diffusions add "
                "to X, Y, QB and Q sets fmax (the device sizes are the hand CDL's)")
    reason = results.get(v.corner, {}).get("f_low_reason", "")
    return (f"{v.corner}: does not divide at the lowest input frequency ({reason}): a dynamic "
            "node loses its charge within half a period (a leaking or floating node)")


def _hz(f: float) -> str:
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if f >= scale:
            return f"{f / scale:g} {unit}"
    return f"{f:g} Hz"


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m flindra.divider", description=__doc__.split("\n")[0])
    sp = p.add_subparsers(dest="what", required=True)
    s = sp.add_parser("schematic", help="CDL -> ngspice netlist")
    s.add_argument("cdl"), s.add_argument("cell"), s.add_argument("out")
    s.add_argument("--node-cap-ff", type=float, default=0.0)
    for name in ("run", "fmax", "low", "energy"):
        q = sp.add_parser(name)
        q.add_argument("netlist"), q.add_argument("cell"), q.add_argument("corner")
        q.add_argument("run_dir"), q.add_argument("--lab", default="lab3")
        if name == "run":
            q.add_argument("f_hz", type=float)
        if name == "energy":
            q.add_argument("--f-hz", type=float, default=None)
    a = p.parse_args(argv)
    try:
        if a.what == "schematic":
            print(schematic_netlist(Path(a.cdl), a.cell, Path(a.out), a.node_cap_ff))
        elif a.what == "run":
            r = run(Path(a.netlist), a.cell, a.corner, a.f_hz, Path(a.run_dir), a.lab)
            print(json.dumps({k: r[k] for k in ("f_hz", "divides", "reason", "e_cycle_j",
                                                  "e_cycle_j_numpy", "bits", "crossings")}))
        elif a.what == "fmax":
            r = fmax(Path(a.netlist), a.cell, a.corner, Path(a.run_dir), a.lab)
            print(json.dumps(r, indent=1))
        elif a.what == "low":
            print(low_freq(Path(a.netlist), a.cell, a.corner, Path(a.run_dir), a.lab))
        else:
            f = a.f_hz if a.f_hz else bench_settings(a.lab)["energy_f_hz"]
            print(json.dumps(energy(Path(a.netlist), a.cell, a.corner, f, Path(a.run_dir), a.lab)))
    except Miss as exc:
        print(f"miss: {exc}")
        return 1
    except CheckError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
