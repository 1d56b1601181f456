reference current of the output PMOS of mu_xnor2_1
* Words that start with a dollar sign are filled in by the test before the run.
.lib cornerMOSlv.lib $section
.temp $temp
.include $netlist

* The output PMOS takes VDD on its source and bulk through its own ammeter.
vdd vdd 0 $vdd
vss vss 0 0
vhigh high 0 $vdd
vlow low 0 0
vsense_a0b0 vdd sense_a0b0 0
vsense_a0b1 vdd sense_a0b1 0
xa0b0 low low y_a0b0 vdd vss sense_a0b0 mu_xnor2_1_sensed
xa0b1 low high y_a0b1 vdd vss sense_a0b1 mu_xnor2_1_sensed

.control
op
let sensed_a0b0_na = 1e9 * i(vsense_a0b0)
let sensed_a0b1_na = 1e9 * i(vsense_a0b1)
print sensed_a0b0_na sensed_a0b1_na
quit
.endc
.end
