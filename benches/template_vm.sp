threshold of the full-height inverter of mu_limits
xdut a b ya yb vdd vss mu_limits
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 0
vb b 0 0

.dc va 0 {vdd} 1m
.meas dc vm find v(a) when v(ya)=v(a)
.meas dc vm_pct param='vm / vdd * 100'
.end
