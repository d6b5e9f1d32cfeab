"""Combinational characterisation: one cell's Liberty record at one corner, from ngspice.

    record(cell, corner, netlist, gds, run_dir, pool=None) -> dict    the record flindra.liberty
        writes (its keys: flindra.liberty.RECORD_KEYS, PIN_KEYS, TIMING_KEYS, POWER_KEYS)
    tap_record(cell, corner, gds) -> dict                             a physical-only cell
    kit_netlist() / kit_area(cell)       the kit's SPICE netlist and a kit cell's LEF SIZE area
    proof(run_dir, pool=None) -> dict    the inv_1 proof (spec.yaml views.proof): the kit's cell
        from its SPICE netlist against the kit's Liberty, per point (judge_points), proof.md

The arc (input -> output, function, sense) of each cell is spec.yaml views.liberty.arcs; the
tables use the kit's templates (views.liberty.templates) with the indices of the kit's Liberty
of the corner, so every point is one the kit characterised too. Method, as lctime and CharLib:

- benches/arc_tran.spice.j2, one deck per input-transition row (index_1): one copy of the cell
  per load (index_2), each with its own ideal input source and its own supply source, so the
  copies do not interact and the supply charge of each copy is its own. The input is a linear
  ramp 0-100 % in transition/0.6 (the transition is a 20-80 % time); it rises, waits
  views.liberty.bench settle_ns, falls, waits again. Delay = input 50 % -> output 50 %;
  transition = output 20-80 % (rise) / 80-20 % (fall).
- Internal energy (pJ) of each output event (views.liberty.internal_power, POWER_SPLITS):
  "vdd": energy the VDD source delivers over the event's window, less the energy that went into
  the load (C_load x VDD x the output's own swing in the window, i.e. C_load x VDD^2 once
  settled; nothing on a falling output, whose load charge goes to ground); "supply_mean": VDD x
  the mean of the charge VDD delivers and VSS takes in, less C_load x VDD x |swing| / 2. Either
  less the static power of the state reached (the leakage bench) x the window's length.
- Pin capacitance: the charge the input source delivers over the ramp of its edge (0-100 %)
  / VDD, at the table point views.liberty.bench.cap_point (the first: fastest edge, least load);
  rise_capacitance from the rising edge, fall_capacitance from the falling one, capacitance the
  mean of the two (the kit's inv_1: 0.00286745 is the mean of 0.0029192 and 0.00281571).
- Leakage: benches/arc_leak.spice.j2, the DC operating point in each static input state, with
  views.liberty.bench.leak_rshunt_ohm from every node (not the arc bench's 1 Tohm, whose shunts
  on an extracted netlist's many nodes add picoamps to a leakage of tens of picoamps);
  power = what the sources deliver (VDD x its current + the input's V x I), `when` as the kit
  writes it ("A&!Y"); cell_leakage_power is the mean over the states, as the kit's (inv_1:
  63.0032 = mean of 82.469 and 43.5374).

Every ngspice run is one pool job (pool.submit) in its own run folder with one thread; with pool
None a one-worker ThreadPoolExecutor runs them. A run that fails, a value missing or not finite,
an output that did not settle at a window's end, another VDD than the spec's: CheckError.
"""
from __future__ import annotations

import json
import math
import re
from concurrent.futures import Executor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from flindra import liberty, pex, sim
from flindra.config import CheckError, pdk_root, spec

ARC_BENCH = "arc_tran.spice.j2"
LEAK_BENCH = "arc_leak.spice.j2"
KIT_LIB = "sg13g2_stdcell"
ROW_KEYS = ("d1", "d2", "s1", "s2", "q1", "q2", "g1", "g2", "qa1", "qa2", "qw1", "qw2",
            "y0", "y1", "y2")
LEAK_KEYS = ("i0", "i1", "ia0", "ia1", "y0", "y1", "vdd_applied")
SUPPLIES = ("VDD", "VSS", "VPB", "VNB")
SENSES = ("negative_unate", "positive_unate")
# internal energy of an output event: "vdd" = energy the VDD source delivers less the load's share
# on a rising output (the plan's convention); "supply_mean" = the mean of the VDD and VSS charges
# x VDD less C x VDD x |swing| / 2 on either edge (spec.yaml views.liberty.internal_power)
POWER_SPLITS = ("vdd", "supply_mean")


# --------------------------------------------------------------------------------------------
# spec and kit

def _views_liberty() -> dict:
    try:
        return spec()["views"]["liberty"]
    except (KeyError, TypeError) as exc:
        raise CheckError(f"spec.yaml views.liberty missing: {exc}") from exc


def arc_spec(cell: str) -> dict:
    arcs = _views_liberty().get("arcs") or {}
    if cell not in arcs:
        raise CheckError(f"spec.yaml views.liberty.arcs has no cell {cell!r}")
    a = arcs[cell]
    for k in ("input", "output", "function", "sense"):
        if k not in a:
            raise CheckError(f"spec.yaml views.liberty.arcs.{cell} has no {k}")
    if a["sense"] not in SENSES:
        raise CheckError(f"views.liberty.arcs.{cell}.sense {a['sense']!r}: one of {SENSES}")
    return dict(a)


def bench_spec() -> dict:
    try:
        b = _views_liberty()["bench"]
        out = {k: float(b[k]) for k in ("lead_ns", "settle_ns", "step_ps", "tmax_ps", "reltol",
                                        "trtol", "settle_frac", "leak_rshunt_ohm")}
        out["cap_point"] = tuple(int(x) for x in b["cap_point"])
        out["internal_power"] = str(_views_liberty()["internal_power"])
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml views.liberty.bench / internal_power incomplete: {exc}") from exc
    if len(out["cap_point"]) != 2:
        raise CheckError("views.liberty.bench.cap_point: [row, column] of the table")
    if out["internal_power"] not in POWER_SPLITS:
        raise CheckError(f"views.liberty.internal_power: one of {', '.join(POWER_SPLITS)}")
    return out


def pin_limits() -> dict[str, float]:
    try:
        p = _views_liberty()["pin_limits"]
        return {k: float(p[k]) for k in ("max_transition", "min_capacitance", "max_capacitance")}
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml views.liberty.pin_limits incomplete: {exc}") from exc


def templates(corner: str) -> dict:
    """{"delay": (name, index_1, index_2), "power": (...)} from the kit's Liberty of the corner."""
    try:
        names = {k: str(_views_liberty()["templates"][k]) for k in ("delay", "power")}
    except (KeyError, TypeError) as exc:
        raise CheckError(f"spec.yaml views.liberty.templates incomplete: {exc}") from exc
    kit = liberty.kit_templates(corner)
    out = {}
    for kind, name in names.items():
        if name not in kit or "index_2" not in kit[name]:
            raise CheckError(f"kit Liberty of {corner} has no two-index template {name}")
        out[kind] = (name, list(kit[name]["index_1"]), list(kit[name]["index_2"]))
    if out["delay"][1:] != out["power"][1:]:
        raise CheckError("the delay and power templates have other indices: one bench cannot serve both")
    return out


def kit_netlist() -> Path:
    """The kit's SPICE netlist of its standard cells (schematic, no wiring parasitics)."""
    path = pdk_root() / "libs.ref" / KIT_LIB / "spice" / f"{KIT_LIB}.spice"
    if not path.is_file():
        raise CheckError(f"missing kit file: {path}")
    return path


