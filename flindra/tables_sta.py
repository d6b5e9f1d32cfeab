"""The routed block's worst slacks by a second method: the Liberty tables read with liberty-parser
and walked in Python over the routed netlist, to hold OpenSTA's figures (flindra/block.py step 3).

    read_block_sdc(path) -> {"clock_port", "period_ns", "input_delay_ns", "output_delay_ns"}
    worst_slacks(netlist, liberty_path, sdc) -> {"max": setup ns, "min": hold ns}
    disagreements(opensta, tables, tol_ns) -> [problem]   per corner and kind

What it times is what the block's OpenSTA run has: one ideal clock (its rising edge at 0 and
at the period, slew 0 at every clock pin, no latency), input ports at their input delay with
slew 0, output ports loaded by nothing (no set_load) and every net by the capacitance of the cell
input pins on it (rise_capacitance on a rising edge, fall_capacitance on a falling one; no
parasitics, no wire load), no derates. Each pin carries an arrival and a slew per edge (rise,
fall) and per analysis: the latest arrival and the greatest slew for setup (max), the earliest
arrival and the least slew for hold (min). A table is looked up as OpenSTA does
(flindra.liberty.interp: bilinear, linear past the index ends). Arcs:
- rising_edge (CLK -> Q): launched by the clock's rising edge at 0, cell_rise for Q rising and
  cell_fall for Q falling, both, whatever the arc's timing_sense (as OpenSTA times it);
- combinational: by timing_sense, which the arc must give (negative_unate: an input fall makes
  an output rise; non_unate: either);
- setup_rising / hold_rising on a data pin: setup slack = period - setup(data edge, data slew,
  clock slew 0) - latest arrival; hold slack = earliest arrival - hold(...);
- an output port with output delay d: setup slack = period - d - latest arrival, hold slack =
  earliest arrival + d (OpenSTA's required time at the capture edge less the min output delay);
- min_pulse_width is not a path check and is not timed (OpenSTA's worst slack does not hold it).
The worst setup slack is the least of the setup slacks, the worst hold slack the least of the
hold slacks. Anything else (another timing type, an SDC command not listed, a clock net that
reaches a pin that is not a clock pin, a cell or pin the Liberty lacks, a related_pin of several
pins, a combinational arc without timing_sense, a connection the netlist reader cannot read, a
loop) raises CheckError: the second method then cannot decide, and the block does not pass.
"""
from __future__ import annotations

import re
from pathlib import Path

from flindra import liberty
from flindra.config import CheckError

EDGES = ("rise", "fall")
_NUM = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_SDC = {
    "clock": re.compile(rf"^create_clock -name \S+ -period {_NUM} \[get_ports (\w+)\]$"),
    "input": re.compile(rf"^set_input_delay {_NUM} -clock \S+ \[get_ports \{{?([\w ]+?)\}}?\]$"),
    "output": re.compile(rf"^set_output_delay {_NUM} -clock \S+ \[get_ports \{{?([\w ]+?)\}}?\]$"),
}


