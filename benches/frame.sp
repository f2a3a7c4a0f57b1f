* frame: wake-up and Vsync blocking of the whole macro on the short divider, code 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro_cells.inc
.option method=gear trtol=1 klu
.param vdd=1.8 vccd=1.8

vsa vdda 0 {vdd}
vss vssa 0 0
vsc vccd 0 {vccd}
vsd vssd 0 0
.include bias_source.inc

* Vsync source and checker: Icarus counts clk edges and places each Vsync from them
abridge_sense [clk vsync_out] [clk_d vsync_out_d] sense_bridge
.model sense_bridge adc_bridge in_low={0.3*vccd} in_high={0.7*vccd} rise_delay=0.1n fall_delay=0.1n
* d_cosim lists vector bits MSB first
astim [vsync_out_d clk_d] [err7 err6 err5 err4 err3 err2 err1 err0 en_d vsync_d] frame_stim
.model frame_stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/frame_stim.vvp"]
abridge_drive [vsync_d en_d] [vs_src en_src] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vccd} t_rise=5n t_fall=5n
abridge_err [err0 err1 err2 err3 err4 err5 err6 err7] [e0 e1 e2 e3 e4 e5 e6 e7] error_bridge
.model error_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* chip-side inputs through 2 kOhm
ren en_src en 2k
rvs vs_src vsync_in 2k
bpd pd_src 0 v = 0
rpd pd_src pd 2k
bpor por_src 0 v = v(vccd)
rpor por_src por_n 2k
bts ts_src 0 v = v(vccd)
rts ts_src test_short 2k

* code 0, the fastest clock
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

xdut vdda vssa vccd vssd ibias en pd por_n t0 t1 t2 t3 t4 t5 test_short vsync_in vsync_out tick_out frame_timer
cw_out vsync_out 0 50f
cw_tick tick_out 0 50f

.save v(xdut.clk) v(vsync_in) v(vsync_out) v(en) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7)
.tran 50n 800u

.control
run
meas tran t_p1 when v(xdut.clk)=0.9 rise=40
meas tran t_p2 when v(xdut.clk)=0.9 rise=56
let period_us = 1e6*(t_p2 - t_p1)/16
print period_us
meas tran b0 find v(e0) at=799u
meas tran b1 find v(e1) at=799u
meas tran b2 find v(e2) at=799u
meas tran b3 find v(e3) at=799u
meas tran b4 find v(e4) at=799u
meas tran b5 find v(e5) at=799u
meas tran b6 find v(e6) at=799u
meas tran b7 find v(e7) at=799u
let errors = floor(0.5 + b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6 + 128*b7)
print errors
.endc
.end
