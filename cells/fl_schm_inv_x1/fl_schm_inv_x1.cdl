************************************************************************
* Library Name: flindra
* Cell Name:    fl_schm_inv_x1
* View Name:    schematic
* Six-transistor Schmitt inverter: "CMOS and BiCMOS Regenerative Logic
* Circuits", section 3, Fig. 8. Sizes: spec.yaml cells.fl_schm_inv_x1.sizes.
* MN0/MP0 are the feedback pair (drains to VDD/VSS, sources n1/n2).
* VPB: the PMOS body (NWell), VNB: the NMOS body (substrate); the slice is
* tapless, a tap slice of the column ties them.
************************************************************************

.SUBCKT fl_schm_inv_x1 Y A VDD VSS VPB VNB
*.PININFO A:I Y:O VDD:B VSS:B VPB:B VNB:B
MN1 n1 A VSS VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN Y A n1 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN0 VDD Y n1 VNB sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 n2 A VDD VPB sg13_lv_pmos m=1 w=1.28u l=130.00n ng=1
MP Y A n2 VPB sg13_lv_pmos m=1 w=1.28u l=130.00n ng=1
MP0 VSS Y n2 VPB sg13_lv_pmos m=1 w=1.28u l=130.00n ng=1
.ENDS
