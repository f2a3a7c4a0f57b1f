* standby: analog supply current off, first with en = 0, then with pd = 1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro_cells.inc
.option method=gear trtol=1 klu
.param vdd=1.8 vccd=1.8

vsa vdda 0 {vdd}
vss vssa 0 0
vsc vccd 0 {vccd}
vsd vssd 0 0
.include supply_inputs.inc

* en = 0 and pd = 0 until 50 us, then en = 1 and pd = 1
ben en_src 0 v = v(vccd)*pwl(time, 0, 0, 50u, 0, 50.005u, 1, 1, 1)
ren en_src en 2k
bpd pd_src 0 v = v(vccd)*pwl(time, 0, 0, 49.9u, 0, 49.905u, 1, 1, 1)
rpd pd_src pd 2k
bpor por_src 0 v = v(vccd)
rpor por_src por_n 2k
bts ts_src 0 v = 0
rts ts_src test_short 2k
bvs vs_src 0 v = 0
rvs vs_src vsync_in 2k

xdut vdda vssa vccd vssd ibias en pd por_n t0 t1 t2 t3 t4 t5 test_short vsync_in vsync_out tick_out frame_timer
cw_out vsync_out 0 50f
cw_tick tick_out 0 50f

.save i(vsa) i(vsc) i(vibias) v(xdut.clk)
.tran 50n 100u

.control
run
let idda = -i(vsa) + i(vibias)
let iccd = -i(vsc)
meas tran off_en avg idda from=30u to=49u
meas tran off_pd avg idda from=80u to=99u
meas tran logic_en avg iccd from=30u to=49u
meas tran logic_pd avg iccd from=80u to=99u
meas tran clk_pd max v(xdut.clk) from=51u to=100u
let disabled_na = 1e9*off_en
print disabled_na
let disabled_na = 1e9*off_pd
print disabled_na
let vccd_off_na = 1e9*logic_en
print vccd_off_na
let vccd_off_na = 1e9*logic_pd
print vccd_off_na
rusage time
.endc
.end
