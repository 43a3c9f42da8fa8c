* MN1 passes B to the inverter gate n1 when A=1, so B=1 gives n1 a weak 1

.SUBCKT weak_gate Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Ab A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Ab A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 A B VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n1 Ab VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 Y n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 Y n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
