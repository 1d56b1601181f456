levels of node X of mu_xnor2_1 in its four input states
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* one cell per input state
xa0b0 low low y_a0b0 vdd vss mu_xnor2_1
xa0b1 low high y_a0b1 vdd vss mu_xnor2_1
xa1b0 high low y_a1b0 vdd vss mu_xnor2_1
xa1b1 high high y_a1b1 vdd vss mu_xnor2_1

* The extracted devices are renumbered, so the static current of the output inverter is read
* from a replica of MN3 and MP3 with their sizes, taken as extracted devices (pre_layout=0). Its
* gate is held at the measured X by a unity VCVS, which draws nothing from X, and its own supply
* source is read.
ea0b0 gate_a0b0 0 xa0b0.x 0 1
ea0b1 gate_a0b1 0 xa0b1.x 0 1
ea1b0 gate_a1b0 0 xa1b0.x 0 1
ea1b1 gate_a1b1 0 xa1b1.x 0 1
vrail_a0b0 rail_a0b0 0 {vdd}
vrail_a0b1 rail_a0b1 0 {vdd}
vrail_a1b0 rail_a1b0 0 {vdd}
vrail_a1b1 rail_a1b1 0 {vdd}
xreplica_n_a0b0 out_a0b0 gate_a0b0 vss vss sg13_lv_nmos w=0.99u l=0.13u pre_layout=0
xreplica_p_a0b0 out_a0b0 gate_a0b0 rail_a0b0 rail_a0b0 sg13_lv_pmos w=1.14u l=0.13u pre_layout=0
xreplica_n_a0b1 out_a0b1 gate_a0b1 vss vss sg13_lv_nmos w=0.99u l=0.13u pre_layout=0
xreplica_p_a0b1 out_a0b1 gate_a0b1 rail_a0b1 rail_a0b1 sg13_lv_pmos w=1.14u l=0.13u pre_layout=0
xreplica_n_a1b0 out_a1b0 gate_a1b0 vss vss sg13_lv_nmos w=0.99u l=0.13u pre_layout=0
xreplica_p_a1b0 out_a1b0 gate_a1b0 rail_a1b0 rail_a1b0 sg13_lv_pmos w=1.14u l=0.13u pre_layout=0
xreplica_n_a1b1 out_a1b1 gate_a1b1 vss vss sg13_lv_nmos w=0.99u l=0.13u pre_layout=0
xreplica_p_a1b1 out_a1b1 gate_a1b1 rail_a1b1 rail_a1b1 sg13_lv_pmos w=1.14u l=0.13u pre_layout=0

* distance of X from the rail that X = A^B expects, in % of VDD, and the replica's current in nA
.control
op
let x_a0b0_pct = 100 * abs(v(xa0b0.x)) / v(vdd)
let x_a0b1_pct = 100 * abs(v(vdd) - v(xa0b1.x)) / v(vdd)
let x_a1b0_pct = 100 * abs(v(vdd) - v(xa1b0.x)) / v(vdd)
let x_a1b1_pct = 100 * abs(v(xa1b1.x)) / v(vdd)
let static_a0b0_na = -1e9 * i(vrail_a0b0)
let static_a0b1_na = -1e9 * i(vrail_a0b1)
let static_a1b0_na = -1e9 * i(vrail_a1b0)
let static_a1b1_na = -1e9 * i(vrail_a1b1)
print x_a0b0_pct x_a0b1_pct x_a1b0_pct x_a1b1_pct
print static_a0b0_na static_a0b1_na static_a1b0_na static_a1b1_na
quit
.endc
.end
