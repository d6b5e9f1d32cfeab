"""One-page datasheets of the central cells (docs/cells/<cell>.md), from a views run.

    write_all(run_dir, summary)     every cell of spec.yaml views.cells: <run>/docs/<cell>.md,
                                    its plots (<cell>_*.png) and the figures (<cell>.json)

Sources, each named on the page: our Liberty of each corner (<run>/lib), the LEF (<run>/lef),
the characterisation records (<run>/records.json), ngspice runs made here for the plots (the
Schmitt transfer curve, the dividers' waveforms near fmax), the kit's own Liberty for the kit cells
set beside ours, labs/lab3/compare.yaml for the divider-bench figures of fl_tspc_div2_x1 and
sg13g2_dfrbp_1, and labs/lab4/compare.yaml for those of fl_div23_x1 and the same function built
from kit cells (flindra/kitfunc.py: two sg13g2_dfrbp_1 and an sg13g2_a21oi_1). Table lookups interpolate as STA does (flindra.liberty.interp).

FO4 (combinational cells): the load is 4 x the cell's own input capacitance and the input
transition is the cell's own output transition at that load (iterated to a fixed point), so each
cell is timed as one stage of a chain of itself, from its own Liberty.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import yaml

from flindra import liberty, sim
from flindra.config import REPO, CheckError, spec

TEMPLATE = REPO / "views" / "datasheet.md.j2"
COMPARE = REPO / "labs" / "lab3" / "compare.yaml"
COMPARE_LAB4 = REPO / "labs" / "lab4" / "compare.yaml"
FO4_STEPS = 30          # fixed-point iterations of the FO4 input transition (a count, not a time)
TRANSFER_STEP_V = 0.002
KIT_BESIDE = {"fl_schm_inv_x1": ["sg13g2_inv_1", "sg13g2_buf_1"], "fl_tspc_div2_x1": ["sg13g2_dfrbp_1"]}


# --------------------------------------------------------------------------------------------
# Liberty figures

def _signal_arcs(cell_group) -> list[tuple[str, str, object]]:
    """(output pin, related pin, timing group) of the cell's delay arcs."""
    arcs = []
    for p in cell_group.get_groups("pin"):
        for tg in p.get_groups("timing"):
            ttype = liberty._str(tg.get("timing_type") or "combinational")
            if ttype in ("combinational", "rising_edge", "falling_edge"):
                arcs.append((liberty._arg(p), liberty._str(tg["related_pin"]), tg))
    return arcs


def one_arc(lib, cell: str):
    arcs = _signal_arcs(liberty.cell(lib, cell))
    if len(arcs) != 1:
        raise CheckError(f"{cell}: {len(arcs)} delay arcs in the Liberty, the datasheet wants one")
    return arcs[0]


def at(group, name: str, slew: float, load: float) -> float:
    i1, i2, v = liberty.table(group, name)
    return liberty.interp(i1, i2, v, slew, load)


