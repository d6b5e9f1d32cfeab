************************************************************************
* Library Name: flindra
* Cell Name:    fl_tap
* View Name:    schematic
* The tap slice: an N+ tie (kit device ntap1) joins VDD to the NWell
* island (VPB), a P+ tie (kit device ptap1) joins VSS to the substrate
* (VNB). Kit LVS form: R<name> TIE WELL <model> A=<area> P=<perimeter>,
* A in m2 (p = um2), P in m (u = um); both equal the tie's Activ, as
* `python cells/fl_tap/fl_tap.py --tie-params` prints them.
************************************************************************

.SUBCKT fl_tap VDD VSS VPB VNB
*.PININFO VDD:B VSS:B VPB:B VNB:B
RNTAP VDD VPB ntap1 A=1.152p P=8.28u
RPTAP VSS VNB ptap1 A=1.152p P=8.28u
.ENDS
