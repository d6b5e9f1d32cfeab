"""fl_tspc_div2_x1: a true-single-phase-clock divide-by-2 as a two-row Flindra slice (klayout.db
only).

Circuit (fl_tspc_div2_x1.cdl; sizes: spec.yaml cells.fl_tspc_div2_x1.sizes): the positive-edge
TSPC flip-flop of Yuan and Svensson ("High-speed CMOS circuit technique", IEEE JSSC 1989) with
its third stage's output QB fed back to its data input, and a static inverter driving Q. The
clocked device of each stage sits next to the stage's output node:
    stage 1 (p stage, X):            MP1 VDD-QB-n1, MP2 n1-CLK-X,  MN1 X-QB-VSS
    stage 2 (precharged n stage, Y): MP3 VDD-CLK-Y, MN3 Y-CLK-n2,  MN2 n2-X-VSS
    stage 3 (n stage, QB):           MP4 VDD-Y-QB,  MN4 QB-CLK-n3, MN5 n3-Y-VSS
    output inverter:                 MP5 VDD-QB-Q,  MN6 Q-QB-VSS
Bodies: VPB (the slice's own NWell, tied to VDD by the N+ tie under the middle rail) and VNB
(the substrate, tied by the column's tap slices).

Two rows (docs/template.md "Taller slices"): row 0 as a one-row slice in R0, row 1 mirrored
above it. Rails: VSS at y = 0, VDD at the middle (one NWell island around it, inside the slice:
the slice ties it itself), VSS at the top. Each row is drawn in its own R0 frame (Slice.row):
NMOS low, PMOS high, a wiring channel between.

Floor plan, columns c0..c10 left to right (stages 2 and 3 in row 0, stage 1 and the output
inverter in row 1):

    row 1 PMOS:  [Q] MP5 [VDD]                   [X]  MP2 [n1]  MP1 [VDD]
    row 1 NMOS:  [Q] MN6 [VSS]                             [VSS] MN1 [X]
    row 0 PMOS:          [QB] MP4 [VDD]       [VDD] MP3 [Y]
    row 0 NMOS:  [QB] MN4 [n3] MN5 [VSS] MN2 [n2] MN3 [Y]
    columns:     c0   c1  c2   c3  c4    c5  c6   c7  c8   c9  c10     then the N+ tie

Three poly lines cross under the middle rail: c1 carries QB from its pad in row 0's channel to
MP5 and MN6; c5 is X, from MN2 through the gaps between the PMOS islands of both rows to its
pad in row 1's channel; c7 is CLK for MN3, MP3 and MP2. In row 0 the c1 line is split: its
lower part is MN4's gate (CLK). Row 0's channel: the CLK wire (c1 to c7, the CLK pin) on the
lower track; on the upper track the QB wire (c0 to c2, QB_WIRE: the feedback to stage 1's data
input) and the Y wire (c3 to c8). Row 1's channel: the QB wire to MN1/MP1's gate (c1 to c9) on
the lower track, the X wire (c5 to c10) on the upper one.

Every dimension is a rule-table value (rules/sg13g2.yaml), a template value (spec.yaml) or
derived from them below; the script refuses to draw what does not fit.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as db

try:
    from flindra import config
except ImportError:  # run from a checkout without the package on the path
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from flindra import config
from flindra import layout as L
from flindra.config import CheckError

CELL = "fl_tspc_div2_x1"
NWELL_TIE_LABEL = "well"          # the kit LVS's ntap1 label (TEXT layer), as in fl_tap

# Each row's PMOS and NMOS Activ islands, left to right, each a chain of (column, "c", net) a
# contacted diffusion, (column, "s", net) a diffusion between two series gates (no contact),
# (column, "g", device) a gate. Columns are shared by both rows and both sides of a row.
CHAINS = {
    (0, "p"): [[(2, "c", "QB"), (3, "g", "MP4"), (4, "c", "VDD")],
               [(6, "c", "VDD"), (7, "g", "MP3"), (8, "c", "Y")]],
    (0, "n"): [[(0, "c", "QB"), (1, "g", "MN4"), (2, "s", "n3"), (3, "g", "MN5"), (4, "c", "VSS"),
                (5, "g", "MN2"), (6, "s", "n2"), (7, "g", "MN3"), (8, "c", "Y")]],
    (1, "p"): [[(0, "c", "Q"), (1, "g", "MP5"), (2, "c", "VDD")],
               [(6, "c", "X"), (7, "g", "MP2"), (8, "s", "n1"), (9, "g", "MP1"), (10, "c", "VDD")]],
    (1, "n"): [[(0, "c", "Q"), (1, "g", "MN6"), (2, "c", "VSS")],
               [(8, "c", "VSS"), (9, "g", "MN1"), (10, "c", "X")]],
}
DEVICES = ("MP1", "MP2", "MP3", "MP4", "MP5", "MN1", "MN2", "MN3", "MN4", "MN5", "MN6")


def sizes() -> dict[str, tuple[int, int]]:
    """Device -> (W, L) in dbu from spec.yaml cells.fl_tspc_div2_x1.sizes."""
    table = config.spec()["cells"][CELL].get("sizes")
    if not isinstance(table, dict):
        raise CheckError(f"spec.yaml cells.{CELL}.sizes missing")
    out = {}
    for dev in DEVICES:
        if dev not in table:
            raise CheckError(f"spec.yaml cells.{CELL}.sizes has no {dev}")
        out[dev] = (L.um(table[dev]["w"]), L.um(table[dev]["l"]))
    return out


class Geometry:
    """Positions in dbu: columns x (shared by both rows), per row the y of Activ and tracks."""

    def __init__(self, s: L.Slice):
        r, P = L.rule, L.pitches()
        self.size = sizes()
        lg = {l for _w, l in self.size.values()}
        if len(lg) != 1:
            raise CheckError(f"{CELL} draws one gate length; sizes give {sorted(lg)} dbu")
        self.lg = lg.pop()
        if self.lg < r("Gat_a"):
            raise CheckError("gate length below Gat.a")
        half = r("Cnt_a") // 2
        self.half = half
        self.pad_half = half + P.m1_endcap               # a contact's Metal1 pad, half width
        self.ppad = half + r("Cnt_d")                    # a poly pad around a gate contact, half
        self.tw = r("Cnt_a") + 2 * P.m1_endcap            # a wire over a row of contacts
        rail_lo, rail_hi = s.rail_inner()

        # -- columns (x) ---------------------------------------------------------------------
        g = max(P.cont_to_gate, half + r("Cnt_f") + self.lg // 2)        # contact to gate
        # a contacted gate pad next to another net's contact line crossing its track: M1.b
        pad_gap = P.m1_cont_half + r("M1_b") + self.pad_half
        # a poly line passing the end of a neighbouring column's Activ: Gat.d
        by_act = L.grid_ceil(P.cont_to_act + r("Gat_d") + self.lg / 2)
        # a gate pad beside a neighbouring column's Activ: Gat.d for the pad, Cnt.e for its contact
        pad_by_act = max(L.grid_ceil(self.ppad + r("Gat_d") + P.cont_to_act),
                         half + r("Cnt_e") + P.cont_to_act)
        steps = {1: pad_gap,            # c0's QB (row 0) / Q (row 1) line beside c1's pads
                 2: max(g, by_act, pad_by_act),   # c1's QB line and pad beside row 0's MP4 island
                 3: pad_gap,            # the Y pad on c3 beside c2's QB line, upper track
                 4: g,
                 5: max(g, by_act),     # c5 (X) through the gaps between the PMOS islands
                 6: max(g, by_act),
                 7: g,
                 8: pad_gap,            # c8's Y line beside the CLK pad on c7
                 9: max(g, by_act),     # MN1's contact regions (wider than MN1) beside its gate
                 10: pad_gap}           # c10's X line (row 1) beside the QB pad on c9
        left = L.grid_ceil(max(r("NW_c"), L.grid_ceil(r("Act_b") / 2)) + P.cont_to_act)
        self.x = [left]
        for i in range(1, 11):
            self.x.append(L.on_grid(self.x[-1] + steps[i], "column"))
        # the N+ tie under the middle VDD rail, right of the c7 line (the last one crossing the
        # middle; Gat.d), NW.e inside the NWell's right edge
        self.tie_x = (L.grid_ceil(self.x[7] + self.lg / 2 + r("Gat_d")), s.w - r("NW_e"))
        if L.cont_count(self.tie_x[1] - self.tie_x[0]) < 1:
            raise CheckError(f"{CELL}: no room for the N+ tie right of the CLK poly line")
        # the rightmost PMOS Activ stays NW.c inside the NWell's right edge
        if self.x[10] + P.cont_to_act > s.w - r("NW_c"):
            raise CheckError(f"{CELL} needs {self.x[10] + P.cont_to_act + r('NW_c')} dbu, the "
                             f"slice is {s.w} dbu wide")

        # -- rows (y, in a row's own frame) ------------------------------------------------------
        self.yn0 = rail_lo + r("M1_b") + P.m1_endcap - r("Cnt_c")
        self.yp1 = min(L.tpl("psd_top") - r("pSD_i"), rail_hi - r("M1_b") - P.m1_endcap + r("Cnt_c"))
        # how far a row's NMOS contact lines may reach up and its PMOS lines down (set by _row:
        # where a channel holds two tracks, a wide device gets fewer contacts)
        self.m1_limit: dict[tuple[int, str], int] = {}
        self.row = {j: self._row(j) for j in (0, 1)}
        self.check_template(s)

    def w(self, dev: str) -> int:
        return self.size[dev][0]

    def gates_of(self, j: int, side: str, cols=None) -> list[str]:
        return [d for chain in CHAINS[(j, side)] for i, k, d in chain
                if k == "g" and (cols is None or i in cols)]

    def top_n(self, j: int, cols=None) -> int:
        return self.yn0 + max(self.w(d) for d in self.gates_of(j, "n", cols))

    def bot_p(self, j: int, cols=None) -> int:
        ws = [self.w(d) for d in self.gates_of(j, "p", cols)]
        return self.yp1 - max(ws) if ws else self.yp1

    def _row(self, j: int) -> dict:
        r = L.rule
        tw, ppad, half = self.tw, self.ppad, self.half
        n_top = self.top_n(j)
        one = self.yn0 + r("Cnt_c") + r("Cnt_a") + L.pitches().m1_endcap   # one NMOS contact's line
        # the lower track: a gate contact on it Cnt.e above the NMOS Activ; the NMOS contact
        # lines end M1.b below it (a wide device gets fewer contacts, at least one)
        lo = max(one + r("M1_b"), n_top + r("Cnt_e") - (tw - r("Cnt_a")) // 2)
        self.m1_limit[(j, "n")] = lo - r("M1_b")
        if j == 0:
            # the upper track: M1.b above the lower one, and the two pads of the split c1 line
            # Gat.b apart
            hi = lo + max(tw + r("M1_b"), 2 * ppad + r("Gat_b"))
        else:
            hi = lo + tw + r("M1_b")
        # the PMOS contact lines end M1.b above the upper track
        self.m1_limit[(j, "p")] = hi + tw + r("M1_b")
        c_hi = hi + tw // 2
        if j == 0:
            # the Y pad on c3 under MP4 (the QB pad on c1 stands beside the PMOS Activ, Gat.d
            # and Cnt.e apart by its column step)
            need = [(c_hi + half + r("Cnt_e"), self.bot_p(0, (3,)), "Cnt.e: the Y gate contact to MP4's Activ")]
        else:
            # the X pad on c5 beside MP2's drain island (c6): above it by Gat.d (the pad) and so
            # that its contact keeps Cnt.e across the corner
            dx = self.x[6] - L.pitches().cont_to_act - (self.x[5] + half)
            dy = 0 if dx >= r("Cnt_e") else L.grid_ceil(math.sqrt(r("Cnt_e") ** 2 - dx ** 2))
            need = [(c_hi + ppad + r("Gat_d"), self.bot_p(1, (7,)), "Gat.d: the X pad to MP2's Activ"),
                    (c_hi + half + dy, self.bot_p(1, (7,)), "Cnt.e: the X gate contact to MP2's Activ")]
        for want, have, what in need:
            if want > have:
                raise CheckError(f"{CELL} row {j}: the wiring channel is too low ({what}): "
                                 f"{want - have} dbu short; narrower devices or a taller row")
        out = {"t_lo": (lo, lo + tw), "t_hi": (hi, hi + tw)}
        # every contact column must keep at least one contact inside those limits
        for side in ("n", "p"):
            for i in self.contact_cols(j, side):
                self.cont_ys(j, side, i)
        return out

    def chain_of(self, j: int, side: str, col: int) -> tuple[list, int]:
        for chain in CHAINS[(j, side)]:
            for n, (i, _k, _d) in enumerate(chain):
                if i == col:
                    return chain, n
        raise CheckError(f"{CELL}: no column {col} in row {j} {side}")

    def contact_cols(self, j: int, side: str) -> list[int]:
        return [i for chain in CHAINS[(j, side)] for i, k, _n in chain if k == "c"]

    def diff_w(self, j: int, side: str, col: int) -> int:
        """Width of a diffusion column where its contacts sit: the smaller of its gate
        neighbours' widths, and for a contact column at least one contact row (Cnt.a + 2 Cnt.c:
        a narrower device gets a wider contact region, drawn by activ())."""
        chain, at = self.chain_of(j, side, col)
        ws = [self.w(chain[n][2]) for n in (at - 1, at + 1) if 0 <= n < len(chain) and chain[n][1] == "g"]
        if chain[at][1] == "c":
            return max(min(ws), L.rule("Cnt_a") + 2 * L.rule("Cnt_c"))
        return min(ws)

    def cont_ys(self, j: int, side: str, col: int) -> list[int]:
        """Contact centres of a diffusion column: NMOS from the bottom, PMOS from the top, as
        many as fit in the width and keep their line inside m1_limit (at least one)."""
        wd = self.diff_w(j, side, col)
        e = self.half + L.pitches().m1_endcap
        limit = self.m1_limit.get((j, side))
        if side == "n":
            ys = L.cont_centres(self.yn0, self.yn0 + wd, "low")
            keep = [y for y in ys if limit is None or y + e <= limit]
        else:
            ys = L.cont_centres(self.yp1 - wd, self.yp1, "high")
            keep = [y for y in ys if limit is None or y - e >= limit]
        if not keep:
            raise CheckError(f"{CELL} row {j}: no {side.upper()}MOS contact of column {col} "
                             "fits beside the wiring channel")
        return keep

    def cont_m1(self, j: int, side: str, col: int) -> tuple[int, int]:
        ys = self.cont_ys(j, side, col)
        e = self.half + L.pitches().m1_endcap
        return ys[0] - e, ys[-1] + e

    def check_template(self, s: L.Slice) -> None:
        """The template's fixed NWell/pSD edges must suit the rows (else: CheckError)."""
        r = L.rule
        nw, pb, pt = L.tpl("nwell_bottom"), L.tpl("psd_bottom"), L.tpl("psd_top")
        for j in (0, 1):
            n_top, p_bot = self.top_n(j), self.bot_p(j)
            need = [
                (nw <= p_bot - r("NW_c"), "NW.c: NWell enclosure of the PMOS Activ"),
                (nw >= n_top + r("NW_d"), "NW.d: NWell space to the NMOS Activ"),
                (pb <= p_bot - r("pSD_i"), "pSD.i: pSD enclosure of the PFET gates"),
                (pt >= self.yp1 + r("pSD_i"), "pSD.i: pSD enclosure of the PFET gates"),
                (pb >= n_top + r("pSD_j"), "pSD.j: pSD space to the NFET gates"),
            ]
            for ok, what in need:
                if not ok:
                    raise CheckError(f"template does not fit {CELL} row {j}: {what}")


