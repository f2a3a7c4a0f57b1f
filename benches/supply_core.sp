* supply_core: vdda current and its excursion, core with the frame logic as RTL and the fuse read, vdda fed through 10 Ohm, code 32
.include "@HEADER@"
.include "@NETLIST@"
* the core comes in @NETLIST@: the drawn core as extracted, listed in the bench's cell
.option method=gear klu

vsa vdda_src 0 {vdd}
rsa vdda_src vdda 10
vss vssa 0 0
* the fuse sense cells' own vccd, so that their current is read here, with the read at wake
vsc vccd 0 {vccd}
vsd vssd 0 0
.include "@ROOT@/benches/supply_inputs.inc"

* chip-side inputs through 2 kOhm with 5 ns edges; en rises at 2 us, then the logic presets the core
ven en_src 0 pwl(0 0 2u 0 2.005u {vccd})
rin_en en_src en 2k
vpd pd_src 0 0
rin_pd pd_src pd 2k
vpor por_src 0 {vccd}
rin_por por_src por_n 2k
vts ts_src 0 0
rin_ts ts_src test_short 2k
vvs vs_src 0 0
rin_vs vs_src vsync_in 2k

* frame logic as RTL in Verilator; d_cosim lists vector bits MSB first. Its vccd current is
* taken from the kit cells in supply_logic.sp.
abridge_in [clk_sq en pd por_n test_short vsync_in] [clk_d en_d pd_d por_d ts_d vs_d] in_bridge
.model in_bridge adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=0.1n fall_delay=0.1n
alogic [lock_q_d q5_d q4_d q3_d q2_d q1_d q0_d t5_d t4_d t3_d t2_d t1_d t0_d vs_d ts_d por_d pd_d en_d clk_d]
+ [locked_d code5_d code4_d code3_d code2_d code1_d code0_d fuse_rd_d preset_d en_a_d tick_d vsync_out_d] logic_cosim
.model logic_cosim d_cosim simulation="@ROOT@/build/logic/logic_rtl.so"
.include "@ROOT@/benches/logic_drivers.inc"

xcore vdda vssa ibias en_a preset code0 code1 code2 code3 code4 code5 clk ft_osc_core
cw_clk clk 0 3f
* clk squared at the logic's input, on a vccd source of its own: its vccd current is read
* in supply_logic.sp, which clocks the squarer and the kit-cell logic
vsc_sq vccd_sq 0 {vccd}
xclk vccd_sq vssd clk clk_sq ft_clk_schmitt
cw_sq clk_sq 0 22f

.save v(vdda_src) v(clk) v(preset) v(xcore.vc) i(vsa) i(vibias) i(vsc) i(vt5)
* The run stops once settled (settle.inc); tstop only ends a clock that has stopped, and is the
* rise budget at the slowest period, about 10 us at ss_cold.
.tran 50n 1.3m

.control
* settled to 0.1% of period: vc within about 1 mV, far less than moves the current
let rise_budget = 120
let preset_rises = 0
let settle_tolerance = 1e-3
let run_end = 1.3m
set point = "vdda"
.include "@ROOT@/benches/settle.inc"
if agreed = 1
  let idda = -i(vsa)
  let ibin = i(vibias)
  meas tran idda_avg avg idda from=$&window_start to=$&window_end
  meas tran idda_max max idda from=$&window_start to=$&window_end
  meas tran idda_min min idda from=$&window_start to=$&window_end
  meas tran ibin_avg avg ibin from=$&window_start to=$&window_end
  meas tran isense_avg avg i(vsc) from=$&window_start to=$&window_end
  meas tran pin_avg avg i(vt5) from=$&window_start to=$&window_end
  let vdda_level = v(vdda_src)[0]
  let clk_low = 0.1*vdda_level
  let clk_high = 0.9*vdda_level
  * the first whole edges a quarter period into the settled window (which starts at a clk rise,
  * mid-edge), so that neither a part edge nor a glitch before it shifts the count
  let edge_from = window_start + 0.25*settled_period
  meas tran clk_rise trig v(clk) val=$&clk_low td=$&edge_from rise=1 targ v(clk) val=$&clk_high td=$&edge_from rise=1
  meas tran clk_fall trig v(clk) val=$&clk_high td=$&edge_from fall=1 targ v(clk) val=$&clk_low td=$&edge_from fall=1
  if clk_rise <= 0 or clk_rise > 1u or clk_fall <= 0 or clk_fall > 1u
    echo "Error: clk edges of $&clk_rise s and $&clk_fall s are not single edges"
  end
  let vdda_ua = 1e6*idda_avg
  let ibias_ua = 1e6*ibin_avg
  let sense_ua = -1e6*isense_avg
  * the pull-down of a trim pin held high, drawn from the pin's driver
  let pulldown_ua = -1e6*pin_avg
  let excursion_ua = 1e6*(idda_max - idda_avg)
  if idda_avg - idda_min > idda_max - idda_avg
    let excursion_ua = 1e6*(idda_avg - idda_min)
  end
  * the logic's clock: the settled period, and 0 to 100% edges from the core's 10 to 90%
  let edge_rise = clk_rise/0.8
  let edge_fall = clk_fall/0.8
  let clock_high = 0.5*settled_period - 0.5*(edge_rise + edge_fall)
  echo ".param clock_period=$&settled_period clock_high=$&clock_high edge_rise=$&edge_rise edge_fall=$&edge_fall clock_level=$&vdda_level vdda_ua=$&vdda_ua ibias_ua=$&ibias_ua sense_ua=$&sense_ua" > supply_clock.inc
  print vdda_ua ibias_ua
  print excursion_ua
  print sense_ua pulldown_ua
end
rusage time
.endc
.end
