* core_supply: settled oscillator core period at 1.8, 1.7 and 1.9 V, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
* chgtol 3e-14: at the default 1e-14 the extracted core's fF nodes held ngspice to ns steps for
* about 200 ns after each edge; at tt the settled periods stay within 0.005% of a reltol 1e-5 run
.option reltol=1e-4 method=gear klu chgtol=3e-14
.param vdd=1.8
.include core_drift.inc

.control
set sweep_name = supply
set sweep_points = ( 1.8 1.7 1.9 )
let sweep_temp = 0
.include core_drift_run.inc
.endc
.end