def activ(s: L.Slice, g: Geometry) -> None:
    """Each island's Activ: every gate's own width, NMOS from the row's NMOS bottom up, PMOS from
    the row's PMOS top down. Between two gates of different widths the step lies Act.c past the
    wider gate (its drain/source extension) and Gat.d before the narrower gate's end cap; the
    column's contacts sit in the narrower width, where both sides' Activ is."""
    r = L.rule
    ca = L.pitches().cont_to_act
    hl = g.lg // 2
    x = g.x
    for (j, side), chains in CHAINS.items():
        s.row(j)
        for chain in chains:
            for n, (i, kind, name) in enumerate(chain):
                if kind != "g":
                    continue
                bounds = []
                for d in (-1, 1):
                    k = chain[n + d][0]                    # the diffusion column beside the gate
                    if not 0 <= n + 2 * d < len(chain):
                        bounds.append(x[k] + d * ca)       # an island's end: its outer edge
                        continue
                    far, other = chain[n + 2 * d][0], chain[n + 2 * d][2]
                    wa, wb = g.w(name), g.w(other)
                    if wa == wb:
                        bounds.append(x[k])
                    elif wa > wb:                          # this gate is the wider: Act.c past it
                        step = x[i] + d * (hl + r("Act_c"))
                        step = L.grid_ceil(step) if d > 0 else L.grid_floor(step)
                        if d * (x[far] - d * (hl + r("Gat_d")) - step) < 0:
                            raise CheckError(f"{CELL}: no room for the Activ step between {name} "
                                             f"and {other} (Act.c, Gat.d)")
                        bounds.append(step)
                    else:                                  # the neighbour is wider: its step
                        step = x[far] - d * (hl + r("Act_c"))
                        bounds.append(L.grid_floor(step) if d > 0 else L.grid_ceil(step))
                wd = g.w(name)
                if side == "n":
                    s.rect("Activ", bounds[0], g.yn0, bounds[1], g.yn0 + wd)
                else:
                    s.rect("Activ", bounds[0], g.yp1 - wd, bounds[1], g.yp1)
            # a contact region wider than its gates: a contact row's Activ around the column,
            # Gat.d clear of the neighbouring gates' end caps
            for n, (i, kind, _net) in enumerate(chain):
                if kind != "c":
                    continue
                wd = g.diff_w(j, side, i)
                gates_w = [g.w(chain[k][2]) for k in (n - 1, n + 1) if 0 <= k < len(chain)]
                if wd <= min(gates_w):
                    continue
                for k in (n - 1, n + 1):
                    if 0 <= k < len(chain) and abs(x[i] - x[chain[k][0]]) - ca - hl < r("Gat_d"):
                        raise CheckError(f"{CELL}: the contact region of column {i} is closer than "
                                         f"Gat.d to {chain[k][2]}'s gate")
                if side == "n":
                    s.rect("Activ", x[i] - ca, g.yn0, x[i] + ca, g.yn0 + wd)
                else:
                    s.rect("Activ", x[i] - ca, g.yp1 - wd, x[i] + ca, g.yp1)
    s.whole()


