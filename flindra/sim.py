"""Behaviour of the Schmitt inverter: VTH, VTL and hysteresis from ngspice, and the lab verdict.

    measure(netlist, cell, corner, method[, run_dir]) -> {"vth": V, "vtl": V, "vh": V}
        method "ramp": benches/hyst_ramp.spice.j2 (slow transient up and down)
        method "dc":   benches/hyst_dc.spice.j2   (DC sweep up, then down)
    agreement(ramp, dc, agree_v) / check_agreement(...): the two methods per threshold
    judge(results_by_corner, limits[, vdd_by_corner]) -> [Verdict(corner, term, value, limit, ok)]
    worst(results_by_corner) -> (corner, vh): the least hysteresis over the corners

Corners (model section, VDD, temperature) and bench settings come from spec.yaml only; the model
section must be a .LIB section of the kit's cornerMOSlv.lib. Each measure() renders its bench into
its own run folder with a copy of the kit's .spiceinit and runs `ngspice -b` there with
PDK=ihp-sg13g2 and one thread. An output that never switched cleanly is the circuit's fault and
raises Miss (the grader scores it as a miss with the measured levels as the reason). A failed run,
a missing, unparsable or NaN value, a threshold outside the bench's own consistency, or a bench
that applied other values than the spec raises CheckError.

judge(), agreement() and worst() are pure: numbers in, verdict out.

run_ngspice(deck) runs every deck of the project. With FLINDRA_SIM_CACHE set (a test session, a
views run) a deck that an earlier run already ran, with the same files, takes that run's output
instead of running again (deck_key below says what makes two runs the same).
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path
from typing import NamedTuple

from flindra import pex
from flindra.config import (RUNS, REPO, CheckError, Miss, kit_mos_corner_lib, kit_spiceinit,
                            pdk_root, spec, tool, versus)

BENCHES = REPO / "benches"
TEMPLATES = {"ramp": "hyst_ramp.spice.j2", "dc": "hyst_dc.spice.j2"}
# the bench node each cell port goes to: bodies where the column's taps put them
BENCH_NET = {"Y": "y", "A": "a", "VDD": "vdd", "VSS": "0", "VPB": "vdd", "VNB": "0"}
REQUIRED_PORTS = ("Y", "A", "VDD", "VSS")
RESULT_KEYS = {
    "ramp": ("vth", "tth", "vtl", "ttl", "y_start", "y_top", "a_top", "y_end", "vdd_applied"),
    "dc": ("vth", "vtl", "up_a_first", "up_a_last", "up_y_first", "up_y_last", "vdd_applied",
           "down_a_first", "down_a_last", "down_y_first", "down_y_last"),
}
# shunt from every node to ground (ohm): gives cap-only extracted metal a DC path
RSHUNT_OHM = 1e12
# an output is "high" above 0.9*VDD and "low" below 0.1*VDD at the ends of the input swing
HIGH, LOW = 0.9, 0.1
LIMIT_KEYS = ("hysteresis_min", "vtl_min", "vth_max", "centre_offset_max")
_RESULT = re.compile(r"^FLINDRA_RESULT\s+(\w+)\s*(.*?)\s*$")
_TEMP = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class Verdict(NamedTuple):
    corner: str
    term: str
    value: float
    limit: float
    ok: bool


# --------------------------------------------------------------------------------------------
# spec and kit

def corner_sections(lib: Path | None = None) -> set[str]:
    """The .LIB section names defined in the kit's cornerMOSlv.lib."""
    lib = Path(lib) if lib else kit_mos_corner_lib()
    names = set()
    for line in lib.read_text(errors="replace").splitlines():
        w = line.split()
        if len(w) == 2 and w[0].lower() == ".lib":
            names.add(w[1])
    if not names:
        raise CheckError(f"no .LIB sections in {lib}")
    return names


def corner_settings(corner: str) -> dict:
    corners = spec()["corners"]
    if corner not in corners:
        raise CheckError(f"unknown corner {corner!r}; spec.yaml corners: {', '.join(corners)}")
    c = corners[corner]
    try:
        section, vdd, temp = str(c["section"]), float(c["vdd"]), float(c["temp_c"])
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml corner {corner} incomplete: {exc}") from exc
    lib = kit_mos_corner_lib()
    if section not in corner_sections(lib):
        raise CheckError(f"section {section} of corner {corner} is not in {lib.name}")
    return {"section": section, "vdd": vdd, "temp_c": temp, "corner_lib": str(lib)}


