* mu_fill_1 schematic: rails and wells only

.SUBCKT mu_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
