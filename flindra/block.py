"""The routed block (docs/block.md): every central cell placed on the FlindraSlice site and
routed by OpenROAD, checked as a library user's block is checked.

    python -m flindra.block RUN_DIR      (make block)

Steps, each in RUN_DIR:
1. place and route (block/place_route.tcl in OpenROAD, values of spec.yaml `block` written to
   params.tcl): the kit's technology LEF, our site LEF and cell LEFs, block/fl_block.v. The
   slices of an even number of rows are placed by the script (block.fixed), fl_tap by tapcell
   and as filler in every empty site; the router's own DRC count must be 0.
2. rails: every slice stands on a row whose bottom rail is the slice's bottom rail (VSS for
   R0 and for every slice of an even number of rows; a one-row slice in MX stands on an MX row).
3. STA: OpenSTA reads our Liberty of every corner on the routed netlist with the block's SDC;
   the worst setup and hold slack must be at least 0 at every corner. A second method
   (flindra/tables_sta.py: the Liberty tables read with liberty-parser and walked over the same
   netlist and SDC) must give each corner's worst setup and hold slack within block.sta_agree_ns
   of OpenSTA's; otherwise the STA step cannot decide (CheckError).
4. merge: our cells' GDS (from their generators) put in for the LEF macros of the routed DEF
   (KLayout's DEF reader with the kit's layer map).
5. DRC: the kit's run_drc.py on the merged GDS, no density (flindra/drc.py): zero markers.
6. LVS: the kit's run_lvs.py on a flat copy (the cells' own labels dropped, the block's pin
   names and VDD/VSS put on) against a netlist built from block/fl_block.v and the hand CDLs as
   committed, flattened so that each slice's NWell islands are the block's (a row pair shares
   one NWell across the whole row); the fl_tap slices the flow placed come from the DEF.
A step that cannot run or decide is a CheckError (exit 2); a failed verdict exits 1.
"""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from flindra import column, config, drc, lvs, tables_sta
from flindra import layout as L
from flindra.cdl import logical_lines, subckt_ports
from flindra.config import REPO, CheckError, pdk_root, spec, tool

SUPPLIES = ("VDD", "VSS")
# OpenSTA's worst slack when no path is constrained is its infinity (1e30 s)
STA_INFINITY_S = 1e20


def settings() -> dict:
    try:
        b = spec()["block"]
        out = {"top": str(b["top"]), "netlist": REPO / b["netlist"], "sdc_file": REPO / b["sdc_file"],
               "sdc": dict(b["sdc"]), "core": {k: int(v) for k, v in b["core"].items()},
               "tap_distance_um": float(b["tap_distance_um"]), "tracks": dict(b["tracks"]),
               "signal_layers": list(b["signal_layers"]), "ring": dict(b["ring"]),
               "fixed": dict(b["fixed"]),
               "sta_agree_ns": float(b["sta_agree_ns"])}
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml block incomplete: {exc!r}") from exc
    return out


def cells() -> list[str]:
    from flindra.views import view_cells
    return view_cells()


def tech_lef() -> Path:
    path = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not path.is_file():
        raise CheckError(f"kit technology LEF missing: {path}")
    return path


def cell_lef(cell: str, repo: Path = REPO) -> Path:
    path = repo / "cells" / cell / f"{cell}.lef"
    if not path.is_file():
        raise CheckError(f"LEF missing for {cell}: {path}")
    return path


def liberty(corner: str) -> Path:
    from flindra.liberty import ours_name
    path = REPO / "views" / ours_name(corner)
    if not path.is_file():
        raise CheckError(f"Liberty missing for corner {corner}: {path}")
    return path


def _tcl(v) -> str:
    if isinstance(v, (list, tuple)):
        return "{" + " ".join(_tcl(x) for x in v) + "}"
    return "{" + str(v) + "}"