def bench_settings(lab: str = "lab1") -> dict:
    try:
        b = spec()["labs"][lab]["bench"]
        return {k: float(b[k]) for k in ("ramp_us", "tstep_ns", "load_ff", "agree_v", "dc_step_mv")}
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml labs.{lab}.bench incomplete: {exc}") from exc


def _fmt(x: float) -> str:
    return f"{x:.10g}"


# --------------------------------------------------------------------------------------------
# rendering and running

def bench_nodes(ports: list[str], cell: str, bench_net: dict[str, str], required,
                bench: str = "bench") -> str:
    """The bench nodes of a DUT's ports, by port name (shared by every bench of the package)."""
    missing = [p for p in required if p not in ports]
    if missing:
        raise CheckError(f"{cell} has no port(s) {', '.join(missing)} (ports: {' '.join(ports)})")
    unknown = [p for p in ports if p not in bench_net]
    if unknown:
        raise CheckError(f"{cell} has port(s) the {bench} cannot connect: {', '.join(unknown)}")
    if len(set(ports)) != len(ports):
        raise CheckError(f"{cell} lists a port twice: {' '.join(ports)}")
    return " ".join(bench_net[p] for p in ports)


def dut_nodes(ports: list[str], cell: str) -> str:
    return bench_nodes(ports, cell, BENCH_NET, REQUIRED_PORTS)


def render_bench(template: str, values: dict, deck: Path) -> Path:
    """Render benches/<template> with values (jinja2, every name required) into deck."""
    import jinja2

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCHES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        text = env.get_template(template).render(**values)
    except jinja2.TemplateError as exc:
        raise CheckError(f"bench {template}: {exc}") from exc
    deck = Path(deck)
    deck.write_text(text)
    return deck


def render(netlist: Path, cell: str, corner: str, method: str, run_dir: Path) -> Path:
    """Write the bench deck of `method` for `cell` at `corner` into run_dir; return its path."""
    if method not in TEMPLATES:
        raise CheckError(f"unknown method {method!r}; methods: {', '.join(TEMPLATES)}")
    netlist = Path(netlist).resolve()
    sub = pex.read_subckt(netlist, cell)
    pex.check_bodies(sub)
    c = corner_settings(corner)
    b = bench_settings()
    values = {
        "cell": cell, "corner": corner, "netlist": str(netlist),
        "dut_nodes": dut_nodes(sub.ports, cell),
        "section": c["section"], "corner_lib": c["corner_lib"],
        "vdd": _fmt(c["vdd"]), "half": _fmt(c["vdd"] / 2), "temp_c": _fmt(c["temp_c"]),
        "ramp_us": _fmt(b["ramp_us"]), "tstop_us": _fmt(2 * b["ramp_us"]),
        "tstep_ns": _fmt(b["tstep_ns"]), "load_ff": _fmt(b["load_ff"]),
        "dc_step_mv": _fmt(b["dc_step_mv"]), "dc_step_v": _fmt(b["dc_step_mv"] / 1000.0),
        "rshunt": _fmt(RSHUNT_OHM),
    }
    return render_bench(TEMPLATES[method], values, run_dir / f"{cell}_{corner}_{method}.spice")


def _put_spiceinit(run_dir: Path) -> None:
    """The kit's .spiceinit in run_dir, written whole (a temporary file renamed over it), so an
    ngspice started in the same folder never reads a half-written copy."""
    fd, tmp = tempfile.mkstemp(prefix=".spiceinit.", dir=run_dir)
    os.close(fd)
    try:
        shutil.copyfile(kit_spiceinit(), tmp)
        os.replace(tmp, run_dir / ".spiceinit")
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


