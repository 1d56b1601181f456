reference drain currents of the mu_inv_1 devices
* Words that start with a dollar sign are filled in by the test before the run.
.lib cornerMOSlv.lib $section
.temp $temp

* The PMOS sees Vsg and Vsd equal to the NMOS Vgs and Vds.
vsupply vdd 0 $vdd
vgate ngate 0 $vdd
egate pgate 0 vdd ngate 1
vdrain ndrain 0 $vdd
edrain pdrain 0 vdd ndrain 1
xn ndrain ngate 0 0 sg13_lv_nmos $nmos
xp pdrain pgate vdd vdd sg13_lv_pmos $pmos

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc vdrain 0 $vdd 1m
wrdata drain.txt v(ndrain) i(vdrain) i(vsupply)
dc vgate 0 $vdd 1m
wrdata gate.txt v(ngate) i(vdrain) i(vsupply)
quit
.endc
.end
