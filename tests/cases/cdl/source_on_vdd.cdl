* mu_inv_1 with the source of MN0 on VDD

.SUBCKT mu_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VDD VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
.ENDS mu_inv_1