# ----------------------------------------------------------------------------------------------
# runs of one deck shared: FLINDRA_SIM_CACHE names a folder in which each ngspice run leaves its
# output, keyed by what ngspice reads; a later run of the same deck takes that output instead of
# running again (tests/conftest.py sets one folder for a test session, flindra/views.py one for
# a views run). The key: the deck's lines less its title and its comment lines ('*', not '*#'),
# each file named in it (an absolute path, or a relative name found in the run folder or beside
# the file naming it) replaced by the file's lines less comments with the files those name in
# turn (files of the kit by path, size and time), the run folder's own path by a placeholder;
# and the kit's .spiceinit, the ngspice binary (path, size, time), PDK_ROOT, one thread and
# every environment variable whose name holds SPICE. Anything else in a line is in the key as
# written. Outputs kept: the files of the run folder named in the deck that the run wrote.

CACHE_ENV = "FLINDRA_SIM_CACHE"
_PATH = re.compile(r"""(?<![\w.])(/[^\s"'()=,]+)""")
_WRITES = {"wrdata", "write", "wrs2p", "wrnodev", "snsave", "hardcopy", "print", "echo"}
_WORD = re.compile(r"""(?<![\w./-])([\w.+-]+(?:/[\w.+-]+)*)(?![\w./-])""")


def _comment(line: str) -> bool:
    """A line ngspice skips: '*' first, but not '*#' (a command line in ngspice)."""
    t = line.lstrip()
    return t.startswith("*") and not t.startswith("*#")


def _file_key(path: Path, cache: dict, run_dir: Path, depth: int = 0) -> str:
    """A file in a key: the kit's by path, size and time; any other by its lines less comments,
    each with the files it names in turn (includes of includes)."""
    import hashlib
    path = path.resolve()
    if path in cache:
        return cache[path]
    if depth > 8:
        raise CheckError(f"{path}: includes nested deeper than 8 (a loop?)")
    st = path.stat()
    kit = pdk_root()
    if path.is_relative_to(kit):
        key = f"kit:{path.relative_to(kit)}:{st.st_size}:{st.st_mtime_ns}"
    else:
        h = hashlib.sha256()
        for line in path.read_text(errors="replace").splitlines():
            if not _comment(line):
                h.update(_key_line(line, path.parent, run_dir, cache, depth + 1).encode() + b"\n")
        key = f"file:{h.hexdigest()}"
    cache[path] = key
    return key


def _listing(folder: Path, cache: dict) -> set:
    key = ("listing", folder)
    if key not in cache:
        cache[key] = set(os.listdir(folder)) if folder.is_dir() else set()
    return cache[key]


def _key_line(line: str, base: Path, run_dir: Path, cache: dict, depth: int = 0) -> str:
    """One line of a deck or included file as the key holds it: every file it names replaced by
    _file_key (an absolute path; a relative name found in the run folder, where ngspice looks
    first, or else beside the file that names it), the run folder's path by <RUN>."""
    def absolute(mm):
        p = Path(mm.group(1))
        if p.is_file():
            return _file_key(p, cache, run_dir, depth)
        return mm.group(1).replace(str(run_dir), "<RUN>")

    def relative(mm):
        name = mm.group(1)
        for folder in (run_dir, base):
            if "/" in name or name in _listing(folder, cache):
                if (folder / name).is_file():
                    return _file_key(folder / name, cache, run_dir, depth)
        return name
    line = _PATH.sub(absolute, line)
    words = line.split()
    if words and words[0].lower() in _WRITES:                 # names the run writes, not reads
        return line
    return _WORD.sub(relative, line)


def deck_key(deck: Path) -> str:
    """The cache key of a deck run in its folder (the comment block above)."""
    import hashlib
    run_dir = deck.parent.resolve()
    files: dict = {}
    h = hashlib.sha256()
    for line in deck.read_text().splitlines()[1:]:        # ngspice reads line 1 as the title
        if not _comment(line):
            h.update(_key_line(line, run_dir, run_dir, files).encode() + b"\n")
    ngspice = Path(tool("ngspice")).resolve()
    st = ngspice.stat()
    h.update(f"{ngspice}:{st.st_size}:{st.st_mtime_ns}".encode())
    h.update(_file_key(kit_spiceinit(), files, run_dir).encode())
    env = sorted((k, v) for k, v in os.environ.items() if "SPICE" in k.upper())
    h.update(f"{pdk_root()}:OMP_NUM_THREADS=1:{env}".encode())
    return h.hexdigest()


