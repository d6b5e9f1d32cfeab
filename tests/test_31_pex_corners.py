"""The extraction applies each corner's RC pair of spec.yaml: the netlist names the Magic style,
and the high-R high-C netlist (ss) has more R and C than the nominal one (tt) of the same layout."""
from flindra import pex
from flindra.config import spec

CELL = "fl_schm_inv_x1"


def _totals(path):
    r = c = 0.0
    for line in pex._logical_lines(path.read_text()):
        w = line.split()
        if w[0][0] in "Rr":
            r += pex.spice_number(w[3])
        elif w[0][0] in "Cc":
            c += pex.spice_number(w[3])
    return r, c


def test_extraction_uses_corner_rc(ref_grade):
    totals = {}
    for corner, values in spec()["corners"].items():
        net = ref_grade.run / "pex" / corner / f"{CELL}.pex.spice"
        assert f"style {pex.rc_style(values['rc'])})" in net.read_text().splitlines()[0]
        totals[corner] = _totals(net)
    (r_tt, c_tt), (r_ss, c_ss) = totals["tt"], totals["ss"]
    assert c_ss > 1.05 * c_tt and r_ss > r_tt, totals
