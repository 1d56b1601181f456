* mu_tap schematic: NWell and substrate ties, no devices

.SUBCKT mu_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
