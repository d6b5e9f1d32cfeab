************************************************************************
* Library Name: flindra
* Cell Name:    fl_tspc_div2_x1
* View Name:    schematic
* TSPC divide-by-2: the positive-edge true-single-phase-clock flip-flop of
* "High-speed CMOS circuit technique" (Yuan and Svensson), its stage-3
* output QB fed back to its data input, and a static inverter driving Q.
* Stage 1 (p stage): MP1 MP2 MN1, node X. Stage 2 (precharged n stage):
* MP3 MN3 MN2, node Y. Stage 3 (n stage): MP4 MN4 MN5, node QB. Output
* inverter: MP5 MN6. The clocked device of every stack (MP2, MN3, MN4) sits
* next to the stage's output: stages 1 and 3 then share no held output's
* charge with their stack's inner node, and MN2 (X) empties n2 in the low
* phase so that Y alone discharges at the rising edge.
* Sizes: spec.yaml cells.fl_tspc_div2_x1.sizes (schematic sizing study).
* VPB: the slice's own NWell island, tied to VDD by its N+ tie (kit device
* ntap1; A, P as `python cells/fl_tspc_div2_x1/fl_tspc_div2_x1.py
* --tie-params` prints them). VNB: the substrate, tied by the column's
* tap slices.
************************************************************************

.SUBCKT fl_tspc_div2_x1 Q CLK VDD VSS VPB VNB
*.PININFO CLK:I Q:O VDD:B VSS:B VPB:B VNB:B
MP1 n1 QB VDD VPB sg13_lv_pmos m=1 w=1.28u l=130.00n ng=1
MP2 X CLK n1 VPB sg13_lv_pmos m=1 w=985.00n l=130.00n ng=1
MN1 X QB VSS VNB sg13_lv_nmos m=1 w=265.00n l=130.00n ng=1
MP3 Y CLK VDD VPB sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN3 Y CLK n2 VNB sg13_lv_nmos m=1 w=935.00n l=130.00n ng=1
MN2 n2 X VSS VNB sg13_lv_nmos m=1 w=770.00n l=130.00n ng=1
MP4 QB Y VDD VPB sg13_lv_pmos m=1 w=1.065u l=130.00n ng=1
MN4 QB CLK n3 VNB sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN5 n3 Y VSS VNB sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP5 Q QB VDD VPB sg13_lv_pmos m=1 w=770.00n l=130.00n ng=1
MN6 Q QB VSS VNB sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
RNTAP VDD VPB ntap1 A=0.3765p P=3.11u
.ENDS
