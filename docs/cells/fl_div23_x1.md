<!-- Rendered by flindra/datasheet.py from views/datasheet.md.j2 (`make views`); do not edit. -->
# fl_div23_x1

**2/3 prescaler**: two positive-edge true-single-phase-clock flip-flops (after "High-speed CMOS
circuit technique", Yuan and Svensson) with the modulus gating merged into the first stage of
the first. State S1, S2 (Liberty `ff (IQ1, IQN1)`, `ff (IQ2, IQN2)`), Q = !S2; at each rising CLK
edge S1 <= !(S1 | (!S2 & MC)), S2 <= !S1. MC low divides by 2 (Q 50 % duty), MC high by 3 (Q
high one period in three); MC is sampled by the rising CLK edge on which Q falls (setup and hold
below). A dynamic circuit without reset: it needs a running clock within the frequency range
below. Four rows of the slice height, two NWell islands.

| | |
|---|---|
| size | 4.32 x 15.12 um (65.3184 um2), SITE FlindraSlice, SYMMETRY X |
| pins | Q, MC, CLK, VDD, VSS, VPB, VNB (VPB, VNB: the NWell and the substrate) |
| views | `fl_div23_x1.lef`, `fl_div23_x1.v`, `flindra_typ_1p20V_25C.lib`, `flindra_slow_1p08V_125C.lib` |
| figures from | `make views (python -m flindra.views RUN_DIR)` at commit f4392a7; prescaler-bench rows: `make compare-lab4 (python -m flindra.compare_prescaler runs/compare_lab4 labs/lab4/compare.yaml)` at commit 41fd7a3 + uncommitted changes |

## Figures per corner (extracted layout)

| figure | tt (mos_tt, 1.20 V, 25 C, RC nominal) | ss (mos_ss, 1.08 V, 125 C, RC hrhc) |
|---|---|---|
| input capacitance of CLK (fF) | 13.397 | 13.279 |
| delay, Q rising (ps), from CLK at 18.6 ps / 6.2 fF | 94.2 | 149.3 |
| delay, Q falling (ps), from CLK at 18.6 ps / 6.2 fF | 143.5 | 232.5 |
| transition, rising (ps), from CLK at 18.6 ps / 6.2 fF | 46.8 | 74.0 |
| transition, falling (ps), from CLK at 18.6 ps / 6.2 fF | 71.1 | 121.3 |
| fmax = 1 / min_period (GHz) | 5.44 | 3.43 |
| least CLK pulse, high / low (ps) | 55.4 / 69.1 | 81.3 / 104.7 |
| MC capacitance (fF) | 2.586 | 2.463 |
| MC setup, MC rising / falling (ps) | 83.0 / 50.8 | 137.2 / 78.1 |
| MC hold, MC rising / falling (ps) | -82.0 / -50.3 | -136.2 / -77.6 |
| lowest CLK frequency tried that divides by 2 (the next one down) | 100 kHz (not shown at 30 kHz) | 100 kHz (not shown at 30 kHz) |
| lowest CLK frequency tried that divides by 3 (the next one down) | 1 MHz (not shown at 300 kHz) | 3 MHz (not shown at 1 MHz) |
| static power with CLK stopped, greatest case (nW; no state held) | 41044.2 | 15175.8 |

CLK->Q tables at a 20 ns CLK period, the greater of the two moduli; setup and hold at 18.6 ps
MC and CLK transitions (the cell is dynamic: its figures depend on the period); CLK and MC
max_transition 0.9 ns, the tables' top. The methods are in the Liberty file's comments.

![fl_div23_x1_prescaler.png](fl_div23_x1_prescaler.png)
![fl_div23_x1_delay_load.png](fl_div23_x1_delay_load.png)

## Beside the kit's cells (tt)

The same 2/3 function built from kit cells (two sg13g2_dfrbp_1 and an sg13g2_a21oi_1, no
wiring between them; flindra/kitfunc.py). CLK to Q, capacitances and MC setup at the nominal
point from each Liberty (ours; the kit's, for the kit function: dfrbp_1 CLK->Q_N, two dfrbp_1
CLK pins, the a21oi_1 A2 pin, and a21oi_1 A2->Y plus the dfrbp_1 D setup, the greater of MC
rising and falling); fmax and energy on the lab-4 prescaler bench, both extracted by the same
Magic flow (labs/lab4/compare.yaml).

| figure | fl_div23_x1 | kit function |
|---|---|---|
| CLK to Q rising / falling (ps) | 94.2 / 143.5 | 153.9 / 167.4 |
| CLK capacitance, Liberty (fF) | 13.397 | 5.593 |
| MC capacitance, Liberty (fF) | 2.586 | 3.049 |
| MC setup, greater of MC rising / falling (ps) | 83.0 | 177.6 |
| fmax by 2 / by 3, prescaler bench, tt (GHz) | 6.251 / 5.441 | 2.196 / 2.160 |
| fmax by 2 / by 3, prescaler bench, ss (GHz) | 3.677 / 3.428 | 1.318 / 1.294 |
| energy per CLK cycle by 2 / by 3 at 1.0 GHz (fJ) | 44.076 / 34.731 | 139.638 / 111.154 |
| area (um2) | 65.32 | 114.31 |