def read_block_sdc(path: Path) -> dict:
    """The block SDC's clock, input and output delays by port. A line of another form, a second
    clock or no clock raises CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"SDC not found: {path}")
    out = {"clock_port": None, "period_ns": None, "input_delay_ns": {}, "output_delay_ns": {}}
    for line in path.read_text().splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        hits = [(k, m) for k, rx in _SDC.items() if (m := rx.match(s))]
        if len(hits) != 1:
            raise CheckError(f"{path.name}: an SDC line the second method does not read: {s[:120]}")
        kind, m = hits[0]
        if kind == "clock":
            if out["clock_port"] is not None:
                raise CheckError(f"{path.name}: more than one clock")
            out["period_ns"], out["clock_port"] = float(m.group(1)), m.group(2)
        else:
            for port in m.group(2).split():
                out[f"{kind}_delay_ns"][port] = float(m.group(1))
    if out["clock_port"] is None:
        raise CheckError(f"{path.name}: no create_clock")
    return out


# ----------------------------------------------------------------------------------------------
# the netlist: a flat structural Verilog (the router's write_verilog)

_DECL = re.compile(r"^\s*(input|output|inout|wire)\b([^;]*);", re.M)
_INST = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.M | re.S)


def read_netlist(path: Path) -> tuple[dict[str, str], dict[str, tuple[str, dict[str, str]]]]:
    """({port: direction}, {instance: (cell, {pin: net})}); unread text raises CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist not found: {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    m = re.search(r"\bmodule\s+\w+\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise CheckError(f"{path.name}: no module ... endmodule")
    ports = {}
    for kind, names in _DECL.findall(m.group(2)):
        if kind != "wire":
            for n in re.sub(r"\[[^]]*\]", "", names).replace(",", " ").split():
                ports[n] = kind
    body = _DECL.sub("", m.group(2))
    insts = {}
    for im in _INST.finditer(body):
        pairs = re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]*)\s*\)", im.group(3))
        if len(pairs) != im.group(3).count("."):
            raise CheckError(f"{path.name}: a connection of {im.group(2)} not read: "
                             f"{im.group(3).strip()[:120]}")
        insts[im.group(2)] = (im.group(1), {p: n for p, n in pairs if n})
    rest = _INST.sub("", body).strip()
    if rest:
        raise CheckError(f"{path.name}: unread text in the module: {rest[:80]}")
    if set(re.sub(r"\s+", "", m.group(1)).split(",")) - {""} != set(ports):
        raise CheckError(f"{path.name}: the port list and the port declarations differ")
    return ports, insts


# ----------------------------------------------------------------------------------------------
# the Liberty: the arcs of a cell

def _cell_model(lib, name: str) -> dict:
    """{"pins": {pin: {"dir", "clock", "cap": {edge: pF}}}, "arcs": [(from, to, type, sense,
    group)]} of one cell."""
    c = liberty.cell(lib, name)
    pins, arcs = {}, []
    for p in c.get_groups("pin"):
        pname = liberty._arg(p)
        direction = liberty._str(p["direction"] or "")
        cap = p["capacitance"]
        caps = {e: p[f"{e}_capacitance"] if p[f"{e}_capacitance"] is not None else cap
                for e in EDGES}
        if direction == "input" and any(v is None for v in caps.values()):
            raise CheckError(f"{name}/{pname}: no input capacitance in the Liberty")
        pins[pname] = {"dir": direction, "clock": liberty._str(p["clock"] or "") == "true",
                       "cap": {e: float(v or 0.0) for e, v in caps.items()}}
        for t in p.get_groups("timing"):
            kind = liberty._str(t["timing_type"] or "combinational")
            if kind == "min_pulse_width":
                continue
            if kind not in ("rising_edge", "combinational", "setup_rising", "hold_rising"):
                raise CheckError(f"{name}/{pname}: timing_type {kind} is not timed by the "
                                 "second method")
            sense = liberty._str(t["timing_sense"] or "")
            if kind == "combinational" and sense not in ("positive_unate", "negative_unate",
                                                         "non_unate"):
                raise CheckError(f"{name}/{pname}: combinational arc with timing_sense "
                                 f"{sense or 'missing'}")
            related = liberty._str(t["related_pin"] or "")
            if len(related.split()) != 1:
                raise CheckError(f"{name}/{pname}: related_pin {related!r}: one pin wanted")
            arcs.append((related, pname, kind, sense, t))
    return {"pins": pins, "arcs": arcs}


def _in_edges(sense: str, out_edge: str) -> tuple[str, ...]:
    if sense == "positive_unate":
        return (out_edge,)
    if sense == "negative_unate":
        return ("fall" if out_edge == "rise" else "rise",)
    return EDGES


