"""The kit side of the divider comparison, and the CLK-capacitance and leakage benches it needs.

The kit's sg13g2_dfrbp_1 (libs.ref/sg13g2_stdcell) wired as a divide-by-2 is set beside our TSPC
divide-by-2 (fl_tspc_div2_x1) on one bench at the spec.yaml corners, each with its RC. The kit
cell is read from the kit for this only; it never enters cells/.

    kit_netlist(corner, run_dir) -> Path      extracted cell + wrapper kit_dfrbp_div2 (below)
    kit_schematic_netlist(run_dir) -> Path    the same wrapper around the kit's schematic netlist
    area_um2(gds, cell) -> um2                placement boundary (prBoundary.boundary)
    clk_cap(netlist, cell, corner, run_dir, lab, method) -> F       benches/clk_cap.spice.j2
    leakage(netlist, cell, corner, run_dir, lab) -> W               benches/leakage.spice.j2
    compare(run_dir) -> table; python -m flindra.kitref RUN_DIR prints it
                                              (fmax and energy: flindra.divider)

Extraction: pex.extract, the Magic flow of our cells, at corners.<c>.rc, with the pin names of
the kit CDL's .subckt line (pins=...). The result is checked against the kit CDL: the same MOS
(model, W, L) one for one and every body on VDD/VSS (the kit cell has its own taps under the
rails). The wrapper `kit_dfrbp_div2 Q CLK VDD VSS VPB VNB` (our divider's pins) is that cell
with D joined to its Q_N and RESET_B to VDD; VPB/VNB are unused inside.

The benches take any DUT whose .subckt has Q, CLK, VDD, VSS (and VPB, VNB) and connect it by
port name (BENCH_NET, as flindra/divider.py). Their settings are spec.yaml labs.<lab>.clk_cap
and .leakage; CLK edge and Q load are the divider bench's (labs.<lab>.bench clk_edge_ps and
load_ff). A DUT whose Q does not divide raises Miss; a run that cannot decide
(failed ngspice run, missing value, another VDD or temperature, a current that has not settled,
charge that does not balance) raises CheckError.
- CLK capacitance, edge: the divider runs at f_hz; C = the charge the CLK source delivers from
  each rising edge to the next falling edge / VDD, averaged over `cycles` (even) counted cycles
  after `warmup_cycles`; also per state of Q before the edge. Ramp (second way): CLK ramps
  0 -> VDD in ramp_ns; C = mean CLK current on the rising ramp / (VDD / ramp_ns).
- Leakage: four runs from the DC state, clocked warmup_cycles or one cycle more (Q one toggle
  apart), then CLK held low (two runs) or high (two runs) for hold_us. P = mean VDD current
  over the hold's last avg_us x VDD; it must agree with the avg_us before within settle_max.
  A dynamic node may leak away during the hold (a TSPC stage has no keeper): each case records
  whether Q still holds the state the clocking set, and its power is that of where it settled.
"""
from __future__ import annotations

import json
import math
import sys
from collections import Counter
from pathlib import Path

from flindra import cdl, pex, sim
from flindra.config import CheckError, Miss, pdk_root, spec

KIT_LIB = "sg13g2_stdcell"
KIT_CELL = "sg13g2_dfrbp_1"
WRAPPER = "kit_dfrbp_div2"
# the kit cell's inputs the divider ties: D to its own Q_N (divide by 2), RESET_B to VDD (no reset)
TIES = {"D": "Q_N", "RESET_B": "VDD"}
# the bench node each DUT port goes to (as in flindra/divider.py): bodies where the taps put them
BENCH_NET = {"Q": "q", "CLK": "clk", "VDD": "vdd", "VSS": "0", "VPB": "vdd", "VNB": "0"}


# --------------------------------------------------------------------------------------------
# the kit cell

def kit_file(kind: str) -> Path:
    """The kit library's file of `kind` (gds, cdl, lef, spice)."""
    name = {"gds": f"{KIT_LIB}.gds", "cdl": f"{KIT_LIB}.cdl", "lef": f"{KIT_LIB}.lef",
            "spice": f"{KIT_LIB}.spice"}[kind]
    path = pdk_root() / "libs.ref" / KIT_LIB / kind / name
    if not path.is_file():
        raise CheckError(f"missing kit file: {path}")
    return path


