* supply: enabled current and supply-current excursion, supplies fed through 10 Ohm, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
.include ../build/logic/frame_logic.spice
.option method=gear klu
.param vdd=1.8 vccd=1.8

vsa vdda_src 0 {vdd}
rsa vdda_src vdda 10
vss vssa 0 0
vsc vccd_src 0 {vccd}
rsc vccd_src vccd 10
vsd vssd 0 0
.include supply_inputs.inc

* Two runs. The first runs the core with the frame logic as RTL (d_cosim) until its period has
* settled, and reads vdda's current. The second holds the core off and runs the logic on kit-cell
* transistors from its own vccd, on a clock of the settled period with the core's clk edges,
* and reads vccd's current. Only the second needs every clock edge resolved (see doc/failures.md).

* chip-side inputs through 2 kOhm with 5 ns edges; en of each run rises at 2 us
ven_core en_core_src 0 pwl(0 0 2u 0 2.005u {vccd})
ren_core en_core_src en 2k
ven_cells en_cells_src 0 pwl(0 0 1 0)
ren_cells en_cells_src en_cells 2k
bpd pd_src 0 v = 0
rpd pd_src pd 2k
bpor por_src 0 v = v(vccd_src)
rpor por_src por_n 2k
bts ts_src 0 v = 0
rts ts_src test_short 2k
bvs vs_src 0 v = 0
rvs vs_src vsync_in 2k

* first run: frame logic as RTL in Verilator; d_cosim lists vector bits MSB first
abridge_in [clk en pd por_n test_short vsync_in] [clk_d en_d pd_d por_d ts_d vs_d] in_bridge
.model in_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
alogic [vs_d ts_d por_d pd_d en_d clk_d] [preset_d en_a_d tick_d vsync_out_d] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/logic/logic_rtl.so"
.include logic_drivers.inc

xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core
cw_clk clk 0 3f

* second run: frame logic on kit cells, its clk from a 1 kOhm source with the core's edges,
* its outputs loaded as the core's inputs load them
vclk_cells clk_cells_src 0 pulse(0 0 0 1n 1n 1u 2u)
rclk_cells clk_cells_src clk_cells 1k
xcells clk_cells en_cells pd por_n test_short vsync_in vsync_out_cells tick_cells en_a_cells preset_cells vccd vssd frame_logic
cw_en_cells en_a_cells 0 20f
cw_preset_cells preset_cells 0 20f
cw_out_cells vsync_out_cells 0 50f
cw_tick_cells tick_cells 0 50f

.save v(vdda_src) v(vccd_src) v(clk) v(preset) v(xcore.vc) i(vsa) i(vsc) i(vibias) v(clk_cells) v(preset_cells) v(en_a_cells)
* The first run stops once settled (settle.inc); tstop only ends a clock that has stopped, and is
* the rise budget at the slowest period, about 10 us at ss_cold.
.tran 50n 1.3m

.control
* first run: core settled to 0.1% of period, a small fraction of what moves its current
let rise_budget = 120
let preset_rises = 0
let settle_tolerance = 1e-3
let run_end = 1.3m
set point = "first run"
.include settle.inc
if agreed = 0
  echo "Error: the core did not settle, so no current is read"
  quit
end
let idda = -i(vsa)
let ibin = i(vibias)
meas tran idda_avg avg idda from=$&window_start to=$&window_end
meas tran idda_max max idda from=$&window_start to=$&window_end
meas tran idda_min min idda from=$&window_start to=$&window_end
meas tran ibin_avg avg ibin from=$&window_start to=$&window_end
let vdda_level = v(vdda_src)[0]
let vccd_level = v(vccd_src)[0]
let clk_low = 0.1*vdda_level
let clk_high = 0.9*vdda_level
meas tran clk_rise trig v(clk) val=$&clk_low rise=last targ v(clk) val=$&clk_high rise=last
meas tran clk_fall trig v(clk) val=$&clk_high fall=last targ v(clk) val=$&clk_low fall=last
let vdda_ua = 1e6*idda_avg
let ibias_ua = 1e6*ibin_avg
let excursion_ua = 1e6*(idda_max - idda_avg)
if idda_avg - idda_min > idda_max - idda_avg
  let excursion_ua = 1e6*(idda_avg - idda_min)
end
let clock_period = settled_period
let edge_rise = clk_rise/0.8
let edge_fall = clk_fall/0.8
let clock_high = 0.5*settled_period - 0.5*(edge_rise + edge_fall)
print vdda_ua ibias_ua excursion_ua

* second run: core off, kit-cell logic on a clock of the settled period; every edge resolved,
* since the kit flops lose their state when a time step spans a clock edge
alter @ven_core[pwl] = [ 0 0 1 0 ]
alter @ven_cells[pwl] = [ 0 0 2u 0 2.005u $&vccd_level 1 $&vccd_level ]
alter @vclk_cells[pulse] = [ 0 $&vdda_level 3u $&edge_rise $&edge_fall $&clock_high $&clock_period ]
option chgtol=1e-16 trtol=1
let cells_end = 3u + 30*clock_period
delete all
stop when time > $&cells_end
run
meas tran t_first when v(clk_cells)=0.9 rise=12
meas tran t_last when v(clk_cells)=0.9 rise=28
let preset_max = -1
meas tran preset_max max v(preset_cells) from=t_first to=t_last
meas tran en_a_min min v(en_a_cells) from=t_first to=t_last
if preset_max > 0.5
  echo "Error: the kit-cell logic holds preset inside the measured cycles, so it did not run its sequence"
else
  if en_a_min < 0.5*vccd_level
    echo "Error: the kit-cell logic does not hold en_a high"
  else
    let iccd = -i(vsc)
    meas tran iccd_avg avg iccd from=t_first to=t_last
    meas tran iccd_max max iccd from=t_first to=t_last
    meas tran iccd_min min iccd from=t_first to=t_last
    let vccd_ua = 1e6*iccd_avg
    let vccd_excursion_ua = 1e6*(iccd_max - iccd_avg)
    if iccd_avg - iccd_min > iccd_max - iccd_avg
      let vccd_excursion_ua = 1e6*(iccd_avg - iccd_min)
    end
    let enabled_ua = vdda_ua + ibias_ua + vccd_ua
    print vccd_ua vccd_excursion_ua
    print enabled_ua
  end
end
rusage time
.endc
.end