def write_params(run_dir: Path, repo: Path = REPO) -> Path:
    """params.tcl for block/place_route.tcl: paths and the spec's values."""
    s, t = settings(), spec()["template"]
    first = next(iter(spec()["corners"]))
    fixed = []
    for name, f in s["fixed"].items():
        fixed += [name, int(f["site"]), int(f["row"]), str(f["orient"])]
    values = {
        "tech_lef": tech_lef(), "site_lef": repo / "views" / "flindra_site.lef",
        "cell_lefs": [cell_lef(c, repo) for c in cells()], "liberty": liberty(first),
        "netlist": repo / spec()["block"]["netlist"], "sdc": repo / spec()["block"]["sdc_file"],
        "top": s["top"], "site": t["site"]["name"], "site_w": t["slice_width"],
        "site_h": t["slice_height"], "rail_w": t["rail_width"],
        "core_sites": s["core"]["sites"], "core_rows": s["core"]["rows"],
        "margin_sites": s["core"]["margin_sites"], "margin_rows": s["core"]["margin_rows"],
        "tap_distance": s["tap_distance_um"],
        "trk_x_offset": s["tracks"]["x_offset"], "trk_x_pitch": s["tracks"]["x_pitch"],
        "trk_y_offset": s["tracks"]["y_offset"], "trk_y_pitch": s["tracks"]["y_pitch"],
        "signal_layers": s["signal_layers"], "ring_layers": s["ring"]["layers"],
        "ring_width": s["ring"]["width_um"], "ring_spacing": s["ring"]["spacing_um"],
        "ring_offset": s["ring"]["core_offset_um"], "fixed": fixed,
    }
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "params.tcl"
    path.write_text("".join(f"set {k} {_tcl(v)}\n" for k, v in values.items()))
    return path


_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")


def read_route_log(log: str, returncode: int = 0) -> int:
    """The router's final violation count from OpenROAD's log: 0, or a Miss. CheckError when
    OpenROAD failed, printed an error, or the log lacks the count."""
    errors = [ln for ln in log.splitlines() if "[ERROR" in ln or ln.startswith("Error")]
    if returncode != 0 or errors:
        raise CheckError(f"openroad failed ({returncode}): "
                         + ("; ".join(errors[:4]) or log.strip()[-300:]))
    counts = _VIOLATIONS.findall(log)
    if not counts:
        raise CheckError("openroad log has no detailed-route violation count")
    if int(counts[-1]):
        raise config.Miss(f"the router ends with {counts[-1]} violations (drt.rpt)")
    return 0


def place_route(run_dir: Path, repo: Path = REPO) -> Path:
    """OpenROAD on block/place_route.tcl in run_dir; the routed DEF. CheckError when OpenROAD
    fails, reports an error, or its log lacks the router's violation count; a miss (Miss) when
    the router ends with violations."""
    run_dir = Path(run_dir).resolve()
    write_params(run_dir, repo)
    tcl = repo / "block" / "place_route.tcl"
    if not tcl.is_file():
        raise CheckError(f"place-and-route script missing: {tcl}")
    try:
        proc = subprocess.run([tool("openroad"), "-exit", "-no_init", str(tcl)], cwd=run_dir,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=1800)
    except subprocess.TimeoutExpired as exc:
        raise CheckError("openroad did not finish within 1800 s") from exc
    log = proc.stdout + proc.stderr
    (run_dir / "openroad.out").write_text(log)
    read_route_log(log, proc.returncode)
    out = run_dir / f"{settings()['top']}.def"
    if not out.is_file():
        raise CheckError(f"openroad wrote no DEF: {out}")
    return out


# ----------------------------------------------------------------------------------------------
# reading the DEF (the parts the checks use)

@dataclass
class Def:
    dbu: int
    rows: list[tuple[int, str]]                          # (y, orient) bottom-up
    row_h: int
    comps: list[tuple[str, str, int, int, str]]          # (name, cell, x, y, orient)
    pins: list[tuple[str, str, int, int]]                # (net, layer, x, y)


