sg13g2_dlhq_1 cases at typ_1p20V_25C
.lib cornerMOSlv.lib mos_tt
.include build/extracted/sg13g2_dlhq_1.spice
.temp 25
.param vdd=1.2 load=0.001
.param d_v0=1 d_v1=2 d_v2=3 d_v3=4 d_a1=5 d_b1=6 d_a2=7 d_b2=8 d_a3=9 d_b3=10 gate_v0=11 gate_v1=12 gate_v2=13 gate_v3=14 gate_a1=15 gate_b1=16 gate_a2=17 gate_b2=18 gate_a3=19 gate_b3=20
xdut q d gate vdd vss sg13g2_dlhq_1
vdd vdd 0 {vdd}
vss vss 0 0
vd d 0 pwl(0 {d_v0} {d_a1*1n} {d_v0} {d_b1*1n} {d_v1} {d_a2*1n} {d_v1} {d_b2*1n} {d_v2} {d_a3*1n} {d_v2} {d_b3*1n} {d_v3})
vgate gate 0 pwl(0 {gate_v0} {gate_a1*1n} {gate_v0} {gate_b1*1n} {gate_v1} {gate_a2*1n} {gate_v1} {gate_b2*1n} {gate_v2} {gate_a3*1n} {gate_v2} {gate_b3*1n} {gate_v3})
cload q 0 {load*1p}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
alterparam load=0.001
alterparam d_v0=0
alterparam d_v1=1.2
alterparam d_v2=1.2
alterparam d_v3=1.2
alterparam d_a1=0.1
alterparam d_b1=0.131
alterparam d_a2=4.258382812
alterparam d_b2=5.258382812
alterparam d_a3=6.258382812
alterparam d_b3=7.258382812
alterparam gate_v0=1.2
alterparam gate_v1=0
alterparam gate_v2=0
alterparam gate_v3=0
alterparam gate_a1=0.1973828125
alterparam gate_b1=0.2283828125
alterparam gate_a2=4.258382812
alterparam gate_b2=5.258382812
alterparam gate_a3=6.258382812
alterparam gate_b3=7.258382812
reset
tran 0.02n 1.25838n
wrdata setup_rise_past.txt v(d) v(gate) v(q) i(vdd) i(vd) i(vgate)
alterparam load=0.001
alterparam d_v0=0
alterparam d_v1=1.2
alterparam d_v2=1.2
alterparam d_v3=1.2
alterparam d_a1=0.1
alterparam d_b1=0.131
alterparam d_a2=4.259194336
alterparam d_b2=5.259194336
alterparam d_a3=6.259194336
alterparam d_b3=7.259194336
alterparam gate_v0=1.2
alterparam gate_v1=0
alterparam gate_v2=0
alterparam gate_v3=0
alterparam gate_a1=0.1981943359
alterparam gate_b1=0.2291943359
alterparam gate_a2=4.259194336
alterparam gate_b2=5.259194336
alterparam gate_a3=6.259194336
alterparam gate_b3=7.259194336
reset
tran 0.02n 1.25919n
wrdata setup_rise_inside.txt v(d) v(gate) v(q) i(vdd) i(vd) i(vgate)
alterparam load=0.001
alterparam d_v0=0
alterparam d_v1=1.2
alterparam d_v2=1.2
alterparam d_v3=1.2
alterparam d_a1=0.1
alterparam d_b1=0.131
alterparam d_a2=4.253513672
alterparam d_b2=5.253513672
alterparam d_a3=6.253513672
alterparam d_b3=7.253513672
alterparam gate_v0=1.2
alterparam gate_v1=0
alterparam gate_v2=0
alterparam gate_v3=0
alterparam gate_a1=0.1925136719
alterparam gate_b1=0.2235136719
alterparam gate_a2=4.253513672
alterparam gate_b2=5.253513672
alterparam gate_a3=6.253513672
alterparam gate_b3=7.253513672
reset
tran 0.02n 1.25351n
wrdata hold_rise_past.txt v(d) v(gate) v(q) i(vdd) i(vd) i(vgate)
alterparam load=0.001
alterparam d_v0=0
alterparam d_v1=1.2
alterparam d_v2=1.2
alterparam d_v3=1.2
alterparam d_a1=0.1
alterparam d_b1=0.131
alterparam d_a2=4.252702148
alterparam d_b2=5.252702148
alterparam d_a3=6.252702148
alterparam d_b3=7.252702148
alterparam gate_v0=1.2
alterparam gate_v1=0
alterparam gate_v2=0
alterparam gate_v3=0
alterparam gate_a1=0.1917021484
alterparam gate_b1=0.2227021484
alterparam gate_a2=4.252702148
alterparam gate_b2=5.252702148
alterparam gate_a3=6.252702148
alterparam gate_b3=7.252702148
reset
tran 0.02n 1.2527n
wrdata hold_rise_inside.txt v(d) v(gate) v(q) i(vdd) i(vd) i(vgate)
alterparam load=0.001
alterparam d_v0=0
alterparam d_v1=1.2
alterparam d_v2=1.2
alterparam d_v3=1.2
alterparam d_a1=0.4
alterparam d_b1=0.431
alterparam d_a2=5.138875
alterparam d_b2=6.138875
alterparam d_a3=7.138875
alterparam d_b3=8.138875
alterparam gate_v0=1.2
alterparam gate_v1=0
alterparam gate_v2=1.2
alterparam gate_v3=0
alterparam gate_a1=0.1
alterparam gate_b1=0.131
alterparam gate_a2=1
alterparam gate_b2=1.031
alterparam gate_a3=1.077875
alterparam gate_b3=1.108875
reset
tran 0.02n 2.13888n
wrdata pulse_rise_past.txt v(d) v(gate) v(q) i(vdd) i(vd) i(vgate)
alterparam load=0.001
alterparam d_v0=0
alterparam d_v1=1.2
alterparam d_v2=1.2
alterparam d_v3=1.2
alterparam d_a1=0.4
alterparam d_b1=0.431
alterparam d_a2=5.14278125
alterparam d_b2=6.14278125
alterparam d_a3=7.14278125
alterparam d_b3=8.14278125
alterparam gate_v0=1.2
alterparam gate_v1=0
alterparam gate_v2=1.2
alterparam gate_v3=0
alterparam gate_a1=0.1
alterparam gate_b1=0.131
alterparam gate_a2=1
alterparam gate_b2=1.031
alterparam gate_a3=1.08178125
alterparam gate_b3=1.11278125
reset
tran 0.02n 2.14278n
wrdata pulse_rise_inside.txt v(d) v(gate) v(q) i(vdd) i(vd) i(vgate)
alterparam load=0.001
alterparam d_v0=0
alterparam d_v1=1.2
alterparam d_v2=1.2
alterparam d_v3=1.2
alterparam d_a1=0.5155
alterparam d_b1=0.5465
alterparam d_a2=4.5765
alterparam d_b2=5.5765
alterparam d_a3=6.5765
alterparam d_b3=7.5765
alterparam gate_v0=1.2
alterparam gate_v1=0
alterparam gate_v2=0
alterparam gate_v3=0
alterparam gate_a1=0.1
alterparam gate_b1=0.131
alterparam gate_a2=4.5765
alterparam gate_b2=5.5765
alterparam gate_a3=6.5765
alterparam gate_b3=7.5765
reset
tran 0.02n 1.5765n
wrdata setup_rise_never.txt v(d) v(gate) v(q) i(vdd) i(vd) i(vgate)
alterparam load=0.001
alterparam d_v0=0
alterparam d_v1=1.2
alterparam d_v2=1.2
alterparam d_v3=1.2
alterparam d_a1=0.1
alterparam d_b1=0.131
alterparam d_a2=4.161
alterparam d_b2=5.161
alterparam d_a3=6.161
alterparam d_b3=7.161
alterparam gate_v0=1.2
alterparam gate_v1=1.2
alterparam gate_v2=1.2
alterparam gate_v3=1.2
alterparam gate_a1=2.161
alterparam gate_b1=3.161
alterparam gate_a2=4.161
alterparam gate_b2=5.161
alterparam gate_a3=6.161
alterparam gate_b3=7.161
reset
tran 0.02n 1.161n
wrdata reference_rise.txt v(d) v(gate) v(q) i(vdd) i(vd) i(vgate)
quit
.endc
.end
