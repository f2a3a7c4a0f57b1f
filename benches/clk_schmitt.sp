* clk_schmitt: input thresholds and hysteresis of the clk squarer alone, on a slow triangle over clk's swing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/ft_clk_schmitt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* Near each trip point the squarer regenerates slowly, so the thresholds depend on the ramp
* and on the integration: a 10 us side reads about 27 mV more hysteresis than this 100 us
* one, which is within 10 mV of a static sweep.
.option reltol=1e-5 chgtol=1e-17 method=gear
.param vdd=1.8 vccd=1.8

vsc vccd 0 {vccd}
* 0 to vdda and back, as clk swings
vin in 0 pwl(0 0 1u 0 101u {vdd} 201u 0 202u 0)
xsq vccd 0 in out ft_clk_schmitt
xbuf out 0 0 vccd vccd out_buf sky130_fd_sc_hd__clkbuf_4
cw_sq out 0 20f
cw_buf out_buf 0 100f

.save v(vccd) v(in) v(out)
.tran 10n 202u 0 10n

.control
run
let vccd_level = v(vccd)[0]
let out_mid = 0.5*vccd_level
let out_low = 0.1*vccd_level
let out_high = 0.9*vccd_level
let failed = 0
let t_up = -1
let t_down = -1
meas tran t_up when v(out)=$&out_mid rise=1
meas tran t_down when v(out)=$&out_mid fall=1
if t_up <= 0 or t_down <= t_up
  echo "Error: the squarer did not switch up and then down on the triangle"
  let failed = 1
end
* switched once each way: full swing from 100 ns after each switching to the next ramp end
if failed = 0
  let from_up = t_up + 100n
  let from_down = t_down + 100n
  let high_min = -1
  let low_max = 10
  let start_max = 10
  meas tran start_max max v(out) from=0 to=1u
  meas tran high_min min v(out) from=$&from_up to=101u
  meas tran low_max max v(out) from=$&from_down to=202u
  if start_max > out_low or high_min < out_high or low_max > out_low
    echo "Error: the squarer's output did not hold a full level between its switchings"
    let failed = 1
  end
end
if failed = 0
  let vt_up = -1
  let vt_down = -1
  meas tran vt_up find v(in) at=$&t_up
  meas tran vt_down find v(in) at=$&t_down
  if vt_up <= 0 or vt_down <= 0
    echo "Error: no input level at a switching"
  else
    let hysteresis_mv = 1000*(vt_up - vt_down)
    let vt_up_mv = 1000*vt_up
    let vt_down_mv = 1000*vt_down
    print vt_up_mv vt_down_mv
    print hysteresis_mv
  end
end
rusage time
.endc
.end
