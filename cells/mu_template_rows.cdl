* mu_template_rows schematic: seven mu_limits test structures in three flipped rows

.SUBCKT mu_limits A B YA YB VDD VSS
*.PININFO A:I B:I YA:O YB:O VDD:B VSS:B
MN1 YA A VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MN2 YB B VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MP1 YA A VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP2 YB B VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS

.SUBCKT mu_template_rows VDD VSS
X1 A1 B1 YA1 YB1 VDD VSS mu_limits
X2 A2 B2 YA2 YB2 VDD VSS mu_limits
X3 A3 B3 YA3 YB3 VDD VSS mu_limits
X4 A4 B4 YA4 YB4 VDD VSS mu_limits
X5 A5 B5 YA5 YB5 VDD VSS mu_limits
X6 A6 B6 YA6 YB6 VDD VSS mu_limits
X7 A7 B7 YA7 YB7 VDD VSS mu_limits
.ENDS