def kit_area(cell: str) -> float:
    """Area (um2) of a kit cell: its LEF macro's SIZE."""
    lef = pdk_root() / "libs.ref" / KIT_LIB / "lef" / f"{KIT_LIB}.lef"
    if not lef.is_file():
        raise CheckError(f"missing kit file: {lef}")
    text = lef.read_text(errors="replace")
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text,
                  flags=re.M | re.S)
    size = m and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), flags=re.M)
    if not size:
        raise CheckError(f"{lef.name}: no MACRO {cell} with a SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 9)


# --------------------------------------------------------------------------------------------
# benches

def _fmt(x: float) -> str:
    return f"{x:.10g}"


def _dut_nodes(ports: list[str], cell: str, arc: dict, k: int) -> str:
    net = {arc["input"]: f"a{k}", arc["output"]: f"y{k}", "VDD": f"vdd{k}", "VSS": f"vss{k}",
           "VPB": f"vdd{k}", "VNB": f"vss{k}"}
    return sim.bench_nodes(ports, cell, net, (arc["input"], arc["output"], "VDD", "VSS"),
                           bench="arc bench")


def _common(netlist: Path, cell: str, corner: str, arc: dict) -> tuple[dict, list[str]]:
    netlist = Path(netlist).resolve()
    sub = pex.read_subckt(netlist, cell)
    if not sub.mos:
        raise CheckError(f"{cell} in {netlist.name} has no MOS devices: nothing to characterise")
    c = sim.corner_settings(corner)
    b = bench_spec()
    values = {"cell": cell, "corner": corner, "netlist": str(netlist), "section": c["section"],
              "corner_lib": c["corner_lib"], "vdd": _fmt(c["vdd"]), "temp_c": _fmt(c["temp_c"]),
              "rshunt": _fmt(sim.RSHUNT_OHM), "reltol": _fmt(b["reltol"]), "trtol": _fmt(b["trtol"]),
              "input": arc["input"], "output": arc["output"]}
    return values, sub.ports


def row_times(transition_ns: float, b: dict) -> dict[str, float]:
    """Times (ns) of a row's input: rise at t1, ramp ends t1r, fall at t2, ends t2r, window 2
    ends at tend; the run stops lead_ns later (a .measure AT the run's last point fails)."""
    ramp = transition_ns / 0.6
    t1 = b["lead_ns"]
    t1r = t1 + ramp
    t2 = t1r + b["settle_ns"]
    t2r = t2 + ramp
    tend = t2r + b["settle_ns"]
    return {"ramp": ramp, "t1": t1, "t1r": t1r, "t2": t2, "t2r": t2r, "tend": tend,
            "tstop": tend + b["lead_ns"]}


def render_row(netlist: Path, cell: str, corner: str, transition_ns: float, loads: list[float],
               run_dir: Path) -> Path:
    """The arc bench of one input-transition row into run_dir; the deck's path."""
    arc = arc_spec(cell)
    values, ports = _common(netlist, cell, corner, arc)
    b = bench_spec()
    vdd = float(values["vdd"])
    t = row_times(transition_ns, b)
    neg = arc["sense"] == "negative_unate"
    values.update(
        transition_ns=_fmt(transition_ns), ramp_ns=_fmt(t["ramp"]),
        t1=_fmt(t["t1"]), t1r=_fmt(t["t1r"]), t2=_fmt(t["t2"]), t2r=_fmt(t["t2r"]),
        tend=_fmt(t["tend"]), tstop=_fmt(t["tstop"]), tstep=_fmt(b["step_ps"]), tmax=_fmt(b["tmax_ps"]), v_before="0", v_after=values["vdd"],
        half=_fmt(vdd / 2), loads=[_fmt(x) for x in loads],
        dut_nodes=[_dut_nodes(ports, cell, arc, k) for k in range(len(loads))],
        in1="RISE", in2="FALL", out1="FALL" if neg else "RISE", out2="RISE" if neg else "FALL",
        s1_from=_fmt(0.8 * vdd if neg else 0.2 * vdd), s1_to=_fmt(0.2 * vdd if neg else 0.8 * vdd),
        s2_from=_fmt(0.2 * vdd if neg else 0.8 * vdd), s2_to=_fmt(0.8 * vdd if neg else 0.2 * vdd))
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return sim.render_bench(ARC_BENCH, values, run_dir / f"{cell}_{corner}_arc.spice")


def render_leak(netlist: Path, cell: str, corner: str, run_dir: Path) -> Path:
    arc = arc_spec(cell)
    values, ports = _common(netlist, cell, corner, arc)
    values["dut_nodes"] = [_dut_nodes(ports, cell, arc, k) for k in range(2)]
    values["rshunt"] = _fmt(bench_spec()["leak_rshunt_ohm"])
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return sim.render_bench(LEAK_BENCH, values, run_dir / f"{cell}_{corner}_leak.spice")


def run_deck(deck: Path, keys: tuple[str, ...]) -> dict[str, float | None]:
    """One pool job: ngspice on deck, its FLINDRA_RESULT values (a failed .measure: None)."""
    out = sim.run_ngspice(Path(deck))
    return sim.parse_results(out, keys, where=Path(deck).name, allow_failed=True)


def row_keys(n_loads: int) -> tuple[str, ...]:
    return tuple(f"{k}_{i}" for i in range(n_loads) for k in ROW_KEYS) + ("vdd_applied", "a_top")


# --------------------------------------------------------------------------------------------
# reduction (pure: numbers in, table entries out)

def reduce_point(r: dict, k: int, load_pf: float, transition_ns: float, vdd: float, sense: str,
                 b: dict, static_w: tuple[float, float], where: str) -> dict[str, float]:
    """Table entries of copy k of a row: delays and transitions (ns), internal energies (pJ),
    input charges as capacitances (pF) over the ramp and over the window. static_w: the static
    power (W) of the state each window ends in (the leakage bench's DC values: the transient's
    own current at a window's end rings under the trapezoidal rule)."""
    def v(key):
        x = r.get(f"{key}_{k}")
        if x is None or not math.isfinite(x):
            raise CheckError(f"{where}, load {load_pf} pF: {key} was not measured (the output did "
                             f"not cross its thresholds in the window)")
        return x

    neg = sense == "negative_unate"
    lo, hi = (vdd, 0.0) if neg else (0.0, vdd)           # output before / after the input rises
    tol = b["settle_frac"] * vdd
    for key, want in (("y0", lo), ("y1", hi), ("y2", lo)):
        if abs(v(key) - want) > tol:
            raise CheckError(f"{where}, load {load_pf} pF: output {v(key):.6g} V at the end of a "
                             f"window, not settled within {tol:.3g} V of {want} V: lengthen settle_ns")
    for key in ("s1", "s2"):
        if v(key) <= 0:
            raise CheckError(f"{where}, load {load_pf} pF: transition {key} = {v(key)} s")
    t = row_times(transition_ns, b)
    c = load_pf * 1e-12
    w = ((t["t2"] - t["t1"]) * 1e-9, (t["tend"] - t["t2"]) * 1e-9)
    swing = (v("y1") - v("y0"), v("y2") - v("y1"))       # the output's own swing per window
    energy = {"vdd": [], "supply_mean": []}
    for i in (0, 1):
        q_vdd, q_vss = -v(f"q{i + 1}"), v(f"g{i + 1}")   # charge delivered / taken in
        static = static_w[i] * w[i]
        # the plan's convention: supply energy, less the load's share on a rising output
        energy["vdd"].append(vdd * q_vdd - static - (c * vdd * swing[i] if swing[i] > 0 else 0.0))
        # the mean of the VDD and VSS charges, less C V |swing| / 2 on either edge
        energy["supply_mean"].append(vdd * (q_vdd + q_vss) / 2 - static - c * vdd * abs(swing[i]) / 2)
    out1, out2 = ("fall", "rise") if neg else ("rise", "fall")
    return {f"cell_{out1}": v("d1") * 1e9, f"cell_{out2}": v("d2") * 1e9,
            f"{out1}_transition": v("s1") * 1e9, f"{out2}_transition": v("s2") * 1e9,
            **{f"{out1}_power_{s}": e[0] * 1e12 for s, e in energy.items()},
            **{f"{out2}_power_{s}": e[1] * 1e12 for s, e in energy.items()},
            # input charge (source delivers: -q): input rising in window 1, falling in window 2
            "cap_rise_ramp": -v("qa1") / vdd * 1e12, "cap_fall_ramp": v("qa2") / vdd * 1e12,
            "cap_rise_window": -v("qw1") / vdd * 1e12, "cap_fall_window": v("qw2") / vdd * 1e12}


def leakage_states(r: dict, vdd: float, arc: dict, where: str) -> list[dict]:
    """leakage_power entries ({when, value pW}) of the two static states, input high first, `when`
    as the kit writes it ("A&!Y"). Power = what every source of the bench delivers: VDD x its
    current plus the input's voltage x its current (the gate leakage the input feeds; 0 with the
    input at 0 V), as the kit's inv_1 values show (A&!Y 82.469 pW holds the input's share)."""
    if abs(r["vdd_applied"] - vdd) > 1e-6 * vdd:
        raise CheckError(f"{where}: VDD applied {r['vdd_applied']} V, spec {vdd} V")
    a, y = arc["input"], arc["output"]
    out = []
    for k, a_high in ((1, True), (0, False)):
        y_high = r[f"y{k}"] > vdd / 2
        want = (not a_high) if arc["sense"] == "negative_unate" else a_high
        if y_high != want or not (r[f"y{k}"] < 0.1 * vdd or r[f"y{k}"] > 0.9 * vdd):
            raise CheckError(f"{where}: with {a} {'high' if a_high else 'low'} {y} is "
                             f"{r[f'y{k}']:.4g} V, not the {arc['sense']} level")
        power = (-r[f"i{k}"] * vdd - r[f"ia{k}"] * (vdd if a_high else 0.0)) * 1e12
        if power < 0:
            raise CheckError(f"{where}: the sources of state {k} take power back ({power} pW)")
        when = f"{'' if a_high else '!'}{a}&{'' if y_high else '!'}{y}"
        out.append({"when": when, "value": power})
    return out


def pin_capacitance(table: list[list[float]], point: tuple[int, int]) -> float:
    """The pin capacitance (pF) read at point (row, column) of the per-point table."""
    try:
        value = float(table[point[0]][point[1]])
    except (IndexError, TypeError, ValueError) as exc:
        raise CheckError(f"capacitance point {point} is not in the table") from exc
    if not (math.isfinite(value) and value > 0):
        raise CheckError(f"capacitance at {point} is {value} pF")
    return value


def cell_leakage(states: list[dict]) -> float:
    """cell_leakage_power as the kit derives it: the mean over the static states."""
    if not states:
        raise CheckError("no leakage states")
    return float(sum(float(s["value"]) for s in states) / len(states))


def assemble_tables(points: list[list[dict]], names) -> dict[str, list[list[float]]]:
    """{table: rows x columns} from points[row][column] dicts."""
    return {n: [[float(p[n]) for p in row] for row in points] for n in names}


# --------------------------------------------------------------------------------------------
# the record

COMMENT = {
    "negative_unate": "arc {i} -> {o} negative_unate: delays from {i} 50 % to {o} 50 %",
    "positive_unate": "arc {i} -> {o} positive_unate: delays from {i} 50 % to {o} 50 %",
}


def record(cell: str, corner: str, netlist: Path, gds: Path | None, run_dir: Path,
           pool: Executor | None = None) -> dict:
    """The Liberty record of a one-input combinational cell at the corner (see module doc).
    gds None: a kit cell, its area from the kit LEF."""
    if pool is None:
        with ThreadPoolExecutor(max_workers=1) as own:
            return record(cell, corner, netlist, gds, run_dir, own)
    arc = arc_spec(cell)
    b = bench_spec()
    vdd = sim.corner_settings(corner)["vdd"]
    tpl = templates(corner)
    _, index_1, index_2 = tpl["delay"]
    run_dir = Path(run_dir).resolve()
    jobs = []
    for i, tr in enumerate(index_1):
        deck = render_row(netlist, cell, corner, tr, index_2, run_dir / f"row{i}")
        jobs.append(pool.submit(run_deck, deck, row_keys(len(index_2))))
    leak_deck = render_leak(netlist, cell, corner, run_dir / "leak")
    leak_job = pool.submit(run_deck, leak_deck, LEAK_KEYS)
    lr = leak_job.result()
    if any(lr[k] is None for k in LEAK_KEYS):
        raise CheckError(f"{leak_deck.name}: a value is missing")
    states = leakage_states(lr, vdd, arc, leak_deck.name)
    # static power (W) of the state each window ends in: input high after window 1, low after 2
    static_w = (states[0]["value"] * 1e-12, states[1]["value"] * 1e-12)
    points = []
    for i, (tr, job) in enumerate(zip(index_1, jobs)):
        r = job.result()
        where = f"{cell} {corner} row {i} (transition {tr} ns)"
        if r["vdd_applied"] is None or abs(r["vdd_applied"] - vdd) > 1e-6 * vdd:
            raise CheckError(f"{where}: VDD applied {r['vdd_applied']} V, spec {vdd} V")
        points.append([reduce_point(r, k, ld, tr, vdd, arc["sense"], b, static_w, where)
                       for k, ld in enumerate(index_2)])
    timing_names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    power_names = ("rise_power", "fall_power")
    cap_names = tuple(f"cap_{e}_{w}" for e in ("rise", "fall") for w in ("ramp", "window"))
    extra = cap_names + tuple(f"{n}_{s}" for n in power_names for s in POWER_SPLITS)
    tables = assemble_tables(points, timing_names + extra)
    for n in power_names:
        tables[n] = tables[f"{n}_{b['internal_power']}"]
    caps = {e: pin_capacitance(tables[f"cap_{e}_ramp"], b["cap_point"]) for e in ("rise", "fall")}
    lim = pin_limits()
    comments = [COMMENT[arc["sense"]].format(i=arc["input"], o=arc["output"])]
    comments += [str(x) for x in arc.get("comments", [])]
    comments.append(f"characterised by flindra/charz.py: ngspice, steps of at most "
                    f"{b['tmax_ps']:g} ps, reltol {b['reltol']:g}, trtol {b['trtol']:g}; input "
                    "ramps 0-100 % in transition/0.6")
    rec = {
        "name": cell,
        "area": liberty_area(cell, gds),
        "comments": comments,
        "cell_leakage_power": cell_leakage(states),
        "leakage_power": states,
        "pins": [
            {"name": arc["output"], "direction": "output", "function": arc["function"],
             "min_capacitance": lim["min_capacitance"], "max_capacitance": lim["max_capacitance"],
             "timing": [{"related_pin": arc["input"], "timing_sense": arc["sense"],
                         "timing_type": "combinational", "template": tpl["delay"][0],
                         "index_1": index_1, "index_2": index_2,
                         "tables": {n: tables[n] for n in timing_names}}],
             "internal_power": [{"related_pin": arc["input"], "template": tpl["power"][0],
                                 "index_1": index_1, "index_2": index_2,
                                 "tables": {n: tables[n] for n in power_names}}]},
            {"name": arc["input"], "direction": "input", "max_transition": lim["max_transition"],
             "capacitance": (caps["rise"] + caps["fall"]) / 2,
             "rise_capacitance": caps["rise"], "fall_capacitance": caps["fall"]},
        ],
    }
    (run_dir / "record.json").write_text(json.dumps(
        {"record": rec, "extra_tables": {n: tables[n] for n in extra}, "netlist": str(netlist),
         "corner": corner}, indent=1) + "\n")
    return rec


def liberty_area(cell: str, gds: Path | None) -> float:
    if gds is None:
        return kit_area(cell)
    from flindra.kitref import area_um2

    return area_um2(Path(gds), cell)


TAP_COMMENTS = [
    "physical-only well-tap cell: no signal pins, no arcs; the kit's Liberty holds no tap cell, so",
    "it is written as the kit writes its fill cells (sg13g2_fill_1: dont_touch, dont_use,",
    "cell_leakage_power 0), without is_filler_cell (a tap must not be removed as filler).",
    "Leakage 0: no MOS device; its only junction is the NWell-substrate diode every cell's NWell",
    "has, which the kit's fill cells (with NWell) also write as 0.",
]


def tap_record(cell: str, corner: str, gds: Path) -> dict:
    """The record of a tap cell: area from its GDS, leakage 0, no pins (see TAP_COMMENTS)."""
    sim.corner_settings(corner)                       # an unknown corner fails here
    return {"name": cell, "area": liberty_area(cell, gds), "comments": list(TAP_COMMENTS),
            "cell_leakage_power": 0.0,
            "attributes": {"cell_footprint": "tap", "dont_touch": True, "dont_use": True},
            "pins": []}


# --------------------------------------------------------------------------------------------
# the proof on someone else's cell: the kit's sg13g2_inv_1 against the kit's own Liberty

PROOF_TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PROOF_POWER = ("rise_power", "fall_power")


def proof_spec() -> dict:
    try:
        p = spec()["views"]["proof"]
        bands = {k: (float(v[0]), float(v[1])) for k, v in p["bands"].items()}
        out = {"cell": str(p["cell"]), "corner": str(p["corner"]), "bands": bands}
    except (KeyError, TypeError, ValueError, IndexError) as exc:
        raise CheckError(f"spec.yaml views.proof incomplete: {exc}") from exc
    need = set(PROOF_TIMING) | {"capacitance", "leakage_power"}
    if not need <= set(bands):
        raise CheckError(f"views.proof.bands needs {', '.join(sorted(need - set(bands)))}")
    for k, (lo, hi) in bands.items():
        if not (0 < lo < 1 < hi):
            raise CheckError(f"views.proof.bands.{k}: want 0 < low < 1 < high, got {lo}, {hi}")
    return out


def judge_points(ours: dict, kit: dict, bands: dict) -> list[dict]:
    """One row per compared value: {table, i, j, ours, kit, ratio, low, high, ok}. ours/kit:
    {table: 2-D list or scalar}; every table of `ours` that has a band is judged (kit value > 0,
    same shape, else CheckError). A ratio exactly on a band edge passes."""
    rows = []
    for name in ours:
        if name not in bands:
            continue
        if name not in kit:
            raise CheckError(f"the kit has no {name} to compare")
        a = np.atleast_2d(np.asarray(ours[name], dtype=float))
        k = np.atleast_2d(np.asarray(kit[name], dtype=float))
        if a.shape != k.shape:
            raise CheckError(f"{name}: ours {a.shape}, kit {k.shape}")
        if not (np.all(np.isfinite(a)) and np.all(np.isfinite(k))) or np.any(k <= 0):
            raise CheckError(f"{name}: a value is not finite or a kit value is not positive")
        lo, hi = bands[name]
        for (i, j), kv in np.ndenumerate(k):
            ratio = float(a[i, j] / kv)
            rows.append({"table": name, "i": i, "j": j, "ours": float(a[i, j]), "kit": float(kv),
                         "ratio": ratio, "low": lo, "high": hi, "ok": lo <= ratio <= hi})
    if not rows:
        raise CheckError("nothing to judge: no table of ours has a band")
    return rows


def kit_tables(cell: str, corner: str, arc: dict) -> dict:
    """The kit Liberty's tables and pin values of the cell, in judge_points' form."""
    lib = liberty.read(liberty.kit_path(corner))
    c = liberty.cell(lib, cell)
    out_pin = liberty.pin(c, arc["output"])
    tm = liberty.timing(out_pin, arc["input"])
    power = [g for g in out_pin.get_groups("internal_power")
             if liberty._str(g["related_pin"]) == arc["input"]]
    if len(power) != 1:
        raise CheckError(f"kit {cell}: {len(power)} internal_power groups related to {arc['input']}")
    kit = {n: liberty.table(tm, n)[2].tolist() for n in PROOF_TIMING}
    kit.update({n: liberty.table(power[0], n)[2].tolist() for n in PROOF_POWER})
    a = liberty.pin(c, arc["input"])
    kit["capacitance"] = [[float(a[k]) for k in ("rise_capacitance", "fall_capacitance", "capacitance")]]
    states = {liberty._str(g["when"]): float(g["value"]) for g in c.get_groups("leakage_power")}
    kit["leakage_states"] = states
    kit["cell_leakage_power"] = float(c["cell_leakage_power"])
    return kit


def proof(run_dir: Path, pool: Executor | None = None) -> dict:
    """Characterise the kit cell of views.proof from the kit's SPICE netlist at its corner and
    judge every point against the kit's Liberty (ratio ours / kit within the table type's
    band). Writes proof.json and proof.md (every point, the misses listed first) in run_dir."""
    p = proof_spec()
    cell, corner = p["cell"], p["corner"]
    run_dir = Path(run_dir).resolve()
    rec = record(cell, corner, kit_netlist(), None, run_dir / "charz", pool)
    arc = arc_spec(cell)
    kit = kit_tables(cell, corner, arc)
    out_pin = next(x for x in rec["pins"] if x["name"] == arc["output"])
    in_pin = next(x for x in rec["pins"] if x["name"] == arc["input"])
    ours = dict(out_pin["timing"][0]["tables"])
    ours["capacitance"] = [[in_pin[k] for k in ("rise_capacitance", "fall_capacitance", "capacitance")]]
    whens = [s["when"] for s in rec["leakage_power"]]
    if set(whens) != set(kit["leakage_states"]):
        raise CheckError(f"leakage states: ours {whens}, the kit's {sorted(kit['leakage_states'])}")
    ours["leakage_power"] = [[s["value"] for s in rec["leakage_power"]] + [rec["cell_leakage_power"]]]
    kit_cmp = {n: kit[n] for n in PROOF_TIMING + ("capacitance",)}
    kit_cmp["leakage_power"] = [[kit["leakage_states"][w] for w in whens] + [kit["cell_leakage_power"]]]
    rows = judge_points(ours, kit_cmp, p["bands"])
    extra = json.loads((run_dir / "charz" / "record.json").read_text())["extra_tables"]
    power = {}                       # report only: the kit's split is not the plan's convention
    for n in PROOF_POWER:
        for split in POWER_SPLITS:
            r = np.asarray(extra[f"{n}_{split}"]) / np.asarray(kit[n])
            power[f"{n}_{split}"] = {"min": float(r.min()), "max": float(r.max()),
                                     "ratios": r.round(4).tolist()}
    ranges = {}
    for r in rows:
        lo, hi = ranges.get(r["table"], (math.inf, -math.inf))
        ranges[r["table"]] = (min(lo, r["ratio"]), max(hi, r["ratio"]))
    result = {"cell": cell, "corner": corner, "netlist": str(kit_netlist()),
              "kit_liberty": str(liberty.kit_path(corner)), "bands": p["bands"],
              "ranges": ranges, "misses": [r for r in rows if not r["ok"]], "points": rows,
              "internal_power": power, "leakage_names": whens + ["cell_leakage_power"],
              "capacitance_names": ["rise_capacitance", "fall_capacitance", "capacitance"]}
    (run_dir / "proof.json").write_text(json.dumps(result, indent=1) + "\n")
    (run_dir / "proof.md").write_text(proof_report(result))
    return result


def proof_report(result: dict) -> str:
    """The proof's report: ranges per table, every miss, then the internal power (report only)."""
    names = {"capacitance": result["capacitance_names"], "leakage_power": result["leakage_names"]}
    lines = [f"# inv_1 proof: {result['cell']} at {result['corner']}", "",
             f"Ours: flindra/charz.py on {result['netlist']}; the kit's: {result['kit_liberty']}.",
             "Ratio = ours / kit at each point; band from spec.yaml views.proof.bands.", "",
             "| table | ratio min | ratio max | band | points | misses |", "|---|---|---|---|---|---|"]
    for t, (lo, hi) in result["ranges"].items():
        pts = [r for r in result["points"] if r["table"] == t]
        band = result["bands"][t]
        lines.append(f"| {t} | {lo:.3f} | {hi:.3f} | {band[0]} .. {band[1]} | {len(pts)} | "
                     f"{sum(not r['ok'] for r in pts)} |")
    lines += ["", f"## Misses ({len(result['misses'])})", ""]
    if result["misses"]:
        lines += ["| table | row (transition) | column (load) | ours | kit | ratio |", "|---|---|---|---|---|---|"]
        for r in result["misses"]:
            col = names[r["table"]][r["j"]] if r["table"] in names else r["j"]
            lines.append(f"| {r['table']} | {r['i']} | {col} | {r['ours']:.6g} | {r['kit']:.6g} | "
                         f"{r['ratio']:.3f} |")
    else:
        lines.append("none")
    lines += ["", "## Internal power (report only, no band)", "",
              "| table | convention | ratio min | ratio max |", "|---|---|---|---|"]
    for k, v in result["internal_power"].items():
        n, split = k.split("_power_")
        lines.append(f"| {n}_power | {split} | {v['min']:.3f} | {v['max']:.3f} |")
    return "\n".join(lines) + "\n"