def arc_at(tg, slew: float, load: float) -> dict:
    """Delays and transitions (ns) of an arc at (input transition, load)."""
    return {k: at(tg, k, slew, load) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def pin_cap(lib, cell: str, pin: str) -> float:
    p = liberty.pin(liberty.cell(lib, cell), pin)
    return float(p["capacitance"])


def internal_energy(lib, cell: str, out_pin: str, related: str, slew: float, load: float) -> float:
    """rise_power + fall_power (pJ) of the arc's internal_power group at (slew, load)."""
    p = liberty.pin(liberty.cell(lib, cell), out_pin)
    groups = [g for g in p.get_groups("internal_power") if liberty._str(g["related_pin"]) == related]
    g = liberty._one(groups, f"internal_power of {cell}/{out_pin} related to {related}")
    return at(g, "rise_power", slew, load) + at(g, "fall_power", slew, load)


def fo4(lib, cell: str) -> dict:
    """FO4 delay of a one-input cell from its Liberty (module docstring)."""
    out_pin, related, tg = one_arc(lib, cell)
    cin = pin_cap(lib, cell, related)
    load = 4 * cin
    slew = spec()["views"]["nominal"]["transition_ns"]
    for _ in range(FO4_STEPS):
        a = arc_at(tg, slew, load)
        slew = 0.5 * (a["rise_transition"] + a["fall_transition"])
    a = arc_at(tg, slew, load)
    return {"delay_ns": 0.5 * (a["cell_rise"] + a["cell_fall"]), "rise_ns": a["cell_rise"],
            "fall_ns": a["cell_fall"], "slew_ns": slew, "load_pf": load, "cin_pf": cin,
            "energy_pj": internal_energy(lib, cell, out_pin, related, slew, load),
            "area_um2": float(liberty.cell(lib, cell)["area"])}


# --------------------------------------------------------------------------------------------
# plots (matplotlib, Agg)

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _finish(plt, fig, ax, title: str, xlabel: str, ylabel: str, out: Path) -> Path:
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return out


def _read_xy(path: Path) -> np.ndarray:
    if not path.is_file():
        raise CheckError(f"ngspice wrote no {path.name}")
    rows = [ln.split() for ln in path.read_text().splitlines()[1:] if ln.strip()]
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as exc:
        raise CheckError(f"{path.name} is garbled: {exc}") from None
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise CheckError(f"{path.name}: too few points")
    return data


def transfer_curve(netlist: Path, cell: str, corner: str, run_dir: Path) -> dict:
    """DC sweeps up and down (benches/ds_transfer.spice.j2): the loop, and VTH / VTL at VDD/2."""
    from flindra import pex
    run_dir.mkdir(parents=True, exist_ok=True)
    sub = pex.read_subckt(Path(netlist), cell)
    c = sim.corner_settings(corner)
    values = {"cell": cell, "corner": corner, "netlist": str(Path(netlist).resolve()),
              "dut_nodes": sim.dut_nodes(sub.ports, cell), "section": c["section"],
              "corner_lib": c["corner_lib"], "vdd": sim._fmt(c["vdd"]), "temp_c": sim._fmt(c["temp_c"]),
              "rshunt": sim._fmt(sim.RSHUNT_OHM), "step_v": sim._fmt(TRANSFER_STEP_V),
              "up": "up.dat", "down": "down.dat"}
    deck = sim.render_bench("ds_transfer.spice.j2", values, run_dir / f"{cell}_{corner}_transfer.spice")
    sim.run_ngspice(deck)
    up, down = _read_xy(run_dir / "up.dat"), _read_xy(run_dir / "down.dat")
    half = c["vdd"] / 2

    def cross(d, falling):
        a, y = d[:, -2], d[:, -1]
        k = np.nonzero((y[:-1] > half) & (y[1:] <= half) if falling else (y[:-1] < half) & (y[1:] >= half))[0]
        if len(k) != 1:
            raise CheckError(f"{cell} {corner}: the transfer curve crosses VDD/2 {len(k)} times")
        i = k[0]
        return float(a[i] + (half - y[i]) * (a[i + 1] - a[i]) / (y[i + 1] - y[i]))
    return {"up": up[:, -2:], "down": down[:, -2:], "vth": cross(up, True), "vtl": cross(down, False),
            "vdd": c["vdd"]}


def plot_transfer(curves: dict, out: Path) -> Path:
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, cv in curves.items():
        line, = ax.plot(cv["up"][:, 0], cv["up"][:, 1], label=f"{corner}: A rising")
        ax.plot(cv["down"][:, 0], cv["down"][:, 1], "--", color=line.get_color(), label=f"{corner}: A falling")
    return _finish(plt, fig, ax, "transfer curve, DC sweeps up and down", "A (V)", "Y (V)", out)


def plot_delay_load(libs: dict, cell: str, out: Path) -> Path:
    plt = _plt()
    slew = spec()["views"]["nominal"]["transition_ns"]
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, lib in libs.items():
        out_pin, related, tg = one_arc(lib, cell)
        _, loads, _ = liberty.table(tg, "cell_rise")
        xs = np.linspace(loads[0], loads[-1], 60)
        for name, style in (("cell_rise", "-"), ("cell_fall", "--")):
            ax.plot(xs * 1e3, [at(tg, name, slew, x) * 1e3 for x in xs], style, label=f"{corner} {name}")
    return _finish(plt, fig, ax, f"delay against load, input transition {slew * 1e3:g} ps (Liberty)",
                   f"load on {out_pin} (fF)", f"delay from {related} (ps)", out)


def prescaler_wave(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path) -> dict:
    """The lab-4 bench with MC changing from high to low (spec labs.lab4.bench.mc_switch):
    dividing by 3, then by 2."""
    from flindra import divider, prescaler
    r = prescaler.run(netlist, cell, corner, f_hz, run_dir, "lab4", (1, 0))
    _plotted_run_divides(r, cell, f_hz)
    b = prescaler.settings("lab4")
    tm = divider.timing(f_hz, b)
    w = divider.read_wave(Path(r["deck"]).with_suffix(".dat"), tm["tstop"], tm["tstep"],
                          prescaler.WAVE_COLUMNS)
    t_switch = prescaler.switch_time(prescaler.schedule((1, 0), b), tm)
    return {"t": w["t"], "clk": w["clk"], "q": w["q"], "mc": w["mc"], "divides": r["divides"],
            "f_hz": f_hz, "t_from": t_switch - 6 * tm["period"], "period": tm["period"]}


def plot_prescaler(wave: dict, out: Path) -> Path:
    plt = _plt()
    t0 = wave["t_from"]
    m = (wave["t"] >= t0) & (wave["t"] <= t0 + 12 * wave["period"])
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for key, label, shift in (("clk", "CLK", 0.0), ("mc", "MC", 1.5), ("q", "Q", 3.0)):
        ax.plot((wave["t"][m] - t0) * 1e12, wave[key][m] + shift, label=label)
    return _finish(plt, fig, ax, f"by 3, MC falls, by 2: {wave['f_hz'] / 1e9:.2f} GHz, tt, extracted",
                   "time (ps)", "V (MC +1.5 V, Q +3 V)", out)


def divider_wave(netlist: Path, cell: str, corner: str, f_hz: float, run_dir: Path) -> dict:
    from flindra import divider
    r = divider.run(netlist, cell, corner, f_hz, run_dir)
    _plotted_run_divides(r, cell, f_hz)
    b = divider.bench_settings()
    tm = divider.timing(f_hz, b)
    w = divider.read_wave(Path(r["deck"]).with_suffix(".dat"), tm["tstop"], tm["tstep"])
    return {"t": w["t"], "clk": w["clk"], "q": w["q"], "divides": r["divides"], "f_hz": f_hz,
            "t_from": tm["t_from"], "period": tm["period"]}


def _plotted_run_divides(r: dict, cell: str, f_hz: float) -> None:
    """The waveform plotted on the page must be of a run that divides (0.9 x fmax)."""
    if not r["divides"]:
        raise CheckError(f"{cell}: the datasheet's run at {f_hz / 1e9:.3f} GHz does not divide "
                         f"({r.get('reason', 'no reason given')}): no waveform is plotted")


def plot_divider(wave: dict, out: Path) -> Path:
    plt = _plt()
    t0 = wave["t_from"]
    m = (wave["t"] >= t0) & (wave["t"] <= t0 + 6 * wave["period"])
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.plot((wave["t"][m] - t0) * 1e12, wave["clk"][m], label="CLK")
    ax.plot((wave["t"][m] - t0) * 1e12, wave["q"][m], label="Q")
    return _finish(plt, fig, ax, f"divide-by-2 at {wave['f_hz'] / 1e9:.2f} GHz, tt, extracted",
                   "time after the settling periods (ps)", "V", out)


# --------------------------------------------------------------------------------------------
# the page

_LOW = re.compile(r"Frequency range at this corner: divides at ([0-9.]+ [kMG]?Hz), "
                  r"not shown at ([0-9.]+ [kMG]?Hz)")


_LOW23 = re.compile(r"divides by ([23]) at ([0-9.]+ [kMG]?Hz)(?:, not shown at ([0-9.]+ [kMG]?Hz)"
                    r"| \(the lowest tried\))")


def low_ranges_div23(comments: list[str], cell: str, corner: str) -> dict:
    """Per modulus, the lowest frequency that divided and the next one down, from the record's
    frequency-range comment (flindra/charz_div23.py writes it)."""
    line = [c for c in comments if c.startswith("Frequency range at this corner")]
    if len(line) != 1:
        raise CheckError(f"{cell} {corner}: no one frequency-range comment in the record")
    found = {m.group(1): m for m in _LOW23.finditer(line[0])}
    if set(found) != {"2", "3"}:
        raise CheckError(f"{cell} {corner}: the frequency-range comment does not give both moduli")
    return {n: {"divides_at": m.group(2),
                "next": f"not shown at {m.group(3)}" if m.group(3) else "the lowest tried"}
            for n, m in found.items()}


def constraint_at(pin_group, timing_type: str, mc_tr: float, clk_tr: float) -> dict:
    """rise/fall_constraint (ns) of the MC pin's setup_rising or hold_rising at (MC, CLK)."""
    tg = liberty.timing(pin_group, "CLK", timing_type)
    return {k: at(tg, k, mc_tr, clk_tr) for k in ("rise_constraint", "fall_constraint")}


def kit_function(kit_lib, nominal: dict) -> dict:
    """The kit-cell 2/3 function's Liberty figures at the nominal point (flindra/kitfunc.py
    PARTS): CLK to Q = sg13g2_dfrbp_1 CLK -> Q_N; CLK capacitance = two dfrbp_1 CLK pins; MC
    capacitance = sg13g2_a21oi_1 A2; MC setup = a21oi_1 A2 -> Y (loaded by a dfrbp_1 D pin,
    the inverting gate: MC rising gives D falling) + dfrbp_1 D setup of that D edge, the
    greater of MC rising and falling; cell areas summed."""
    from flindra import kitfunc
    tr, load = nominal["transition_ns"], nominal["load_pf"]
    dff = liberty.cell(kit_lib, "sg13g2_dfrbp_1")
    a = arc_at(liberty.timing(liberty.pin(dff, "Q_N"), "CLK", "rising_edge"), tr, load)
    g = liberty.timing(liberty.pin(liberty.cell(kit_lib, "sg13g2_a21oi_1"), "Y"), "A2")
    d_cap = pin_cap(kit_lib, "sg13g2_dfrbp_1", "D")
    su = liberty.timing(liberty.pin(dff, "D"), "CLK", "setup_rising")
    setup = []
    for mc_edge, y_delay, y_tr, d_table in (("rise", "cell_fall", "fall_transition", "fall_constraint"),
                                            ("fall", "cell_rise", "rise_transition", "rise_constraint")):
        dly, ytr = at(g, y_delay, tr, d_cap), at(g, y_tr, tr, d_cap)
        setup.append(dly + at(su, d_table, ytr, tr))
    parts = [c for c, _ in kitfunc.PARTS.values()]
    return {**a, "clk_cap_pf": parts.count("sg13g2_dfrbp_1") * pin_cap(kit_lib, "sg13g2_dfrbp_1", "CLK"),
            "mc_cap_pf": pin_cap(kit_lib, "sg13g2_a21oi_1", "A2"), "setup_ns": max(setup)}


def low_range(comments: list[str], cell: str, corner: str) -> dict:
    """The lowest-frequency search's result, read from the record's comment (flindra/charz_seq.py
    writes it): the lowest frequency that divided and the next one down (fails or undecided)."""
    found = [m for m in (_LOW.search(c) for c in comments) if m]
    if len(found) != 1:
        raise CheckError(f"{cell} {corner}: no one frequency-range comment in the record")
    m = found[0]
    return {"divides_at": m.group(1), "next": f"not shown at {m.group(2)}"}


def _lef_size(lef_path: Path, cell: str) -> tuple[float, float]:
    from flindra import lef
    macros = [m for m in lef.read_lef(lef_path).macros if m.name == cell]
    if len(macros) != 1 or macros[0].size is None:
        raise CheckError(f"{lef_path.name}: no one MACRO {cell} with a SIZE")
    return tuple(float(v) for v in macros[0].size)


def _round(x, places=4):
    return float(f"{x:.{places}g}")


def cell_facts(run_dir: Path, cell: str, summary: dict, libs: dict, records: dict) -> dict:
    from flindra import views
    kind = views.kind(cell)
    nom = spec()["views"]["nominal"]
    pins = spec()["cells"][cell]["pins"]
    f = {"cell": cell, "kind": kind, "pins": pins, "run": summary, "nominal": nom,
         "corners": {k: dict(spec()["corners"][k]) for k in libs}, "size_um": _lef_size(run_dir / "lef" / f"{cell}.lef", cell),
         "liberty": {k: liberty.ours_name(k) for k in libs}, "comments": {}, "per_corner": {}}
    f["area_um2"] = _round(f["size_um"][0] * f["size_um"][1], 6)
    for k, lib in libs.items():
        cg = liberty.cell(lib, cell)
        pc = {"leakage_pw": float(cg.get("cell_leakage_power") or 0.0), "pins": {}}
        for p in cg.get_groups("pin"):
            name = liberty._arg(p)
            pc["pins"][name] = {"direction": liberty._str(p["direction"]),
                                "capacitance_ff": (float(p["capacitance"]) * 1e3 if p.get("capacitance") is not None else None)}
        if kind != "tap":
            out_pin, related, tg = one_arc(lib, cell)
            a = arc_at(tg, nom["transition_ns"], nom["load_pf"])
            pc["arc"] = {"from": related, "to": out_pin, **{x: a[x] * 1e3 for x in a}}
            f["in_pin"] = related
        if kind in ("sequential", "prescaler"):
            ck = liberty.pin(cg, "CLK")
            pc["min_period_ns"] = float(ck["min_period"])
            pc["fmax_ghz"] = 1.0 / pc["min_period_ns"]
            mpw = liberty.timing(ck, "CLK", "min_pulse_width")
            pc["mpw_high_ps"] = float(liberty.table(mpw, "rise_constraint")[2][0]) * 1e3
            pc["mpw_low_ps"] = float(liberty.table(mpw, "fall_constraint")[2][0]) * 1e3
        if kind == "prescaler":
            mc = liberty.pin(cg, "MC")
            for tt_ in ("setup_rising", "hold_rising"):
                v = constraint_at(mc, tt_, nom["transition_ns"], nom["transition_ns"])
                pc[tt_] = {k: v[k] * 1e3 for k in v}
        f["per_corner"][k] = pc
        f["comments"][k] = list(records.get(f"{cell}/{k}", {}).get("comments", []))
    return f


def write_all(run_dir: Path, summary: dict) -> list[Path]:
    import jinja2

    from flindra import views
    run_dir = Path(run_dir)
    out_dir = run_dir / "docs"
    out_dir.mkdir(parents=True, exist_ok=True)
    libs = {k: liberty.read(run_dir / "lib" / liberty.ours_name(k)) for k in spec()["corners"]}
    kit = {k: liberty.read(liberty.kit_path(k)) for k in spec()["corners"]}
    rec_file = run_dir / "records.json"
    records = json.loads(rec_file.read_text()) if rec_file.is_file() else {}
    compare = yaml.safe_load(COMPARE.read_text())
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE.parent)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=True, lstrip_blocks=True)
    written = []
    for cell in views.view_cells():
        facts = cell_facts(run_dir, cell, summary, libs, records)
        kind = facts["kind"]
        plots = []
        if kind != "tap":
            plots.append(plot_delay_load(libs, cell, out_dir / f"{cell}_delay_load.png").name)
            facts["beside"] = {k: {"ours": fo4(libs[k], cell) if kind == "combinational" else None,
                                   **{kc: (fo4(kit[k], kc) if kind == "combinational" else None)
                                      for kc in KIT_BESIDE.get(cell, [])}} for k in libs}
        if kind == "combinational":
            curves = {k: transfer_curve(run_dir / "pex" / cell / k / f"{cell}.pex.spice", cell, k,
                                        run_dir / "datasheet" / cell / k) for k in libs}
            facts["transfer"] = {k: {"vth": cv["vth"], "vtl": cv["vtl"], "vh": cv["vth"] - cv["vtl"],
                                     "vdd": cv["vdd"]} for k, cv in curves.items()}
            plots.insert(0, plot_transfer(curves, out_dir / f"{cell}_transfer.png").name)
        if kind == "prescaler":
            tt = [k for k in libs if spec()["corners"][k]["liberty"].startswith("typ")][0]
            f_hz = 0.9 * facts["per_corner"][tt]["fmax_ghz"] * 1e9
            wave = prescaler_wave(run_dir / "pex" / cell / tt / f"{cell}.pex.spice", cell, tt,
                                  f_hz, run_dir / "datasheet" / cell / tt)
            facts["wave"] = {"f_ghz": f_hz / 1e9, "divides": wave["divides"]}
            facts["low"] = {k: low_ranges_div23(facts["comments"][k], cell, k) for k in libs}
            facts["max_tr"] = float(liberty.pin(liberty.cell(libs[tt], cell), "CLK")["max_transition"])
            plots.insert(0, plot_prescaler(wave, out_dir / f"{cell}_prescaler.png").name)
            c4 = yaml.safe_load(COMPARE_LAB4.read_text())
            facts["compare"] = {"commit": c4.get("commit"), "command": c4.get("command"),
                                "cells": c4["cells"]}
            facts["kit_fn"] = {k: {x: v * 1e3 for x, v in kit_function(kit[k], facts["nominal"]).items()}
                               for k in libs}
        if kind == "sequential":
            tt = [k for k in libs if spec()["corners"][k]["liberty"].startswith("typ")][0]
            f_hz = 0.9 * facts["per_corner"][tt]["fmax_ghz"] * 1e9
            wave = divider_wave(run_dir / "pex" / cell / tt / f"{cell}.pex.spice", cell, tt, f_hz,
                                run_dir / "datasheet" / cell / tt)
            facts["wave"] = {"f_ghz": f_hz / 1e9, "divides": wave["divides"]}
            facts["low"] = {k: low_range(facts["comments"][k], cell, k) for k in libs}
            facts["max_tr"] = float(liberty.pin(liberty.cell(libs[tt], cell), "CLK")["max_transition"])
            plots.insert(0, plot_divider(wave, out_dir / f"{cell}_divider.png").name)
            facts["compare"] = {"commit": compare.get("commit"), "command": compare.get("command"),
                                "cells": compare["cells"]}
            facts["kit_arcs"] = {}
            for k in libs:
                tg = liberty.timing(liberty.pin(liberty.cell(kit[k], "sg13g2_dfrbp_1"), "Q"), "CLK",
                                    "rising_edge")
                a = arc_at(tg, facts["nominal"]["transition_ns"], facts["nominal"]["load_pf"])
                facts["kit_arcs"][k] = {x: a[x] * 1e3 for x in a}
                facts["kit_arcs"][k]["clk_cap_ff"] = pin_cap(kit[k], "sg13g2_dfrbp_1", "CLK") * 1e3
                facts["kit_arcs"][k]["area_um2"] = float(liberty.cell(kit[k], "sg13g2_dfrbp_1")["area"])
        facts["plots"] = plots
        text = env.get_template(TEMPLATE.name).render(**facts)
        page = out_dir / f"{cell}.md"
        page.write_text(text)
        (out_dir / f"{cell}.json").write_text(json.dumps(facts, indent=1, default=float))
        written.append(page)
    return written
