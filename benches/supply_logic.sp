* supply_logic: vccd current of the clk squarer and the frame logic on kit cells, on the core's settled clock, vccd fed through 10 Ohm
.include "@HEADER@"
.include "@NETLIST@"
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "@ROOT@/build/logic/frame_logic.spice"
.include supply_clock.inc
.csparam vdda_ua = vdda_ua
.csparam ibias_ua = ibias_ua
.csparam clock_period = clock_period
.csparam sense_ua = sense_ua
* The kit flops lose their state when a time step spans a clock edge; chgtol and trtol make
* ngspice resolve every edge (see doc/failures.md).
.option method=gear chgtol=1e-16 trtol=1 klu

vsc vccd_src 0 {vccd}
rsc vccd_src vccd 10
vsd vssd 0 0

* chip-side inputs through 2 kOhm with 5 ns edges; en rises at 2 us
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

* clk from the core's output: its settled period, level and edges, through 1 kOhm
vclk clk_src 0 pulse(0 {clock_level} 3u {edge_rise} {edge_fall} {clock_high} {clock_period})
rclk clk_src clk 1k
* squared on vccd, so its current is in vccd's
xclk vccd vssd clk clk_sq ft_clk_schmitt
cw_sq clk_sq 0 20f

* Code 32 on the trim pins (t5 high, the others low), and every link intact: the sense
* cells' outputs low, through the 30 kOhm or so of their output inverters. The sense cells and
* the pull-downs are simulated in supply_core.sp, whose read at wake gives their current on
* vccd (sense_ua); here the kit cells alone resolve every clock edge.
vt5 t5 0 {vccd}
rt0 vssd t0 2k
rt1 vssd t1 2k
rt2 vssd t2 2k
rt3 vssd t3 2k
rt4 vssd t4 2k
rq0 vssd q0 30k
rq1 vssd q1 30k
rq2 vssd q2 30k
rq3 vssd q3 30k
rq4 vssd q4 30k
rq5 vssd q5 30k
rq_lock vssd lock_q 30k

xlogic clk_sq en pd por_n test_short vsync_in t0 t1 t2 t3 t4 t5 q0 q1 q2 q3 q4 q5 lock_q
+ vsync_out tick_out en_a preset rd code0 code1 code2 code3 code4 code5 locked vccd vssd frame_logic
* loads: the core's en_a, preset and code inputs, the read strobe's wire, and the chip's wires on the outputs
cw_en en_a 0 20f
cw_preset preset 0 20f
cw_rd rd 0 50f
cw_code0 code0 0 20f
cw_code1 code1 0 20f
cw_code2 code2 0 20f
cw_code3 code3 0 20f
cw_code4 code4 0 20f
cw_code5 code5 0 20f
cw_out vsync_out 0 50f
cw_tick tick_out 0 50f
cw_locked locked 0 50f

.save v(vccd_src) v(clk) v(en_a) v(preset) i(vsc)
.tran 50n {3u + 26*clock_period}

.control
run
* cycles 14 to 22: past the read and the eleven of the preset, eight of the running divider,
* over which its three low bits run whole periods (the logic draws 0.06 to 1.4 uA of row 4's 25)
meas tran t_first when v(clk)=0.9 rise=14
meas tran t_last when v(clk)=0.9 rise=22
meas tran preset_max max v(preset) from=t_first to=t_last
meas tran en_a_min min v(en_a) from=t_first to=t_last
let vccd_level = v(vccd_src)[0]
if preset_max > 0.5
  echo "Error: preset is asserted inside the measured cycles, so the logic did not run its sequence"
else
  if en_a_min < 0.5*vccd_level
    echo "Error: en_a is not held high inside the measured cycles"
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
    let enabled_ua = vdda_ua + ibias_ua + vccd_ua + sense_ua
    print vccd_ua vccd_excursion_ua
    print enabled_ua
  end
end
rusage time
.endc
.end