def kit_devices(cell: str = KIT_CELL) -> list[tuple[str, float, float]]:
    """(model, W m, L m) of every MOS of the kit cell's CDL (`cell`, sg13g2_dfrbp_1 unless
    given), sorted."""
    path = kit_file("cdl")
    rows, inside = [], False
    for line in cdl.logical_lines(path.read_text(errors="replace")):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("m"):
            params = dict(w.split("=", 1) for w in words if "=" in w)
            pos = [w for w in words if "=" not in w]
            if len(pos) != 6 or "w" not in params or "l" not in params:
                raise CheckError(f"{path.name}: cannot read {line!r}")
            mult = pex.spice_number(params.get("m", "1")) * pex.spice_number(params.get("ng", "1"))
            if mult != 1:
                raise CheckError(f"{path.name}: {pos[0]} has m*ng = {mult}, not 1")
            rows.append((pos[5], pex.spice_number(params["w"]), pex.spice_number(params["l"])))
    if not rows:
        raise CheckError(f"{path.name}: no MOS in .subckt {cell}")
    return sorted(rows)


def _wrapper_ports(lab: str = "lab3") -> list[str]:
    """The wrapper's ports: our divider's pins (spec.yaml cells.<labs.<lab>.cell>.pins)."""
    try:
        return [str(p) for p in spec()["cells"][spec()["labs"][lab]["cell"]]["pins"]]
    except (KeyError, TypeError) as exc:
        raise CheckError(f"spec.yaml labs.{lab}.cell or its cells.<cell>.pins missing: "
                         f"{exc}") from exc


def write_wrapper(extracted: Path, out: Path, lab: str = "lab3") -> Path:
    """Write `.subckt WRAPPER <our divider's pins>`: the extracted kit cell with D joined to its
    Q_N and RESET_B to VDD. The kit cell's elements are copied into the wrapper with those two
    port nodes renamed (the same circuit as an instance of the cell, written flat because the
    benches read their DUT with pex.read_subckt, which takes MOS, R and C only). VPB and VNB
    are ports for the bench's sake and unused inside: the kit cell ties its bodies to VDD and
    VSS itself (its taps sit under the rails; pex.extract found every body on VDD/VSS)."""
    extracted = Path(extracted)
    sub = pex.read_subckt(extracted, KIT_CELL)
    ports = _wrapper_ports(lab)
    keep = [p for p in sub.ports if p not in TIES]
    for p in ports:
        if p not in keep and p not in pex.BODY_NAMES:
            raise CheckError(f"{KIT_CELL} has no port {p} for {WRAPPER}")
    for a, b in TIES.items():
        if a not in sub.ports or b not in sub.ports:
            raise CheckError(f"{KIT_CELL} has no port {a} or {b} to tie")
    hidden = [p for p in keep if p not in ports]          # Q_N: inside only
    body: list[str] = []
    shorted: list[str] = []
    inside = False
    for line in pex._logical_lines(extracted.read_text(errors="replace")):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == KIT_CELL
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside:
            continue
        n_nodes = 2 if key[0] in "rc" else len([w for w in words[1:] if "=" not in w]) - 1
        words[1:1 + n_nodes] = [TIES.get(w, w) for w in words[1:1 + n_nodes]]
        if key[0] in "rc" and words[1] == words[2]:
            shorted.append(words[0])          # e.g. C RESET_B VDD: both ends on VDD now
            continue
        body.append(" ".join(words))
    out.write_text(
        f"* {WRAPPER}: {KIT_CELL} of {extracted.name} as a divide-by-2 (flindra/kitref.py):\n"
        f"* D joined to Q_N, RESET_B to VDD; {', '.join(hidden)} inside only. VPB/VNB unused:\n"
        f"* the kit cell ties its bodies to VDD/VSS itself. Left out, both ends on one net after\n"
        f"* the ties: {' '.join(shorted) or 'none'}.\n"
        f".subckt {WRAPPER} {' '.join(ports)}\n" + "".join(f"{ln}\n" for ln in body) + ".ends\n")
    wrapped = pex.read_subckt(out, WRAPPER)
    pex.check_bodies(wrapped)
    if len(wrapped.mos) != len(sub.mos):
        raise CheckError(f"{out.name}: {len(wrapped.mos)} MOS, {KIT_CELL} has {len(sub.mos)}")
    return out


