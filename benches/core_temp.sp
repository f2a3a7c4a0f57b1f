* core_temp: oscillator core period at 27, -40 and 100 C, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
.option reltol=1e-4 method=gear
.param vdd=1.8

vsup vdda 0 {vdd}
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
option temp=27
run
meas tran t_a27 when v(clk)=0.9 rise=16
meas tran t_b27 when v(clk)=0.9 rise=32
meas tran vc27 avg v(xcore.vc) from=t_a27 to=t_b27
set p27 = $&t_b27
set q27 = $&t_a27
option temp=-40
run
meas tran t_acold when v(clk)=0.9 rise=16
meas tran t_bcold when v(clk)=0.9 rise=32
set pcold = $&t_bcold
set qcold = $&t_acold
option temp=100
run
meas tran t_ahot when v(clk)=0.9 rise=16
meas tran t_bhot when v(clk)=0.9 rise=32
set phot = $&t_bhot
set qhot = $&t_ahot
let period_27 = ($p27 - $q27)/16
let period_cold = ($pcold - $qcold)/16
let period_hot = ($phot - $qhot)/16
let period_us = period_27*1e6
let drift_pct = 100*(period_cold/period_27 - 1)
print period_us
print drift_pct
let drift_pct = 100*(period_hot/period_27 - 1)
print drift_pct
rusage time
.endc
.end
