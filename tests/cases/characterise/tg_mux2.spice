* transmission-gate mux2 for characteriser tests, Z = S ? D1 : D0
.subckt tg_mux2 D0 D1 S Z VDD VSS
* select inverter
XSN SN S VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XSP SN S VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* D0 passes while S is low, D1 while S is high
XN0 D0 SN X VSS sg13_lv_nmos w=0.50u l=0.13u
XP0 D0 S X VDD sg13_lv_pmos w=0.50u l=0.13u
XN1 D1 S X VSS sg13_lv_nmos w=0.50u l=0.13u
XP1 D1 SN X VDD sg13_lv_pmos w=0.50u l=0.13u
* restoring and output inverters
XNR XB X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR XB X VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNO Z XB VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XPO Z XB VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ends tg_mux2
