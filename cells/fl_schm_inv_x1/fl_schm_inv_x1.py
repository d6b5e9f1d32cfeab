"""fl_schm_inv_x1: the six-transistor Schmitt inverter as a Flindra slice (klayout.db only).

Circuit: "CMOS and BiCMOS Regenerative Logic Circuits" (Dokic), section 3, Fig. 8.
    Mn1: d=n1  g=A s=VSS    Mn: d=Y g=A s=n1    Mn0: d=VDD g=Y s=n1   (NMOS feedback)
    Mp1: d=n2  g=A s=VDD    Mp: d=Y g=A s=n2    Mp0: d=VSS g=Y s=n2   (PMOS feedback)
Sizes: spec.yaml cells.fl_schm_inv_x1.sizes (wn, wp, l). Bodies: VNB (substrate), VPB (NWell);
the slice is tapless, a tap slice of the column ties the bodies.

Floor plan (R0, x left to right; the PMOS row above the NMOS row, a wiring channel between):

    PMOS row:  [VSS] Mp0 [n2']    [VDD] Mp1 [n2] Mp [Y]
    NMOS row:                     [Y]   Mn  [n1] Mn1 [VSS]    [n1'] Mn0 [VDD]
    columns:   xa    pg0 xb       c0    p1  c2   p3  c4       xc    pg1 xd

The A gates p1/p3 are shared by the two rows; a poly bar in the channel joins them and runs left,
under the Y line c0, to A's contact and Metal1 pad on a Metal2 track a router can reach (between
the VSS line xa and c0: the track above p1 is the D pass-through, where no Via1 fits).
Mp0 and Mn0 sit on their own Activ islands; their
sources n2'/n1' reach n2/n1 through two Metal1 wires in the channel, FB_P_WIRE and FB_N_WIRE:
the feedback pair's source node. Cutting one of them is a one-line edit of `wires()` below.

Every dimension is a rule-table value (rules/sg13g2.yaml) or a template value (spec.yaml) or is
derived from them below.
"""
from __future__ import annotations

import sys
from pathlib import Path

try:
    from flindra import config
except ImportError:  # run from a checkout without the package on the path
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from flindra import config
from flindra import layout as L
from flindra.config import CheckError

CELL = "fl_schm_inv_x1"


