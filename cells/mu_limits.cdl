* mu_limits schematic: two inverters of full-height devices, a template test structure

.SUBCKT mu_limits A B YA YB VDD VSS
*.PININFO A:I B:I YA:O YB:O VDD:B VSS:B
MN1 YA A VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MN2 YB B VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MP1 YA A VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MP2 YB B VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS
