* wakeup: period settling from en rising, oscillator core with the frame logic, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
.option method=gear klu
.param vdd=1.8 vccd=1.8

vsa vdda 0 {vdd}
vss vssa 0 0
.include bias_source.inc

* chip-side inputs: en rises at 5 us, product settings otherwise
ven en 0 pwl(0 0 5u 0 5.005u {vccd})
vpd pd 0 0
vpor por_n 0 {vccd}
vts test_short 0 0
vvs vsync_in 0 0

* frame logic as RTL in Verilator; d_cosim lists vector bits MSB first
abridge_in [clk en pd por_n test_short vsync_in] [clk_d en_d pd_d por_d ts_d vs_d] in_bridge
.model in_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
alogic [vs_d ts_d por_d pd_d en_d clk_d] [preset_d en_a_d tick_d vsync_out_d] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/logic/logic_rtl.so"

.include logic_drivers.inc

* code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bt5 t5 0 v = v(vdda)

xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core
cw_clk clk 0 3f

.save v(clk) v(preset) v(xcore.vc)
.tran 50n 450u

.control
run
meas tran t_release when v(preset)=0.9 fall=1
meas tran vc_release find v(xcore.vc) at=t_release
meas tran t_late when v(clk)=0.9 rise=40
meas tran vc_settled avg v(xcore.vc) from=t_late to=450u
let vc_step_mv = 1000*(vc_settled - vc_release)
print vc_step_mv
wrdata clk.txt v(clk)
rusage time
.endc
.end