def _delay_slew(lib, group, out_edge: str, slew: float, load: float) -> tuple[float, float]:
    """(delay, output slew) of an arc's tables for the output edge, at input slew and load."""
    def look(name):
        i1, i2, v = liberty.ordered_table(
            lib, group, name, lambda x: x == "input_net_transition",
            lambda x: x == "total_output_net_capacitance",
            "input_net_transition and total_output_net_capacitance")
        return liberty.interp(i1, i2, v, slew, load)
    return look(f"cell_{out_edge}"), look(f"{out_edge}_transition")


def _constraint(lib, group, data_edge: str, data_slew: float, clock_slew: float) -> float:
    i1, i2, v = liberty.constraint_table(lib, group, f"{data_edge}_constraint")
    return liberty.interp(i1, i2, v, data_slew, clock_slew)


# ----------------------------------------------------------------------------------------------

def worst_slacks(netlist: Path, liberty_path: Path, sdc: dict) -> dict[str, float]:
    """{"max": worst setup slack, "min": worst hold slack} in ns (module doc)."""
    lib = liberty.read(liberty_path)
    ports, insts = read_netlist(netlist)
    models = {}
    for _name, (cell, _c) in insts.items():
        if cell not in models:
            models[cell] = _cell_model(lib, cell)
    period = sdc["period_ns"]
    clock = sdc["clock_port"]
    if ports.get(clock) != "input":
        raise CheckError(f"the SDC's clock port {clock} is not an input of the netlist")
    for p in list(sdc["input_delay_ns"]) + list(sdc["output_delay_ns"]):
        if p not in ports:
            raise CheckError(f"the SDC names port {p}, which the netlist lacks")

    # each net's load pins and driver
    loads: dict[str, list[tuple[str, str]]] = {}
    drivers: dict[str, list[tuple[str, str]]] = {}
    for name, (cell, conns) in insts.items():
        pins = models[cell]["pins"]
        for pin, net in conns.items():
            if pin not in pins:
                if pin in ("VDD", "VSS", "VPB", "VNB"):
                    continue
                raise CheckError(f"{name} ({cell}): pin {pin} is not in the Liberty")
            d = pins[pin]["dir"]
            (loads if d == "input" else drivers).setdefault(net, []).append((name, pin))
    for net, ds in drivers.items():
        if len(ds) + (ports.get(net) == "input") > 1:
            raise CheckError(f"net {net} has more than one driver: {ds}")
    for name, pin in loads.get(clock, []):
        if not models[insts[name][0]]["pins"][pin]["clock"]:
            raise CheckError(f"the clock net reaches {name}/{pin}, which is not a clock pin: the "
                             "second method times an ideal clock on clock pins only")
    for net, ds in drivers.items():
        for name, pin in loads.get(net, []):
            if models[insts[name][0]]["pins"][pin]["clock"]:
                raise CheckError(f"{name}/{pin} is clocked from a cell output ({ds[0][0]}): the "
                                 "second method times an ideal clock from the clock port only")

    def load_of(net: str, edge: str) -> float:
        return sum(models[insts[n][0]]["pins"][p]["cap"][edge] for n, p in loads.get(net, []))

    # (instance, pin) -> {analysis: {edge: (arrival, slew)}}
    at: dict[tuple[str, str], dict[str, dict[str, tuple[float, float]]]] = {}

    def merge(key, analysis, edge, arrival, slew):
        worse = max if analysis == "max" else min
        cur = at.setdefault(key, {"max": {}, "min": {}})[analysis].get(edge)
        cur = (arrival, slew) if cur is None else (worse(cur[0], arrival), worse(cur[1], slew))
        at[key][analysis][edge] = cur

    def net_arrivals(net):
        """The arrivals on a net: its input port's delay, or its driver pin's arrivals."""
        if ports.get(net) == "input" and net != clock:
            if net not in sdc["input_delay_ns"]:
                return None                                 # an unconstrained input
            d = sdc["input_delay_ns"][net]
            return {a: {e: (d, 0.0) for e in EDGES} for a in ("max", "min")}
        ds = drivers.get(net)
        return at.get(ds[0]) if ds else None

    # cell outputs in order: a pin is done once every arc into it is done
    todo = [(name, pin) for name, (cell, conns) in insts.items()
            for pin, net in conns.items() if models[cell]["pins"].get(pin, {}).get("dir") == "output"]
    done: set[tuple[str, str]] = set()
    while todo:
        progress = False
        for key in list(todo):
            name, pin = key
            cell, conns = insts[name]
            arcs = [a for a in models[cell]["arcs"] if a[1] == pin and a[2] in ("rising_edge", "combinational")]
            inputs = [conns.get(a[0]) for a in arcs if a[2] == "combinational"]
            if any(n and drivers.get(n) and drivers[n][0] not in done for n in inputs):
                continue
            net = conns[pin]
            for frm, _to, kind, sense, group in arcs:
                src = conns.get(frm)
                if not src:
                    continue
                if kind == "rising_edge":
                    if src != clock:
                        raise CheckError(f"{name}/{frm} is not on the clock net {clock}")
                    srcs = {a: {"rise": (0.0, 0.0)} for a in ("max", "min")}
                else:
                    srcs = net_arrivals(src)
                    if srcs is None:
                        continue
                for analysis in ("max", "min"):
                    for out_edge in EDGES:
                        in_edges = ("rise",) if kind == "rising_edge" else _in_edges(sense, out_edge)
                        for in_edge in in_edges:
                            got = srcs[analysis].get(in_edge)
                            if got is None:
                                continue
                            delay, slew = _delay_slew(lib, group, out_edge, got[1],
                                                      load_of(net, out_edge))
                            merge(key, analysis, out_edge, got[0] + delay, slew)
            todo.remove(key)
            done.add(key)
            progress = True
        if not progress:
            raise CheckError(f"a combinational loop through {sorted(todo)[:3]}")

    setup, hold = [], []
    for name, (cell, conns) in insts.items():
        for frm, pin, kind, _sense, group in models[cell]["arcs"]:
            if kind not in ("setup_rising", "hold_rising") or not conns.get(pin):
                continue
            if conns.get(frm) != clock:
                raise CheckError(f"{name}/{frm} is not on the clock net {clock}")
            arr = net_arrivals(conns[pin])
            if arr is None:
                continue
            for edge in EDGES:
                if kind == "setup_rising" and edge in arr["max"]:
                    a, s = arr["max"][edge]
                    setup.append(period - _constraint(lib, group, edge, s, 0.0) - a)
                if kind == "hold_rising" and edge in arr["min"]:
                    a, s = arr["min"][edge]
                    hold.append(a - _constraint(lib, group, edge, s, 0.0))
    for port, d in sdc["output_delay_ns"].items():
        if ports.get(port) != "output":
            raise CheckError(f"set_output_delay on {port}, not an output of the netlist")
        arr = net_arrivals(port)
        if arr is None:
            continue
        setup += [period - d - a for a, _s in arr["max"].values()]
        hold += [a + d for a, _s in arr["min"].values()]
    if not setup or not hold:
        raise CheckError("the second method finds no constrained path "
                         f"({len(setup)} setup and {len(hold)} hold checks)")
    return {"max": min(setup), "min": min(hold)}


def disagreements(opensta: dict[str, dict[str, float]], tables: dict[str, dict[str, float]],
                  tol_ns: float) -> list[str]:
    """Each corner and kind whose OpenSTA figure is more than tol_ns from the tables' figure."""
    out = []
    for corner in tables:
        for kind, what in (("max", "setup"), ("min", "hold")):
            a, b = opensta.get(corner, {}).get(kind), tables[corner][kind]
            if a is None or abs(a - b) > tol_ns:
                out.append(f"{corner} worst {what} slack: OpenSTA {a if a is None else f'{a:.5f}'} "
                           f"ns, the Liberty tables {b:.5f} ns (must agree within {tol_ns} ns)")
    return out
