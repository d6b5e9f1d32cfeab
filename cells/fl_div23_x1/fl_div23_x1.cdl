************************************************************************
* Library Name: flindra
* Cell Name:    fl_div23_x1
* View Name:    schematic
* TSPC 2/3 prescaler: two positive-edge true-single-phase-clock flip-flops
* of "High-speed CMOS circuit technique" (Yuan and Svensson), in the
* variant of fl_tspc_div2_x1 (the clocked device of every stack next to the
* stage's output), with the modulus gating merged into the first (p) stage
* of flip-flop F1, as merged-logic TSPC dual-modulus prescalers do.
* State S1 = QB1 (F1's stage-3 output), S2 = QB2 (F2's stage-3 output);
* Q2 = !QB2 (internal inverter), pin Q = !QB2 (a second inverter, keeps the
* pin's load off the loop). At each rising CLK edge:
*   S1' = !(S1 + Q2.MC),  S2' = !S1.
* MC low: divide by 2. MC high: divide by 3, Q high one CLK period in
* three. MC matters only in state (S1, S2) = (0, 0), i.e. while Q is high:
* it is sampled by the rising CLK edge on which Q falls (spec.yaml
* cells.fl_div23_x1).
* F1 stage 1 (p stage, X1 = !(QB1 + Q2.MC) while CLK is low):
*   MP1 VDD-QB1-n1a, MP2 n1a-Q2-n1b, MP3 n1a-MC-n1b, MP4 n1b-CLK-X1,
*   MN1 X1-QB1-VSS, MN3 X1-MC-n1c, MN2 n1c-Q2-VSS.
* The MC device MN3 sits next to X1 (MN2, gate Q2, next to VSS): with MC
* low, MN3 keeps n1c off X1. In the other order (Q2 next to X1) n1c floats
* while MC is low, charges from X1 in state (0,0) and gives that charge
* back to X1 when X1 is held low in the high phase after (1,1) -> (0,0); on
* the schematic with 2.4 fF per internal net the divide-by-2 then failed
* at ss below 30 MHz (X1 rose to about 0.35 V and Y1 drained through MN5).
* F1 stage 2 (Y1, precharged n stage): MP5 VDD-CLK-Y1, MN4 Y1-CLK-n2,
*   MN5 n2-X1-VSS.
* F1 stage 3 (QB1): MP6 VDD-Y1-QB1, MN6 QB1-CLK-n3, MN7 n3-Y1-VSS.
* F2 (data QB1) stage 1 (X2): MP7 VDD-QB1-m1, MP8 m1-CLK-X2, MN8 X2-QB1-VSS.
* F2 stage 2 (Y2): MP9 VDD-CLK-Y2, MN9 Y2-CLK-m2, MN10 m2-X2-VSS.
* F2 stage 3 (QB2): MP10 VDD-Y2-QB2, MN11 QB2-CLK-m3, MN12 m3-Y2-VSS.
* Inverters: MP11 MN13 (Q2 = !QB2, internal), MP12 MN14 (Q = !QB2, pin).
* Sizes: spec.yaml cells.fl_div23_x1.sizes (schematic sizing study, 2.4 fF
* per internal net; its reasoning and figures are there).
* Bodies: four rows give two NWell islands, each around a middle VDD
* rail and each tied to VDD by the slice's own N+ tie (kit device ntap1):
* VPB = the island of rows 0-1 (F2 and the inverters, MP7-MP12), the
* body pin; VPB_1 = the island of rows 2-3 (F1, MP1-MP6), inside the cell
* only. The RNTAP lines follow the islands bottom-up; their A and P are
* the drawn ties' (`python cells/fl_div23_x1/fl_div23_x1.py --tie-params`
* prints them): the sign-off LVS compares them as written. VNB: the
* substrate, tied by the column's tap slices.
************************************************************************

.SUBCKT fl_div23_x1 Q MC CLK VDD VSS VPB VNB
*.PININFO MC:I CLK:I Q:O VDD:B VSS:B VPB:B VNB:B
MP1 n1a QB1 VDD VPB_1 sg13_lv_pmos m=1 w=1.28u l=130.00n ng=1
MP2 n1b Q2 n1a VPB_1 sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MP3 n1b MC n1a VPB_1 sg13_lv_pmos m=1 w=1.28u l=130.00n ng=1
MP4 X1 CLK n1b VPB_1 sg13_lv_pmos m=1 w=1.265u l=130.00n ng=1
MN1 X1 QB1 VSS VNB sg13_lv_nmos m=1 w=265.00n l=130.00n ng=1
MN2 n1c Q2 VSS VNB sg13_lv_nmos m=1 w=160.00n l=130.00n ng=1
MN3 X1 MC n1c VNB sg13_lv_nmos m=1 w=320.00n l=130.00n ng=1
MP5 Y1 CLK VDD VPB_1 sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
MN4 Y1 CLK n2 VNB sg13_lv_nmos m=1 w=935.00n l=130.00n ng=1
MN5 n2 X1 VSS VNB sg13_lv_nmos m=1 w=930.00n l=130.00n ng=1
MP6 QB1 Y1 VDD VPB_1 sg13_lv_pmos m=1 w=1.025u l=130.00n ng=1
MN6 QB1 CLK n3 VNB sg13_lv_nmos m=1 w=780.00n l=130.00n ng=1
MN7 n3 Y1 VSS VNB sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP7 m1 QB1 VDD VPB sg13_lv_pmos m=1 w=1.28u l=130.00n ng=1
MP8 X2 CLK m1 VPB sg13_lv_pmos m=1 w=985.00n l=130.00n ng=1
MN8 X2 QB1 VSS VNB sg13_lv_nmos m=1 w=265.00n l=130.00n ng=1
MP9 Y2 CLK VDD VPB sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MN9 Y2 CLK m2 VNB sg13_lv_nmos m=1 w=895.00n l=130.00n ng=1
MN10 m2 X2 VSS VNB sg13_lv_nmos m=1 w=810.00n l=130.00n ng=1
MP10 QB2 Y2 VDD VPB sg13_lv_pmos m=1 w=1.105u l=130.00n ng=1
MN11 QB2 CLK m3 VNB sg13_lv_nmos m=1 w=700.00n l=130.00n ng=1
MN12 m3 Y2 VSS VNB sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP11 Q2 QB2 VDD VPB sg13_lv_pmos m=1 w=530.00n l=130.00n ng=1
MN13 Q2 QB2 VSS VNB sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP12 Q QB2 VDD VPB sg13_lv_pmos m=1 w=970.00n l=130.00n ng=1
MN14 Q QB2 VSS VNB sg13_lv_nmos m=1 w=280.00n l=130.00n ng=1
RNTAP VDD VPB ntap1 A=0.2835p P=2.49u
RNTAP_1 VDD VPB_1 ntap1 A=0.4335p P=3.49u
.ENDS
