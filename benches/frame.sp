* frame: wake-up and Vsync blocking of the whole macro on the short divider, code 0, links intact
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
.include bias_source.inc

* Frame logic as RTL in Verilator, with the Vsync source and checker, which counts
* clk edges and places each Vsync from them; it prints errors and the clk period, reports a
* sequence still open 25% past its 133 edges with its open checks as errors, and raises
* finished at its end. d_cosim lists vector bits MSB first.
abridge_clk [clk_sq] [clk_d] clk_bridge
.model clk_bridge adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=0.1n fall_delay=0.1n
alogic [lock_q_d q5_d q4_d q3_d q2_d q1_d q0_d t5_d t4_d t3_d t2_d t1_d t0_d clk_d]
+ [locked_d code5_d code4_d code3_d code2_d code1_d code0_d fuse_rd_d
+ finished_d err7 err6 err5 err4 err3 err2 err1 err0 vsync_out_d vsync_in_d preset_d en_a_d] frame_cosim
.model frame_cosim d_cosim simulation="$ROOT/build/logic/frame_rtl.so"

.include logic_drivers.inc
abridge_done [finished_d err7 err6 err5 err4 err3 err2 err1 err0] [finished count7 count6 count5 count4 count3 count2 count1 count0] done_bridge
.model done_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* Code 0, the fastest clock: every link intact, and the trim pins left open on their
* pull-downs. The part is unlocked, so the logic honours test_short from the first read.
.include fuse_bank.inc

xcore vdda vssa ibias en_a preset code0 code1 code2 code3 code4 code5 clk ft_osc_core
cw_clk clk 0 3f
* clk squared on vccd at the logic's input; its wire and the logic's clock buffer
xclk vccd vssd clk clk_sq ft_clk_schmitt
cw_sq clk_sq 0 22f

.save v(clk) v(en_a) v(preset) v(rd) v(code0) v(code5) v(finished) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
* The run stops when the sequence has finished. tstop is the slowest case, ss_cold, with 25%
* margin: 133 edges of its 6.2 us period at code 0, and the six read periods at code 63 after
* the two wakes, about 12 us each (R at +20% would take 1.08 ms).
.tran 50n 1.1m

.control
stop when v(finished) > 0.5
run

* The checker's count holds its open checks too, so a sequence cut short or a stopped clock
* fails here as well as in its own report.
let last = length(time) - 1
let errors = v(count0)[last] + 2*v(count1)[last] + 4*v(count2)[last] + 8*v(count3)[last]
let errors = errors + 16*v(count4)[last] + 32*v(count5)[last] + 64*v(count6)[last] + 128*v(count7)[last]
if v(finished)[last] < 0.5
  echo "frame: the sequence did not finish within the run; its open checks count as errors"
end
print errors
rusage time
.endc
.end
