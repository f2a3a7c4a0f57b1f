* core_supply: settled oscillator core period at 1.8, 1.7 and 1.9 V, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
.option reltol=1e-4 method=gear klu
.param vdd=1.8

vsup vdda 0 {vdd}
vss vssa 0 0
.include bias_source.inc
.include core_sequence.inc

* code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bt5 t5 0 v = v(vdda)

xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core
cw_clk clk 0 3f

.save v(clk) v(xcore.vc)
* Each point stops once settled (settle.inc); tstop only ends a clock that has stopped, and is
* the rise budget at the slowest period, about 10 us at ss_cold.
.tran 50n 1.3m

.control
let rise_budget = 120
let preset_rises = 3
let settle_tolerance = 2e-4
let run_end = 1.3m
let period = vector(3)
let vc_settled = vector(3)
let settled_points = 0
let index = 0
foreach point 1.8 1.7 1.9
  alter vsup $point
.include settle.inc
  let period[index] = settled_period
  let vc_settled[index] = settled_vc
  let settled_points = settled_points + agreed
  let index = index + 1
end

if settled_points < 3
  echo "Error: a supply point did not settle, so no drift is read"
else
  let period_us = 1e6*period[0]
  let vc_v = vc_settled[0]
  print period_us vc_v
  let period_us = 1e6*period[1]
  let vc_v = vc_settled[1]
  print period_us vc_v
  let period_us = 1e6*period[2]
  let vc_v = vc_settled[2]
  print period_us vc_v
  let drift_pct = 100*(period[1]/period[0] - 1)
  print drift_pct
  let drift_pct = 100*(period[2]/period[0] - 1)
  print drift_pct
end
rusage time
.endc
.end