def read_def(path: Path) -> Def:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"DEF missing: {path}")
    text = path.read_text(errors="replace")
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not m or "END DESIGN" not in text:
        raise CheckError(f"{path.name}: not a complete DEF (no UNITS or END DESIGN)")
    dbu = int(m.group(1))
    rows = sorted((int(y), o) for y, o in
                  re.findall(r"^ROW \S+ \S+ -?\d+ (-?\d+) (\S+) ", text, re.M))
    comp_sec = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    pin_sec = re.search(r"^PINS (\d+) ;(.*?)^END PINS", text, re.M | re.S)
    if not rows or not comp_sec or not pin_sec or "\nEND NETS" not in text:
        raise CheckError(f"{path.name}: ROW, COMPONENTS, PINS or NETS missing")
    comps = [(n, c, int(x), int(y), o) for n, c, x, y, o in re.findall(
        r"^\s*- (\S+) (\S+)(?: \+ SOURCE \S+)? \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)",
        comp_sec.group(2), re.M)]
    if len(comps) != int(comp_sec.group(1)):
        raise CheckError(f"{path.name}: {len(comps)} placed components read, "
                         f"{comp_sec.group(1)} declared")
    pins = []
    for blk in re.split(r"^\s*- ", pin_sec.group(2), flags=re.M)[1:]:
        pm = re.search(r"\+ NET (\S+).*?\+ LAYER (\S+).*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)",
                       blk, re.S)
        if not pm:
            raise CheckError(f"{path.name}: a pin without NET, LAYER or placement: {blk[:80]}")
        pins.append((pm.group(1), pm.group(2), int(pm.group(3)), int(pm.group(4))))
    if len(pins) != int(pin_sec.group(1)):
        raise CheckError(f"{path.name}: {len(pins)} pins read, {pin_sec.group(1)} declared")
    heights = {b - a for (a, _), (b, _) in zip(rows, rows[1:])}
    if len(heights) != 1:
        raise CheckError(f"{path.name}: rows not evenly spaced: {sorted(heights)}")
    return Def(dbu, rows, heights.pop(), comps, pins)


def cell_rows(cell: str) -> int:
    return L.slice_rows(cell)


def _bottom_rail(cell: str, orient: str) -> str:
    """The rail at the bottom edge of a slice placed N (R0) or FS (MX)."""
    rails = spec()["template"]["rails"]
    n = cell_rows(cell)
    if orient == "N" or n % 2 == 0:
        return rails["bottom"]
    return rails["top"]


def _row_bottom_rail(orient: str) -> str:
    rails = spec()["template"]["rails"]
    return rails["bottom"] if orient == "N" else rails["top"]


def rail_problems(d: Def) -> list[str]:
    """Each slice on rows whose rails are its own: its bottom rail that of its row, and within
    the core's rows."""
    index = {y: i for i, (y, _o) in enumerate(d.rows)}
    out = []
    for name, cell, x, y, o in d.comps:
        if o not in ("N", "FS"):
            out.append(f"{name} ({cell}) is placed {o}: only N (R0) and FS (MX) keep the rails")
            continue
        if y not in index or index[y] + cell_rows(cell) > len(d.rows):
            out.append(f"{name} ({cell}) at y {y / d.dbu:.3f} um is not on the core's rows")
            continue
        have, want = _row_bottom_rail(d.rows[index[y]][1]), _bottom_rail(cell, o)
        if have != want:
            out.append(f"{name} ({cell}, {cell_rows(cell)} rows, {o}) stands on row "
                       f"{index[y]}, whose bottom rail is {have}: its own bottom rail is {want}, "
                       "so VDD and VSS would short")
    return out


def islands(d: Def) -> list[int]:
    """The NWell island of each row: rows that share a VDD rail share an island (the NWell of an
    R0 row lies at its top, of an MX row at its bottom); the island is named by that rail's y."""
    out = []
    for y, o in d.rows:
        out.append(y + d.row_h if _row_bottom_rail(o) == "VSS" else y)
    return out


# ----------------------------------------------------------------------------------------------
# the schematic: block/fl_block.v and the hand CDLs

_INST = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.M | re.S)