def _outputs(deck: Path, before: dict) -> list[str]:
    """The files of the deck's folder that the run wrote: named in the deck (its wrdata and
    write targets) and new or changed since `before`."""
    text = deck.read_text()
    out = []
    for p in deck.parent.iterdir():
        if p.is_file() and p.name != deck.name and p.name in text \
                and before.get(p.name) != p.stat().st_mtime_ns:
            out.append(p.name)
    return sorted(out)


def _execute(deck: Path) -> tuple[int, str, str]:
    """(exit code, output, where it ran) of ngspice -b on deck, or of the same deck's earlier run
    when FLINDRA_SIM_CACHE is set and holds one (its output files copied into deck's folder)."""
    ngspice = tool("ngspice")
    run_dir = deck.parent
    _put_spiceinit(run_dir)
    env = dict(os.environ)
    env.update(PDK_ROOT=str(pdk_root().parent), PDK=pdk_root().name, OMP_NUM_THREADS="1")
    root = os.environ.get(CACHE_ENV)

    def run() -> tuple[int, str]:
        try:
            proc = subprocess.run([ngspice, "-b", deck.name], cwd=run_dir, env=env,
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except OSError as exc:
            raise CheckError(f"cannot run ngspice: {exc}") from exc
        return proc.returncode, proc.stdout + proc.stderr

    if not root:
        return (*run(), str(run_dir))
    import fcntl
    key = deck_key(deck)
    entry = Path(root) / key[:2] / key
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.parent / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        meta = entry / "meta.json"
        if meta.is_file():
            try:
                m = json.loads(meta.read_text())
                for name in m["files"]:
                    shutil.copyfile(entry / "files" / name, run_dir / name)
                return int(m["code"]), str(m["out"]), str(m["ran_in"])
            except (OSError, ValueError, KeyError, TypeError):
                pass                                      # an unreadable entry: run again
        before = {p.name: p.stat().st_mtime_ns for p in run_dir.iterdir() if p.is_file()}
        code, out = run()
        names = _outputs(deck, before)
        tmp = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=entry.parent))
        (tmp / "files").mkdir()
        for name in names:
            shutil.copyfile(run_dir / name, tmp / "files" / name)
        (tmp / "meta.json").write_text(json.dumps({"code": code, "out": out, "files": names,
                                                   "ran_in": str(run_dir)}))
        if entry.exists():
            shutil.rmtree(entry)
        os.replace(tmp, entry)
        return code, out, str(run_dir)


def run_ngspice(deck: Path) -> str:
    """Run ngspice -b on deck in its folder (with the kit's .spiceinit); return its output (with
    FLINDRA_SIM_CACHE set, an identical deck's earlier output: the log's first line says where
    that run was made)."""
    code, out, ran_in = _execute(deck)
    log = deck.with_suffix(".log")
    if Path(ran_in).resolve() != deck.parent.resolve():
        log.write_text(f"* flindra.sim: the output of the same deck run in {ran_in} "
                       f"({CACHE_ENV})\n{out}")
    else:
        log.write_text(out)
    if code != 0:
        tail = [ln for ln in out.splitlines() if ln.strip()][-3:]
        raise CheckError(f"ngspice exited {code} on {deck.name}: {' | '.join(tail)} (log {log})")
    for bad in ("simulation(s) aborted", "Timestep too small", "doAnalyses:",
                "could not find a valid modelname", "unknown subckt", "Could not find include file"):
        if bad.lower() in out.lower():
            raise CheckError(f"ngspice on {deck.name}: {bad!r} (log {log})")
    if not any(ln.strip() == "FLINDRA_DONE" for ln in out.splitlines()):
        raise CheckError(f"ngspice did not finish the control block of {deck.name} (log {log})")
    return out


