matched reads of mu_mux4_1 and of the kit's sg13g2_mux4_1
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* One ramp moves every read, up at 0.2 ns and down at 1.5 ns. It takes 60 ps from 20 to 80 %,
* so 100 ps from rail to rail. The driven reads take its complement at their inverters.
vramp ramp 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.5n {vdd} 1.6n 0)
vramp_n ramp_n 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1.5n 0 1.6n {vdd})

* D READS
* One cell for each input and load, its selects on that input and the other three inputs at 0.
* Every Z net is named by its read's label and its load in fF.
xread_d0_2 ramp low low low low low read_d0_2 vdd vss mu_mux4_1
cread_d0_2 read_d0_2 0 2f
xread_d0_10 ramp low low low low low read_d0_10 vdd vss mu_mux4_1
cread_d0_10 read_d0_10 0 10f
xread_d0_30 ramp low low low low low read_d0_30 vdd vss mu_mux4_1
cread_d0_30 read_d0_30 0 30f
xread_d1_2 low ramp low low high low read_d1_2 vdd vss mu_mux4_1
cread_d1_2 read_d1_2 0 2f
xread_d1_10 low ramp low low high low read_d1_10 vdd vss mu_mux4_1
cread_d1_10 read_d1_10 0 10f
xread_d1_30 low ramp low low high low read_d1_30 vdd vss mu_mux4_1
cread_d1_30 read_d1_30 0 30f
xread_d2_2 low low ramp low low high read_d2_2 vdd vss mu_mux4_1
cread_d2_2 read_d2_2 0 2f
xread_d2_10 low low ramp low low high read_d2_10 vdd vss mu_mux4_1
cread_d2_10 read_d2_10 0 10f
xread_d2_30 low low ramp low low high read_d2_30 vdd vss mu_mux4_1
cread_d2_30 read_d2_30 0 30f
xread_d3_2 low low low ramp high high read_d3_2 vdd vss mu_mux4_1
cread_d3_2 read_d3_2 0 2f
xread_d3_10 low low low ramp high high read_d3_10 vdd vss mu_mux4_1
cread_d3_10 read_d3_10 0 10f
xread_d3_30 low low low ramp high high read_d3_30 vdd vss mu_mux4_1
cread_d3_30 read_d3_30 0 30f

* KIT READS
* sg13g2_mux4_1 takes X first, and A0 to A3 in the places of D0 to D3
xkit_a0_2 kit_a0_2 ramp low low low low low vdd vss sg13g2_mux4_1
ckit_a0_2 kit_a0_2 0 2f
xkit_a0_10 kit_a0_10 ramp low low low low low vdd vss sg13g2_mux4_1
ckit_a0_10 kit_a0_10 0 10f
xkit_a0_30 kit_a0_30 ramp low low low low low vdd vss sg13g2_mux4_1
ckit_a0_30 kit_a0_30 0 30f
xkit_a1_2 kit_a1_2 low ramp low low high low vdd vss sg13g2_mux4_1
ckit_a1_2 kit_a1_2 0 2f
xkit_a1_10 kit_a1_10 low ramp low low high low vdd vss sg13g2_mux4_1
ckit_a1_10 kit_a1_10 0 10f
xkit_a1_30 kit_a1_30 low ramp low low high low vdd vss sg13g2_mux4_1
ckit_a1_30 kit_a1_30 0 30f
xkit_a2_2 kit_a2_2 low low ramp low low high vdd vss sg13g2_mux4_1
ckit_a2_2 kit_a2_2 0 2f
xkit_a2_10 kit_a2_10 low low ramp low low high vdd vss sg13g2_mux4_1
ckit_a2_10 kit_a2_10 0 10f
xkit_a2_30 kit_a2_30 low low ramp low low high vdd vss sg13g2_mux4_1
ckit_a2_30 kit_a2_30 0 30f
xkit_a3_2 kit_a3_2 low low low ramp high high vdd vss sg13g2_mux4_1
ckit_a3_2 kit_a3_2 0 2f
xkit_a3_10 kit_a3_10 low low low ramp high high vdd vss sg13g2_mux4_1
ckit_a3_10 kit_a3_10 0 10f
xkit_a3_30 kit_a3_30 low low low ramp high high vdd vss sg13g2_mux4_1
ckit_a3_30 kit_a3_30 0 30f