def check_kit_extraction(netlist: Path, cell: str = KIT_CELL) -> dict:
    """The extracted kit cell (`cell`, sg13g2_dfrbp_1 unless given) against its CDL: the same
    MOS (model, W, L) one for one, every body on VDD (PMOS) or VSS (NMOS). CheckError
    otherwise."""
    sub = pex.read_subckt(netlist, cell)
    want = kit_devices(cell)
    have = sorted((d.model, d.params["w"], d.params["l"]) for d in sub.mos)
    if len(have) != len(want):
        raise CheckError(f"{netlist.name}: {len(have)} MOS, the kit CDL has {len(want)}")
    rel = 1e-6
    for (m1, w1, l1), (m2, w2, l2) in zip(have, want):
        if m1 != m2 or abs(w1 - w2) > rel * w2 or abs(l1 - l2) > rel * l2:
            raise CheckError(f"{netlist.name}: MOS sizes differ from the kit CDL "
                             f"({m1} {w1:.3g}/{l1:.3g} vs {m2} {w2:.3g}/{l2:.3g})")
    bodies = Counter((d.model, pex.net_base(d.nodes[3])) for d in sub.mos)
    for (model, net) in bodies:
        if net != pex.BODY_OF["pmos" if model in pex.PMOS_MODELS else "nmos"][2]:
            raise CheckError(f"{netlist.name}: a {model} body is on {net}, not its supply")
    return {"mos": len(have), "bodies": {f"{m}:{n}": k for (m, n), k in sorted(bodies.items())},
            "resistors": sub.resistors, "capacitors": sub.capacitors}


def kit_netlist(corner: str, run_dir: Path, lab: str = "lab3") -> Path:
    """Extract the kit cell at the corner's RC (spec.yaml corners.<corner>.rc) with pex.extract,
    the same Magic flow as our cells, into run_dir/pex_<corner>; check it against the kit CDL and
    write the wrapper WRAPPER beside it; return the wrapper's path."""
    sim.corner_settings(corner)
    try:
        rc = str(spec()["corners"][corner]["rc"])
    except KeyError as exc:
        raise CheckError(f"spec.yaml corners.{corner} has no rc") from exc
    ext_dir = Path(run_dir).resolve() / f"pex_{corner}"
    pins = cdl.subckt_ports(kit_file("cdl"), KIT_CELL)
    netlist = pex.extract(kit_file("gds"), KIT_CELL, ext_dir, rc=rc, pins=pins)
    summary = check_kit_extraction(netlist)
    (ext_dir / "kit_check.json").write_text(json.dumps({"cdl": str(kit_file("cdl")), **summary},
                                                       indent=1) + "\n")
    return write_wrapper(netlist, ext_dir / f"{WRAPPER}.spice", lab)


def kit_schematic_netlist(run_dir: Path, lab: str = "lab3") -> Path:
    """The wrapper WRAPPER around the kit's own schematic netlist of the cell (libs.ref spice:
    devices only, no wiring R or C), in run_dir/schematic: what the layout adds shows beside it."""
    out_dir = Path(run_dir).resolve() / "schematic"
    out_dir.mkdir(parents=True, exist_ok=True)
    return write_wrapper(kit_file("spice"), out_dir / f"{WRAPPER}.spice", lab)


# --------------------------------------------------------------------------------------------
# benches: CLK capacitance and leakage of a divider (the kit wrapper or our cell)

REQUIRED_PORTS = ("Q", "CLK", "VDD", "VSS")
HIGH, LOW = sim.HIGH, sim.LOW


def settings(what: str, lab: str = "lab3") -> dict[str, float]:
    """spec.yaml labs.<lab>.<what> (clk_cap or leakage) as numbers."""
    try:
        block = spec()["labs"][lab][what]
        return {k: float(v) for k, v in block.items()}
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml labs.{lab}.{what} missing or not numeric: {exc}") from exc


def edge_and_load(lab: str = "lab3") -> tuple[float, float]:
    """(CLK 0-100 % edge s, Q load F) of the divider bench: spec.yaml labs.<lab>.bench
    clk_edge_ps and load_ff, the values flindra/divider.py applies."""
    try:
        b = spec()["labs"][lab]["bench"]
        return float(b["clk_edge_ps"]) * 1e-12, float(b["load_ff"]) * 1e-15
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml labs.{lab}.bench clk_edge_ps / load_ff: {exc}") from exc


def _need(s: dict, keys: str, what: str) -> None:
    missing = [k for k in keys.split() if k not in s]
    if missing:
        raise CheckError(f"spec.yaml labs.*.{what} lacks {', '.join(missing)}")


def dut_nodes(ports: list[str], cell: str) -> str:
    """The bench nodes of the DUT's ports, by name (BENCH_NET)."""
    return sim.bench_nodes(ports, cell, BENCH_NET, REQUIRED_PORTS)