def read_netlist(path: Path) -> tuple[str, list[str], dict[str, tuple[str, dict[str, str]]]]:
    """(module, ports, {instance: (cell, {pin: net or ''})}) of a flat structural Verilog."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"block netlist missing: {path}")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise CheckError(f"{path.name}: no module ... endmodule")
    ports = m.group(2).replace(",", " ").split()
    insts = {}
    body = re.sub(r"^\s*(input|output|inout|wire)\b[^;]*;", "", m.group(3), flags=re.M)
    for im in _INST.finditer(body):
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*(\w*)\s*\)", im.group(3)))
        insts[im.group(2)] = (im.group(1), conns)
    rest = _INST.sub("", body).strip()
    if rest:
        raise CheckError(f"{path.name}: unread text in the module: {rest[:80]}")
    return m.group(1), ports, insts


def open_pins(netlist: Path) -> list[str]:
    """inst/pin of every signal pin of the netlist's instances that no net joins (written
    `.P()` or left out), sorted."""
    _top, _ports, insts = read_netlist(netlist)
    out = []
    for name, (cell, conns) in insts.items():
        for p in subckt_ports(config.cell_dir(cell) / f"{cell}.cdl", cell):
            if p not in SUPPLIES and p not in column.BODIES and not conns.get(p):
                out.append(f"{name}/{p}")
    return sorted(out)


def open_pin_problems(netlist: Path) -> list[str]:
    """Every signal pin of every instance wired: one problem naming the pins left open, or []."""
    have = open_pins(netlist)
    if have:
        return [f"signal pins left open: {', '.join(have)} (the block wires every signal pin of "
                "every instance)"]
    return []


def _inner_bodies(cell: str) -> list[str]:
    """A cell's inner NWell nets (ntap1-tied to VDD, not VPB), in the hand CDL's line order
    (its islands bottom-up after VPB's)."""
    out = []
    for line in _subckt_body(cell):
        w = line.split()
        if w[0][:1].upper() == "R" and len(w) >= 4 and w[3] == "ntap1" and "VDD" in w[1:3]:
            net = next(x for x in w[1:3] if x != "VDD")
            if net != "VPB" and net not in out:
                out.append(net)
    return out


def _subckt_body(cell: str) -> list[str]:
    path = config.cell_dir(cell) / f"{cell}.cdl"
    if not path.is_file():
        raise CheckError(f"hand CDL missing for {cell}: {path}")
    lines, inside, seen = [], False, False
    for line in logical_lines(path.read_text()):
        w = line.split()
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == cell
            seen = seen or inside
        elif w[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not seen:
        raise CheckError(f"{path.name}: no .subckt {cell}")
    return lines


def block_cdl(d: Def, netlist: Path, out: Path) -> Path:
    """The block's schematic for LVS: block/fl_block.v's instances and the fl_tap slices of the
    DEF, each cell's hand CDL as committed, flattened (device X of instance I becomes I/X) so
    that each slice's NWell islands are the block's islands of the rows they stand on."""
    top, ports, insts = read_netlist(netlist)
    placed = {n: (c, x, y, o) for n, c, x, y, o in d.comps}
    for name, (cell, _conns) in insts.items():
        if name not in placed or placed[name][0] != cell:
            raise CheckError(f"netlist instance {name} ({cell}) is not placed in the DEF")
    extra = [n for n, (c, *_r) in placed.items() if n not in insts and c != column.TAP_CELL]
    if extra:
        raise CheckError(f"the DEF places instances the netlist lacks: {extra[:5]}")
    row_of = {y: i for i, (y, _o) in enumerate(d.rows)}
    isl = islands(d)
    lines = []
    for name, (cell, x, y, o) in sorted(placed.items()):
        n = cell_rows(cell)
        conns = insts.get(name, (cell, {}))[1]

        if y not in row_of or row_of[y] + n > len(d.rows):
            raise config.Miss(f"{name} ({cell}) at y {y / d.dbu:.3f} um is not on the core's "
                              "rows: its NWell islands cannot be named")

        def island_of(drawn_row: int) -> str:
            r = row_of[y] + (drawn_row if o == "N" else n - 1 - drawn_row)
            return f"VPB_nw{isl[r] / d.dbu:g}".replace(".", "p")

        nets = {}
        for p in subckt_ports(config.cell_dir(cell) / f"{cell}.cdl", cell):
            if p in SUPPLIES:
                nets[p] = p
            elif p == "VPB":
                nets[p] = island_of(0)
            elif p == "VNB":
                nets[p] = column.SUBSTRATE_NET
            else:
                if p not in conns and name in insts:
                    raise CheckError(f"{name} ({cell}): pin {p} missing in the netlist")
                nets[p] = conns.get(p) or f"{name}/{p}"
        for k, body in enumerate(_inner_bodies(cell), start=1):
            nets[body] = island_of(2 * k)
        for line in _subckt_body(cell):
            w = line.split()
            kind = w[0][:1].upper()
            count = {"M": 4, "R": 2}.get(kind)
            if count is None:
                raise CheckError(f"{cell}: a device the block netlist does not know: {line}")
            mapped = [nets.get(t, f"{name}/{t}") for t in w[1:1 + count]]
            lines.append(" ".join([f"{w[0]}_{name}", *mapped, *w[1 + count:]]))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {top}: {netlist.name} and the hand CDLs, flattened (flindra/block.py)\n"
                   f".SUBCKT {top} {' '.join(ports)} {' '.join(SUPPLIES)}\n"
                   + "\n".join(lines) + "\n.ENDS\n")
    return out


# ----------------------------------------------------------------------------------------------
# the layout: our GDS for the LEF macros, a flat copy with the block's labels

def merge(def_path: Path, run_dir: Path, repo: Path = REPO) -> Path:
    """Our cells' GDS (their generators under repo) put in for the LEF macros of the DEF."""
    run_dir = Path(run_dir)
    macros = db.Layout()
    for cell in cells():
        script = repo / "cells" / cell / f"{cell}.py"
        macros.read(str(column.generate_cell(cell, run_dir / "cells", script)))
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.lef_files = [str(tech_lef()), str(repo / "views" / "flindra_site.lef")] \
        + [str(cell_lef(c, repo)) for c in cells()]
    layer_map = pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    if not layer_map.is_file():
        raise CheckError(f"kit layer map missing: {layer_map}")
    cfg.map_file = str(layer_map)
    cfg.macro_resolution_mode = 2          # always the GDS cell, never the LEF's geometry
    cfg.macro_layouts = [macros]
    cfg.dbu = L.dbu_um()
    opt.lefdef_config = cfg
    ly = db.Layout()
    try:
        ly.read(str(def_path), opt)
    except RuntimeError as exc:
        raise CheckError(f"KLayout cannot read {Path(def_path).name}: {exc}") from exc
    tops = ly.top_cells()
    if len(tops) != 1:
        raise CheckError(f"merged layout has {len(tops)} top cells")
    for cell in cells():
        c = ly.cell(cell)
        if c is not None and c.is_ghost_cell():
            raise CheckError(f"merged layout: {cell} has no GDS")
    out = run_dir / f"{tops[0].name}.gds"
    ly.write(str(out))
    return out


def flat_for_lvs(merged: Path, d: Def, out: Path) -> Path:
    """The merged block flattened, every text label dropped but the kit's device labels (TEXT
    layer), then the block's pin names on their pins (the layer's text purpose) and VDD / VSS on
    the rails of one fl_tap slice."""
    ly = L.read_gds(merged)
    top = ly.top_cell()
    L.flatten_keeping_device_labels(ly, top)
    scale = round(1 / L.dbu_um()) / d.dbu
    for net, layer, x, y in d.pins:
        top.shapes(ly.layer(*L.layer(f"{layer}.text"))).insert(
            db.Text(net, db.Trans(round(x * scale), round(y * scale))))
    taps = [c for c in d.comps if c[1] == column.TAP_CELL]
    if not taps:
        raise CheckError("no fl_tap slice in the DEF: nothing to label VDD and VSS on")
    _n, cell, x, y, o = taps[0]
    h = round(spec()["template"]["slice_height"] / L.dbu_um())
    bottom = _bottom_rail(cell, o)
    other = "VDD" if bottom == "VSS" else "VSS"
    m1 = ly.layer(*L.layer("Metal1.text"))
    xm = round(x * scale) + round(spec()["template"]["slice_width"] / L.dbu_um()) // 2
    top.shapes(m1).insert(db.Text(bottom, db.Trans(xm, round(y * scale))))
    top.shapes(m1).insert(db.Text(other, db.Trans(xm, round(y * scale) + h)))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return Path(out)


# ----------------------------------------------------------------------------------------------
# OpenSTA on the routed netlist

def sta(run_dir: Path, routed: Path, instances: int) -> dict[str, dict[str, float]]:
    """Worst setup (max) and hold (min) slack in ns per corner, OpenSTA on the routed netlist
    with our Liberty of that corner and the block's SDC. CheckError when a value is missing or
    not a number, or the netlist does not hold `instances` instances (the DEF's count)."""
    s = settings()
    out, routed = {}, Path(routed).resolve()
    for corner in spec()["corners"]:
        d = Path(run_dir).resolve() / f"sta_{corner}"
        d.mkdir(parents=True, exist_ok=True)
        tcl = d / "sta.tcl"
        tcl.write_text(
            f"read_liberty {{{liberty(corner)}}}\nread_verilog {{{routed}}}\n"
            f"link_design {s['top']}\nread_sdc {{{s['sdc_file']}}}\n"
            "puts \"FLINDRA_INSTS [llength [get_cells *]]\"\n"
            "puts \"FLINDRA_CLOCKS [llength [all_clocks]]\"\n"
            "report_checks -path_delay max -format full\nreport_checks -path_delay min -format full\n"
            "puts \"FLINDRA_SLACK max [sta::worst_slack_cmd max]\"\n"
            "puts \"FLINDRA_SLACK min [sta::worst_slack_cmd min]\"\n")
        try:
            proc = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", tcl.name],
                                  cwd=d, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL, timeout=600)
        except subprocess.TimeoutExpired as exc:
            raise CheckError(f"sta ({corner}) did not finish within 600 s") from exc
        log = proc.stdout + proc.stderr
        (d / "sta.out").write_text(log)
        if proc.returncode != 0 or re.search(r"^(Error|Warning)", log, re.M):
            raise CheckError(f"sta ({corner}) failed or warned: "
                             + "; ".join(re.findall(r"^(?:Error|Warning).*$", log, re.M)[:3])
                             + f" (exit {proc.returncode})")
        if "No paths found" in log or re.findall(r"^FLINDRA_CLOCKS (\d+)$", log, re.M) != ["1"]:
            raise CheckError(f"sta ({corner}): not one clock, or no path timed")
        count = re.findall(r"^FLINDRA_INSTS (\d+)$", log, re.M)
        if count != [str(instances)]:
            raise CheckError(f"sta ({corner}): the routed netlist holds {count} instances, the "
                             f"DEF {instances}")
        got = dict(re.findall(r"^FLINDRA_SLACK (max|min) (\S+)$", log, re.M))
        if set(got) != {"max", "min"}:
            raise CheckError(f"sta ({corner}): worst slack not reported")
        try:
            slack = {k: float(v) * 1e9 for k, v in got.items()}      # OpenSTA gives seconds
        except ValueError as exc:
            raise CheckError(f"sta ({corner}): worst slack not a number: {got}") from exc
        if not all(math.isfinite(v) and abs(v) < STA_INFINITY_S * 1e9 for v in slack.values()):
            raise CheckError(f"sta ({corner}): worst slack {got} s is OpenSTA's infinity or not "
                             "finite: no constrained path")
        out[corner] = slack
    return out


