* core_temp: settled oscillator core period at 27, -40 and 100 C, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
.option reltol=1e-4 method=gear klu
.param vdd=1.8
.include core_drift.inc

.control
set sweep_name = temperature
set sweep_points = ( 27 -40 100 )
let sweep_temp = 1
.include core_drift_run.inc
.endc
.end