def _clock_pwl(period: float, slew: float, cycles: int, t0: float = 0.0) -> tuple[list, list]:
    """PWL points of `cycles` clock cycles from t0 (CLK low for half a period first, 50 % duty at
    mid-swing) and the start time of each rising edge."""
    pts, rises = [], []
    for i in range(cycles):
        r = t0 + period / 2 + i * period
        rises.append(r)
        pts += [(r, 0), (r + slew, 1), (r + period / 2, 1), (r + period / 2 + slew, 0)]
    return pts, rises


def _pwl_text(pts: list, vdd: float) -> str:
    out, last = [(0.0, 0)], 0.0
    for t, level in pts:
        if t <= last:
            raise CheckError("clock points out of order: slew too long for the period")
        out.append((t, level))
        last = t
    return " ".join(f"{sim._fmt(t)} {sim._fmt(level * vdd)}" for t, level in out)


def _render(template: str, values: dict, run_dir: Path, stem: str) -> Path:
    return sim.render_bench(template, values, run_dir / f"{stem}.spice")


def _common(netlist: Path, cell: str, corner: str, run_dir: Path,
            stem: str) -> tuple[dict, dict, Path]:
    """Read and check the DUT (MOS bodies where a tapped column puts them), the corner's values,
    and a clean run folder."""
    netlist = Path(netlist).resolve()
    sub = pex.read_subckt(netlist, cell)
    pex.check_bodies(sub)
    c = sim.corner_settings(corner)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob(f"{stem}.*"):
        old.unlink()
    values = {"cell": cell, "corner": corner, "netlist": str(netlist),
              "dut_nodes": dut_nodes(sub.ports, cell), "section": c["section"],
              "corner_lib": c["corner_lib"], "vdd": sim._fmt(c["vdd"]),
              "temp_c": sim._fmt(c["temp_c"])}
    return values, c, run_dir


def _run(deck: Path, keys: list[str], c: dict) -> dict[str, float]:
    out = sim.run_ngspice(deck)
    r = sim.parse_results(out, keys, deck.name)
    if abs(r["vdd_applied"] - c["vdd"]) > 1e-6 * c["vdd"]:
        raise CheckError(f"{deck.name}: VDD applied {r['vdd_applied']} V, spec {c['vdd']} V")
    temps = sim._applied_temps(out)
    if temps != {c["temp_c"]}:
        raise CheckError(f"{deck.name}: analysis temperature(s) {sorted(temps)} C, "
                         f"spec {c['temp_c']} C")
    return r


def _states(vq: list[float], vdd: float, where: str, both: bool = True) -> list[int]:
    """Q levels as 0/1; Miss unless every level is clean and (both) Q takes both states."""
    states = []
    for v in vq:
        if v > HIGH * vdd:
            states.append(1)
        elif v < LOW * vdd:
            states.append(0)
        else:
            raise Miss(f"{where}: Q is {v:.3f} V, neither above {HIGH:.0%} nor below {LOW:.0%} "
                       "of VDD, where the divider should hold a state")
    if both and len(set(states)) < 2:
        raise Miss(f"{where}: Q stays {'high' if states[0] else 'low'} while CLK is clocked: the "
                   "divider does not divide (check that CLK reaches the clocked gates and that the "
                   "feedback from Q's complement closes the loop)")
    return states


