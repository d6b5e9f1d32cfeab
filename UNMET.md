# UNMET

The one list of figures not yet met and of every row, cell, view, lab and fault of the brief not
yet built, each with its reason. CI prints it. It is empty only when all are met and built; no
release is cut while it holds a row.

## Cells not yet drawn
| item | reason |
|---|---|
| fl_inv_x1 | not drawn: the central cells (Schmitt inverter, tspc_div2, div23, tap) pass every check first |
| fl_tie | not drawn: same order of work |
| fl_fill | not drawn: same order of work |
| fl_buf_x2 | not drawn: same order of work |
| fl_schm_nand2_x1, with its per-active-input sweeps | not drawn: same order of work |
| fl_div23_x1, with its pin-swap fault (lab 4) | not drawn: a central cell, the issue after the central cells' views |
| fl_clkin capstone column (LEF block) | not built: needs the cells above |
| latch-type (non-inverting) Schmitt buffer | not drawn |
| NOR2 Schmitt | not drawn |

## Sign-off not yet run
| item | reason |
|---|---|
| the kit's `pre_layout` in extracted netlists (../shared/kit-notes.md) | not decided: every extracted netlist (and every schematic bench) runs with the kit's default pre_layout=1, which may count part of the gate-overlap capacitance twice after extraction. Measured on the divider bench at tt, commit 00859bb (`python -m flindra.divider fmax NETLIST CELL tt DIR` on the extracted netlists of `make grade LAB=lab3` and `make compare`, with `pre_layout=0` appended to every MOS line): fl_tspc_div2_x1 8.32 GHz against 7.23 GHz, sg13g2_dfrbp_1 3.22 GHz against 2.65 GHz, so the fmax ratio is 2.58 against 2.72. Both sides of the comparison and the pass marks use 1 |
| full DRC with density on the fl_clkin capstone | the capstone does not exist; cell-level DRC runs with `--no_density` (a lone cell or small column fails density by nature) |
| routed-block test (cells placed and routed in a real block) | not built: needs LEF and Liberty views |
| fl_tspc_div2_x1 across corners beyond tt and ss (fmax, lowest frequency) | only tt and ss are in spec.yaml; the lowest dividing frequency was searched on the schematic at ss 125 C only (about 76 kHz, spec.yaml labs.lab3.bench.f_low_hz comment), not on the extracted slice |

## Views not yet made (for every cell, fl_tap and fl_schm_inv_x1 included)
| item | reason |
|---|---|
| LEF (cell views; the SITE statement is in docs/template.md only) | not written |
| Verilog with specify | not written (fl_tspc_div2_x1 has a functional model without specify, used by the lab-3 model compare) |
| Liberty from our own ngspice runs | not characterised |
| one-page datasheet | not written |
| area, delay and power set beside the kit's own cells (sg13g2_inv_1; sg13g2_dfrbp_1 for Liberty delay and power) | no delay/power characterisation yet; fl_tspc_div2_x1 is set beside sg13g2_dfrbp_1 on the divider bench only (fmax, energy per cycle, CLK capacitance, static power, area: labs/lab3/compare.yaml) |
| fl_tspc_div2_x1: a state held with CLK stopped | the TSPC is dynamic: with CLK held its nodes leak and (CLK high) its supply current rises to microwatts (labs/lab3/compare.yaml leakage_cases, "held: false"); no keeper is drawn, and a datasheet that states the least clock frequency does not exist yet |

## Labs not yet built
| item | reason |
|---|---|
| labs 2, 4, 5 and 6 (task sheet, reference cell, grader each) | not built (lab 1 and lab 3 are) |
| Vt/k fit lab | not built |

## Corners not yet run
| item | reason |
|---|---|
| ff, sf, fs MOS corners | only tt and ss are in spec.yaml, for labs 1 and 3 |