def second_method(routed: Path) -> dict[str, dict[str, float]]:
    """Worst setup (max) and hold (min) slack in ns per corner by flindra/tables_sta.py: our
    Liberty of each corner read with liberty-parser, the routed netlist and the block's SDC."""
    sdc = tables_sta.read_block_sdc(settings()["sdc_file"])
    return {c: tables_sta.worst_slacks(routed, liberty(c), sdc) for c in spec()["corners"]}


def check_sta(opensta: dict[str, dict[str, float]], tables: dict[str, dict[str, float]]) -> None:
    """CheckError unless OpenSTA's figures and the second method's agree within
    block.sta_agree_ns at every corner and kind."""
    missing = [c for c in spec()["corners"] if c not in opensta or c not in tables]
    if missing:
        raise CheckError(f"no STA slack of both methods for corner(s) {missing}")
    bad = tables_sta.disagreements(opensta, tables, settings()["sta_agree_ns"])
    if bad:
        raise CheckError("the block's STA figures disagree with the second method: "
                         + "; ".join(bad))


def slack_problems(slacks: dict[str, dict[str, float]]) -> list[str]:
    """Setup (max) and hold (min) slack at least 0 at every corner of spec.yaml."""
    missing = [c for c in spec()["corners"] if c not in slacks]
    if missing:
        raise CheckError(f"no STA slack for corner(s) {missing}")
    out = []
    for corner in spec()["corners"]:
        for kind, what in (("max", "setup"), ("min", "hold")):
            v = slacks[corner].get(kind)
            if v is None or not math.isfinite(v):
                raise CheckError(f"STA {corner} {what} slack missing")
            if v < 0:
                out.append(f"{corner} {what} slack {config.versus(v, 0.0, 'at least', 'ns', 4)}")
    return out