def clk_cap_run(netlist: Path, cell: str, corner: str, run_dir: Path, lab: str = "lab3",
                method: str = "edge") -> dict:
    """CLK input capacitance of a divider at `corner` (benches/clk_cap.spice.j2), by `method`:
    "edge": the charge the CLK source delivers from each rising edge to the next falling edge,
    over labs.<lab>.clk_cap.cycles cycles at f_hz while the divider runs, divided by VDD;
    "ramp": CLK ramps 0 -> VDD slowly (ramp_ns), C = mean current on the rising ramps / slope.
    Returns {"c_f": mean, "c_q0_f", "c_q1_f": the mean over edges that met Q low / high, ...}.
    Miss if the divider does not run at f_hz (edge method; the ramp method records Q only)."""
    if method not in ("edge", "ramp"):
        raise CheckError(f"unknown clk_cap method {method!r}: edge or ramp")
    s = settings("clk_cap", lab)
    _need(s, "f_hz warmup_cycles cycles tstep_ps ramp_ns hold_ns ramp_cycles balance_max",
          "clk_cap")
    slew, load = edge_and_load(lab)
    stem = f"{cell}_{corner}_clkcap_{method}"
    values, c, run_dir = _common(netlist, cell, corner, run_dir, stem)
    vdd, period = c["vdd"], 1.0 / s["f_hz"]
    warm = int(s["warmup_cycles"])
    pts, rises = _clock_pwl(period, slew, warm)
    t_end = rises[-1] + period if rises else 0.0
    windows = []
    if method == "edge":
        n = int(s["cycles"])
        more, rises = _clock_pwl(period, slew, n, t_end)
        pts += more
        windows = [{"rise": sim._fmt(r), "top": sim._fmt(r + slew),
                    "fall": sim._fmt(r + period / 2), "next": sim._fmt(r + period)}
                   for r in rises]
        tstop = rises[-1] + period
    else:
        n = int(s["ramp_cycles"])
        ramp, hold = s["ramp_ns"] * 1e-9, s["hold_ns"] * 1e-9
        t = t_end + hold
        for _ in range(n):
            windows.append({"rise": sim._fmt(t), "top": sim._fmt(t + ramp)})
            pts += [(t, 0), (t + ramp, 1), (t + ramp + hold, 1), (t + 2 * ramp + hold, 0)]
            t += 2 * (ramp + hold)
        tstop = t
    if n < 2 or n % 2:
        raise CheckError(f"spec.yaml labs.{lab}.clk_cap: an even count of counted cycles, >= 2")
    values.update(method=method, f_hz=sim._fmt(s["f_hz"]), slew=sim._fmt(slew),
                  warmup_cycles=warm, cycles=int(s["cycles"]), ramp_cycles=int(s["ramp_cycles"]),
                  ramp=sim._fmt(s["ramp_ns"] * 1e-9), hold=sim._fmt(s["hold_ns"] * 1e-9),
                  load_ff=sim._fmt(load * 1e15), tstep=sim._fmt(s["tstep_ps"] * 1e-12),
                  tstop=sim._fmt(tstop), pwl=_pwl_text(pts, vdd), windows=windows,
                  rshunt=sim._fmt(sim.RSHUNT_OHM))
    deck = _render("clk_cap.spice.j2", values, run_dir, stem)
    per = ["qr", "qf"] if method == "edge" else ["ir"]
    keys = [f"{p}{k}" for k in range(n) for p in per + ["vq"]] + ["vdd_applied", "clk_top"]
    r = _run(deck, keys, c)
    if abs(r["clk_top"] - vdd) > 1e-6 * vdd:
        raise CheckError(f"{deck.name}: CLK reaches {r['clk_top']} V, not VDD {vdd} V")
    vq = [r[f"vq{k}"] for k in range(n)]
    if method == "edge":
        # the divider must run: a clean Q of both states before the edges
        states = _states(vq, vdd, deck.name)
        # the source's current is positive into its + node: charge delivered = -integral
        caps = [-r[f"qr{k}"] / vdd for k in range(n)]
        q_in = -sum(r[f"qr{k}"] for k in range(n))
        q_net = -sum(r[f"qr{k}"] + r[f"qf{k}"] for k in range(n))
        balance = abs(q_net) / q_in if q_in > 0 else math.inf
        if balance > s["balance_max"]:
            raise CheckError(f"{deck.name}: the CLK source takes back {q_in - q_net:.4g} C of the "
                             f"{q_in:.4g} C it delivered: not a capacitive load "
                             f"(balance {balance:.3g})")
    else:
        # slow ramps are not the divider's working condition (a TSPC stage may lose its state
        # on a 5 ns edge): Q is recorded, None where it is between the levels
        states = [1 if v > HIGH * vdd else 0 if v < LOW * vdd else None for v in vq]
        slope = vdd / (s["ramp_ns"] * 1e-9)
        caps = [-r[f"ir{k}"] / slope for k in range(n)]
        balance = None
    if min(caps) <= 0:
        raise CheckError(f"{deck.name}: a non-positive CLK capacitance {min(caps):.4g} F")
    by_state = {q: [cap for cap, st in zip(caps, states) if st == q] for q in (0, 1)}
    mean = {q: sum(v) / len(v) if v else None for q, v in by_state.items()}
    result = {"cell": cell, "corner": corner, "method": method, "netlist": str(netlist),
              "c_f": sum(caps) / n, "c_q0_f": mean[0], "c_q1_f": mean[1], "per_edge_f": caps,
              "q_before_edge": states, "v_q_before_edge": vq, "balance": balance}
    deck.with_suffix(".json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def clk_cap(netlist: Path, cell: str, corner: str, run_dir: Path, lab: str = "lab3",
            method: str = "edge") -> float:
    """CLK input capacitance (F) of a divider at `corner`: clk_cap_run(...)["c_f"]."""
    return clk_cap_run(netlist, cell, corner, run_dir, lab, method)["c_f"]


