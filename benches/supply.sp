* supply: enabled current and supply-current excursion, supplies fed through 10 Ohm, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro_cells.inc
.option method=gear chgtol=1e-16 trtol=1 klu
* The kit flops lose their state when a time step spans a clock edge; chgtol and trtol make
* ngspice resolve every edge (see doc/failures.md).
.param vdd=1.8 vccd=1.8

vsa vdda_src 0 {vdd}
rsa vdda_src vdda 10
vss vssa 0 0
vsc vccd_src 0 {vccd}
rsc vccd_src vccd 10
vsd vssd 0 0
.include supply_inputs.inc

* chip-side inputs through 2 kOhm with 5 ns edges; en rises at 2 us, then the logic presets the core
ben en_src 0 v = v(vccd_src)*pwl(time, 0, 0, 2u, 0, 2.005u, 1, 1, 1)
ren en_src en 2k
bpd pd_src 0 v = 0
rpd pd_src pd 2k
bpor por_src 0 v = v(vccd_src)
rpor por_src por_n 2k
bts ts_src 0 v = 0
rts ts_src test_short 2k
bvs vs_src 0 v = 0
rvs vs_src vsync_in 2k

xdut vdda vssa vccd vssd ibias en pd por_n t0 t1 t2 t3 t4 t5 test_short vsync_in vsync_out tick_out frame_timer
cw_out vsync_out 0 50f
cw_tick tick_out 0 50f

.save v(xdut.clk) v(xdut.preset) i(vsa) i(vsc) i(vibias)
.tran 50n 300u

.control
run
meas tran t_first when v(xdut.clk)=0.9 rise=12
meas tran t_last when v(xdut.clk)=0.9 rise=28
meas tran preset_max max v(xdut.preset) from=t_first to=t_last
if preset_max > 0.5
  echo "Error: preset is asserted inside the measured cycles, so the logic did not run its sequence"
end
let idda = -i(vsa)
let iccd = -i(vsc)
let ibin = i(vibias)
meas tran idda_avg avg idda from=t_first to=t_last
meas tran idda_max max idda from=t_first to=t_last
meas tran idda_min min idda from=t_first to=t_last
meas tran iccd_avg avg iccd from=t_first to=t_last
meas tran iccd_max max iccd from=t_first to=t_last
meas tran iccd_min min iccd from=t_first to=t_last
meas tran ibin_avg avg ibin from=t_first to=t_last
let enabled_ua = 1e6*(idda_avg + iccd_avg + ibin_avg)
let vdda_ua = 1e6*idda_avg
let vccd_ua = 1e6*iccd_avg
let excursion_ua = 1e6*max(idda_max - idda_avg, idda_avg - idda_min)
let vccd_excursion_ua = 1e6*max(iccd_max - iccd_avg, iccd_avg - iccd_min)
print enabled_ua vdda_ua vccd_ua
print excursion_ua
print vccd_excursion_ua
rusage time
.endc
.end
