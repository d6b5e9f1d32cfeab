<!-- Rendered by flindra/datasheet.py from views/datasheet.md.j2 (`make views`); do not edit. -->
# fl_schm_inv_x1

**Schmitt-trigger inverter**, Y = !A, one slice of the Flindra template. Y falls when A rises
through VTH and rises when A falls through VTL (the six-transistor circuit of "CMOS and BiCMOS
Regenerative Logic Circuits", section 3). The Liberty arc uses the library's 50 % input threshold
while the cell switches at its own VTH and VTL.

| | |
|---|---|
| size | 4.32 x 3.78 um (16.3296 um2), SITE FlindraSlice, SYMMETRY X |
| pins | Y, A, VDD, VSS, VPB, VNB (VPB, VNB: the NWell and the substrate) |
| views | `fl_schm_inv_x1.lef`, `fl_schm_inv_x1.v`, `flindra_typ_1p20V_25C.lib`, `flindra_slow_1p08V_125C.lib` |
| figures from | `make views (python -m flindra.views RUN_DIR)` at commit f4392a7 |

## Figures per corner (extracted layout)

| figure | tt (mos_tt, 1.20 V, 25 C, RC nominal) | ss (mos_ss, 1.08 V, 125 C, RC hrhc) |
|---|---|---|
| input capacitance of A (fF) | 5.980 | 5.646 |
| delay, Y rising (ps), from A at 18.6 ps / 6.2 fF | 115.8 | 180.9 |
| delay, Y falling (ps), from A at 18.6 ps / 6.2 fF | 116.1 | 189.3 |
| transition, rising (ps), from A at 18.6 ps / 6.2 fF | 88.8 | 140.0 |
| transition, falling (ps), from A at 18.6 ps / 6.2 fF | 78.2 | 132.0 |
| VTH, A rising (V) | 0.781 | 0.701 |
| VTL, A falling (V) | 0.439 | 0.407 |
| hysteresis (V) | 0.342 (28.5 % of VDD) | 0.294 (27.2 % of VDD) |
| static power, mean of the input states (nW) | 0.118 | 0.860 |

VTH and VTL: DC sweeps up and down on the extracted netlist (this page's run). The delays hold the
time A takes from 50 % to VTH or VTL.

![fl_schm_inv_x1_transfer.png](fl_schm_inv_x1_transfer.png)
![fl_schm_inv_x1_delay_load.png](fl_schm_inv_x1_delay_load.png)

## Beside the kit's cells (tt)

FO4: load 4 x the cell's own input capacitance, input transition the cell's own output transition
there (fixed point); each cell from its own Liberty (ours: `flindra_typ_1p20V_25C.lib`; the kit's:
`sg13g2_stdcell_typ_1p20V_25C.lib`). Energy: internal energy of one rise and one fall
at FO4, without the load's C V^2.

| cell | FO4 delay (ps) | input capacitance (fF) | internal energy per cycle at FO4 (fJ) | area (um2) |
|---|---|---|---|---|
| fl_schm_inv_x1 | 321.8 | 5.980 | 44.578 | 16.33 |
| sg13g2_inv_1 | 61.3 | 2.867 | 3.352 | 5.44 |
| sg13g2_buf_1 | 83.4 | 2.263 | 11.466 | 7.26 |
