reference internal energy and output slew of mu_inv_1 with an explicit load capacitor
* Words that start with a dollar sign are filled in by the test before the run.
.lib cornerMOSlv.lib $section
.include $netlist
.temp $temp
.param vdd=$vdd slew=${slew}n load=${load}p rise=$rise

* one straight input ramp, full swing in slew / 0.6
.param ramp={slew/0.6} begin=1n finish={begin+ramp+3n}
.param a_start={rise*vdd} a_end={(1-rise)*vdd}

xdut a y vdd 0 mu_inv_1
vdd vdd 0 {vdd}
va a 0 pwl(0 {a_start} {begin} {a_start} {begin+ramp} {a_end})
cload y 0 {load}

.tran 0.5p {finish}

* supply charge over the edge, less the static current measured before it
.meas tran static avg i(vdd) from=0.4n to=0.9n
.meas tran supply integ i(vdd) from={begin} to={finish}
.meas tran settled find v(y) at={finish}
.meas tran energy param='-vdd*(supply-static*(finish-begin))-rise*load*vdd*vdd'

* output 20 to 80 % time
.meas tran t20 when v(y)={0.2*vdd} cross=1
.meas tran t80 when v(y)={0.8*vdd} cross=1
.meas tran transition param='abs(t80-t20)'

.control
run
quit
.endc
.end