class Geometry:
    """All positions of the slice in dbu, derived from rules, template and sizes."""

    def __init__(self, s: L.Slice):
        r, P = L.rule, L.pitches()
        sizes = config.spec()["cells"][CELL]["sizes"]
        self.wn, self.wp, self.lg = L.um(sizes["wn"]), L.um(sizes["wp"]), L.um(sizes["l"])
        if self.lg < r("Gat_a"):
            raise CheckError("gate length below Gat.a")
        rail_lo, rail_hi = s.rail_inner()

        # -- rows (y) ------------------------------------------------------------------------
        # NMOS: the lowest contact's Metal1 (with its endcap) M1.b above the VSS rail.
        self.yn0 = rail_lo + r("M1_b") + P.m1_endcap - r("Cnt_c")
        self.yn1 = self.yn0 + self.wn
        # PMOS: pSD must enclose the PFET gate by pSD.i, so the Activ tops out there.
        self.yp1 = min(L.tpl("psd_top") - r("pSD_i"),
                       rail_hi - r("M1_b") - P.m1_endcap + r("Cnt_c"))
        self.yp0 = self.yp1 - self.wp
        # contacts: NMOS rows sit low, PMOS rows high, leaving the channel between them
        self.nc = L.cont_centres(self.yn0, self.yn1, "low")
        self.pc = L.cont_centres(self.yp0, self.yp1, "high")
        half = r("Cnt_a") // 2
        self.nm_top = self.nc[-1] + half + P.m1_endcap     # top of NMOS contact Metal1
        self.nm_bot = self.nc[0] - half - P.m1_endcap
        self.pm_top = self.pc[-1] + half + P.m1_endcap
        self.pm_bot = self.pc[0] - half - P.m1_endcap      # bottom of PMOS contact Metal1

        # -- channel tracks (y): n1 feedback, Y, n2 feedback, M1.b apart -----------------------
        tw = r("Cnt_a") + 2 * r("M1_c")                    # a track carries poly contacts
        lo, hi = self.nm_top + r("M1_b"), self.pm_bot - r("M1_b")
        gap = L.grid_floor((hi - lo - 3 * tw) // 2)
        if gap < r("M1_b"):
            raise CheckError("the wiring channel is too low for three Metal1 tracks")
        self.t_n1 = (lo, lo + tw)
        self.t_y = (lo + tw + gap, lo + 2 * tw + gap)
        self.t_n2 = (hi - tw, hi)
        self.tw = tw

        # -- columns (x) ---------------------------------------------------------------------
        # a gate carrying a contacted pad (0.26 wide Metal1: Cnt.a + 2 M1.c1) next to a
        # contact column's Metal1 line: M1.b between them
        pad_half = half + P.m1_endcap
        pad_gap = P.m1_cont_half + r("M1_b") + pad_half
        # neighbouring Activ islands: Act.b between them
        strip_gap = 2 * P.cont_to_act + r("Act_b")
        if strip_gap < 2 * P.m1_cont_half + r("M1_b"):
            raise CheckError("island spacing below M1.b for the contact lines")
        g = max(P.cont_to_gate, half + r("Cnt_f") + self.lg // 2)   # Cnt.f to the gate
        steps = [("xa", 0), ("pg0", pad_gap), ("xb", g), ("c0", strip_gap), ("p1", pad_gap),
                 ("c2", pad_gap), ("p3", g), ("c4", g), ("xc", strip_gap), ("pg1", g),
                 ("xd", pad_gap)]
        x, rel = 0, {}
        for name, step in steps:
            x += step
            rel[name] = x
        span = rel["xd"] + 2 * P.cont_to_act
        # left: the Mp0 island, NW.c inside the NWell's edge at x=0; right: the Mn0 island,
        # half of Act.b from the edge so that a neighbour in a row keeps Act.b
        left, right = r("NW_c"), L.grid_ceil(r("Act_b") / 2)
        slack = s.w - (left + span + right)
        if slack < 0:
            raise CheckError(f"{CELL} needs {left + span + right} dbu, the slice is {s.w} dbu wide")
        left += L.grid_floor(slack // 2)
        for name, v in rel.items():
            setattr(self, name, L.on_grid(left + P.cont_to_act + v, name))
        self.pad_half = pad_half
        self.access(s)
        self.check_template(s)

    def access(self, s: L.Slice) -> None:
        """A's contact: on the Metal2 track (L.access_tracks) nearest p1 between the VSS line xa
        and the Y line c0, its Metal1 pad M1.b from both; low enough that its poly pad keeps
        Gat.b below the Y poly pad of pg0 (the bar to p1 starts Gat.b right of that pad when it
        would come nearer). CheckError when no track fits."""
        r, P = L.rule, L.pitches()
        m, half = P.m1_cont_half, r("Cnt_a") // 2
        self.poly_pad = half + r("Cnt_d")
        lo = self.xa + m + r("M1_b") + self.pad_half
        hi = self.c0 - m - r("M1_b") - self.pad_half
        hi = min(hi, self.c0 - P.cont_to_act - half - r("Cnt_e"),       # Cnt.e to the Mn island
                 self.c0 - P.cont_to_act - self.poly_pad - r("Gat_d"))   # Gat.d to it
        fits = [x for x in L.access_tracks() if lo <= x <= hi]
        if not fits:
            raise CheckError(f"no Metal2 track a router can reach fits A's pad in {lo}..{hi} dbu")
        self.xt = fits[-1]
        self.ya = (self.t_n1[0] + self.t_n1[1]) // 2            # the bar's centre line
        yy = (self.t_y[0] + self.t_y[1]) // 2                    # the Y poly pads' centre line
        y_pad_lo = yy - self.poly_pad                            # bottom of pg0's poly pad
        self.yc = L.grid_floor(min(self.ya, y_pad_lo - r("Gat_b") - self.poly_pad))
        if self.yc + self.poly_pad < self.ya - self.poly_pad:
            raise CheckError("A's poly pad does not reach the bar")
        self.bar_left = self.xt - self.poly_pad
        if y_pad_lo - (self.ya + self.poly_pad) < r("Gat_b"):
            self.bar_left = max(self.bar_left, self.pg0 + self.poly_pad + r("Gat_b"))
        # Metal1 pad: as tall as M1.d needs, its top the contact's endcap
        pad_w = 2 * self.pad_half
        self.a_top = self.yc + half + P.m1_endcap
        self.a_bot = self.a_top - L.grid_ceil(L.rule_area("M1_d") / pad_w)
        rail_lo, _hi = s.rail_inner()
        if self.t_y[0] - self.a_top < r("M1_b") or self.a_bot - rail_lo < r("M1_b"):
            raise CheckError("A's Metal1 pad does not keep M1.b from the Y track and the rail")
        narrow, endcap = L.via1_m1_half()
        if self.pad_half < narrow or (self.a_top - self.a_bot) // 2 < endcap:
            raise CheckError("A's Metal1 pad cannot enclose a Via1 (V1.c, V1.c1)")

    def check_template(self, s: L.Slice) -> None:
        """The template's fixed NWell/pSD edges must suit the rows (else: CheckError)."""
        r = L.rule
        nw, pb, pt = L.tpl("nwell_bottom"), L.tpl("psd_bottom"), L.tpl("psd_top")
        need = [
            (nw <= self.yp0 - r("NW_c"), "NW.c: NWell enclosure of the PMOS Activ"),
            (nw >= self.yn1 + r("NW_d"), "NW.d: NWell space to the NMOS Activ"),
            (pb <= self.yp0 - r("pSD_i"), "pSD.i: pSD enclosure of the PFET gates"),
            (pt >= self.yp1 + r("pSD_i"), "pSD.i: pSD enclosure of the PFET gates"),
            (pb >= self.yn1 + r("pSD_j"), "pSD.j: pSD space to the NFET gates"),
            (self.yn0 - r("Gat_c") >= 0 and self.yp1 + r("Gat_c") <= s.h, "gate end caps in the slice"),
        ]
        for ok, what in need:
            if not ok:
                raise CheckError(f"template does not fit {CELL}: {what}")


def devices(s: L.Slice, g: Geometry) -> dict[str, tuple]:
    """Activ islands, gates and their source/drain contacts. Returns the contact columns."""
    r, P = L.rule, L.pitches()
    ca = P.cont_to_act
    # Activ islands
    s.rect("Activ", g.xa - ca, g.yp0, g.xb + ca, g.yp1)      # Mp0
    s.rect("Activ", g.c0 - ca, g.yp0, g.c4 + ca, g.yp1)      # Mp1, Mp
    s.rect("Activ", g.c0 - ca, g.yn0, g.c4 + ca, g.yn1)      # Mn, Mn1
    s.rect("Activ", g.xc - ca, g.yn0, g.xd + ca, g.yn1)      # Mn0
    # contact columns on the source/drain regions: (x, row)
    cols = {
        "Mp0.d VSS": (g.xa, "p"), "Mp0.s n2'": (g.xb, "p"),
        "Mp1.s VDD": (g.c0, "p"), "Mp1/Mp n2": (g.c2, "p"), "Mp.d Y": (g.c4, "p"),
        "Mn.d Y": (g.c0, "n"), "Mn/Mn1 n1": (g.c2, "n"), "Mn1.s VSS": (g.c4, "n"),
        "Mn0.s n1'": (g.xc, "n"), "Mn0.d VDD": (g.xd, "n"),
    }
    for x, row in cols.values():
        if row == "n":
            s.cont_column(x, g.yn0, g.yn1, "low")
        else:
            s.cont_column(x, g.yp0, g.yp1, "high")
    # gates (GatPoly), end caps Gat.c beyond the Activ
    hl = g.lg // 2
    ends = (g.yn0 - r("Gat_c"), g.yp1 + r("Gat_c"))
    s.rect("GatPoly", g.p1 - hl, ends[0], g.p1 + hl, ends[1])   # A: Mn (below), Mp1 (above)
    s.rect("GatPoly", g.p3 - hl, ends[0], g.p3 + hl, ends[1])   # A: Mn1 (below), Mp (above)
    ypad = (g.t_y[0] - r("Cnt_d"), g.t_y[1] + r("Cnt_d"))      # Y poly pads on the Y track
    s.rect("GatPoly", g.pg0 - hl, ypad[0], g.pg0 + hl, ends[1])  # Y: Mp0
    s.rect("GatPoly", g.pg1 - hl, ends[0], g.pg1 + hl, ypad[1])  # Y: Mn0
    return cols


def gate_contacts(s: L.Slice, g: Geometry) -> None:
    """Poly pads and contacts: A on its access track (a poly bar joins p1 and p3), Y on pg0
    and pg1."""
    r = L.rule
    pad = g.poly_pad
    # A: the bar from left of c0 to p3 (over p1), and the pad with A's contact on its track
    s.rect("GatPoly", g.bar_left, g.ya - pad, g.p3 + g.lg // 2, g.ya + pad)
    s.rect("GatPoly", g.xt - pad, g.yc - pad, g.xt + pad, g.yc + pad)
    s.cont(g.xt, g.yc)
    yy = (g.t_y[0] + g.t_y[1]) // 2
    for x in (g.pg0, g.pg1):
        s.rect("GatPoly", x - pad, yy - pad, x + pad, yy + pad)
        s.cont(x, yy)
    for cy in (g.ya, yy):
        if cy - r("Cnt_a") // 2 - g.yn1 < r("Cnt_e") or g.yp0 - cy - r("Cnt_a") // 2 < r("Cnt_e"):
            raise CheckError("Cnt.e: a gate contact is too close to the Activ")


def wires(s: L.Slice, g: Geometry) -> None:
    """Metal1: the contact lines, the channel tracks and the pins. One shape per line."""
    P = L.pitches()
    m = P.m1_cont_half
    h = s.h

    def vline(x: int, y0: int, y1: int) -> None:
        s.rect("Metal1", x - m, y0, x + m, y1)

    # rails' stubs and long verticals
    vline(g.xa, 0, g.pm_top)               # Mp0 drain -> VSS rail
    vline(g.c0, g.pm_bot, h)               # Mp1 source -> VDD rail
    vline(g.c4, 0, g.nm_top)               # Mn1 source -> VSS rail
    vline(g.xd, g.nm_bot, h)               # Mn0 drain -> VDD rail
    # Y: Mn drain, Mp drain, the Y track to the gates of Mp0 and Mn0
    vline(g.c0, g.nm_bot, g.t_y[1])        # Mn drain up to the Y track
    vline(g.c4, g.t_y[0], g.pm_top)        # Mp drain down to the Y track
    y_track = s.rect("Metal1", g.pg0 - g.pad_half, g.t_y[0], g.pg1 + g.pad_half, g.t_y[1])
    # n1 and n2: the series nodes and the feedback sources
    vline(g.c2, g.nm_bot, g.t_n1[1])       # n1 (Mn/Mn1)
    vline(g.xc, g.nm_bot, g.t_n1[1])       # n1' (Mn0 source)
    vline(g.c2, g.t_n2[0], g.pm_top)       # n2 (Mp1/Mp)
    vline(g.xb, g.t_n2[0], g.pm_top)       # n2' (Mp0 source)
    # the feedback pair's source node: one wire each (cut one to break the feedback)
    FB_N_WIRE = (g.c2 - m, g.t_n1[0], g.xc + m, g.t_n1[1])   # n1 -> Mn0 source
    FB_P_WIRE = (g.xb - m, g.t_n2[0], g.c2 + m, g.t_n2[1])   # n2 -> Mp0 source
    s.rect("Metal1", *FB_N_WIRE)
    s.rect("Metal1", *FB_P_WIRE)
    # A: a pad over A's contact on its access track, as tall as M1.d (area) needs
    a_pad = s.rect("Metal1", g.xt - g.pad_half, g.a_bot, g.xt + g.pad_half, g.a_top)
    # pins
    s.pin("A", a_pad)
    s.pin("Y", y_track, x=g.p1)


def build() -> L.Slice:
    s = L.Slice(CELL)
    s.frame()
    g = Geometry(s)
    devices(s, g)
    gate_contacts(s, g)
    wires(s, g)
    return s


if __name__ == "__main__":
    L.generator_main(build, CELL)