def contacts(s: L.Slice, g: Geometry) -> None:
    """Contacts of every contacted diffusion column, in the smaller neighbour's width."""
    for (j, side) in CHAINS:
        s.row(j)
        for i in g.contact_cols(j, side):
            for cy in g.cont_ys(j, side, i):
                s.cont(g.x[i], cy)
    s.whole()


def gate_pad(s: L.Slice, g: Geometry, x: int, y: int) -> None:
    s.rect("GatPoly", x - g.ppad, y - g.ppad, x + g.ppad, y + g.ppad)
    s.cont(x, y)


def gates(s: L.Slice, g: Geometry) -> None:
    """GatPoly, in the slice's frame where a line crosses the middle rail."""
    r = L.rule
    hl = g.lg // 2
    cap = r("Gat_c")
    x = g.x
    r0, r1 = g.row[0], g.row[1]

    def mid(t):
        return (t[0] + t[1]) // 2

    up = L.row_trans(1, s.row_h)                      # row 1's frame -> the slice's

    def y1(y: int) -> int:
        return (up * db.Point(0, y)).y

    nend, pend = g.yn0 - cap, g.yp1 + cap
    s.whole()
    # c1: MN4 (CLK) up to its pad on row 0's lower track; above it the QB line from its pad on
    # row 0's upper track across the middle rail through MP5 and MN6 to row 1's NMOS end cap,
    # with its pad on row 1's lower track
    s.rect("GatPoly", x[1] - hl, nend, x[1] + hl, mid(r0["t_lo"]))
    gate_pad(s, g, x[1], mid(r0["t_lo"]))
    s.rect("GatPoly", x[1] - hl, mid(r0["t_hi"]), x[1] + hl, y1(nend))
    gate_pad(s, g, x[1], mid(r0["t_hi"]))
    gate_pad(s, g, x[1], y1(mid(r1["t_lo"])))
    # c3: MN5/MP4 (Y) in row 0, its pad on the upper track
    s.rect("GatPoly", x[3] - hl, nend, x[3] + hl, pend)
    gate_pad(s, g, x[3], mid(r0["t_hi"]))
    # c5: X from MN2 across the middle rail to its pad on row 1's upper track
    s.rect("GatPoly", x[5] - hl, nend, x[5] + hl, y1(mid(r1["t_hi"])))
    gate_pad(s, g, x[5], y1(mid(r1["t_hi"])))
    # c7: CLK from MN3 through MP3, across the middle rail, through MP2 to its end cap in row 1;
    # the CLK pad on row 0's lower track
    s.rect("GatPoly", x[7] - hl, nend, x[7] + hl, y1(g.bot_p(1, (7,)) - cap))
    gate_pad(s, g, x[7], mid(r0["t_lo"]))
    # c9: MP1/MN1 (QB) in row 1, its pad on the lower track
    s.row(1)
    s.rect("GatPoly", x[9] - hl, nend, x[9] + hl, pend)
    gate_pad(s, g, x[9], mid(r1["t_lo"]))
    s.whole()


