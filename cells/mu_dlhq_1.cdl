* mu_dlhq_1 schematic
* latch transparent while G is high: D inverter, input transmission gate, storage loop of
* X, the forward inverter, Y, the feedback inverter and the feedback transmission gate,
* Q inverter outside the loop, and G through two inverters

.SUBCKT mu_dlhq_1 D G Q VDD VSS
*.PININFO D:I G:I Q:O VDD:B VSS:B
MN0 D_N D VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MP0 D_N D VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN1 X G_BB D_N VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP1 X G_B D_N VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MN2 Y X VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MP2 Y X VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN3 FB Y VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MP3 FB Y VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN4 X G_B FB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP4 X G_BB FB VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MN5 Q X VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MP5 Q X VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN6 G_B G VSS VSS sg13_lv_nmos w=0.44u l=0.13u ng=1 m=1
MP6 G_B G VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
MN7 G_BB G_B VSS VSS sg13_lv_nmos w=0.99u l=0.13u ng=1 m=1
MP7 G_BB G_B VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
.ENDS