* DRIVEN READS
* Every D pin is driven by its own mu_inv_1. The moving pin's inverter takes ramp_n and the others
* are held at VDD, so the held inputs stay at 0. The moving pin is named pin_<input>_<load>, and
* these delays run from it to Z, so its edge follows the load that the pass input puts on it.
xdriven_d0_2 pin_d0_2 drive_d0_2_1 drive_d0_2_2 drive_d0_2_3 low low driven_d0_2 vdd vss mu_mux4_1
xdriver_d0_2_0 ramp_n pin_d0_2 vdd vss mu_inv_1
xdriver_d0_2_1 high drive_d0_2_1 vdd vss mu_inv_1
xdriver_d0_2_2 high drive_d0_2_2 vdd vss mu_inv_1
xdriver_d0_2_3 high drive_d0_2_3 vdd vss mu_inv_1
cdriven_d0_2 driven_d0_2 0 2f
xdriven_d0_10 pin_d0_10 drive_d0_10_1 drive_d0_10_2 drive_d0_10_3 low low driven_d0_10 vdd vss mu_mux4_1
xdriver_d0_10_0 ramp_n pin_d0_10 vdd vss mu_inv_1
xdriver_d0_10_1 high drive_d0_10_1 vdd vss mu_inv_1
xdriver_d0_10_2 high drive_d0_10_2 vdd vss mu_inv_1
xdriver_d0_10_3 high drive_d0_10_3 vdd vss mu_inv_1
cdriven_d0_10 driven_d0_10 0 10f
xdriven_d0_30 pin_d0_30 drive_d0_30_1 drive_d0_30_2 drive_d0_30_3 low low driven_d0_30 vdd vss mu_mux4_1
xdriver_d0_30_0 ramp_n pin_d0_30 vdd vss mu_inv_1
xdriver_d0_30_1 high drive_d0_30_1 vdd vss mu_inv_1
xdriver_d0_30_2 high drive_d0_30_2 vdd vss mu_inv_1
xdriver_d0_30_3 high drive_d0_30_3 vdd vss mu_inv_1
cdriven_d0_30 driven_d0_30 0 30f
xdriven_d1_2 drive_d1_2_0 pin_d1_2 drive_d1_2_2 drive_d1_2_3 high low driven_d1_2 vdd vss mu_mux4_1
xdriver_d1_2_0 high drive_d1_2_0 vdd vss mu_inv_1
xdriver_d1_2_1 ramp_n pin_d1_2 vdd vss mu_inv_1
xdriver_d1_2_2 high drive_d1_2_2 vdd vss mu_inv_1
xdriver_d1_2_3 high drive_d1_2_3 vdd vss mu_inv_1
cdriven_d1_2 driven_d1_2 0 2f
xdriven_d1_10 drive_d1_10_0 pin_d1_10 drive_d1_10_2 drive_d1_10_3 high low driven_d1_10 vdd vss mu_mux4_1
xdriver_d1_10_0 high drive_d1_10_0 vdd vss mu_inv_1
xdriver_d1_10_1 ramp_n pin_d1_10 vdd vss mu_inv_1
xdriver_d1_10_2 high drive_d1_10_2 vdd vss mu_inv_1
xdriver_d1_10_3 high drive_d1_10_3 vdd vss mu_inv_1
cdriven_d1_10 driven_d1_10 0 10f
xdriven_d1_30 drive_d1_30_0 pin_d1_30 drive_d1_30_2 drive_d1_30_3 high low driven_d1_30 vdd vss mu_mux4_1
xdriver_d1_30_0 high drive_d1_30_0 vdd vss mu_inv_1
xdriver_d1_30_1 ramp_n pin_d1_30 vdd vss mu_inv_1
xdriver_d1_30_2 high drive_d1_30_2 vdd vss mu_inv_1
xdriver_d1_30_3 high drive_d1_30_3 vdd vss mu_inv_1
cdriven_d1_30 driven_d1_30 0 30f
xdriven_d2_2 drive_d2_2_0 drive_d2_2_1 pin_d2_2 drive_d2_2_3 low high driven_d2_2 vdd vss mu_mux4_1
xdriver_d2_2_0 high drive_d2_2_0 vdd vss mu_inv_1
xdriver_d2_2_1 high drive_d2_2_1 vdd vss mu_inv_1
xdriver_d2_2_2 ramp_n pin_d2_2 vdd vss mu_inv_1
xdriver_d2_2_3 high drive_d2_2_3 vdd vss mu_inv_1
cdriven_d2_2 driven_d2_2 0 2f
xdriven_d2_10 drive_d2_10_0 drive_d2_10_1 pin_d2_10 drive_d2_10_3 low high driven_d2_10 vdd vss mu_mux4_1
xdriver_d2_10_0 high drive_d2_10_0 vdd vss mu_inv_1
xdriver_d2_10_1 high drive_d2_10_1 vdd vss mu_inv_1
xdriver_d2_10_2 ramp_n pin_d2_10 vdd vss mu_inv_1
xdriver_d2_10_3 high drive_d2_10_3 vdd vss mu_inv_1
cdriven_d2_10 driven_d2_10 0 10f
xdriven_d2_30 drive_d2_30_0 drive_d2_30_1 pin_d2_30 drive_d2_30_3 low high driven_d2_30 vdd vss mu_mux4_1
xdriver_d2_30_0 high drive_d2_30_0 vdd vss mu_inv_1
xdriver_d2_30_1 high drive_d2_30_1 vdd vss mu_inv_1
xdriver_d2_30_2 ramp_n pin_d2_30 vdd vss mu_inv_1
xdriver_d2_30_3 high drive_d2_30_3 vdd vss mu_inv_1
cdriven_d2_30 driven_d2_30 0 30f
xdriven_d3_2 drive_d3_2_0 drive_d3_2_1 drive_d3_2_2 pin_d3_2 high high driven_d3_2 vdd vss mu_mux4_1
xdriver_d3_2_0 high drive_d3_2_0 vdd vss mu_inv_1
xdriver_d3_2_1 high drive_d3_2_1 vdd vss mu_inv_1
xdriver_d3_2_2 high drive_d3_2_2 vdd vss mu_inv_1
xdriver_d3_2_3 ramp_n pin_d3_2 vdd vss mu_inv_1
cdriven_d3_2 driven_d3_2 0 2f
xdriven_d3_10 drive_d3_10_0 drive_d3_10_1 drive_d3_10_2 pin_d3_10 high high driven_d3_10 vdd vss mu_mux4_1
xdriver_d3_10_0 high drive_d3_10_0 vdd vss mu_inv_1
xdriver_d3_10_1 high drive_d3_10_1 vdd vss mu_inv_1
xdriver_d3_10_2 high drive_d3_10_2 vdd vss mu_inv_1
xdriver_d3_10_3 ramp_n pin_d3_10 vdd vss mu_inv_1
cdriven_d3_10 driven_d3_10 0 10f
xdriven_d3_30 drive_d3_30_0 drive_d3_30_1 drive_d3_30_2 pin_d3_30 high high driven_d3_30 vdd vss mu_mux4_1
xdriver_d3_30_0 high drive_d3_30_0 vdd vss mu_inv_1
xdriver_d3_30_1 high drive_d3_30_1 vdd vss mu_inv_1
xdriver_d3_30_2 high drive_d3_30_2 vdd vss mu_inv_1
xdriver_d3_30_3 ramp_n pin_d3_30 vdd vss mu_inv_1
cdriven_d3_30 driven_d3_30 0 30f

