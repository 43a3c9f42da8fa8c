* two-level cell read through X instances

.SUBCKT stage Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
mn0 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n
+ l=130.00n
+ ng=1
mp0 Y A n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT chain OUT IN VDD VSS
*.PININFO IN:I OUT:O VDD:B VSS:B
X1 mid IN VDD VSS / stage
X2 OUT mid VDD VSS stage
MN9 OUT IN VSS VSS sg13_lv_nmos m=2 w=2.22u l=130.00n ng=3
.ENDS
