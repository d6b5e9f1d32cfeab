# UNMET

The one list of figures not yet met and of every row, cell, view, lab and fault of the brief not
yet built, each with its reason. CI prints it. It is empty only when all are met and built; no
release is cut while it holds a row.

## Cells not yet drawn
| item | reason |
|---|---|
| fl_inv_x1 | not drawn: the central cells (Schmitt inverter, tspc_div2, div23, tap) pass every check first, and fl_div23_x1 has no views yet (below) |
| fl_tie | not drawn: same order of work |
| fl_fill | not drawn: same order of work |
| fl_buf_x2 | not drawn: same order of work |
| fl_schm_nand2_x1, with its per-active-input sweeps | not drawn: same order of work |
| fl_clkin capstone column (LEF block) | not built: needs the cells above |
| latch-type (non-inverting) Schmitt buffer | not drawn |
| NOR2 Schmitt | not drawn |

## Sign-off not yet run
| item | reason |
|---|---|
| CI within 60 minutes on a 2-core machine | not met, and not to be met without running fewer of the brief's checks or measuring coarser than spec.yaml sets: 4423 s (74 min) at commit 0b4517f on 2 cores, 8237 s user and 255 s system time (README, Measured); 2 cores give 7200 CPU-seconds an hour. The views regeneration is 3914 s of it (fl_div23_x1's MC setup searches about 1740 s of job time in `make views` at f4392a7), the Liberty cross-check 1025 s, the lab-4 fault grades 784 s, the damaged copies 636 s, the lab-4 limits 520 s, the second method 440 s. 6686 s at 3bc1cc7, 4905 s at cd1d26d |
| the kit's `pre_layout` in extracted netlists (../shared/kit-notes.md) | not decided: every extracted netlist (and every schematic bench) runs with the kit's default pre_layout=1, which may count part of the gate-overlap capacitance twice after extraction. Measured on the divider bench at tt (1.20 V, 25 C), commit 5b6ae62 with the re-measured files uncommitted (`python -m flindra.divider fmax NETLIST CELL tt DIR` on the extracted netlists of `make compare`, with `pre_layout=0` appended to every MOS line): fl_tspc_div2_x1 8.32 GHz against 7.23 GHz, sg13g2_dfrbp_1 3.22 GHz against 2.65 GHz, so the fmax ratio is 2.58 against 2.72 (at 27 C, commit 00859bb, the same figures). Both sides of the comparison and the pass marks use 1 |
| sg13g2_dfrbp_1 leakage at tt against the kit's Liberty (tests/test_44_compare_figures.py, 10 % per state) | unmet at tt 25 C: the extracted kit cell on our ngspice bench draws 0.889 to 0.936 x its typ_1p20V_25C Liberty leakage (CLK high, Q low: 0.536 nW against 0.603 nW); at ss within 1.4 %. `make compare` at commit 5b6ae62 (tree with the re-measured files uncommitted). Why was not found (the kit's Liberty netlist, model version or pre_layout are candidates).  tests/test_44_compare_figures.py keeps the tt case as an xfail. |
| full DRC with density on the fl_clkin capstone | the capstone does not exist; cell-level DRC runs with `--no_density` (a lone cell or small column fails density by nature) |
| routed block: the slices of two and four rows placed by the script | OpenROAD's detailed placement does not know a slice's rail pattern and put fl_tspc_div2_x1 on a row whose bottom rail is VDD (VDD and VSS short); `block.fixed` in spec.yaml places fl_tspc_div2_x1 and fl_div23_x1 on VSS-bottom rows, the flow places the rest |
| routed block: STA without route parasitics | OpenSTA reads the routed netlist with no SPEF (no extraction rules of the kit are set up for our cells' routes) |
| routed block: fl_tap as filler | fl_fill is not drawn; every empty site is filled with fl_tap |
| fl_tspc_div2_x1 across corners beyond tt and ss (fmax, lowest frequency) | only tt and ss are in spec.yaml; on the extracted slice at those two the lowest frequency tried that divides is 10 kHz (tt) and 100 kHz (ss) (`make views`, Liberty comments and docs/cells/fl_tspc_div2_x1.md); a fast corner is not run (the lab-4 issue quotes a schematic study in which a TSPC 2/3 at ff 125 C stopped dividing below 10 to 14 MHz; not reproduced here) |

## Views not yet made, and the views' misses
The central cells fl_tap, fl_schm_inv_x1, fl_tspc_div2_x1 and fl_div23_x1 have LEF, Liberty (tt,
ss), Verilog with specify and a datasheet (`make views`, docs/views.md). Not yet:

| item | reason |
|---|---|
| views of every other cell (fl_inv_x1, fl_tie, fl_fill, fl_buf_x2, fl_schm_nand2_x1, the fl_clkin block) | the cells are not drawn (above) |
| fl_div23_x1: the energy of a divide-by-3 CLK period without a Q edge | its Liberty's internal_power comes from the divide-by-2 runs, where every period holds a Q edge; dividing by 3, one period in three has none and its energy (0.03682 pJ at tt, 0.03022 pJ at ss, CLK 18.6 ps, Q load 1 fF; the Liberty comment of `make views VIEWS_INSTALL=1` at commit 3f752b4) is in no entry (no CLK internal_power with a `when` on the state is written). A power figure from the Liberty dividing by 3 misses it |
| fl_div23_x1: MC internal_power | not characterised: the Liberty has no internal_power on MC (the kit's flip-flops carry one on D) |
| fl_div23_x1: a state held with CLK stopped | as fl_tspc_div2_x1 below: dynamic, no keeper; the stopped-clock static power is written as leakage (tt: 54.2 nW CLK low, 41.0 uW CLK high; ss 5.5 nW, 15.2 uW; the greatest case over MC tied low and high, with MC high over the three states of its cycle), and its Liberty and datasheet give the frequency range (96 measured periods): divides by 2 down to 100 kHz (not shown at 30 kHz) at both corners, by 3 down to 1 MHz at tt (not shown at 300 kHz, where ngspice stops) and 3 MHz at ss (not at 1 MHz: the lab-4 row below) (`make views VIEWS_INSTALL=1` at commit 3f752b4; the same figures at 5409257 with the changes of 9972876 uncommitted) |
| fl_div23_x1: CLK transitions of the kit's tables | as fl_tspc_div2_x1: its tables end at 0.9 ns (CLK and MC max_transition); at tt with a 20 ns period it divides by 2 up to 1.402 ns (not at 1.453 ns) and by 3 up to 1.503 ns (not at 1.553 ns; the Liberty comment of `make views VIEWS_INSTALL=1` at commit 3f752b4) |
| fl_div23_x1 Verilog model: timing checks | Icarus (13.0 here) does not run `$setuphold`: under Icarus the model makes the same check in behavioural code. The check is made at every rising CLK edge, also those on which MC does not matter, and MC is taken at the edge itself: with the negative hold limits of the Liberty (e.g. MC rising -82.0 ps at tt) an MC change between edge + hold and the edge is taken as the new level in the model where the circuit keeps the old one (cells/fl_div23_x1/fl_div23_x1.v says so). The `$setuphold` branch has not been run in a simulator that executes timing checks; such simulators commonly set a negative limit to 0 unless negative timing checks are enabled, so their window would be wider than the behavioural one |
| fl_div23_x1: MC setup and hold by a pass/fail criterion | the characteriser (and libcheck) find the instant at which the sampling edge takes the new MC level, not the point at which CLK->Q is pushed out by a set fraction (the usual criterion of a kit flip-flop's tables): setup + hold is about one bisection step (0.49 ps), where a push-out criterion gives a window of positive width. No push-out characterisation is built |
| Liberty at the fast corner (the kit's fast_1p32V_m40C) | no ff corner in spec.yaml (below) |
| inv_1 proof: 10 fall_transition points outside the band 0.85 .. 1.10 (tests/test_62_proof.py, xfail cases) | flindra/charz.py on the kit's sg13g2_inv_1 netlist at tt against the kit's own Liberty, `charz.proof` at commit 47984df: ours / kit at (row, column) (0,0) 0.793, (2,1) 0.808, (2,2) 0.840, (3,2) 0.814, (3,3) 0.824, (4,3) 0.830, (4,4) 0.816, (5,5) 0.812, (5,6) 0.844, (6,6) 0.818: where the output edge is about as slow as the input edge, our falling edge is 16 to 21 % faster than the kit's table. Why was not found (the kit's transition measure on a bent edge, its netlist or model release are candidates). Every other delay, transition, capacitance and leakage point lies in its band |
| inv_1 proof: internal power not judged | the kit splits an event's energy between rise_power and fall_power otherwise than our convention (spec.yaml views.liberty.internal_power "vdd": VDD's energy less C V^2 on a rising output): ours / kit rise_power 1.29 .. 3.35, fall_power -0.94 .. 0.80 over the 7x7 table (same run as above); the mean-of-supplies split gives 1.02 .. 1.44 and 0.94 .. 1.52. No band is set, so no point is judged |
| fl_tspc_div2_x1: a state held with CLK stopped | the TSPC is dynamic: with CLK held its nodes leak and (CLK high) its supply current rises to microwatts (labs/lab3/compare.yaml leakage_cases, "held: false"); no keeper is drawn. Its Liberty and datasheet state the frequency range instead (divides down to 10 kHz at tt and 100 kHz at ss; `make views`) and the stopped-clock static power as a figure, not a leakage |
| fl_tspc_div2_x1: CLK transitions of the kit's tables (up to 2.5074 ns) | the TSPC stops dividing with slow CLK edges (tt: at 1.55 ns with a 20 ns period, at 1.2 ns with a 1 us period); its Liberty uses tables of its own up to 0.9 ns (CLK max_transition), spec.yaml views.liberty.seq |
| area, delay and power beside the kit's cells for the cells not yet drawn | the datasheets of the central cells set them beside sg13g2_inv_1, sg13g2_buf_1 and sg13g2_dfrbp_1 (docs/cells/); the other cells do not exist |

## Lab-4 figures not met
| item | reason |
|---|---|
| fl_div23_x1 at ss dividing by 3 at 1 MHz, the lab's lowest frequency (labs.lab4.bench.f_low_hz) | not met over a longer run: the extracted reference divides by 3 at 1 MHz over the lab-4 bench's 24 measured periods (the grader's check, which it passes), but over 96 (flindra/crosscheck.py with modulus 3, and the lab-4 bench itself with 96 measured periods) Q crosses VDD/2 three times in CLK periods 36 to 38 and slips into Q periods of 2 from there on (the 96-period low search of `make views VIEWS_INSTALL=1` at commit 3f752b4, ss, MC high: divides at 10 MHz and 3 MHz, not at 1 MHz, "Q crossed VDD/2 3 times in CLK periods 36 to 38"; the same earlier in a `python -c` of flindra.charz_div23.low_search at 5409257 with uncommitted changes). At tt it divides by 3 at 1 MHz over 96 periods; at 300 kHz ngspice stops ("Timestep too small"). Why was not found (a slowly drifting dynamic node of the merged gating stage is a candidate); the cell is not changed. The lab's check keeps the issue's bench conventions (24 periods) and so passes the reference; the datasheet and the Liberty comment give the 96-period figure |

## Labs not yet built
| item | reason |
|---|---|
| labs 2, 5 and 6 (task sheet, reference cell, grader each) | not built (labs 1, 3 and 4 are) |
| Vt/k fit lab | not built |

## Corners not yet run
| item | reason |
|---|---|
| ff, sf, fs MOS corners | only tt and ss are in spec.yaml, for labs 1, 3 and 4 (the lab-4 issue quotes a schematic study in which a TSPC 2/3 at ff 125 C stopped dividing by 3 below 10 to 14 MHz; not reproduced here) |
