* mu_xnor2_1 from its schematic, flat and renumbered in the form of an extracted netlist
.subckt mu_xnor2_1 A B Y VDD VSS
X0 B_N B VSS VSS sg13_lv_nmos w=0.99u l=0.13u
X1 B_N B VDD VDD sg13_lv_pmos w=1.14u l=0.13u
X2 X A B_N VSS sg13_lv_nmos w=0.62u l=0.13u
X3 B A X VDD sg13_lv_pmos w=0.82u l=0.13u
X4 X B_N A VSS sg13_lv_nmos w=0.62u l=0.13u
X5 X B A VDD sg13_lv_pmos w=0.82u l=0.13u
X6 Y X VSS VSS sg13_lv_nmos w=0.99u l=0.13u
X7 VDD X Y VDD sg13_lv_pmos w=1.14u l=0.13u
.ends mu_xnor2_1
