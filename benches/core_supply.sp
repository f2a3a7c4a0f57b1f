* core_supply: oscillator core period at 1.7, 1.8 and 1.9 V, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
.option reltol=1e-4 method=gear
.param vdd=1.8

vsup vdda 0 1.8
vss vssa 0 0
.include bias_source.inc

* logic outputs: en_a at 1 us, preset released after about eight cycles
ben en_src 0 v = v(vdda)*pwl(time, 0, 0, 1u, 0, 1.005u, 1, 1, 1)
ren en_src en_a 2k
bpr pr_src 0 v = v(vdda)*pwl(time, 0, 1, 60u, 1, 60.005u, 0, 1, 0)
rpr pr_src preset 2k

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
.tran 50n 400u

.control
alter vsup 1.7
run
meas tran t_a17 when v(clk)=0.9 rise=16
meas tran t_b17 when v(clk)=0.9 rise=32
set p17 = $&t_b17
set q17 = $&t_a17
alter vsup 1.8
run
meas tran t_a18 when v(clk)=0.9 rise=16
meas tran t_b18 when v(clk)=0.9 rise=32
meas tran vc18 avg v(xcore.vc) from=t_a18 to=t_b18
set p18 = $&t_b18
set q18 = $&t_a18
alter vsup 1.9
run
meas tran t_a19 when v(clk)=0.9 rise=16
meas tran t_b19 when v(clk)=0.9 rise=32
set p19 = $&t_b19
set q19 = $&t_a19
let period_17 = ($p17 - $q17)/16
let period_18 = ($p18 - $q18)/16
let period_19 = ($p19 - $q19)/16
let period_us = period_18*1e6
let drift_pct = 100*(period_17/period_18 - 1)
print period_us
print drift_pct
let drift_pct = 100*(period_19/period_18 - 1)
print drift_pct
rusage time
.endc
.end
