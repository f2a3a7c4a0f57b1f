* wakeup: period settling of the whole macro from en rising, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro_cells.inc
.option method=gear trtol=1 klu
.param vdd=1.8 vccd=1.8

vsa vdda 0 {vdd}
vss vssa 0 0
vsc vccd 0 {vccd}
vsd vssd 0 0
.include bias_source.inc

* chip-side inputs through 2 kOhm with 5 ns edges; en rises at 5 us
ben en_src 0 v = v(vccd)*pwl(time, 0, 0, 5u, 0, 5.005u, 1, 1, 1)
ren en_src en 2k
bpd pd_src 0 v = 0
rpd pd_src pd 2k
bpor por_src 0 v = v(vccd)
rpor por_src por_n 2k
bts ts_src 0 v = 0
rts ts_src test_short 2k
bvs vs_src 0 v = 0
rvs vs_src vsync_in 2k

* code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bt5 t5 0 v = v(vdda)

xdut vdda vssa vccd vssd ibias en pd por_n t0 t1 t2 t3 t4 t5 test_short vsync_in vsync_out tick_out frame_timer
cw_out vsync_out 0 50f
cw_tick tick_out 0 50f

.save v(xdut.clk) v(xdut.preset) v(xdut.xcore.vc)
.tran 50n 450u

.control
run
meas tran t_release when v(xdut.preset)=0.9 fall=1
meas tran vc_release find v(xdut.xcore.vc) at=t_release
meas tran t_late when v(xdut.clk)=0.9 rise=40
meas tran vc_settled avg v(xdut.xcore.vc) from=t_late to=450u
let vc_step_mv = 1000*(vc_settled - vc_release)
print vc_step_mv
wrdata clk.txt v(xdut.clk)
.endc
.end
