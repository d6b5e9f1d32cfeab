"""fl_tap: the tap slice of a Flindra column (klayout.db only).

An N+ tie in the NWell, under the VDD rail, and a P+ tie in the substrate, over the VSS rail,
each a row of contacts strapped to its rail. The kit's LVS sees them as its tap devices:
  ntap1 (TIE = VDD, WELL = the NWell island): the NWell carries a TEXT label "well";
  ptap1 (TIE = VSS, WELL = the substrate): a Substrate marker over the P+ tie carries a TEXT
  label "sub!".
Their area A and perimeter P (the tie's Activ) are in fl_tap.cdl; `tie_boxes()` is the one
place that sets them.

The frame is every slice's (rails, NWell, Metal2 pass-throughs) but without the pSD over the
NWell half: the N+ tie sits there. The P+ tie has its own pSD.
"""
from __future__ import annotations

import sys
from pathlib import Path

try:
    from flindra import config  # noqa: F401
except ImportError:  # run from a checkout without the package on the path
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from flindra import layout as L
from flindra.config import CheckError

CELL = "fl_tap"


def tie_boxes(s: L.Slice) -> dict[str, tuple[int, int, int, int]]:
    """The two ties' Activ (x0, y0, x1, y1) in dbu.

    Each is one contact row high (Cnt.a + 2 Cnt.c) and lies NW.e inside the NWell's edges:
    the N+ tie must be enclosed by the NWell (NW.e), which ends at x=0, x=w and the top edge;
    the P+ tie mirrors it about the slice's middle, so both ties are as far from their edge.
    """
    r = L.rule
    height = r("Cnt_a") + 2 * r("Cnt_c")
    inset = r("NW_e")
    x0, x1 = inset, s.w - inset
    ntie = (x0, s.h - inset - height, x1, s.h - inset)
    ptie = (x0, inset, x1, inset + height)
    if ntie[1] - r("NW_e") < L.tpl("nwell_bottom"):
        raise CheckError("NW.e: the N+ tie does not fit in the NWell")
    return {"ntap1": ntie, "ptap1": ptie}


def tie(s: L.Slice, box, rail_y: int) -> None:
    """Activ, a contact row and a Metal1 strap from the contacts to the rail at y=rail_y."""
    x0, y0, x1, y1 = box
    s.rect("Activ", x0, y0, x1, y1)
    cy = (y0 + y1) // 2
    c0, c1 = s.cont_row(cy, x0, x1)
    half, end = L.rule("Cnt_a") // 2, L.rule("M1_c1")
    if rail_y > cy:
        s.rect("Metal1", c0 - end, cy - half - end, c1 + end, rail_y)
    else:
        s.rect("Metal1", c0 - end, rail_y, c1 + end, cy + half + end)


def build() -> L.Slice:
    s = L.Slice(CELL)
    s.frame(psd=False)
    r = L.rule
    boxes = tie_boxes(s)
    # N+ tie under VDD (top edge in R0): no pSD; the NWell label makes it ntap1
    n = boxes["ntap1"]
    tie(s, n, s.h)
    s.label("TEXT", "well", L.grid_floor((n[0] + n[2]) // 2), L.grid_floor((n[1] + n[3]) // 2))
    # P+ tie over VSS (bottom edge): pSD around it (pSD.c1); a Substrate marker with the
    # label "sub!" over it makes it ptap1
    p = boxes["ptap1"]
    tie(s, p, 0)
    enc = r("pSD_c1")
    psd = (p[0] - enc, p[1] - enc, p[2] + enc, p[3] + enc)
    if min(psd[2] - psd[0], psd[3] - psd[1]) < r("pSD_a"):
        raise CheckError("pSD.a: the P+ tie's pSD is too narrow")
    s.rect("pSD", *psd)
    s.rect("Substrate", *p)
    s.label("TEXT", "sub!", L.grid_floor((p[0] + p[2]) // 2), L.grid_floor((p[1] + p[3]) // 2))
    return s


def tie_area_perimeter(s: L.Slice | None = None) -> dict[str, tuple[float, float]]:
    """A (um2) and P (um) of each tie, as the kit's LVS measures them (the tie's Activ)."""
    s = s or L.Slice(CELL)
    d = L.dbu_um()
    out = {}
    for name, (x0, y0, x1, y1) in tie_boxes(s).items():
        w, h = (x1 - x0) * d, (y1 - y0) * d
        out[name] = (round(w * h, 6), round(2 * (w + h), 6))
    return out


if __name__ == "__main__":
    if "--tie-params" in sys.argv:
        for name, (a, p) in tie_area_perimeter().items():
            print(f"{name}: A={a} um2 P={p} um")
        raise SystemExit(0)
    L.generator_main(build, CELL)
