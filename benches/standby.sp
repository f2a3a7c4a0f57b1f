* standby: analog supply current off, with the fuse sense cells, from reset and from a running oscillator by en, pd and por_n
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
.include ../build/xschem/ft_fuse_sense.spice
.include ../build/xschem/ft_clk_schmitt.spice
.option method=gear klu
.param vdd=1.8 vccd=1.8

vsa vdda 0 {vdd}
vss vssa 0 0
vsc vccd 0 {vccd}
vsd vssd 0 0
.include supply_inputs.inc

* chip-side inputs through 2 kOhm; the control block moves them with 5 ns edges
ven en_src 0 pwl(0 0 1 0)
rin_en en_src en 2k
vpd pd_src 0 pwl(0 0 1 0)
rin_pd pd_src pd 2k
vpor por_src 0 pwl(0 {vccd} 1 {vccd})
rin_por por_src por_n 2k
bts ts_src 0 v = 0
rin_ts ts_src test_short 2k
bvs vs_src 0 v = 0
rin_vs vs_src vsync_in 2k

* frame logic as RTL in Verilator for the core's en_a and preset; d_cosim lists vector bits MSB first
abridge_in [clk_sq en pd por_n test_short vsync_in] [clk_d en_d pd_d por_d ts_d vs_d] in_bridge
.model in_bridge adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=0.1n fall_delay=0.1n
alogic [lock_q_d q5_d q4_d q3_d q2_d q1_d q0_d t5_d t4_d t3_d t2_d t1_d t0_d vs_d ts_d por_d pd_d en_d clk_d]
+ [locked_d code5_d code4_d code3_d code2_d code1_d code0_d fuse_rd_d preset_d en_a_d tick_d vsync_out_d] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/logic/logic_rtl.so"
.include logic_drivers.inc

xcore vdda vssa ibias en_a preset code0 code1 code2 code3 code4 code5 clk ft_osc_core
cw_clk clk 0 3f
* clk squared on vccd at the logic's input; its wire and the logic's clock buffer
xclk vccd vssd clk clk_sq ft_clk_schmitt
cw_sq clk_sq 0 22f

.save v(vccd) v(clk) v(en_a) v(xcore.vc) i(vsa) i(vibias) i(vsc)
* The control block stops the run at each change; tstop ends a clock that has stopped, and is
* the four states at the slowest period, about 10 us at ss_cold.
.tran 50n 800u

.control
let run_end = 800u
let off_time = 40u
let run_rises = 12
let mode_count = 4
let disabled = vector(mode_count)
let defined = 0

* off from reset: en low from the start
delete all
stop when time > $&off_time
run
let vccd_level = v(vccd)[0]
let mode = 0
.include standby_off.inc
let mode = 1

foreach change en_off pd_off por_off
  * wake by en, or by pd's fall after the pd state, or nothing else; then run_rises clk rises
  let points = length(time)
  let now = time[points - 1]
  let edge_start = now + 10n
  let edge_end = now + 15n
  if mode < 3
    alter @ven[pwl] = [ 0 0 $&edge_start 0 $&edge_end $&vccd_level ]
  else
    alter @vpd[pwl] = [ 0 $&vccd_level $&edge_start $&vccd_level $&edge_end 0 ]
  end
  let rises = 0
  let run_start = now
  while rises < run_rises
    delete all
    stop when v(clk) < 0.5
    resume
    delete all
    stop when v(clk) > 0.9
    resume
    let points = length(time)
    let now = time[points - 1]
    if now >= run_end
      break
    end
    let rises = rises + 1
  end
  if rises < run_rises
    echo "Error: the oscillator did not run $&run_rises clk rises before $change"
    break
  end
  let vc_running = v(xcore.vc)[points - 1]
  echo "standby: running before $change, vc $&vc_running V after $&rises clk rises"

  * turn off from the running oscillator
  let edge_start = now + 10n
  let edge_end = now + 15n
  if mode = 1
    alter @ven[pwl] = [ 0 $&vccd_level $&edge_start $&vccd_level $&edge_end 0 ]
  end
  if mode = 2
    alter @vpd[pwl] = [ 0 0 $&edge_start 0 $&edge_end $&vccd_level ]
  end
  if mode = 3
    alter @vpor[pwl] = [ 0 $&vccd_level $&edge_start $&vccd_level $&edge_end 0 ]
  end
  let off_end = now + off_time
  delete all
  stop when time > $&off_end
  resume
.include standby_off.inc
  let mode = mode + 1
end

if defined = mode_count
  let mode = 0
  while mode < mode_count
    let disabled_na = disabled[mode]
    print disabled_na
    let mode = mode + 1
  end
else
  echo "Error: $&defined of $&mode_count off states were defined"
end
rusage time
.endc
.end
