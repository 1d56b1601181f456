* mu_mux4_1 schematic
* transmission-gate tree of two stages (S0 at the first, S1 at the second), a restoring
* inverter and an output inverter. Each select makes its own true and complement polarity
* one stage after an input inverter: an inverter gives the true select and a pass pair
* gated by the select pin gives the complement, so both edges leave together. S1's pass
* pair is a stack of two.

.SUBCKT mu_mux4_1 D0 D1 D2 D3 S0 S1 Z VDD VSS
*.PININFO D0:I D1:I D2:I D3:I S0:I S1:I Z:O VDD:B VSS:B
MN0 S0N S0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MP0 S0N S0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN1 S0T S0N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1 S0T S0N VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN2 S0C S0 S0N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2 S0C S0 S0N VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN3 S1N S1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MP3 S1N S1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
MN4 S1T S1N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 S1T S1N VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN5 S1C S1 S1C_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN14 S1C_N S1 S1N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP5 S1C S1 S1C_P VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MP14 S1C_P S1 S1N VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN6 N01 S0C D0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP6 N01 S0T D0 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN7 N01 S0T D1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP7 N01 S0C D1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN8 N23 S0C D2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP8 N23 S0T D2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN9 N23 S0T D3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP9 N23 S0C D3 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN10 M S1C N01 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP10 M S1T N01 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN11 M S1T N23 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP11 M S1C N23 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN12 ZN M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP12 ZN M VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN13 Z ZN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP13 Z ZN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
