"""fl_div23_x1: a 2/3 prescaler of true-single-phase-clock stages as a four-row Flindra slice
(klayout.db only).

Circuit (fl_div23_x1.cdl; sizes: spec.yaml cells.fl_div23_x1.sizes): two positive-edge TSPC
flip-flops of Yuan and Svensson ("High-speed CMOS circuit technique", IEEE JSSC 1989) in the
variant of fl_tspc_div2_x1 (the clocked device of each stack next to the stage's output), the
modulus gating merged into the first stage of F1:
    F1 stage 1 (X1):  MP1 VDD-QB1-n1a, MP2 n1a-Q2-n1b, MP3 n1a-MC-n1b, MP4 n1b-CLK-X1,
                      MN1 X1-QB1-VSS, MN3 X1-MC-n1c, MN2 n1c-Q2-VSS
    F1 stage 2 (Y1):  MP5 VDD-CLK-Y1,  MN4 Y1-CLK-n2,  MN5 n2-X1-VSS
    F1 stage 3 (QB1): MP6 VDD-Y1-QB1,  MN6 QB1-CLK-n3, MN7 n3-Y1-VSS
    F2 stage 1 (X2):  MP7 VDD-QB1-m1,  MP8 m1-CLK-X2,  MN8 X2-QB1-VSS
    F2 stage 2 (Y2):  MP9 VDD-CLK-Y2,  MN9 Y2-CLK-m2,  MN10 m2-X2-VSS
    F2 stage 3 (QB2): MP10 VDD-Y2-QB2, MN11 QB2-CLK-m3, MN12 m3-Y2-VSS
    inverters:        MP11/MN13 Q2 = !QB2 (internal), MP12/MN14 Q = !QB2 (the pin)
(MN3, gate MC, sits next to X1 and MN2, gate Q2, next to VSS: the CDL's header says why.)
Bodies: the slice's own NWell islands, each tied to VDD by an N+ tie under its VDD rail, and
VNB (the substrate, tied by the column's tap slices). The two islands are two nets to the kit's
LVS: VPB, the body pin, is the island of rows 0-1 (around VDD 3.78: MP7 to MP12), VPB_1 the
island of rows 2-3 (around VDD 11.34: MP1 to MP6), as the CDL's RNTAP lines bottom-up;
`--tie-params` prints each tie's A and P, bottom-up.

Four rows (docs/template.md "Taller slices"), each drawn in its own R0 frame (Slice.row): NMOS
low, PMOS high, a wiring channel of two Metal1 tracks between. Rails bottom-up: VSS, VDD, VSS,
VDD, VSS; rows 0-1 and rows 2-3 each share an NWell island around their VDD rail.

    row 3 (MX): F1 stages 2 and 3 (as the lab-3 slice's row 0)
                - VDD 11.34, the N+ tie of rows 2-3 -
    row 2 (R0): F1 stage 1 with the modulus gating
                - VSS 7.56 -
    row 1 (MX): F2 stage 1 and the two inverters
                - VDD 3.78, the N+ tie of rows 0-1 -
    row 0 (R0): F2 stages 2 and 3 (the lab-3 slice's row 0, mirrored)

Wiring is Metal1 and GatPoly only (no Metal2, no Via1), so every net that reaches another row
crosses a rail as a vertical GatPoly line, through the gaps between the Activ islands or as the
gate of the devices it meets:
- across VDD 3.78: CLK (e1/d3), X2 (from its pad in row 1 to MN10), QB2 (from its pad in row 0
  to the inverters' gates);
- across VSS 7.56: QB1 (d1/a1: MN8, MP7 and, in row 2, MN1, MP1), Q2 (from its pad in row 1 to
  MN2, MP2) and CLK. Under this rail the two rows' NMOS face each other, and between their
  Activ CLK jogs right (from row 1's d3 to row 2's b1) and Q2 left (from d11 to b5, where the
  columns leave d11 right of b5);
- across VDD 11.34: QB1 (from its pad in row 3), X1 (from its pad in row 2 to MN5), CLK.
Row 2 joins its PMOS internal nodes with two Metal1 strips inside the PMOS Activ area: n1a at
the top (a2 to b4) and n1b below it (b2 to b6), so its channel only carries X1 and MC. Its NMOS
pair keeps the gate columns of the PMOS it shares a gate with (MC on b3, Q2 on b5, straight
lines): with MN3 next to X1 that puts X1's NMOS contact on b2, next to MP4's X1 contact (b0),
so X1's channel wire runs from a2 to b2 only, and MN2's source on b6 goes straight to VSS.

CLK is one GatPoly line from row 0's NMOS end cap to row 3's (about 14.7 um up, plus the 1.2
um jog under VSS 7.56), with a Metal1 wire in rows 0 and 3 joining its two pads there. Metal1
cannot strap it: between two of its gates the line either crosses a rail (Metal1 itself) or
runs over Activ as a gate, so a Metal1 strap in a channel would bypass only the line's short
stretch in that channel. The CLK pin is in row 0, beside MN9, where the /3 critical path starts
(CLK rising -> Y2 -> QB2 -> Q2 falling -> X1 rising).

Q's line (d6) lies under the D pass-through; a Metal1 stub on row 1's upper track carries Q
right to the next Metal2 track a router can reach (layout.access_tracks), where a Via1 fits.

Columns, each row left to right (names: e = row 0, d = row 1, a/b = row 2, c = row 3):

    row 3 PMOS:              [QB1] MP6 [VDD]       [VDD] MP5 [Y1]
    row 3 NMOS:  [QB1] MN6 [n3] MN7 [VSS] MN5 [n2] MN4 [Y1]
                 c0    c1   c2   c3  c4    c5  c6   c7  c8
    row 2 PMOS:  [VDD] MP1 [n1a]      [X1] MP4 [n1b] MP3 [n1a] MP2 [n1b]
    row 2 NMOS:  [VSS] MN1 [X1]                 [X1] MN3 [n1c] MN2 [VSS]
                 a0    a1   a2   gx   b0   b1   b2    b3   b4    b5   b6
    row 1 PMOS:  [VDD] MP7 [m1] MP8 [X2]      [Q] MP12 [VDD] MP11 [Q2]
    row 1 NMOS:  [VSS] MN8 [X2]               [Q] MN14 [VSS] MN13 [Q2]
                 d0    d1   d2   d3  d4   d5  d6   d7   d8    d9   d10  d11
    row 0 PMOS:  [Y2] MP9 [VDD]       [VDD] MP10 [QB2]
    row 0 NMOS:  [Y2] MN9 [m2] MN10 [VSS] MN12 [m3] MN11 [QB2]
                 e0   e1   e2   e3   e4    e5   e6   e7   e8

Lines that cross a VDD rail, and QB1, share their x: QB1 d1 = a1 = c1, X1 gx = c5, CLK b1 = c7
(rows 2, 3) and e1 = d3 (rows 0, 1), X2 e3 = d5, QB2 e7 = d9. The columns are found by pushing
each row's columns right, from their least steps, until every shared x holds. In row 1 the
QB2 line (d9, MP11/MN13's gate) reaches MP12/MN14's gate (d7) by a GatPoly bridge in the
channel. Every dimension is a rule-table value (rules/sg13g2.yaml), a template value
(spec.yaml) or derived from them below; the script refuses to draw what does not fit.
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

CELL = "fl_div23_x1"
ROWS = 4                          # the floor plan below is drawn for four rows
NWELL_TIE_LABEL = "well"          # the kit LVS's ntap1 label (TEXT layer), as in fl_tap

# Each row's PMOS and NMOS Activ islands, left to right, each a chain of (column, "c", net) a
# contacted diffusion, (column, "s", net) a diffusion between two series gates (no contact),
# (column, "g", device) a gate.
CHAINS = {
    (0, "p"): [[("e0", "c", "Y2"), ("e1", "g", "MP9"), ("e2", "c", "VDD")],
               [("e4", "c", "VDD"), ("e5", "g", "MP10"), ("e6", "c", "QB2")]],
    (0, "n"): [[("e0", "c", "Y2"), ("e1", "g", "MN9"), ("e2", "s", "m2"), ("e3", "g", "MN10"),
                ("e4", "c", "VSS"), ("e5", "g", "MN12"), ("e6", "s", "m3"), ("e7", "g", "MN11"),
                ("e8", "c", "QB2")]],
    (1, "p"): [[("d0", "c", "VDD"), ("d1", "g", "MP7"), ("d2", "s", "m1"), ("d3", "g", "MP8"),
                ("d4", "c", "X2")],
               [("d6", "c", "Q"), ("d7", "g", "MP12"), ("d8", "c", "VDD"), ("d9", "g", "MP11"),
                ("d10", "c", "Q2")]],
    (1, "n"): [[("d0", "c", "VSS"), ("d1", "g", "MN8"), ("d2", "c", "X2")],
               [("d6", "c", "Q"), ("d7", "g", "MN14"), ("d8", "c", "VSS"), ("d9", "g", "MN13"),
                ("d10", "c", "Q2")]],
    (2, "p"): [[("a0", "c", "VDD"), ("a1", "g", "MP1"), ("a2", "c", "n1a")],
               [("b0", "c", "X1"), ("b1", "g", "MP4"), ("b2", "c", "n1b"), ("b3", "g", "MP3"),
                ("b4", "c", "n1a"), ("b5", "g", "MP2"), ("b6", "c", "n1b")]],
    (2, "n"): [[("a0", "c", "VSS"), ("a1", "g", "MN1"), ("a2", "c", "X1")],
               [("b2", "c", "X1"), ("b3", "g", "MN3"), ("b4", "s", "n1c"), ("b5", "g", "MN2"),
                ("b6", "c", "VSS")]],
    (3, "p"): [[("c2", "c", "QB1"), ("c3", "g", "MP6"), ("c4", "c", "VDD")],
               [("c6", "c", "VDD"), ("c7", "g", "MP5"), ("c8", "c", "Y1")]],
    (3, "n"): [[("c0", "c", "QB1"), ("c1", "g", "MN6"), ("c2", "s", "n3"), ("c3", "g", "MN7"),
                ("c4", "c", "VSS"), ("c5", "g", "MN5"), ("c6", "s", "n2"), ("c7", "g", "MN4"),
                ("c8", "c", "Y1")]],
}
DEVICES = tuple([f"MP{i}" for i in range(1, 13)] + [f"MN{i}" for i in range(1, 15)])

# Row 2's PMOS contacts that join a Metal1 strip inside the PMOS area instead of a line down to
# the channel: the top strip (n1a) and the one below it (n1b); X1's PMOS contact (b0) stands
# below the top strip too.
STRIP_TOP = ("a2", "b4")
STRIP_LOW = ("b2", "b6")


def sizes() -> dict[str, tuple[int, int]]:
    """Device -> (W, L) in dbu from spec.yaml cells.fl_div23_x1.sizes."""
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
    """Positions in dbu: each row's columns x, and per row the y of its Activ and tracks."""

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
        # beside a gate narrower than one contact row (Cnt.a + 2 Cnt.c) the contact region is
        # wider than the gate: it keeps Gat.d from the gate (activ_boxes)
        one_row = r("Cnt_a") + 2 * r("Cnt_c")

        def beside(dev: str) -> int:
            return max(g, by_act) if self.size[dev][0] < one_row else g

        # each row's columns in order, each with its least step from the previous one (why)
        steps = {
            0: [("e0", None),
                ("e1", pad_gap),               # e0's Y2 line beside the CLK pad on e1 (lower track)
                ("e2", g),
                ("e3", max(g, by_act)),        # e3 (X2) through the gap between the PMOS islands
                ("e4", max(g, by_act)),
                ("e5", g),
                ("e6", pad_gap),               # the Y2 pad on e5 beside e6's QB2 line (upper track)
                ("e7", max(g, by_act)),        # e7 (QB2) past MP10's island; its pad: checked below
                ("e8", pad_gap)],              # e8's QB2 line beside the CLK pad on e7 (lower track)
            1: [("d0", None), ("d1", beside("MN8")), ("d2", beside("MN8")),
                ("d3", max(g, by_act)),        # d3 (CLK) past MN8's X2 contact, down to the rail
                ("d4", g),
                ("d5", max(g, by_act)),        # d5 (X2) past MP8's X2 island up to the rail
                ("d6", max(pad_gap, pad_by_act)),   # the X2 pad on d5 beside d6's Q line
                ("d7", beside("MN14")),       # MN14 is narrower than a contact row: Gat.d
                ("d8", beside("MN14")),       # from the Q and VSS contact regions beside it
                ("d9", g), ("d10", g),
                ("d11", max(g, by_act))],      # d11 (Q2) past the Q2 contacts down to the rail
            2: [("a0", None), ("a1", beside("MN1")), ("a2", beside("MN1")),
                ("gx", max(g, by_act)),        # gx (X1) past MP1's island up to the rail
                ("b0", max(g, by_act)),
                ("b1", g),
                ("b2", max(g, by_act)),        # b1 (CLK) past MN3's X1 contact down to the rail
                ("b3", g), ("b4", g), ("b5", g),
                ("b6", beside("MN2"))],        # MN2 (narrow) beside b6's VSS contact region
            3: [("c0", None),
                ("c1", pad_gap),               # c0's QB1 line beside the pads on c1
                ("c2", max(g, by_act)),        # c1's QB1 line past MP6's island; its pad: checked
                ("c3", pad_gap),               # the Y1 pad on c3 beside c2's QB1 line
                ("c4", g),
                ("c5", max(g, by_act)),        # c5 (X1) through the gap between the PMOS islands
                ("c6", max(g, by_act)),
                ("c7", g),
                ("c8", pad_gap)],              # c8's Y1 line beside the CLK pad on c7
        }
        # lines that cross a rail: the same x in both rows
        # (Q2 may jog left under the middle VSS rail, from d11 to b5, as CLK jogs right)
        same = [("d1", "a1", "c1"), ("gx", "c5"), ("b1", "c7"), ("e1", "d3"), ("e3", "d5"),
                ("e7", "d9")]
        # the leftmost column: a PMOS contact NW.c inside the NWell's edge, an NMOS-only contact
        # half of Act.b (the side margin)
        act_margin = L.grid_ceil(r("Act_b") / 2)
        left_p = L.grid_ceil(max(r("NW_c"), act_margin) + P.cont_to_act)
        left_n = act_margin + P.cont_to_act
        x: dict[str, int] = {"e0": left_p, "d0": left_p, "a0": left_p, "c0": left_n}
        for _ in range(20):                  # push right until every step and equality holds
            before = dict(x)
            for row in steps.values():
                for (prev, _s), (col, step) in zip(row, row[1:]):
                    x[col] = max(x.get(col, 0), x[prev] + step)
            for group in same:
                top = max(x[c] for c in group)
                for c in group:
                    x[c] = top
            x["d11"] = max(x["d11"], x["b5"])
            if x == before:
                break
        else:
            raise CheckError(f"{CELL}: the column positions do not settle")
        # columns not held from the left move right up to their least step from the next column,
        # so that an island pushed right by a crossing line keeps its diffusions short: row 0's
        # Y2 contact (e0), row 3's QB1 contact (c0) and row 1's inverter island (d6 to d8)
        for row in steps.values():
            for (col, _s), (nxt, step) in reversed(list(zip(row, row[1:]))):
                if col in ("e0", "c0", "d6", "d7", "d8"):
                    x[col] = max(x[col], x[nxt] - step)
        self.x = {c: L.on_grid(v, f"column {c}") for c, v in x.items()}
        self.row_cols = {j: [c for c, _s in row] for j, row in steps.items()}
        # the rightmost PMOS contact NW.c inside the NWell's right edge, NMOS half of Act.b
        right_p = s.w - L.grid_ceil(max(r("NW_c"), act_margin) + P.cont_to_act)
        right_n = s.w - left_n
        for (j, side), chains in CHAINS.items():
            limit = right_p if side == "p" else right_n
            for chain in chains:
                col = chain[-1][0]
                if self.x[col] > limit:
                    raise CheckError(f"{CELL} row {j} needs {self.x[col] - limit} dbu more than "
                                     f"the slice's {s.w} dbu width (column {col})")
        pad_limit = s.w - L.grid_ceil(r("Gat_b") / 2) - self.ppad
        if self.x["d11"] > pad_limit:
            raise CheckError(f"{CELL}: the Q2 pad on d11 reaches into the side margin")

        # -- rows (y, in a row's own frame) ------------------------------------------------------
        self.yn0 = rail_lo + r("M1_b") + P.m1_endcap - r("Cnt_c")
        self.yp1 = min(L.tpl("psd_top") - r("pSD_i"), rail_hi - r("M1_b") - P.m1_endcap + r("Cnt_c"))
        self.m1_limit: dict[tuple[int, str], int] = {}
        self.row = {j: self._row(j) for j in range(ROWS)}
        self.check_template()
        self._check_pads()

        # -- the jogs under the middle VSS rail --------------------------------------------------
        # rows 1 and 2 meet with their NMOS at the VSS rail; between the two rows' NMOS Activ the
        # CLK line runs right from d3 to b1 and the Q2 line left from d11 to b5. Row 1's gates
        # end Gat.c beyond its NMOS, so the jogs keep Gat.b from those end caps (in the slice,
        # row 1's NMOS lies below the rail) and Gat.d from row 2's NMOS Activ.
        rh = s.row_h
        cap = r("Gat_c")
        row1_caps = 2 * rh - (self.yn0 - cap)            # top of row 1's NMOS end caps
        row2_act = 2 * rh + self.yn0                     # bottom of row 2's NMOS Activ
        self.jog = (row1_caps + r("Gat_b"), row1_caps + r("Gat_b") + self.lg)
        if self.jog[1] + r("Gat_d") > row2_act:
            raise CheckError(f"{CELL}: no room for the jogs under the middle VSS rail")
        # the jogs: CLK right from d3 to b1, Q2 left from d11 to b5; neither passes a row-2 gate
        # (its end cap reaches down towards the rail) nor the other jog
        self.jogs = {"CLK": (self.x["d3"], self.x["b1"]), "Q2": (self.x["b5"], self.x["d11"])}
        for net, (xa, xb) in self.jogs.items():
            for ch in CHAINS[(2, "n")]:
                for c, k, _d in ch:
                    if k == "g" and xa < self.x[c] < xb:
                        raise CheckError(f"{CELL}: the {net} jog passes under row 2's gate on {c}")
        if self.jogs["Q2"][0] - self.jogs["CLK"][1] < self.lg + r("Gat_b"):
            raise CheckError(f"{CELL}: the CLK and Q2 jogs are closer than Gat.b")

        # -- the N+ ties under the inner VDD rails -----------------------------------------------
        crossing = {1: ("e1", "e3", "e7"), 3: ("a1", "gx", "b1")}
        self.ties = {}
        for rail_row, cols in crossing.items():
            self.ties[rail_row] = self._tie_x(sorted(self.x[c] for c in cols), s.w)

    def w(self, dev: str) -> int:
        return self.size[dev][0]

    def gates_of(self, j: int, side: str) -> list[str]:
        return [d for chain in CHAINS[(j, side)] for _c, k, d in chain if k == "g"]

    def top_n(self, j: int) -> int:
        return self.yn0 + max(self.w(d) for d in self.gates_of(j, "n"))

    def bot_p(self, j: int) -> int:
        return self.yp1 - max(self.w(d) for d in self.gates_of(j, "p"))

    def split_row(self, j: int) -> bool:
        """Rows with a column split in two pads (a gate below, another net's line above)."""
        return j in (0, 3)

    def _row(self, j: int) -> dict:
        r = L.rule
        tw, ppad = self.tw, self.ppad
        n_top = self.top_n(j)
        one = self.yn0 + r("Cnt_c") + r("Cnt_a") + L.pitches().m1_endcap   # one NMOS contact's line
        # the lower track: a gate contact on it Cnt.e above the NMOS Activ; the NMOS contact
        # lines end M1.b below it (a wide device gets fewer contacts, at least one)
        lo = max(one + r("M1_b"), n_top + r("Cnt_e") - (tw - r("Cnt_a")) // 2)
        self.m1_limit[(j, "n")] = lo - r("M1_b")
        # the upper track: M1.b above the lower one; where a column is split, the two pads
        # Gat.b apart
        hi = lo + max(tw + r("M1_b"), (2 * ppad + r("Gat_b")) if self.split_row(j) else 0)
        # the PMOS contact lines end M1.b above the upper track
        self.m1_limit[(j, "p")] = hi + tw + r("M1_b")
        return {"t_lo": (lo, lo + tw), "t_hi": (hi, hi + tw)}

    # -- Activ islands ---------------------------------------------------------------------------
    def chain_of(self, j: int, side: str, col: str) -> tuple[list, int]:
        for chain in CHAINS[(j, side)]:
            for n, (c, _k, _d) in enumerate(chain):
                if c == col:
                    return chain, n
        raise CheckError(f"{CELL}: no column {col} in row {j} {side}")

    def contact_cols(self, j: int, side: str) -> list[str]:
        return [c for chain in CHAINS[(j, side)] for c, k, _n in chain if k == "c"]

    def diff_w(self, j: int, side: str, col: str) -> int:
        """Width of a diffusion column where its contacts sit: the smaller of its gate
        neighbours' widths, and for a contact column at least one contact row (Cnt.a + 2 Cnt.c:
        a narrower device gets a wider contact region, drawn by activ_boxes())."""
        chain, at = self.chain_of(j, side, col)
        ws = [self.w(chain[n][2]) for n in (at - 1, at + 1) if 0 <= n < len(chain) and chain[n][1] == "g"]
        if chain[at][1] == "c":
            return max(min(ws), L.rule("Cnt_a") + 2 * L.rule("Cnt_c"))
        return min(ws)

    def activ_boxes(self, j: int) -> list[tuple[int, int, int, int]]:
        """Each island's Activ in row j's frame: every gate's own width, NMOS from the row's
        NMOS bottom up, PMOS from the row's PMOS top down. Between two gates of different widths
        the step lies Act.c past the wider gate (its drain/source extension) and Gat.d before the
        narrower gate's end cap; a column's contacts sit in the narrower width."""
        r = L.rule
        ca = L.pitches().cont_to_act
        hl = self.lg // 2
        x = self.x
        boxes = []
        for side in ("n", "p"):
            for chain in CHAINS[(j, side)]:
                for n, (c, kind, name) in enumerate(chain):
                    if kind != "g":
                        continue
                    bounds = []
                    for d in (-1, 1):
                        k = chain[n + d][0]                    # the diffusion column beside the gate
                        if not 0 <= n + 2 * d < len(chain):
                            bounds.append(x[k] + d * ca)       # an island's end: its outer edge
                            continue
                        far, other = chain[n + 2 * d][0], chain[n + 2 * d][2]
                        wa, wb = self.w(name), self.w(other)
                        if wa == wb:
                            bounds.append(x[k])
                        elif wa > wb:                          # this gate is the wider: Act.c past it
                            step = x[c] + d * (hl + r("Act_c"))
                            step = L.grid_ceil(step) if d > 0 else L.grid_floor(step)
                            if d * (x[far] - d * (hl + r("Gat_d")) - step) < 0:
                                raise CheckError(f"{CELL}: no room for the Activ step between "
                                                 f"{name} and {other} (Act.c, Gat.d)")
                            bounds.append(step)
                        else:                                  # the neighbour is wider: its step
                            step = x[far] - d * (hl + r("Act_c"))
                            bounds.append(L.grid_floor(step) if d > 0 else L.grid_ceil(step))
                    wd = self.w(name)
                    if side == "n":
                        boxes.append((bounds[0], self.yn0, bounds[1], self.yn0 + wd))
                    else:
                        boxes.append((bounds[0], self.yp1 - wd, bounds[1], self.yp1))
                # a contact region wider than its gates: a contact row's Activ around the column,
                # Gat.d clear of the neighbouring gates' end caps
                for n, (c, kind, _net) in enumerate(chain):
                    if kind != "c":
                        continue
                    wd = self.diff_w(j, side, c)
                    gates_w = [self.w(chain[k][2]) for k in (n - 1, n + 1) if 0 <= k < len(chain)]
                    if wd <= min(gates_w):
                        continue
                    # (a gate at least as wide as the region has Activ around it already)
                    for k in (n - 1, n + 1):
                        if 0 <= k < len(chain) and self.w(chain[k][2]) < wd \
                                and abs(x[c] - x[chain[k][0]]) - ca - hl < r("Gat_d"):
                            raise CheckError(f"{CELL}: the contact region of column {c} is closer "
                                             f"than Gat.d to {chain[k][2]}'s gate")
                    if side == "n":
                        boxes.append((x[c] - ca, self.yn0, x[c] + ca, self.yn0 + wd))
                    else:
                        boxes.append((x[c] - ca, self.yp1 - wd, x[c] + ca, self.yp1))
        return boxes

    # -- contacts --------------------------------------------------------------------------------
    def strip_y(self) -> tuple[int, int]:
        """Row 2's two PMOS strips: the contact centre y of the top one (n1a, the PMOS top
        contact row) and of the lower one (n1b, the lowest contact row that both b2 and b6
        hold). The two strips keep M1.b apart."""
        r = L.rule
        e = self.half + L.pitches().m1_endcap
        top = self.yp1 - r("Cnt_c") - self.half
        low = self.yp1 - self.diff_w(2, "p", "b2") + r("Cnt_c") + self.half
        low = max(low, self.yp1 - self.diff_w(2, "p", "b6") + r("Cnt_c") + self.half)
        if (top - e) - (low + e) < r("M1_b"):
            raise CheckError(f"{CELL} row 2: the n1a and n1b strips are closer than M1.b; "
                             "MP4 or MP2/MP3 too narrow for two contact rows")
        if low - e < self.m1_limit[(2, "p")]:
            raise CheckError(f"{CELL} row 2: the n1b strip reaches into the wiring channel")
        return top, low

    def cont_ys(self, j: int, side: str, col: str) -> list[int]:
        """Contact centres of a diffusion column: NMOS from the bottom, PMOS from the top, as
        many as fit in the width and keep their line inside m1_limit (at least one); row 2's
        strip columns and X1's PMOS contact (b0) as the strips ask."""
        wd = self.diff_w(j, side, col)
        e = self.half + L.pitches().m1_endcap
        limit = self.m1_limit.get((j, side))
        if side == "n":
            ys = L.cont_centres(self.yn0, self.yn0 + wd, "low")
            keep = [y for y in ys if limit is None or y + e <= limit]
        else:
            ys = L.cont_centres(self.yp1 - wd, self.yp1, "high")
            keep = [y for y in ys if limit is None or y - e >= limit]
            if j == 2:
                top, low = self.strip_y()
                if col == "b4":                       # n1a: the top strip only
                    keep = [top]
                elif col in STRIP_LOW:                # n1b: the lower strip
                    keep = [low]
                elif col == "b0":                     # X1: below the top strip, down to the channel
                    keep = [y for y in keep if y + e + L.rule("M1_b") <= top - e]
        if not keep:
            raise CheckError(f"{CELL} row {j}: no {side.upper()}MOS contact of column {col} "
                             "fits beside the wiring channel")
        return keep

    def cont_m1(self, j: int, side: str, col: str) -> tuple[int, int]:
        ys = self.cont_ys(j, side, col)
        e = self.half + L.pitches().m1_endcap
        return ys[0] - e, ys[-1] + e

    # -- checks ----------------------------------------------------------------------------------
    def check_template(self) -> None:
        """The template's fixed NWell/pSD edges must suit the rows (else: CheckError)."""
        r = L.rule
        nw, pb, pt = L.tpl("nwell_bottom"), L.tpl("psd_bottom"), L.tpl("psd_top")
        for j in range(ROWS):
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

    def pads(self) -> list[tuple[int, str, str]]:
        """Every gate pad: (row, column, track)."""
        return [(0, "e1", "t_lo"), (0, "e7", "t_lo"), (0, "e7", "t_hi"), (0, "e5", "t_hi"),
                (1, "d5", "t_hi"), (1, "d11", "t_lo"),
                (2, "gx", "t_lo"), (2, "b3", "t_hi"),
                (3, "c1", "t_lo"), (3, "c1", "t_hi"), (3, "c3", "t_hi"), (3, "c7", "t_lo")]

    def _check_pads(self) -> None:
        """Each gate pad keeps Gat.d (its poly) and Cnt.e (its contact) from every Activ island
        of its row that it does not gate."""
        r = L.rule
        for j, col, track in self.pads():
            t = self.row[j][track]
            cx, cy = self.x[col], (t[0] + t[1]) // 2
            for box in self.activ_boxes(j):
                for half, need, what in ((self.ppad, r("Gat_d"), "Gat.d"),
                                         (self.half, r("Cnt_e"), "Cnt.e")):
                    dx = max(box[0] - (cx + half), (cx - half) - box[2], 0)
                    dy = max(box[1] - (cy + half), (cy - half) - box[3], 0)
                    if math.hypot(dx, dy) < need:
                        raise CheckError(f"{CELL} row {j}: the gate pad on {col} ({track}) is "
                                         f"closer than {what} to an Activ island")

    def _tie_x(self, lines: list[int], w: int) -> tuple[int, int]:
        """The widest stretch under a VDD rail that no crossing GatPoly line meets (Gat.d to
        each), NW.e inside the NWell's side edges: the N+ tie's Activ x."""
        r = L.rule
        hl = self.lg // 2
        edges = [r("NW_e")] + [v for x in lines for v in (x - hl - r("Gat_d"), x + hl + r("Gat_d"))] \
            + [w - r("NW_e")]
        spans = [(edges[i], edges[i + 1]) for i in range(0, len(edges), 2)]
        best = max(spans, key=lambda t: t[1] - t[0])
        if L.cont_count(best[1] - best[0]) < 1:
            raise CheckError(f"{CELL}: no room for an N+ tie between the lines crossing a VDD rail")
        return best


def activ(s: L.Slice, g: Geometry) -> None:
    for j in range(ROWS):
        s.row(j)
        for box in g.activ_boxes(j):
            s.rect("Activ", *box)
    s.whole()


def contacts(s: L.Slice, g: Geometry) -> None:
    """Contacts of every contacted diffusion column."""
    for (j, side) in CHAINS:
        s.row(j)
        for c in g.contact_cols(j, side):
            for cy in g.cont_ys(j, side, c):
                s.cont(g.x[c], cy)
    s.whole()


def gate_pad(s: L.Slice, g: Geometry, x: int, y: int) -> None:
    s.rect("GatPoly", x - g.ppad, y - g.ppad, x + g.ppad, y + g.ppad)
    s.cont(x, y)


def gates(s: L.Slice, g: Geometry) -> None:
    """GatPoly, in the slice's frame where a line crosses a rail."""
    r = L.rule
    hl = g.lg // 2
    cap = r("Gat_c")
    x = g.x
    nend, pend = g.yn0 - cap, g.yp1 + cap

    def mid(j: int, track: str) -> int:
        t = g.row[j][track]
        return (t[0] + t[1]) // 2

    def Y(j: int, y: int) -> int:                     # row j's frame -> the slice's
        return (L.row_trans(j, s.row_h) * db.Point(0, y)).y

    def vline(xc: int, ya: int, yb: int):
        s.rect("GatPoly", xc - hl, min(ya, yb), xc + hl, max(ya, yb))

    def pad(j: int, col: str, track: str):
        s.row(j)
        gate_pad(s, g, x[col], mid(j, track))
        s.whole()

    s.whole()
    # QB1: from its pad on row 3's upper track (c1) across VDD 11.34 through MP1, MN1 (a1),
    # across VSS 7.56 through MN8, MP7 (d1) to MP7's end cap
    vline(x["c1"], Y(3, mid(3, "t_hi")), Y(1, pend))
    pad(3, "c1", "t_hi")
    # c1's lower part: MN6's gate (CLK), its pad on row 3's lower track
    vline(x["c1"], Y(3, nend), Y(3, mid(3, "t_lo")))
    pad(3, "c1", "t_lo")
    # CLK: from row 0's NMOS end cap through MN9, MP9 (e1), across VDD 3.78 through MP8 (d3),
    # down past row 1's NMOS; under the VSS rail it jogs right to b1 and runs up through MP4,
    # across VDD 11.34 through MP5, MN4 (c7) to row 3's NMOS end cap
    jlo, jhi = g.jog
    vline(x["e1"], Y(0, nend), jhi)
    s.rect("GatPoly", x["d3"] - hl, jlo, x["b1"] + hl, jhi)
    vline(x["b1"], jlo, Y(3, nend))
    pad(0, "e1", "t_lo")
    pad(3, "c7", "t_lo")
    # e7's lower part: MN11's gate (CLK), its pad on row 0's lower track
    vline(x["e7"], Y(0, nend), Y(0, mid(0, "t_lo")))
    pad(0, "e7", "t_lo")
    # QB2: from its pad on row 0's upper track (e7) across VDD 3.78 through MP11, MN13 (d9)
    vline(x["e7"], Y(0, mid(0, "t_hi")), Y(1, nend))
    pad(0, "e7", "t_hi")
    # X2: from its pad on row 1's upper track (d5) across VDD 3.78 to MN10 (e3)
    vline(x["d5"], Y(1, mid(1, "t_hi")), Y(0, nend))
    pad(1, "d5", "t_hi")
    # Q2: from its pad on row 1's lower track (d11) across VSS 7.56 (a jog left to b5 under the
    # rail where d11 lies right of b5) through MN2, MP2 (b5)
    vline(x["d11"], Y(1, mid(1, "t_lo")), jhi)
    if x["d11"] != x["b5"]:
        s.rect("GatPoly", x["b5"] - hl, jlo, x["d11"] + hl, jhi)
    vline(x["b5"], jlo, Y(2, pend))
    pad(1, "d11", "t_lo")
    # X1: from its pad on row 2's lower track (gx) across VDD 11.34 to MN5 (c5)
    vline(x["gx"], Y(2, mid(2, "t_lo")), Y(3, nend))
    pad(2, "gx", "t_lo")
    # row-local gates: Y2 (e5), MP12/MN14 (d7, QB2 by a bridge from d9 in row 1's channel),
    # MC (b3), Y1 (c3)
    for j, col in ((0, "e5"), (1, "d7"), (2, "b3"), (3, "c3")):
        s.row(j)
        vline(x[col], nend, pend)
        s.whole()
    pad(0, "e5", "t_hi")
    pad(2, "b3", "t_hi")
    pad(3, "c3", "t_hi")
    s.row(1)
    lo = g.row[1]["t_lo"]
    bridge_y = (lo[0] + lo[1]) // 2
    s.rect("GatPoly", x["d7"] - hl, bridge_y - hl, x["d9"] + hl, bridge_y + hl)
    s.whole()


def wires(s: L.Slice, g: Geometry) -> None:
    """Metal1: the contact columns' lines and straps, the channel wires, the strips and the pins."""
    P = L.pitches()
    m = P.m1_cont_half
    x = g.x
    rh = s.row_h
    ph = g.pad_half

    def vline(c: str, y0: int, y1: int):
        return s.rect("Metal1", x[c] - m, y0, x[c] + m, y1)

    def cols(j):
        return ({c: g.cont_m1(j, "n", c) for c in g.contact_cols(j, "n")},
                {c: g.cont_m1(j, "p", c) for c in g.contact_cols(j, "p")})

    # row 0: F2 stages 2 and 3
    s.row(0)
    n, p = cols(0)
    lo, hi = g.row[0]["t_lo"], g.row[0]["t_hi"]
    vline("e4", 0, n["e4"][1])                         # MN10/MN12 source -> VSS
    vline("e2", p["e2"][0], rh)                        # MP9 source -> VDD
    vline("e4", p["e4"][0], rh)                        # MP10 source -> VDD
    vline("e0", n["e0"][0], p["e0"][1])                # Y2: MN9 and MP9 drains
    vline("e8", n["e8"][0], hi[1])                     # QB2: MN11 drain up to the upper track
    vline("e6", hi[0], p["e6"][1])                     # QB2: MP10 drain down to the upper track
    s.rect("Metal1", x["e0"] - m, hi[0], x["e5"] + ph, hi[1])        # Y2: to its gate pad on e5
    s.rect("Metal1", x["e6"] - m, hi[0], x["e8"] + m, hi[1])         # QB2: with its pad on e7
    clk = s.rect("Metal1", x["e1"] - ph, lo[0], x["e7"] + ph, lo[1])  # CLK: pads on e1 and e7
    s.pin("CLK", clk, x=L.grid_floor((x["e3"] + x["e4"]) // 2))
    # row 1: F2 stage 1 and the two inverters
    s.row(1)
    n, p = cols(1)
    lo, hi = g.row[1]["t_lo"], g.row[1]["t_hi"]
    vline("d0", 0, n["d0"][1])                         # MN8 source -> VSS
    vline("d8", 0, n["d8"][1])                         # MN13/MN14 sources -> VSS
    vline("d0", p["d0"][0], rh)                        # MP7 source -> VDD
    vline("d8", p["d8"][0], rh)                        # MP11/MP12 sources -> VDD
    vline("d2", n["d2"][0], hi[1])                     # X2: MN8 drain up to the upper track
    vline("d4", hi[0], p["d4"][1])                     # X2: MP8 drain down to the upper track
    s.rect("Metal1", x["d2"] - m, hi[0], x["d5"] + ph, hi[1])        # X2: to its pad on d5
    q_line = vline("d6", n["d6"][0], p["d6"][1])       # Q: MN14 and MP12 drains
    vline("d10", n["d10"][0], p["d10"][1])             # Q2: MN13 and MP11 drains
    s.rect("Metal1", x["d10"] - m, lo[0], x["d11"] + ph, lo[1])      # Q2: to its pad on d11
    # Q's access: a stub on the upper track from the Q line right to the nearest Metal2 track a
    # router can reach (L.access_tracks; the track over d6 is the D pass-through, where no Via1
    # fits), its end the Via1's endcap enclosure past the track and M1.b short of Q2's line (d10)
    narrow, endcap = L.via1_m1_half()
    fits = [t for t in L.access_tracks()
            if x["d6"] + m < t and t + endcap + L.rule("M1_b") <= x["d10"] - m]
    if not fits or hi[1] - hi[0] < 2 * narrow:
        raise CheckError("no Metal2 track a router can reach fits Q's stub in row 1's channel")
    s.rect("Metal1", x["d6"] - m, hi[0], fits[0] + endcap, hi[1])
    s.pin("Q", q_line, y=L.grid_floor((lo[0] + hi[1]) // 2))
    # row 2: F1 stage 1
    s.row(2)
    n, p = cols(2)
    lo, hi = g.row[2]["t_lo"], g.row[2]["t_hi"]
    top, low = g.strip_y()
    e = g.half + P.m1_endcap
    vline("a0", 0, n["a0"][1])                         # MN1 source -> VSS
    vline("b6", 0, n["b6"][1])                         # MN2 source -> VSS
    vline("a0", p["a0"][0], rh)                        # MP1 source -> VDD
    vline("a2", n["a2"][0], lo[1])                     # X1: MN1 drain up to the lower track
    vline("b2", n["b2"][0], lo[1])                     # X1: MN3 drain up to the lower track
    vline("b0", lo[0], p["b0"][1])                     # X1: MP4 drain down to the lower track
    s.rect("Metal1", x["a2"] - m, lo[0], x["b2"] + m, lo[1])         # X1, with its pad on gx
    vline("a2", p["a2"][0], p["a2"][1])                # n1a: MP1 drain's contacts
    s.rect("Metal1", x["a2"] - m, top - e, x["b4"] + m, top + e)     # n1a strip: a2 to b4
    s.rect("Metal1", x["b2"] - m, low - e, x["b6"] + m, low + e)     # n1b strip: b2 to b6
    # MC: its pad on the upper track, widened to M1.d's area
    half_w = max(ph, L.grid_ceil(L.rule_area("M1_d") / g.tw / 2))
    t = (hi[0] + hi[1]) // 2
    mc = s.rect("Metal1", x["b3"] - half_w, hi[0], x["b3"] + half_w, hi[1])
    s.pin("MC", mc, x=x["b3"], y=t)
    # row 3: F1 stages 2 and 3 (as the lab-3 slice's row 0)
    s.row(3)
    n, p = cols(3)
    lo, hi = g.row[3]["t_lo"], g.row[3]["t_hi"]
    vline("c4", 0, n["c4"][1])                         # MN7/MN5 source -> VSS
    vline("c4", p["c4"][0], rh)                        # MP6 source -> VDD
    vline("c6", p["c6"][0], rh)                        # MP5 source -> VDD
    vline("c0", n["c0"][0], hi[1])                     # QB1: MN6 drain up to the upper track
    vline("c2", hi[0], p["c2"][1])                     # QB1: MP6 drain down to the upper track
    vline("c8", n["c8"][0], p["c8"][1])                # Y1: MN4 and MP5 drains
    s.rect("Metal1", x["c0"] - m, hi[0], x["c2"] + m, hi[1])         # QB1: with its pad on c1
    s.rect("Metal1", x["c3"] - ph, hi[0], x["c8"] + m, hi[1])        # Y1: to its gate pad on c3
    s.rect("Metal1", x["c1"] - ph, lo[0], x["c7"] + ph, lo[1])       # CLK: pads on c1 and c7
    s.whole()


def nwell_ties(s: L.Slice, g: Geometry) -> list[tuple[int, int, int, int]]:
    """The N+ tie of each NWell island inside the slice, under its VDD rail (row edges 1 and
    3): one contact row (Cnt.a + 2 Cnt.c high) centred on the rail, no pSD (the rows' pSD ends
    pSD.d1 from it), the kit's "well" label on it (ntap1 for the kit LVS). Returns the boxes."""
    r = L.rule
    height = r("Cnt_a") + 2 * r("Cnt_c")
    out = []
    for k, (x0, x1) in sorted(g.ties.items()):
        ymid = k * s.row_h
        box = (x0, ymid - height // 2, x1, ymid + height // 2)
        gap = min(box[1] - ((k - 1) * s.row_h + L.tpl("psd_top")),
                  ((k + 1) * s.row_h - L.tpl("psd_top")) - box[3])
        if gap < r("pSD_d1"):
            raise CheckError(f"pSD.d1: the N+ tie is {gap} dbu from the rows' pSD")
        s.rect("Activ", *box)
        s.cont_row(ymid, box[0], box[2])
        s.label("TEXT", NWELL_TIE_LABEL, L.grid_floor((box[0] + box[2]) // 2), ymid)
        out.append(box)
    return out


def tie_area_perimeter(s: L.Slice | None = None) -> list[tuple[float, float]]:
    """A (um2) and P (um) of each N+ tie's Activ, bottom-up, as the kit's LVS measures them."""
    s = s or L.Slice(CELL)
    g = Geometry(s)
    r = L.rule
    d = L.dbu_um()
    h = (r("Cnt_a") + 2 * r("Cnt_c")) * d
    out = []
    for _k, (x0, x1) in sorted(g.ties.items()):
        w = (x1 - x0) * d
        out.append((round(w * h, 6), round(2 * (w + h), 6)))
    return out


def build() -> L.Slice:
    s = L.Slice(CELL)
    if s.rows != ROWS:
        raise CheckError(f"{CELL} is drawn in {ROWS} rows; spec.yaml says {s.rows}")
    s.frame()
    g = Geometry(s)
    activ(s, g)
    contacts(s, g)
    gates(s, g)
    wires(s, g)
    nwell_ties(s, g)
    return s


if __name__ == "__main__":
    if "--tie-params" in sys.argv:
        for a, p in tie_area_perimeter():
            print(f"ntap1: A={a} um2 P={p} um")
        raise SystemExit(0)
    L.generator_main(build, CELL)
