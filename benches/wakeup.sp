* wakeup: period settling from en rising, oscillator core with the frame logic and the fuse read, code 32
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

* chip-side inputs: en rises at 5 us, product settings otherwise
ven en 0 pwl(0 0 5u 0 5.005u {vccd})
vpd pd 0 0
vpor por_n 0 {vccd}
vts test_short 0 0
vvs vsync_in 0 0

* frame logic as RTL in Verilator; d_cosim lists vector bits MSB first
abridge_in [clk_sq en pd por_n test_short vsync_in] [clk_d en_d pd_d por_d ts_d vs_d] in_bridge
.model in_bridge adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=0.1n fall_delay=0.1n
alogic [lock_q_d q5_d q4_d q3_d q2_d q1_d q0_d t5_d t4_d t3_d t2_d t1_d t0_d vs_d ts_d por_d pd_d en_d clk_d]
+ [locked_d code5_d code4_d code3_d code2_d code1_d code0_d fuse_rd_d preset_d en_a_d tick_d vsync_out_d] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/logic/logic_rtl.so"

.include logic_drivers.inc

* Code 32 on the trim pins (t5 driven high, the others open on their pull-downs) and every
* link intact: an unlocked part, which runs code 63 until the read at wake ends.
vt5 t5 0 {vccd}
.include fuse_bank.inc

xcore vdda vssa ibias en_a preset code0 code1 code2 code3 code4 code5 clk ft_osc_core
cw_clk clk 0 3f
* clk squared on vccd at the logic's input; its wire and the logic's clock buffer
xclk vccd vssd clk clk_sq ft_clk_schmitt
cw_sq clk_sq 0 22f

.save v(clk) v(preset) v(xcore.vc)
.tran 50n 700u

.control
run
* thresholds below half of the lowest supply, 1.7 V
let clk_level = 0.8
let preset_level = 0.8

* clk rises, then vc's mean over each clk period (from one rise to the next), so that neither
* its ripple nor the phase of the time step against the rise enters the figures
let rise_limit = 120
let rise_at = vector(rise_limit)
let rises = 0
let k = 1
while k <= rise_limit
  let t_rise = -1
  meas tran t_rise when v(clk)=$&clk_level rise=$&k
  if t_rise <= 0
    break
  end
  let rise_at[k - 1] = t_rise
  let rises = k
  let k = k + 1
end
let cycles = rises - 1
let vc_at = vector(rise_limit)
let k = 0
while k < cycles
  let t_from = rise_at[k]
  let t_to = rise_at[k + 1]
  meas tran vc_mean avg v(xcore.vc) from=$&t_from to=$&t_to
  let vc_at[k] = vc_mean
  let k = k + 1
end

* release: preset falls just after a clk rise, the release rise
let t_release = -1
meas tran t_release when v(preset)=$&preset_level fall=1
let release_index = -1
let k = 0
while k < rises
  if rise_at[k] < t_release
    let release_index = k
  end
  let k = k + 1
end

let failed = 0
if t_release <= 0
  echo "Error: preset was never released"
  let failed = 1
end
if release_index < 1
  echo "Error: no whole clk period in preset before the release"
  let failed = 1
end
if cycles - release_index < 40
  echo "Error: fewer than 40 clk periods after the preset release"
  let failed = 1
end
* settled vc: mean of the last 16 periods' means, its two halves within 0.1 mV
if failed = 0
  let vc_late = 0
  let vc_early = 0
  let k = cycles - 16
  while k < cycles - 8
    let vc_early = vc_early + vc_at[k]/8
    let vc_late = vc_late + vc_at[k + 8]/8
    let k = k + 1
  end
  let vc_settled = 0.5*(vc_early + vc_late)
  let vc_drift_mv = 1000*(vc_late - vc_early)
  if abs(vc_drift_mv) > 0.1
    echo "Error: vc still moves by $&vc_drift_mv mV over the last 16 clk periods"
    let failed = 1
  end
end

* step at release: vc over the last whole period in preset (vpre) against the settled vc; then
* the loop's response to it, period by period: overshoot against the step, and decay per cycle
* from the first period after release to the last one still above the floor
if failed = 0
  let error_mv = 1000*(vc_at - vc_settled)
  let step_mv = error_mv[release_index - 1]
  let step_sign = 1
  if step_mv < 0
    let step_sign = -1
  end
  * floor: 0.2% of the step, not under 10 uV (period means repeat to about 1 uV once settled)
  let floor_mv = 0.002*abs(step_mv)
  if floor_mv < 0.01
    let floor_mv = 0.01
  end
  let first = release_index
  let last = first
  let overshoot_mv = 0
  let k = first
  while k < cycles
    if abs(error_mv[k]) >= floor_mv
      let last = k
    end
    if -step_sign*error_mv[k] > overshoot_mv
      let overshoot_mv = -step_sign*error_mv[k]
    end
    let k = k + 1
  end
  if last - first < 2
    echo "Error: the step at release, $&step_mv mV, is too small to read the loop's decay"
  else
    let vc_step_mv = step_mv
    let vc_release_v = vc_at[release_index - 1]
    let vc_settled_v = vc_settled
    let overshoot_pct = 100*overshoot_mv/abs(step_mv)
    let decay_per_cycle = exp(ln(abs(error_mv[last])/abs(error_mv[first]))/(last - first))
    let decay_cycles = last - first
    print vc_release_v vc_settled_v
    print vc_step_mv
    print overshoot_pct
    print decay_per_cycle decay_cycles
  end
end
wrdata clk.txt v(clk)
rusage time
.endc
.end