* SELECT READS
* The ramp moves one select between a pair of inputs held at (0, 1) or (1, 0), in the branch that
* the other select holds, with the other two inputs at 0. The label names the select, the pair and
* the pair's levels.
xs0_d0d1_01_2 low high low low ramp low s0_d0d1_01_2 vdd vss mu_mux4_1
cs0_d0d1_01_2 s0_d0d1_01_2 0 2f
xs0_d0d1_01_10 low high low low ramp low s0_d0d1_01_10 vdd vss mu_mux4_1
cs0_d0d1_01_10 s0_d0d1_01_10 0 10f
xs0_d0d1_01_30 low high low low ramp low s0_d0d1_01_30 vdd vss mu_mux4_1
cs0_d0d1_01_30 s0_d0d1_01_30 0 30f
xs0_d0d1_10_2 high low low low ramp low s0_d0d1_10_2 vdd vss mu_mux4_1
cs0_d0d1_10_2 s0_d0d1_10_2 0 2f
xs0_d0d1_10_10 high low low low ramp low s0_d0d1_10_10 vdd vss mu_mux4_1
cs0_d0d1_10_10 s0_d0d1_10_10 0 10f
xs0_d0d1_10_30 high low low low ramp low s0_d0d1_10_30 vdd vss mu_mux4_1
cs0_d0d1_10_30 s0_d0d1_10_30 0 30f
xs0_d2d3_01_2 low low low high ramp high s0_d2d3_01_2 vdd vss mu_mux4_1
cs0_d2d3_01_2 s0_d2d3_01_2 0 2f
xs0_d2d3_01_10 low low low high ramp high s0_d2d3_01_10 vdd vss mu_mux4_1
cs0_d2d3_01_10 s0_d2d3_01_10 0 10f
xs0_d2d3_01_30 low low low high ramp high s0_d2d3_01_30 vdd vss mu_mux4_1
cs0_d2d3_01_30 s0_d2d3_01_30 0 30f
xs0_d2d3_10_2 low low high low ramp high s0_d2d3_10_2 vdd vss mu_mux4_1
cs0_d2d3_10_2 s0_d2d3_10_2 0 2f
xs0_d2d3_10_10 low low high low ramp high s0_d2d3_10_10 vdd vss mu_mux4_1
cs0_d2d3_10_10 s0_d2d3_10_10 0 10f
xs0_d2d3_10_30 low low high low ramp high s0_d2d3_10_30 vdd vss mu_mux4_1
cs0_d2d3_10_30 s0_d2d3_10_30 0 30f
xs1_d0d2_01_2 low low high low low ramp s1_d0d2_01_2 vdd vss mu_mux4_1
cs1_d0d2_01_2 s1_d0d2_01_2 0 2f
xs1_d0d2_01_10 low low high low low ramp s1_d0d2_01_10 vdd vss mu_mux4_1
cs1_d0d2_01_10 s1_d0d2_01_10 0 10f
xs1_d0d2_01_30 low low high low low ramp s1_d0d2_01_30 vdd vss mu_mux4_1
cs1_d0d2_01_30 s1_d0d2_01_30 0 30f
xs1_d0d2_10_2 high low low low low ramp s1_d0d2_10_2 vdd vss mu_mux4_1
cs1_d0d2_10_2 s1_d0d2_10_2 0 2f
xs1_d0d2_10_10 high low low low low ramp s1_d0d2_10_10 vdd vss mu_mux4_1
cs1_d0d2_10_10 s1_d0d2_10_10 0 10f
xs1_d0d2_10_30 high low low low low ramp s1_d0d2_10_30 vdd vss mu_mux4_1
cs1_d0d2_10_30 s1_d0d2_10_30 0 30f
xs1_d1d3_01_2 low low low high high ramp s1_d1d3_01_2 vdd vss mu_mux4_1
cs1_d1d3_01_2 s1_d1d3_01_2 0 2f
xs1_d1d3_01_10 low low low high high ramp s1_d1d3_01_10 vdd vss mu_mux4_1
cs1_d1d3_01_10 s1_d1d3_01_10 0 10f
xs1_d1d3_01_30 low low low high high ramp s1_d1d3_01_30 vdd vss mu_mux4_1
cs1_d1d3_01_30 s1_d1d3_01_30 0 30f
xs1_d1d3_10_2 low high low low high ramp s1_d1d3_10_2 vdd vss mu_mux4_1
cs1_d1d3_10_2 s1_d1d3_10_2 0 2f
xs1_d1d3_10_10 low high low low high ramp s1_d1d3_10_10 vdd vss mu_mux4_1
cs1_d1d3_10_10 s1_d1d3_10_10 0 10f
xs1_d1d3_10_30 low high low low high ramp s1_d1d3_10_30 vdd vss mu_mux4_1
cs1_d1d3_10_30 s1_d1d3_10_30 0 30f

