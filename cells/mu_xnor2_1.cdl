* mu_xnor2_1 schematic
* transmission-gate XOR (Rabaey, Designing Combinational Logic Gates in CMOS, Figure 6.43) and an output inverter

.SUBCKT mu_xnor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 B_N B VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MP0 B_N B VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN1 X A B_N VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
MP1 X A B VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN2 X B_N A VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
MP2 X B A VDD sg13_lv_pmos w=0.82u l=0.13u ng=1 m=1
MN3 Y X VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MP3 Y X VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS
