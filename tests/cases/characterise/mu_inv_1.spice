* subcircuit header of mu_inv_1 for deck tests, no devices
.subckt mu_inv_1 A Y VDD VSS
.ends mu_inv_1
