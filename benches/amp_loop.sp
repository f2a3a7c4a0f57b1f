* amp_loop: ft_vaf_amp in the averaging integrator loop, with its bias, reference, R1, C1 and comparator loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/ft_bias.spice
.include ../build/xschem/ft_vref_div.spice
.include ../build/xschem/ft_vaf_amp.spice
.include ../build/xschem/ft_comparator.spice
.include avg_rc.inc
.param vdd=1.8

* supplies and controls
vsupply vdda 0 {vdd}
vground vssa 0 0
ven en_src 0 {vdd}
ren en_src en_a 1k
vhold hold 0 0
.include bias_source.inc

* bias and reference as in the core
xbias vdda vssa en_a ibias ib_ca ib_cb ib_amp ft_bias
xdiv vdda vssa en_a vref vpre ft_vref_div
cw_vref vref vssa 20f

* vosc: the ramp's average, a low-impedance source that the control block sets to vref's
* operating point; R1 and C1 are the core's devices
vosc_src vosc 0 {0.4*vdd}
xrc vosc vx vc_load vssa avg_rc
cw_vx vx vssa 10f

xamp vdda vssa vref vx out ib_amp en_a hold ft_vaf_amp

* vc loads: both comparators with their ramps held low, and the core's wire-load stand-in
vramp ramp 0 0
xcmpa vdda vssa ramp out ib_ca en_a cmp_a ft_comparator
xcmpb vdda vssa ramp out ib_cb en_a cmp_b ft_comparator
cw_cmpa cmp_a vssa 5f
cw_cmpb cmp_b vssa 5f
cw_vc out vssa 30f

* Loop break at vc (Tian): a series voltage probe and a shunt current probe at out.
* Two ac runs give the return ratio of the one node that every path of the loop
* crosses, with the loading of both sides left in place, so no L/C break is needed.
vprobe vc_load out dc 0 ac 1
iprobe 0 out dc 0 ac 0

* DC-only path that holds vc at vpre = vref + (vpre - vref) in .op; the control block sets
* vdc_path from the divider's taps. R1 carries the amplifier offset current at DC, and 1 TOhm
* would multiply it by 1T/R1 = 2.8e5 onto vc, so the path is a 1 TH inductor: a short in .op
* and above 6 GOhm from 1 mHz up, open against R1 and C1 in every ac point used.
vdc_path vc_load dc_mid {0.26*vdd}
ldc_path dc_mid vx 1T

.control
* taps of the divider, then the operating point with vosc and the DC path set from them
op
let vref_op = v(vref)
let vpre_op = v(vpre)
let tap_gap = vpre_op - vref_op
set vref_first = "$&vref_op"
alter vosc_src $&vref_op
alter vdc_path $&tap_gap
op
let vdd_op = v(vdda)
let vc_op = v(out)
let vref_v = v(vref)
let vref_move_mv = 1000*(vref_v - $vref_first)
let vc_low = 0.55*vdd_op
let vc_high = 0.75*vdd_op
if vc_op < vc_low
  echo Error: vc at the operating point below 0.55 vdda
end
if vc_op > vc_high
  echo Error: vc at the operating point above 0.75 vdda
end
if abs(vref_move_mv) > 0.1
  echo Error: vref moved by $&vref_move_mv mV between the two operating points
end
echo "vc_op = $&vc_op"
echo "vref_op = $&vref_v"

ac dec 20 1m 1g
let tv = -v(out)/v(vc_load)
let adiff = v(out)/(v(vref)-v(vx))
set voltage_plot = $curplot
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1m 1g
let ti = -(i(vprobe)+1)/i(vprobe)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
let gain_db = db({$voltage_plot}.adiff[0])

* highest unity crossing, interpolated in log frequency; the low one near 0.1 Hz
* is where the DC-only path takes over and is not the loop's
let freq = real(frequency)
let loop_db = db(loop)
let npts = length(loop_db)
let k = npts - 1
while k > 0
  if loop_db[k] >= 0
    break
  end
  let k = k - 1
end
if k = npts - 1
  echo Error: loop gain above unity at the top of the sweep
else
  if k < 1
    echo Error: loop gain never reaches unity
  else
    let share = loop_db[k]/(loop_db[k] - loop_db[k+1])
    let ugf = freq[k]*exp(share*ln(freq[k+1]/freq[k]))
    let ph_ugf = loop_ph[k] + share*(loop_ph[k+1] - loop_ph[k])
    let pm_deg = 180 + ph_ugf
    let ugf_khz = ugf/1e3
    echo "pm_deg = $&pm_deg"
    echo "ugf_khz = $&ugf_khz"
  end
end
echo "gain_db = $&gain_db"
rusage time
.endc
.end
