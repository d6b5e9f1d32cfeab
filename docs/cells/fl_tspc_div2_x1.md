<!-- Rendered by flindra/datasheet.py from views/datasheet.md.j2 (`make views`); do not edit. -->
# fl_tspc_div2_x1

**TSPC divide-by-2**: a positive-edge true-single-phase-clock flip-flop with its inverted output
fed back to its data input; Q toggles on each rising CLK edge (Liberty: `ff (IQ, IQN)`, clocked on
CLK, next state IQN). A dynamic circuit: it holds its state for part of a clock period only and
needs a running clock within the frequency range below. Two rows of the slice height.

| | |
|---|---|
| size | 4.32 x 7.56 um (32.6592 um2), SITE FlindraSlice, SYMMETRY X |
| pins | Q, CLK, VDD, VSS, VPB, VNB (VPB, VNB: the NWell and the substrate) |
| views | `fl_tspc_div2_x1.lef`, `fl_tspc_div2_x1.v`, `flindra_typ_1p20V_25C.lib`, `flindra_slow_1p08V_125C.lib` |
| figures from | `make views (python -m flindra.views RUN_DIR)` at commit f4392a7; divider-bench rows: `make compare (python -m flindra.compare runs/compare labs/lab3/compare.yaml)` at commit 5b6ae62 + uncommitted changes |

## Figures per corner (extracted layout)

| figure | tt (mos_tt, 1.20 V, 25 C, RC nominal) | ss (mos_ss, 1.08 V, 125 C, RC hrhc) |
|---|---|---|
| input capacitance of CLK (fF) | 6.463 | 6.372 |
| delay, Q rising (ps), from CLK at 18.6 ps / 6.2 fF | 112.6 | 178.9 |
| delay, Q falling (ps), from CLK at 18.6 ps / 6.2 fF | 124.2 | 197.5 |
| transition, rising (ps), from CLK at 18.6 ps / 6.2 fF | 58.9 | 93.0 |
| transition, falling (ps), from CLK at 18.6 ps / 6.2 fF | 39.1 | 64.8 |
| fmax = 1 / min_period (GHz) | 7.23 | 4.36 |
| least CLK pulse, high / low (ps) | 61.8 / 52.0 | 93.5 / 77.4 |
| lowest CLK frequency tried that divides (the next one down: did not divide or did not finish) | 10 kHz (not shown at 3 kHz) | 100 kHz (not shown at 30 kHz) |
| static power with CLK stopped, greater of CLK low / high (nW; no state held) | 12630.2 | 5154.3 |

CLK->Q tables at a 20 ns CLK period (the cell is dynamic: its figures depend on the period);
CLK max_transition 0.9 ns, the table's top (the cell stops dividing near 1.5 ns at tt).
The methods are in the Liberty file's comments.

![fl_tspc_div2_x1_divider.png](fl_tspc_div2_x1_divider.png)
![fl_tspc_div2_x1_delay_load.png](fl_tspc_div2_x1_delay_load.png)

## Beside the kit's cells (tt)

CLK to Q at the nominal point from each cell's Liberty (ours, the kit's); fmax, energy and CLK
capacitance on the lab-3 divider bench, both cells extracted by the same Magic flow
(labs/lab3/compare.yaml).

| figure | fl_tspc_div2_x1 | sg13g2_dfrbp_1 |
|---|---|---|
| CLK to Q rising / falling (ps) | 112.6 / 124.2 | 203.5 / 184.3 |
| CLK capacitance, Liberty (fF) | 6.463 | 2.796 |
| fmax, divider bench (GHz) | 7.229 | 2.653 |
| energy per CLK cycle at 1.0 GHz (fJ) | 24.598 | 68.124 |
| area (um2) | 32.66 | 52.62 |