# ----------------------------------------------------------------------------------------------

@dataclass
class BlockResult:
    open_pins: list[str]
    rails: list[str]
    slack: dict
    tables: dict
    drc: drc.DrcResult
    lvs: lvs.LvsResult

    def problems(self) -> list[str]:
        out = list(self.open_pins) + list(self.rails) + slack_problems(self.slack)
        if not self.drc.clean:
            out.append(f"DRC: {self.drc.summary()}")
        if not self.lvs.match:
            out.append(f"LVS: {self.lvs.summary()}")
        return out


def run(run_dir: Path, repo: Path = REPO) -> BlockResult:
    run_dir = Path(run_dir).resolve()
    s = settings()
    pins = open_pin_problems(repo / spec()["block"]["netlist"])
    def_path = place_route(run_dir, repo)
    d = read_def(def_path)
    rails = rail_problems(d)
    slack = sta(run_dir, run_dir / f"{s['top']}_routed.v", len(d.comps))
    tables = second_method(run_dir / f"{s['top']}_routed.v")
    check_sta(slack, tables)
    merged = merge(def_path, run_dir, repo)
    drc_res = drc.run(merged, s["top"], run_dir / "drc")
    flat = flat_for_lvs(merged, d, run_dir / "lvs_in" / f"{s['top']}_flat.gds")
    cdl = block_cdl(d, repo / spec()["block"]["netlist"], run_dir / "lvs_in" / f"{s['top']}.cdl")
    lvs_res = lvs.run(flat, cdl, s["top"], run_dir / "lvs")
    return BlockResult(pins, rails, slack, tables, drc_res, lvs_res)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m flindra.block")
    ap.add_argument("run_dir", type=Path)
    args = ap.parse_args(argv)
    try:
        res = run(args.run_dir)
    except CheckError as exc:
        print(f"ERROR: {exc}", file=sys.stderr)
        return 2
    except config.Miss as exc:
        print(f"MISS: {exc}", file=sys.stderr)
        return 1
    print(f"open pins: {'; '.join(res.open_pins) or 'none: every signal pin of every instance wired'}")
    print(f"rails: {'; '.join(res.rails) or 'every slice on rows of its own rails'}")
    print("STA (OpenSTA): " + "; ".join(f"{c} setup {v['max']:.4f} ns, hold {v['min']:.4f} ns"
                                        for c, v in res.slack.items()))
    print("STA (Liberty tables, flindra/tables_sta.py): "
          + "; ".join(f"{c} setup {v['max']:.4f} ns, hold {v['min']:.4f} ns"
                      for c, v in res.tables.items()))
    print(f"DRC: {res.drc.summary()}")
    print(f"LVS: {res.lvs.summary()}")
    bad = res.problems()
    print("block: " + ("; ".join(bad) if bad else "passes"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
