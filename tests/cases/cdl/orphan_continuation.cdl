* garbled: a continuation line before any card
+ w=1.12u
.SUBCKT mu_fill_1 VDD VSS
.ENDS
