<!-- Rendered by flindra/datasheet.py from views/datasheet.md.j2 (`make views`); do not edit. -->
# fl_tap

**Tap slice**: ties the NWell to VDD and the substrate to VSS; no signal pins, no timing arcs, so
no plot. A column places one in every NWell island (docs/template.md).

| | |
|---|---|
| size | 4.32 x 3.78 um (16.3296 um2), SITE FlindraSlice, SYMMETRY X |
| pins | VDD, VSS, VPB, VNB (VPB, VNB: the NWell and the substrate) |
| views | `fl_tap.lef`, `fl_tap.v`, `flindra_typ_1p20V_25C.lib`, `flindra_slow_1p08V_125C.lib` |
| figures from | `make views (python -m flindra.views RUN_DIR)` at commit f4392a7 |

