* mux_drop: largest drop across the vosc mux over a settled cycle, oscillator core alone, code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include core_cells.inc
.option reltol=1e-4 method=gear klu
.param vdd=1.8

vsup vdda 0 {vdd}
vss vssa 0 0
.include bias_source.inc

* logic outputs: en_a at 1 us, preset released after about eight cycles
ben en_src 0 v = v(vdda)*pwl(time, 0, 0, 1u, 0, 1.005u, 1, 1, 1)
ren en_src en_a 2k
bpr pr_src 0 v = v(vdda)*pwl(time, 0, 1, 60u, 1, 60.005u, 0, 1, 0)
rpr pr_src preset 2k

* code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
bt5 t5 0 v = v(vdda)

xcore vdda vssa ibias en_a preset t0 t1 t2 t3 t4 t5 clk ft_osc_core
cw_clk clk 0 3f

.save v(vdda) v(clk) v(xcore.vc) v(xcore.ra) v(xcore.rb) v(xcore.vosc)
* tstop only ends a clock that has stopped; the run stops once the cycle read is complete
.tran 20n 320u

.control
* run to the clk fall after rise 21, past the last ramp read (0.3 of a phase after that rise)
let run_end = 320u
delete all
stop when time > 0.5u
run
let rises = 0
let now = 0
while rises < 22 and now < run_end
  delete all
  stop when v(clk) < 0.5
  resume
  if rises < 21
    delete all
    stop when v(clk) > 0.9
    resume
  end
  let points = length(time)
  let now = time[points - 1]
  let rises = rises + 1
end
delete all
let half = 0.5*v(vdda)[0]

* cycle 20 from the start, twelve past the preset release at the slowest corner;
* clk high while cell B feeds vosc, low while cell A does
meas tran t_prev when v(clk)=$&half rise=19
meas tran t_rise when v(clk)=$&half rise=20
meas tran t_fall when v(clk)=$&half fall=20
meas tran t_next when v(clk)=$&half rise=21
if t_prev > t_rise or t_rise > t_fall or t_fall > t_next
  echo Error: clk edges out of order
end

* vc moves less than 1 mV from the cycle before, so the cycle is settled
meas tran vc_prev avg v(xcore.vc) from=$&t_prev to=$&t_rise
meas tran vc_now avg v(xcore.vc) from=$&t_rise to=$&t_next
let vc_move_mv = 1000*abs(vc_now - vc_prev)
if vc_move_mv > 1
  echo Error: vc still moving by more than 1 mV a cycle
end

* each phase over its ramp: from where the cell's ramp passes 5% of its top, clear of the
* break-before-make (at ss, -40 C the mux makes up to 60 ns after clk, 2% of a short phase), to
* 1% of the phase before the top, where its comparator trips and the cell is reset
let guard_b = t_fall - t_rise
let guard_a = t_next - t_fall
let end_b = t_fall + 0.3*guard_a
let end_a = t_next + 0.3*guard_b
meas tran top_at_b max_at v(xcore.rb) from=$&t_rise to=$&end_b
meas tran top_at_a max_at v(xcore.ra) from=$&t_fall to=$&end_a
meas tran top_b max v(xcore.rb) from=$&t_rise to=$&end_b
meas tran top_a max v(xcore.ra) from=$&t_fall to=$&end_a
let low_b = 0.05*top_b
let low_a = 0.05*top_a
meas tran from_b when v(xcore.rb)=$&low_b rise=1 td=$&t_rise
meas tran from_a when v(xcore.ra)=$&low_a rise=1 td=$&t_fall
let to_b = top_at_b - 0.01*guard_b
let to_a = top_at_a - 0.01*guard_a
if to_b < from_b + 0.5*guard_b or to_a < from_a + 0.5*guard_a
  echo Error: a ramp does not span its phase
end
if end_a >= now
  echo Error: the run stopped before the last ramp read
end
let drop_b = abs(v(xcore.rb) - v(xcore.vosc))
let drop_a = abs(v(xcore.ra) - v(xcore.vosc))
meas tran peak_b max drop_b from=$&from_b to=$&to_b
meas tran peak_a max drop_a from=$&from_a to=$&to_a

let drop_mv = 1000*peak_a
print drop_mv
let drop_mv = 1000*peak_b
print drop_mv
let ramp_top_v = top_a
print ramp_top_v
let vc_v = vc_now
print vc_v
let period_us = 1e6*(t_next - t_rise)
print period_us
print vc_move_mv
rusage time
.endc
.end