def leakage_cases(netlist: Path, cell: str, corner: str, run_dir: Path, lab: str = "lab3",
                  require_toggle: bool = True, extra_cycles: tuple[int, ...] = (0, 1)) -> dict:
    """Static power of a divider at `corner` (benches/leakage.spice.j2): VDD current x VDD with
    CLK held low and held high, each with Q in both states. Per CLK level one run per entry of
    extra_cycles, each from the DC state: warmup_cycles plus that many cycles of clocking ((0, 1):
    Q one toggle apart; (0, 1, 2) for a divider by 3, whose state runs through three; a high
    case ends with one more rising edge), then the hold. Each run sets its state afresh: a
    dynamic node that leaked away in one hold cannot spoil the next case. Per case: clk, q_set
    (Q one clock period into the hold), q_end (at its end; None between the levels), held (q_end
    == q_set: a node without a keeper may lose the state, and the power is then that of where it
    settled), p_w, i_clk_a (static current into CLK), drift. Returns {"p_max_w": the greatest,
    "cases", ...}. Miss if one more cycle does not toggle Q (require_toggle; False for a cell
    that need not toggle on every edge, e.g. a 2/3 prescaler dividing by 3: the cases are then
    kept as they come); CheckError if a current has not settled."""
    s, sc = settings("leakage", lab), settings("clk_cap", lab)
    _need(s, "warmup_cycles hold_us avg_us settle_max tstep_ns rshunt_ohm", "leakage")
    _need(sc, "f_hz", "clk_cap")
    slew, load = edge_and_load(lab)
    c = sim.corner_settings(corner)
    vdd, period = c["vdd"], 1.0 / sc["f_hz"]
    hold, avg = s["hold_us"] * 1e-6, s["avg_us"] * 1e-6
    if not (0 < 2 * avg < hold and period < hold - 2 * avg):
        raise CheckError(f"spec.yaml labs.{lab}.leakage: one clock period and 2 x avg_us must "
                         "fit in hold_us")
    warm = int(s["warmup_cycles"])
    if warm < 1:
        raise CheckError(f"spec.yaml labs.{lab}.leakage.warmup_cycles: at least 1")
    extra_cycles = tuple(extra_cycles)
    if require_toggle and extra_cycles != (0, 1):
        raise CheckError(f"leakage_cases: the toggle check takes extra_cycles (0, 1), not "
                         f"{extra_cycles}")
    if not extra_cycles or len(set(extra_cycles)) != len(extra_cycles) \
            or any(not isinstance(x, int) or x < 0 for x in extra_cycles):
        raise CheckError(f"leakage_cases: extra_cycles {extra_cycles}: distinct counts >= 0")
    cases = []
    for k, (level, extra) in enumerate((lvl, x) for lvl in (0, 1) for x in extra_cycles):
        stem = f"{cell}_{corner}_leakage_{k}"
        values, c, run_dir = _common(netlist, cell, corner, run_dir, stem)
        n = warm + extra
        pts, rises = _clock_pwl(period, slew, n)
        t = rises[-1] + period
        if level:
            pts += [(t, 0), (t + slew, 1)]
            t += slew
        end = t + hold
        values.update(case=f"{k}: CLK {'high' if level else 'low'} after {n} cycles",
                      cycles=n, clk_level=level, f_hz=sim._fmt(sc["f_hz"]),
                      slew=sim._fmt(slew), hold=sim._fmt(hold), avg=sim._fmt(avg),
                      load_ff=sim._fmt(load * 1e15), tstep=sim._fmt(s["tstep_ns"] * 1e-9),
                      pwl=_pwl_text(pts, vdd), set=sim._fmt(t + period), end=sim._fmt(end),
                      avg_from=sim._fmt(end - avg), prev_from=sim._fmt(end - 2 * avg),
                      rshunt=sim._fmt(s["rshunt_ohm"]))
        deck = _render("leakage.spice.j2", values, run_dir, stem)
        r = _run(deck, ["ivdd", "ivddp", "iclk", "vqs", "vq", "vclk", "vdd_applied"], c)
        if abs(r["vclk"] - level * vdd) > 1e-6 * vdd:
            raise CheckError(f"{deck.name}: CLK is {r['vclk']} V in the hold, not {level * vdd} V")
        v_end = r["vq"]
        i_now, i_before = -r["ivdd"], -r["ivddp"]
        drift = abs(i_now - i_before) / abs(i_now) if i_now else math.inf
        cases.append({"clk": level, "cycles": n, "v_q_set": r["vqs"],
                      "q_end": 1 if v_end > HIGH * vdd else 0 if v_end < LOW * vdd else None,
                      "v_q_end": v_end, "p_w": i_now * vdd, "i_vdd_a": i_now,
                      "i_clk_a": -r["iclk"], "drift": drift, "deck": deck.name})
    q_set = _states([x["v_q_set"] for x in cases], vdd, f"{cell} leakage at {corner}",
                    require_toggle)
    for x, q in zip(cases, q_set):
        x["q_set"] = q
        x["held"] = x["q_end"] == q
    for a, b in ((0, 1), (2, 3)) if require_toggle else ():
        if q_set[a] == q_set[b]:
            raise Miss(f"{cell} leakage at {corner}: Q is {q_set[a]} after {cases[a]['cycles']} "
                       f"and after {cases[b]['cycles']} clock cycles: the divider does not "
                       "toggle on every rising edge")
    for x in cases:
        if x["p_w"] <= 0:
            raise CheckError(f"{x['deck']}: VDD delivers {x['p_w']:.4g} W: not a leakage")
        if x["drift"] > s["settle_max"]:
            raise CheckError(f"{x['deck']}: the VDD current still moves by {x['drift']:.1%} "
                             f"between the last two {s['avg_us']:g} us windows of the hold "
                             f"(settle_max {s['settle_max']:.0%})")
    nodes = _node_count(Path(netlist), cell)
    result = {"cell": cell, "corner": corner, "netlist": str(netlist),
              "p_max_w": greatest_power(cases), "cases": cases,
              "all_held": all(x["held"] for x in cases), "hold_s": hold,
              "rshunt_bound_w": nodes * vdd * vdd / s["rshunt_ohm"], "nodes": nodes}
    (run_dir / f"{cell}_{corner}_leakage.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def greatest_power(cases: list[dict]) -> float:
    """The greatest static power (W) over the leakage cases (pure)."""
    if not cases:
        raise CheckError("no leakage case to compare")
    return max(float(x["p_w"]) for x in cases)


def _node_count(netlist: Path, cell: str) -> int:
    """Nodes inside `cell` (element terminals): each carries one rshunt."""
    nodes, inside = set(), False
    for line in pex._logical_lines(netlist.read_text(errors="replace")):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == cell
            nodes |= set(w for w in words[2:] if "=" not in w) if inside else set()
        elif key == ".ends":
            inside = False
        elif inside and key[0] in "rcx":
            pos = [w for w in words[1:] if "=" not in w]
            nodes |= set(pos[:2] if key[0] in "rc" else pos[:-1])
    return len(nodes)


def leakage(netlist: Path, cell: str, corner: str, run_dir: Path, lab: str = "lab3") -> float:
    """Static power (W) of a divider at `corner`: the greatest of leakage_cases(...)."""
    return leakage_cases(netlist, cell, corner, run_dir, lab)["p_max_w"]


# --------------------------------------------------------------------------------------------
# area

def boundary_um(gds: Path, cell: str) -> tuple[float, float]:
    """(width, height) um of the cell's placement boundary: the box of its prBoundary.boundary
    shapes (the cell and its subcells). CheckError if there is none or it is not one rectangle."""
    import klayout.db as kdb

    from flindra.layout import layer, read_gds

    lay = read_gds(Path(gds), "GDS")
    if not lay.has_cell(cell):
        raise CheckError(f"{Path(gds).name} has no cell {cell}")
    li = lay.find_layer(*layer("prBoundary.boundary"))
    region = kdb.Region()
    if li is not None:
        region = kdb.Region(lay.cell(cell).begin_shapes_rec(li)).merged()
    if region.is_empty():
        raise CheckError(f"{cell} in {Path(gds).name} has no prBoundary.boundary shape")
    box = region.bbox()
    if region.area() != box.area():
        raise CheckError(f"{cell}: its prBoundary.boundary is not one rectangle")
    return round(box.width() * lay.dbu, 9), round(box.height() * lay.dbu, 9)


def area_um2(gds: Path, cell: str) -> float:
    """Area (um2) of the cell's placement boundary (prBoundary.boundary)."""
    w, h = boundary_um(gds, cell)
    return round(w * h, 9)


# --------------------------------------------------------------------------------------------
# the comparison's kit side

def compare(run_dir: Path, lab: str = "lab3", divider: bool = True) -> dict:
    """The kit cell's figures for the comparison, per spec.yaml corner (each at its RC): fmax
    (flindra.divider.fmax), CLK capacitance (edge and ramp), leakage (greatest and per case),
    energy per cycle at compare.f_hz at compare.energy_corner (flindra.divider.energy) and the
    area. Everything runs in run_dir; divider=False leaves out fmax and energy. Energy: at
    labs.<lab>.bench energy_f_ghz and energy_corner, the divider bench's own values."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = kit_file("gds")
    w, h = boundary_um(gds, KIT_CELL)
    table: dict = {"kit_cell": KIT_CELL, "wrapper": WRAPPER, "gds": str(gds),
                   "boundary_um": [w, h], "area_um2": area_um2(gds, KIT_CELL), "corners": {}}
    if divider:
        from flindra import divider as dv
        b = dv.bench_settings(lab)
        if b["energy_corner"] not in spec()["corners"]:
            raise CheckError(f"spec.yaml labs.{lab}.bench.energy_corner is not a corner")
    for corner in spec()["corners"]:
        net = kit_netlist(corner, run_dir, lab)
        bench = run_dir / corner
        row: dict = {"rc": str(spec()["corners"][corner]["rc"]), "netlist": str(net)}
        edge = clk_cap_run(net, WRAPPER, corner, bench, lab, "edge")
        ramp = clk_cap_run(net, WRAPPER, corner, bench, lab, "ramp")
        leak = leakage_cases(net, WRAPPER, corner, bench, lab)
        row.update(clk_cap_f=edge["c_f"], clk_cap_ramp_f=ramp["c_f"],
                   leakage_w=leak["p_max_w"], leakage_cases=leak["cases"])
        if divider:
            fm = dv.fmax(net, WRAPPER, corner, bench / "fmax", lab=lab)
            row.update(fmax_hz=fm["f_hz"], fmax_steps=fm.get("steps"))
            if corner == b["energy_corner"]:
                en = dv.energy(net, WRAPPER, corner, b["energy_f_hz"], bench / "energy", lab=lab)
                row.update(energy_f_hz=b["energy_f_hz"], e_cycle_j=en["e_cycle_j"])
        table["corners"][corner] = row
    (run_dir / "kitref.json").write_text(json.dumps(table, indent=1, default=str) + "\n")
    return table


def format_table(table: dict) -> str:
    """The comparison table as text: one row per figure, one column per corner."""
    corners = list(table["corners"])
    rows = [("fmax (GHz)", "fmax_hz", 1e-9), ("energy/cycle (fJ)", "e_cycle_j", 1e15),
            ("CLK cap, edge (fF)", "clk_cap_f", 1e15),
            ("CLK cap, ramp (fF)", "clk_cap_ramp_f", 1e15),
            ("leakage, max (nW)", "leakage_w", 1e9)]
    lines = [f"{table['kit_cell']} as {table['wrapper']}: area {table['area_um2']:.4g} um2 "
             f"({table['boundary_um'][0]:g} x {table['boundary_um'][1]:g} um)",
             f"{'':24}" + "".join(f"{c + ' (' + table['corners'][c]['rc'] + ')':>18}"
                                  for c in corners)]
    for label, key, scale in rows:
        cells = []
        for c in corners:
            v = table["corners"][c].get(key)
            cells.append(f"{v * scale:>18.4g}" if isinstance(v, (int, float)) else f"{'-':>18}")
        lines.append(f"{label:24}" + "".join(cells))
    for c in corners:
        e = table["corners"][c].get("energy_f_hz")
        if e:
            lines.append(f"energy at {e / 1e9:g} GHz, corner {c}")
    for c in corners:
        cases = ", ".join(f"CLK {x['clk']} Q {x['q_set']}: {x['p_w'] * 1e9:.4g} nW"
                          + ("" if x["held"] else f" (Q at the end {x['q_end']})")
                          for x in table["corners"][c]["leakage_cases"])
        lines.append(f"leakage {c}: {cases}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m flindra.kitref RUN_DIR", file=sys.stderr)
        return 2
    try:
        table = compare(Path(argv[0]))
    except Miss as exc:
        print(f"MISS: {exc}", file=sys.stderr)
        return 1
    except CheckError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2
    print(format_table(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