* Every delay and level goes to reads.txt in the run's folder, which benches/mux4_reads.py reads.
* A failed measure leaves its name out of the file, so the reads fail there. A step of 5 ps holds
* every delay within 0.1 % of one taken at 1 ps.
.control
set numdgt=10
tran 5p 2.8n
let half = 0.5 * v(vdd)[0]
let supply = v(vdd)[0]
print supply > reads.txt

* Z rises with the ramp
foreach label read_d0 read_d1 read_d2 read_d3 kit_a0 kit_a1 kit_a2 kit_a3 s0_d0d1_01 s0_d2d3_01 s1_d0d2_01 s1_d1d3_01
  foreach load 2 10 30
    meas tran {$label}_rise_{$load} trig v(ramp) val=$&half rise=1 targ v({$label}_{$load}) val=$&half rise=1
    meas tran {$label}_fall_{$load} trig v(ramp) val=$&half fall=1 targ v({$label}_{$load}) val=$&half fall=1
  end
end

* Z rises with the driven D pin
foreach pin d0 d1 d2 d3
  foreach load 2 10 30
    meas tran driven_{$pin}_rise_{$load} trig v(pin_{$pin}_{$load}) val=$&half rise=1 targ v(driven_{$pin}_{$load}) val=$&half rise=1
    meas tran driven_{$pin}_fall_{$load} trig v(pin_{$pin}_{$load}) val=$&half fall=1 targ v(driven_{$pin}_{$load}) val=$&half fall=1
  end