def wires(s: L.Slice, g: Geometry) -> None:
    """Metal1: the contact columns' lines and straps, the channel wires and the pins."""
    P = L.pitches()
    m = P.m1_cont_half
    x = g.x
    rh = s.row_h
    ph = g.pad_half

    def vline(i: int, y0: int, y1: int):
        return s.rect("Metal1", x[i] - m, y0, x[i] + m, y1)

    r0, r1 = g.row[0], g.row[1]
    s.row(0)
    n = {i: g.cont_m1(0, "n", i) for i in g.contact_cols(0, "n")}
    p = {i: g.cont_m1(0, "p", i) for i in g.contact_cols(0, "p")}
    lo, hi = r0["t_lo"], r0["t_hi"]
    vline(4, 0, n[4][1])                             # MN5/MN2 source -> VSS
    vline(4, p[4][0], rh)                            # MP4 source -> VDD
    vline(6, p[6][0], rh)                            # MP3 source -> VDD
    vline(0, n[0][0], hi[1])                         # QB: MN4 drain up to the upper track
    vline(2, hi[0], p[2][1])                         # QB: MP4 drain down to the upper track
    vline(8, n[8][0], p[8][1])                       # Y: MN3 and MP3 drains
    # QB_WIRE: QB (MN4, MP4 drains) to the QB line's pad on c1, stage 1's data input
    QB_WIRE = (x[0] - m, hi[0], x[2] + m, hi[1])
    s.rect("Metal1", *QB_WIRE)
    s.rect("Metal1", x[3] - ph, hi[0], x[8] + m, hi[1])              # Y: to its gate pad on c3
    clk = s.rect("Metal1", x[1] - ph, lo[0], x[7] + ph, lo[1])       # CLK: pads on c1 and c7
    s.pin("CLK", clk, x=L.grid_floor((x[3] + x[4]) // 2))
    s.row(1)
    n = {i: g.cont_m1(1, "n", i) for i in g.contact_cols(1, "n")}
    p = {i: g.cont_m1(1, "p", i) for i in g.contact_cols(1, "p")}
    lo, hi = r1["t_lo"], r1["t_hi"]
    vline(2, 0, n[2][1])                             # MN6 source -> VSS
    vline(2, p[2][0], rh)                            # MP5 source -> VDD
    vline(8, 0, n[8][1])                             # MN1 source -> VSS
    vline(10, p[10][0], rh)                          # MP1 source -> VDD
    q_line = vline(0, n[0][0], p[0][1])              # Q
    vline(10, n[10][0], hi[1])                       # X: MN1 drain up to the upper track
    vline(6, hi[0], p[6][1])                         # X: MP2 drain down to the upper track
    s.rect("Metal1", x[5] - ph, hi[0], x[10] + m, hi[1])             # X: to its gate pad on c5
    s.rect("Metal1", x[1] - ph, lo[0], x[9] + ph, lo[1])             # QB: pads on c1 and c9
    s.pin("Q", q_line, y=L.grid_floor((lo[0] + lo[1]) // 2))
    s.whole()


def nwell_tie(s: L.Slice, g: Geometry) -> tuple[int, int, int, int]:
    """The N+ tie of the slice's own NWell island, under the middle VDD rail: one contact row
    (Cnt.a + 2 Cnt.c high) centred on the rail, no pSD (the rows' pSD ends pSD.d1 from it),
    the kit's "well" label on it (ntap1 for the kit LVS). Returns its Activ box."""
    r = L.rule
    height = r("Cnt_a") + 2 * r("Cnt_c")
    ymid = s.row_h
    box = (g.tie_x[0], ymid - height // 2, g.tie_x[1], ymid + height // 2)
    gap = min(box[1] - L.tpl("psd_top"), (2 * s.row_h - L.tpl("psd_top")) - box[3])
    if gap < r("pSD_d1"):
        raise CheckError(f"pSD.d1: the N+ tie is {gap} dbu from the rows' pSD")
    s.rect("Activ", *box)
    s.cont_row(ymid, box[0], box[2])
    s.label("TEXT", NWELL_TIE_LABEL, L.grid_floor((box[0] + box[2]) // 2), ymid)
    return box


def tie_area_perimeter(s: L.Slice | None = None) -> tuple[float, float]:
    """A (um2) and P (um) of the N+ tie's Activ, as the kit's LVS measures them (ntap1)."""
    s = s or L.Slice(CELL)
    g = Geometry(s)
    r = L.rule
    d = L.dbu_um()
    w = (g.tie_x[1] - g.tie_x[0]) * d
    h = (r("Cnt_a") + 2 * r("Cnt_c")) * d
    return round(w * h, 6), round(2 * (w + h), 6)


def build() -> L.Slice:
    s = L.Slice(CELL)
    if s.rows != 2:
        raise CheckError(f"{CELL} is drawn in two rows; spec.yaml says {s.rows}")
    s.frame()
    g = Geometry(s)
    activ(s, g)
    contacts(s, g)
    gates(s, g)
    wires(s, g)
    nwell_tie(s, g)
    return s


if __name__ == "__main__":
    if "--tie-params" in sys.argv:
        a, p = tie_area_perimeter()
        print(f"ntap1: A={a} um2 P={p} um")
        raise SystemExit(0)
    L.generator_main(build, CELL)