def run_icarus(tb: Path, model: Path, flags=()) -> str:
    """Compile the testbench tb with the model (iverilog -g2012 and flags, e.g. -gspecify) and
    run it with vvp in tb's folder; return vvp's output. Each tool's output is kept as
    <tb>.<tool>.log; a tool missing, that cannot run or exits non-zero -> CheckError."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    run_dir = tb.parent
    out_vvp = tb.with_suffix(".vvp")
    log = ""
    for cmd in ([iverilog, *flags, "-g2012", "-o", out_vvp.name, tb.name, str(model)],
                [vvp, "-n", out_vvp.name]):
        try:
            proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL)
        except OSError as exc:
            raise CheckError(f"cannot run {cmd[0]}: {exc}") from exc
        log = proc.stdout + proc.stderr
        tb.with_suffix(f".{Path(cmd[0]).name}.log").write_text(log)
        if proc.returncode != 0:
            raise CheckError(f"{Path(cmd[0]).name} failed on {tb.name}: {log.strip()[-300:]}")
    return log


def parse_results(text: str, keys, where: str = "ngspice output",
                  allow_failed: bool = False) -> dict[str, float]:
    """Values of the FLINDRA_RESULT lines; every key must be there once, finite. allow_failed:
    a key printed without a value (a `.measure` that failed) gives None instead of an error."""
    found: dict[str, str] = {}
    for line in text.splitlines():
        m = _RESULT.match(line.strip())
        if m:
            if m.group(1) in found:
                raise CheckError(f"{where}: {m.group(1)} printed twice")
            found[m.group(1)] = m.group(2)
    values = {}
    for k in keys:
        if k not in found:
            raise CheckError(f"{where}: no value for {k}")
        raw = found[k]
        if not raw and allow_failed:
            values[k] = None
            continue
        if not raw:
            raise CheckError(f"{where}: {k} was not measured (the measurement failed)")
        try:
            v = float(raw)
        except ValueError:
            raise CheckError(f"{where}: {k} = {raw!r} is not a number") from None
        if not math.isfinite(v):
            raise CheckError(f"{where}: {k} = {raw!r} is not finite")
        values[k] = v
    return values


def _applied_temps(text: str) -> set[float]:
    return {float(t) for t in _TEMP.findall(text)}


SWITCH_HINT = ("an inverter's Y must be above {hi:.0%} of VDD with A low and below {lo:.0%} with A "
               "high: check that A reaches the gates, that Y joins the drains of Mn and Mp, and "
               "that the A and Y labels stand on those nets")


def _check_ramp_states(r: dict, vdd: float, where: str) -> None:
    if abs(r["a_top"] - vdd) > 1e-6 * vdd:
        raise CheckError(f"{where}: the ramp top is {r['a_top']} V, not VDD {vdd} V")
    if not (r["y_start"] > HIGH * vdd and r["y_top"] < LOW * vdd and r["y_end"] > HIGH * vdd):
        raise Miss(f"{where}: Y never switched cleanly on the ramp (Y {r['y_start']:.3f} V with A "
                   f"at 0 V, {r['y_top']:.3f} V with A at VDD, {r['y_end']:.3f} V back at 0 V): "
                   + SWITCH_HINT.format(hi=HIGH, lo=LOW))


def _check_ramp_times(r: dict, ramp_s: float, where: str) -> None:
    if not 0 < r["tth"] < ramp_s:
        raise CheckError(f"{where}: Y fell through VDD/2 at {r['tth']} s, not during the up-ramp")
    if not ramp_s < r["ttl"] < 2 * ramp_s:
        raise CheckError(f"{where}: Y rose through VDD/2 at {r['ttl']} s, not during the down-ramp")


def _check_dc_states(r: dict, vdd: float, where: str) -> None:
    tol = 1e-6 * vdd
    for k, want in (("up_a_first", 0.0), ("up_a_last", vdd), ("down_a_first", vdd), ("down_a_last", 0.0)):
        if abs(r[k] - want) > tol:
            raise CheckError(f"{where}: sweep end {k} = {r[k]} V, not {want} V")
    states = (r["up_y_first"] > HIGH * vdd, r["up_y_last"] < LOW * vdd,
              r["down_y_first"] < LOW * vdd, r["down_y_last"] > HIGH * vdd)
    if not all(states):
        raise Miss(f"{where}: Y never switched cleanly in the DC sweep (up-sweep "
                   f"{r['up_y_first']:.3f} -> {r['up_y_last']:.3f} V, down-sweep "
                   f"{r['down_y_first']:.3f} -> {r['down_y_last']:.3f} V): "
                   + SWITCH_HINT.format(hi=HIGH, lo=LOW))


def read_measurement(text: str, method: str, vdd: float, temp_c: float, ramp_s: float,
                     where: str = "ngspice output") -> dict[str, float]:
    """Check and reduce one bench output to {vth, vtl, vh}."""
    if method not in RESULT_KEYS:
        raise CheckError(f"unknown method {method!r}")
    # the states first: a missing threshold of a circuit that never switched says so
    state_keys = [k for k in RESULT_KEYS[method] if k not in ("vth", "vtl", "tth", "ttl")]
    states = parse_results(text, state_keys, where)
    if abs(states["vdd_applied"] - vdd) > 1e-6 * vdd:
        raise CheckError(f"{where}: VDD applied {states['vdd_applied']} V, spec {vdd} V")
    temps = _applied_temps(text)
    if temps != {temp_c}:
        raise CheckError(f"{where}: analysis temperature(s) {sorted(temps)} C, spec {temp_c} C")
    if method == "ramp":
        _check_ramp_states(states, vdd, where)
    else:
        _check_dc_states(states, vdd, where)
    r = parse_results(text, RESULT_KEYS[method], where)
    if method == "ramp":
        _check_ramp_times(r, ramp_s, where)
    for k in ("vth", "vtl"):
        if not 0.0 <= r[k] <= vdd:
            raise CheckError(f"{where}: {k} = {r[k]} V lies outside 0..VDD")
    return {"vth": r["vth"], "vtl": r["vtl"], "vh": r["vth"] - r["vtl"]}


def run_folder(run_dir: Path | None, base: str, prefix: str) -> Path:
    """The run folder of one bench: run_dir as given (made if missing), or a fresh folder under
    runs/<base>/ named from prefix."""
    if run_dir is None:
        where = RUNS / base
        where.mkdir(parents=True, exist_ok=True)
        run_dir = Path(tempfile.mkdtemp(prefix=prefix, dir=where))
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir


def measure(netlist: Path, cell: str, corner: str, method: str, run_dir: Path | None = None) -> dict:
    """VTH, VTL and VH (V) of `cell` in `netlist` at `corner` by `method` ("ramp" or "dc")."""
    run_dir = run_folder(run_dir, "sim", f"{cell}_{corner}_{method}_")
    for old in run_dir.glob(f"{cell}_{corner}_{method}.*"):
        old.unlink()
    deck = render(netlist, cell, corner, method, run_dir)
    out = run_ngspice(deck)
    c = corner_settings(corner)
    b = bench_settings()
    result = read_measurement(out, method, c["vdd"], c["temp_c"], b["ramp_us"] * 1e-6,
                              where=f"{deck.name}")
    deck.with_suffix(".json").write_text(json.dumps(
        {"cell": cell, "corner": corner, "method": method, "netlist": str(netlist),
         "section": c["section"], "vdd": c["vdd"], "temp_c": c["temp_c"], **result}, indent=1) + "\n")
    return result


# --------------------------------------------------------------------------------------------
# verdicts (pure)

def _value(r: dict, key: str, corner: str) -> float:
    if not isinstance(r, dict) or key not in r:
        raise CheckError(f"corner {corner}: no {key}")
    try:
        v = float(r[key])
    except (TypeError, ValueError):
        raise CheckError(f"corner {corner}: {key} = {r[key]!r} is not a number") from None
    if not math.isfinite(v):
        raise CheckError(f"corner {corner}: {key} = {v} is not finite")
    return v


def _vh(r: dict, corner: str) -> float:
    vth, vtl = _value(r, "vth", corner), _value(r, "vtl", corner)
    vh = vth - vtl
    if "vh" in r and abs(_value(r, "vh", corner) - vh) > 1e-9:
        raise CheckError(f"corner {corner}: vh {r['vh']} is not vth - vtl = {vh}")
    return vh


def agreement(ramp: dict, dc: dict, agree_v: float) -> list[tuple[str, float, float, float, bool]]:
    """Per threshold: (term, ramp value, dc value, |difference|, within agree_v)."""
    if not (isinstance(agree_v, (int, float)) and math.isfinite(agree_v) and agree_v > 0):
        raise CheckError(f"agreement tolerance {agree_v!r} is not a positive number")
    rows = []
    for term in ("vth", "vtl"):
        a, b = _value(ramp, term, "ramp"), _value(dc, term, "dc")
        diff = abs(a - b)
        rows.append((term, a, b, diff, diff <= agree_v))
    return rows


def check_agreement(ramp: dict, dc: dict, agree_v: float, corner: str = "") -> None:
    """CheckError unless ramp and DC agree within agree_v on VTH and on VTL: a disagreement
    means at least one measurement cannot be trusted, so the behaviour is undecided."""
    bad = [f"{t} ramp {a:.4f} V vs dc {b:.4f} V (|diff| {d * 1000:.1f} mV)"
           for t, a, b, d, ok in agreement(ramp, dc, agree_v) if not ok]
    if bad:
        raise CheckError(f"corner {corner}: ramp and DC methods disagree by more than "
                         f"{agree_v * 1000:.0f} mV: " + "; ".join(bad))


def judge(results_by_corner: dict, limits: dict, vdd_by_corner: dict | None = None) -> list[Verdict]:
    """Apply the lab limits (fractions of each corner's VDD) to every corner's VTH/VTL.

    hysteresis VTH-VTL >= hysteresis_min*VDD; VTL >= vtl_min*VDD; VTH <= vth_max*VDD;
    |(VTH+VTL)/2 - VDD/2| <= centre_offset_max*VDD. A limit exactly met passes.
    """
    if vdd_by_corner is None:
        vdd_by_corner = vdd_by_corner_from_spec()
    if not results_by_corner:
        raise CheckError("no corner results to judge")
    if not isinstance(limits, dict) or set(limits) != set(LIMIT_KEYS):
        raise CheckError(f"limits must be exactly {', '.join(LIMIT_KEYS)}; got {limits!r}")
    lim = {}
    for k in LIMIT_KEYS:
        try:
            lim[k] = float(limits[k])
        except (TypeError, ValueError):
            raise CheckError(f"limit {k} = {limits[k]!r} is not a number") from None
        if not math.isfinite(lim[k]):
            raise CheckError(f"limit {k} is not finite")
    missing = [c for c in vdd_by_corner if c not in results_by_corner]
    if missing:
        raise CheckError(f"no results for corner(s) {', '.join(missing)}")
    verdicts: list[Verdict] = []
    for corner, r in results_by_corner.items():
        if corner not in vdd_by_corner:
            raise CheckError(f"no VDD for corner {corner}")
        vdd = float(vdd_by_corner[corner])
        if not (math.isfinite(vdd) and vdd > 0):
            raise CheckError(f"VDD of corner {corner} is {vdd}")
        vth, vtl = _value(r, "vth", corner), _value(r, "vtl", corner)
        vh = _vh(r, corner)
        off = abs((vth + vtl) / 2 - vdd / 2)
        hmin, vtlmin = lim["hysteresis_min"] * vdd, lim["vtl_min"] * vdd
        vthmax, offmax = lim["vth_max"] * vdd, lim["centre_offset_max"] * vdd
        verdicts += [
            Verdict(corner, "hysteresis", vh, hmin, vh >= hmin),
            Verdict(corner, "vtl", vtl, vtlmin, vtl >= vtlmin),
            Verdict(corner, "vth", vth, vthmax, vth <= vthmax),
            Verdict(corner, "centre_offset", off, offmax, off <= offmax),
        ]
    return verdicts


# the side of its limit on which each term of judge() must lie
SENSE = {"hysteresis": "at least", "vtl": "at least", "vth": "at most", "centre_offset": "at most"}


def explain(v: Verdict) -> str:
    """A failed verdict in a reason: "tt hysteresis 0.190 V (must be at least 0.240 V)"."""
    return f"{v.corner} {v.term} {versus(v.value, v.limit, SENSE[v.term], 'V')}"


def vdd_by_corner_from_spec() -> dict[str, float]:
    corners = spec()["corners"]
    try:
        return {c: float(v["vdd"]) for c, v in corners.items()}
    except (KeyError, TypeError, ValueError) as exc:
        raise CheckError(f"spec.yaml corners incomplete: {exc}") from exc


def worst(results_by_corner: dict) -> tuple[str, float]:
    """(corner, VH) of the least hysteresis; ties go to the corner name first in order."""
    if not results_by_corner:
        raise CheckError("no corner results")
    pairs = [(_vh(r, c), c) for c, r in results_by_corner.items()]
    vh, corner = min(pairs)
    return corner, vh