end

* Z falls with the ramp
foreach label s0_d0d1_10 s0_d2d3_10 s1_d0d2_10 s1_d1d3_10
  foreach load 2 10 30
    meas tran {$label}_fall_{$load} trig v(ramp) val=$&half rise=1 targ v({$label}_{$load}) val=$&half fall=1
    meas tran {$label}_rise_{$load} trig v(ramp) val=$&half fall=1 targ v({$label}_{$load}) val=$&half rise=1
  end
end

* Z before the first edge, before the second and at the end
foreach label read_d0 read_d1 read_d2 read_d3 kit_a0 kit_a1 kit_a2 kit_a3 s0_d0d1_01 s0_d2d3_01 s1_d0d2_01 s1_d1d3_01 driven_d0 driven_d1 driven_d2 driven_d3 s0_d0d1_10 s0_d2d3_10 s1_d0d2_10 s1_d1d3_10
  foreach load 2 10 30
    meas tran {$label}_start_{$load} find v({$label}_{$load}) at=0.15n
    meas tran {$label}_between_{$load} find v({$label}_{$load}) at=1.45n
    meas tran {$label}_end_{$load} find v({$label}_{$load}) at=2.75n
    print {$label}_rise_{$load} {$label}_fall_{$load} {$label}_start_{$load} {$label}_between_{$load} {$label}_end_{$load} >> reads.txt
  end
end
quit
.endc
.end
